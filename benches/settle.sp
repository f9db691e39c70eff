denlog settle: steps 0 to 31 and 31 to 0, then the carries both ways, word-line load, test gate off
.include $ROOT/spice/denlog_core.sp
.include $ROOT/spice/denlog_wires.sp
.include $ROOT/spice/denlog.sp
.include $ROOT/benches/wl_load.sp
.include $ROOT/benches/seq_port.sp

.param dwell=400n track=0

* SEQUENCER RTL, UNPOWERED WHILE TEST IS LOW
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/denlog_seq.vvp"]

* SUPPLIES AND REFERENCE
vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 10
vdrain vd 0 {vdd/2}
vtbus tbus 0 0

* CODES 0 31 0 1 0 7 8 7 15 16 15 23 24 23, ONE DWELL EACH
vcode0 code0_source 0 pwl(0 0 {1*dwell} 0 {1*dwell+200p} {vdd} {2*dwell} {vdd} {2*dwell+200p} 0
+ {3*dwell} 0 {3*dwell+200p} {vdd} {4*dwell} {vdd} {4*dwell+200p} 0 {5*dwell} 0 {5*dwell+200p} {vdd}
+ {6*dwell} {vdd} {6*dwell+200p} 0 {7*dwell} 0 {7*dwell+200p} {vdd} {9*dwell} {vdd} {9*dwell+200p} 0
+ {10*dwell} 0 {10*dwell+200p} {vdd} {12*dwell} {vdd} {12*dwell+200p} 0 {13*dwell} 0 {13*dwell+200p} {vdd})
vcode1 code1_source 0 pwl(0 0 {1*dwell} 0 {1*dwell+200p} {vdd} {2*dwell} {vdd} {2*dwell+200p} 0
+ {5*dwell} 0 {5*dwell+200p} {vdd} {6*dwell} {vdd} {6*dwell+200p} 0 {7*dwell} 0 {7*dwell+200p} {vdd}
+ {9*dwell} {vdd} {9*dwell+200p} 0 {10*dwell} 0 {10*dwell+200p} {vdd} {12*dwell} {vdd} {12*dwell+200p} 0
+ {13*dwell} 0 {13*dwell+200p} {vdd})
vcode2 code2_source 0 pwl(0 0 {1*dwell} 0 {1*dwell+200p} {vdd} {2*dwell} {vdd} {2*dwell+200p} 0
+ {5*dwell} 0 {5*dwell+200p} {vdd} {6*dwell} {vdd} {6*dwell+200p} 0 {7*dwell} 0 {7*dwell+200p} {vdd}
+ {9*dwell} {vdd} {9*dwell+200p} 0 {10*dwell} 0 {10*dwell+200p} {vdd} {12*dwell} {vdd} {12*dwell+200p} 0
+ {13*dwell} 0 {13*dwell+200p} {vdd})
vcode3 code3_source 0 pwl(0 0 {1*dwell} 0 {1*dwell+200p} {vdd} {2*dwell} {vdd} {2*dwell+200p} 0
+ {6*dwell} 0 {6*dwell+200p} {vdd} {7*dwell} {vdd} {7*dwell+200p} 0 {8*dwell} 0 {8*dwell+200p} {vdd}
+ {9*dwell} {vdd} {9*dwell+200p} 0 {10*dwell} 0 {10*dwell+200p} {vdd} {11*dwell} {vdd} {11*dwell+200p} 0
+ {12*dwell} 0 {12*dwell+200p} {vdd} {13*dwell} {vdd} {13*dwell+200p} 0)
vcode4 code4_source 0 pwl(0 0 {1*dwell} 0 {1*dwell+200p} {vdd} {2*dwell} {vdd} {2*dwell+200p} 0
+ {9*dwell} 0 {9*dwell+200p} {vdd} {10*dwell} {vdd} {10*dwell+200p} 0 {11*dwell} 0 {11*dwell+200p} {vdd})
rcode0 code0_source code0 500
rcode1 code1_source code1 500
rcode2 code2_source code2 500
rcode3 code3_source code3 500
rcode4 code4_source code4 500

* CONTROL
ven en_source 0 {vdd}
ren en_source en 500
vpd pd_source 0 0
rpd pd_source pd 500
vtrack track_source 0 {track*vdd}
rtrack track_source track 500
vtest test_source 0 0
rtest test_source test 500
rclock test_source tclk 500
rreset test_source rst_n 500

* DUT AND LOAD
xdut vdd 0 vref code0 code1 code2 code3 code4 en pd track test strobe wl tbus
+ vddt tcode0 tcode1 tcode2 tcode3 tcode4 seqstrobe denlog
xseq tclk rst_n tcode0 tcode1 tcode2 tcode3 tcode4 seqstrobe vddt 0 seq_port
xload wl vd 0 wl_load

.tran 0.1n {14*dwell} 0 1n

.control
set num_threads=1
set filetype=binary
save time v(wl) v(code0) v(code1) v(code2) v(code3) v(code4) v(track) v(xdut.t1) v(xdut.top) v(xdut.ready)
run
write settle.raw v(wl) v(code0) v(code1) v(code2) v(code3) v(code4) v(track) v(xdut.t1) v(xdut.top) v(xdut.ready)
.endc
.end
