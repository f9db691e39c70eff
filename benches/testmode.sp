denlog testmode: whole circuit, sequencer in d_cosim on a 10 MHz clock, 32 codes onto a 5 pF test bus
.include $ROOT/spice/denlog_core.sp
.include $ROOT/spice/denlog_wires.sp
.include $ROOT/spice/denlog.sp
.include $ROOT/benches/wl_load.sp
.include $ROOT/benches/seq_port.sp

.param period=100n test_on=200n reset_off=1u

* SEQUENCER RTL
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/denlog_seq.vvp"]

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
* TEST rises with RST_N low. RST_N is released halfway between two rising clock edges, and the run stops
* 350 ns after strobe 31 (clock 508 after the release), before the wrap to code 0 at clock 512.
vtest test_source 0 pwl(0 0 {test_on} 0 {test_on+200p} {vdd})
rtest test_source test 500
vreset reset_source 0 pwl(0 0 {reset_off} 0 {reset_off+200p} {vdd})
rreset reset_source rst_n 500
vclock clock_source 0 pulse(0 {vdd} {period/2} 200p 200p {period/2-200p} {period})
rclock clock_source tclk 500
ctbus tbus 0 5p

* DUT, SEQUENCER AND LOAD
xdut vdd 0 vref code0 code1 code2 code3 code4 en pd track test strobe wl tbus
+ vddt tcode0 tcode1 tcode2 tcode3 tcode4 seqstrobe denlog
xseq tclk rst_n tcode0 tcode1 tcode2 tcode3 tcode4 seqstrobe vddt 0 seq_port
xload wl vd 0 wl_load

.tran 1n {reset_off+511*period} 0 5n

.control
set num_threads=1
set filetype=binary
save time v(tbus) v(strobe) v(test) v(wl) v(tcode0) v(tcode1) v(tcode2) v(tcode3) v(tcode4)
* The bus is read at the strobes, long after each step has settled. At reltol 1e-3 the worst error moved by
* at most 0.2 uV at tt, ss_cold and ff_hot against the configuration's 1e-5, and the run took 40 % of the time.
option reltol=1e-3
run
write testmode.raw v(tbus) v(strobe) v(test) v(wl) v(tcode0) v(tcode1) v(tcode2) v(tcode3) v(tcode4)
.endc
.end
