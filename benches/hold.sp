denlog hold: word line held at ground by PD and by EN at code 31, word-line load, test gate off, TBUS at VDD
.include $ROOT/spice/denlog_core.sp
.include $ROOT/spice/denlog_wires.sp
.include $ROOT/spice/denlog.sp
.include $ROOT/benches/wl_load.sp
.include $ROOT/benches/seq_port.sp

.param pd_on=300n pd_off=1.3u en_off=1.8u en_on=2.8u stop=3.2u

* SEQUENCER RTL, UNPOWERED WHILE TEST IS LOW
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/denlog_seq.vvp"]

* SUPPLIES AND REFERENCE
vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 10
vdrain vd 0 {vdd/2}

* SHARED TEST BUS
* held at VDD, the worse level for leakage through the open test gate into the held word line
vtbus tbus 0 {vdd}

* STATIC CODE 31
vcode code_source 0 {vdd}
rcode0 code_source code0 500
rcode1 code_source code1 500
rcode2 code_source code2 500
rcode3 code_source code3 500
rcode4 code_source code4 500

* POWER-DOWN, THEN ENABLE LOW
vpd pd_source 0 pwl(0 0 {pd_on} 0 {pd_on+200p} {vdd} {pd_off} {vdd} {pd_off+200p} 0)
rpd pd_source pd 500
vtrack track_source 0 0
rtrack track_source track 500
ven en_source 0 pwl(0 {vdd} {en_off} {vdd} {en_off+200p} 0 {en_on} 0 {en_on+200p} {vdd})
ren en_source en 500
vtest test_source 0 0
rtest test_source test 500
rclock test_source tclk 500
rreset test_source rst_n 500

* DUT AND LOAD
xdut vdd 0 vref code0 code1 code2 code3 code4 en pd track test strobe wl tbus
+ vddt tcode0 tcode1 tcode2 tcode3 tcode4 seqstrobe denlog
xseq tclk rst_n tcode0 tcode1 tcode2 tcode3 tcode4 seqstrobe vddt 0 seq_port
xload wl vd 0 wl_load

.tran 0.1n {stop} 0 1n

.control
set num_threads=1
set filetype=binary
save time v(wl) v(pd) v(en) v(code0) v(code1) v(code2) v(code3) v(code4)
run
write hold.raw v(wl) v(pd) v(en) v(code0) v(code1) v(code2) v(code3) v(code4)
.endc
.end
