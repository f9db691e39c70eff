denlog strobe: TEST lowered while the sequencer's strobe is high
.include $ROOT/spice/denlog_core.sp
.include $ROOT/spice/denlog_wires.sp
.include $ROOT/spice/denlog.sp
.include $ROOT/benches/wl_load.sp
.include $ROOT/build/flow/denlog_seq_routed.sp

.param period=100n test_on=200n reset_off=1u test_off=2.3u

* SUPPLIES AND REFERENCE
vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 10
vdrain vd 0 {vdd/2}

* NORMAL INPUTS AT CODE 21, ENABLED
* CODE is held away from 0 while TEST is high, so a CODE gate left open would fight TCODE.
vcodehigh code_high 0 {vdd}
vcodelow code_low 0 0
rcode0 code_high code0 500
rcode1 code_low code1 500
rcode2 code_high code2 500
rcode3 code_low code3 500
rcode4 code_high code4 500
ven en_source 0 {vdd}
ren en_source en 500
vpd pd_source 0 0
rpd pd_source pd 500
vtrack track_source 0 0
rtrack track_source track 500

* TESTER
* TEST falls at 2.3 us, in the middle of the first strobe (2.15 to 2.55 us), and the run goes on for 4 us
* while VDDT decays through the sequencer's own leakage.
vtest test_source 0 pwl(0 0 {test_on} 0 {test_on+200p} {vdd} {test_off} {vdd} {test_off+200p} 0)
rtest test_source test 500
vreset reset_source 0 pwl(0 0 {reset_off} 0 {reset_off+200p} {vdd})
rreset reset_source rst_n 500
vclock clock_source 0 pulse(0 {vdd} {period/2} 200p 200p {period/2-200p} {period})
rclock clock_source tclk 500
ctbus tbus 0 5p

* DUT, ROUTED SEQUENCER AND LOAD
xdut vdd 0 vref code0 code1 code2 code3 code4 en pd track test strobe wl tbus
+ vddt tcode0 tcode1 tcode2 tcode3 tcode4 seqstrobe denlog
xseq tclk rst_n tcode0 tcode1 tcode2 tcode3 tcode4 seqstrobe vddt 0 denlog_seq_routed
xload wl vd 0 wl_load

.tran 1n {test_off+4u} 0 5n

.control
set num_threads=1
set filetype=binary
save time v(strobe) v(test) v(vddt)
run
write strobe.raw v(strobe) v(test) v(vddt)
.endc
.end
