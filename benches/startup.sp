denlog startup: VDD ramped from 0 with TRACK high, PD low and EN high at code 31, VREF present, word-line load, test gate off
.include $ROOT/spice/denlog_core.sp
.include $ROOT/spice/denlog_wires.sp
.include $ROOT/spice/denlog.sp
.include $ROOT/benches/wl_load.sp
.include $ROOT/benches/seq_port.sp

.param ramp=10u stop=20u

* SEQUENCER RTL, UNPOWERED WHILE TEST IS LOW
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/denlog_seq.vvp"]

* SUPPLIES AND REFERENCE
* The reference is up before VDD, as when several macros share it.
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vreference vref_source 0 {vref}
rreference vref_source vref 10
vdrain vd 0 pwl(0 0 {ramp} {vdd/2})
vtbus tbus 0 0

* INPUTS
* Inputs held high follow the supply, so no pin sits above VDD during the ramp.
vhigh high_source 0 pwl(0 0 {ramp} {vdd})
vlow low_source 0 0
rcode0 high_source code0 500
rcode1 high_source code1 500
rcode2 high_source code2 500
rcode3 high_source code3 500
rcode4 high_source code4 500
ren high_source en 500
rtrack high_source track 500
rpd low_source pd 500
rtest low_source test 500
rclock low_source tclk 500
rreset low_source rst_n 500

* DUT AND LOAD
xdut vdd 0 vref code0 code1 code2 code3 code4 en pd track test strobe wl tbus
+ vddt tcode0 tcode1 tcode2 tcode3 tcode4 seqstrobe denlog
xseq tclk rst_n tcode0 tcode1 tcode2 tcode3 tcode4 seqstrobe vddt 0 seq_port
xload wl vd 0 wl_load

.tran 1n {stop} 0 5n

.control
set num_threads=1
set filetype=binary
save time v(vdd) v(wl) v(code0) v(code1) v(code2) v(code3) v(code4) v(xdut.ready) v(xdut.t1) v(xdut.top)
run
write startup.raw v(vdd) v(wl) v(code0) v(code1) v(code2) v(code3) v(code4) v(xdut.ready) v(xdut.t1) v(xdut.top)
.endc
.end
