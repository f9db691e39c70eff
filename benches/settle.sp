denlog settle: steps 0 to 31 and back, the carries both ways, then carries on a skewed bus, word-line load, test gate off
.include $ROOT/spice/denlog_core.sp
.include $ROOT/spice/denlog_wires.sp
.include $ROOT/spice/denlog.sp
.include $ROOT/benches/wl_load.sp
.include $ROOT/benches/seq_port.sp

.param dwell=400n skew=300p track=0

* SEQUENCER RTL, UNPOWERED WHILE TEST IS LOW
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/denlog_seq.vvp"]

* SUPPLIES AND REFERENCE
vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 10
vdrain vd 0 {vdd/2}
vtbus tbus 0 0

* CODES 0 31 0 1 0 7 8 7 15 16 15 23 24 23, ONE DWELL EACH, BITS TOGETHER
* Then with the bits one skew apart, from bit 0 and then from bit 4: 23 to 24 and back twice, 16 to 15 and back
* twice after a move from 23 to 16 with the bits together, and 8 to 7 and back twice after one from 16 to 8.
vcode0 code0_source 0 pwl(0 0 {1*dwell} 0 {1*dwell+200p} {vdd} {2*dwell} {vdd} {2*dwell+200p} 0
+ {3*dwell} 0 {3*dwell+200p} {vdd} {4*dwell} {vdd} {4*dwell+200p} 0 {5*dwell} 0 {5*dwell+200p} {vdd}
+ {6*dwell} {vdd} {6*dwell+200p} 0 {7*dwell} 0 {7*dwell+200p} {vdd} {9*dwell} {vdd} {9*dwell+200p} 0
+ {10*dwell} 0 {10*dwell+200p} {vdd} {12*dwell} {vdd} {12*dwell+200p} 0 {13*dwell} 0 {13*dwell+200p} {vdd}
+ {14*dwell} {vdd} {14*dwell+200p} 0 {15*dwell} 0 {15*dwell+200p} {vdd}
+ {16*dwell+4*skew} {vdd} {16*dwell+4*skew+200p} 0 {17*dwell+4*skew} 0 {17*dwell+4*skew+200p} {vdd}
+ {18*dwell} {vdd} {18*dwell+200p} 0 {19*dwell} 0 {19*dwell+200p} {vdd} {20*dwell} {vdd} {20*dwell+200p} 0
+ {21*dwell+4*skew} 0 {21*dwell+4*skew+200p} {vdd} {22*dwell+4*skew} {vdd} {22*dwell+4*skew+200p} 0
+ {24*dwell} 0 {24*dwell+200p} {vdd} {25*dwell} {vdd} {25*dwell+200p} 0
+ {26*dwell+4*skew} 0 {26*dwell+4*skew+200p} {vdd} {27*dwell+4*skew} {vdd} {27*dwell+4*skew+200p} 0)
vcode1 code1_source 0 pwl(0 0 {1*dwell} 0 {1*dwell+200p} {vdd} {2*dwell} {vdd} {2*dwell+200p} 0
+ {5*dwell} 0 {5*dwell+200p} {vdd} {6*dwell} {vdd} {6*dwell+200p} 0 {7*dwell} 0 {7*dwell+200p} {vdd}
+ {9*dwell} {vdd} {9*dwell+200p} 0 {10*dwell} 0 {10*dwell+200p} {vdd} {12*dwell} {vdd} {12*dwell+200p} 0
+ {13*dwell} 0 {13*dwell+200p} {vdd} {14*dwell+1*skew} {vdd} {14*dwell+1*skew+200p} 0
+ {15*dwell+1*skew} 0 {15*dwell+1*skew+200p} {vdd} {16*dwell+3*skew} {vdd} {16*dwell+3*skew+200p} 0
+ {17*dwell+3*skew} 0 {17*dwell+3*skew+200p} {vdd} {18*dwell} {vdd} {18*dwell+200p} 0
+ {19*dwell+1*skew} 0 {19*dwell+1*skew+200p} {vdd} {20*dwell+1*skew} {vdd} {20*dwell+1*skew+200p} 0
+ {21*dwell+3*skew} 0 {21*dwell+3*skew+200p} {vdd} {22*dwell+3*skew} {vdd} {22*dwell+3*skew+200p} 0
+ {24*dwell+1*skew} 0 {24*dwell+1*skew+200p} {vdd} {25*dwell+1*skew} {vdd} {25*dwell+1*skew+200p} 0
+ {26*dwell+3*skew} 0 {26*dwell+3*skew+200p} {vdd} {27*dwell+3*skew} {vdd} {27*dwell+3*skew+200p} 0)
vcode2 code2_source 0 pwl(0 0 {1*dwell} 0 {1*dwell+200p} {vdd} {2*dwell} {vdd} {2*dwell+200p} 0
+ {5*dwell} 0 {5*dwell+200p} {vdd} {6*dwell} {vdd} {6*dwell+200p} 0 {7*dwell} 0 {7*dwell+200p} {vdd}
+ {9*dwell} {vdd} {9*dwell+200p} 0 {10*dwell} 0 {10*dwell+200p} {vdd} {12*dwell} {vdd} {12*dwell+200p} 0
+ {13*dwell} 0 {13*dwell+200p} {vdd} {14*dwell+2*skew} {vdd} {14*dwell+2*skew+200p} 0
+ {15*dwell+2*skew} 0 {15*dwell+2*skew+200p} {vdd} {16*dwell+2*skew} {vdd} {16*dwell+2*skew+200p} 0
+ {17*dwell+2*skew} 0 {17*dwell+2*skew+200p} {vdd} {18*dwell} {vdd} {18*dwell+200p} 0
+ {19*dwell+2*skew} 0 {19*dwell+2*skew+200p} {vdd} {20*dwell+2*skew} {vdd} {20*dwell+2*skew+200p} 0
+ {21*dwell+2*skew} 0 {21*dwell+2*skew+200p} {vdd} {22*dwell+2*skew} {vdd} {22*dwell+2*skew+200p} 0
+ {24*dwell+2*skew} 0 {24*dwell+2*skew+200p} {vdd} {25*dwell+2*skew} {vdd} {25*dwell+2*skew+200p} 0
+ {26*dwell+2*skew} 0 {26*dwell+2*skew+200p} {vdd} {27*dwell+2*skew} {vdd} {27*dwell+2*skew+200p} 0)
vcode3 code3_source 0 pwl(0 0 {1*dwell} 0 {1*dwell+200p} {vdd} {2*dwell} {vdd} {2*dwell+200p} 0
+ {6*dwell} 0 {6*dwell+200p} {vdd} {7*dwell} {vdd} {7*dwell+200p} 0 {8*dwell} 0 {8*dwell+200p} {vdd}
+ {9*dwell} {vdd} {9*dwell+200p} 0 {10*dwell} 0 {10*dwell+200p} {vdd} {11*dwell} {vdd} {11*dwell+200p} 0
+ {12*dwell} 0 {12*dwell+200p} {vdd} {13*dwell} {vdd} {13*dwell+200p} 0
+ {14*dwell+3*skew} 0 {14*dwell+3*skew+200p} {vdd} {15*dwell+3*skew} {vdd} {15*dwell+3*skew+200p} 0
+ {16*dwell+1*skew} 0 {16*dwell+1*skew+200p} {vdd} {17*dwell+1*skew} {vdd} {17*dwell+1*skew+200p} 0
+ {19*dwell+3*skew} 0 {19*dwell+3*skew+200p} {vdd} {20*dwell+3*skew} {vdd} {20*dwell+3*skew+200p} 0
+ {21*dwell+1*skew} 0 {21*dwell+1*skew+200p} {vdd} {22*dwell+1*skew} {vdd} {22*dwell+1*skew+200p} 0
+ {23*dwell} 0 {23*dwell+200p} {vdd} {24*dwell+3*skew} {vdd} {24*dwell+3*skew+200p} 0
+ {25*dwell+3*skew} 0 {25*dwell+3*skew+200p} {vdd} {26*dwell+1*skew} {vdd} {26*dwell+1*skew+200p} 0
+ {27*dwell+1*skew} 0 {27*dwell+1*skew+200p} {vdd})
vcode4 code4_source 0 pwl(0 0 {1*dwell} 0 {1*dwell+200p} {vdd} {2*dwell} {vdd} {2*dwell+200p} 0
+ {9*dwell} 0 {9*dwell+200p} {vdd} {10*dwell} {vdd} {10*dwell+200p} 0 {11*dwell} 0 {11*dwell+200p} {vdd}
+ {19*dwell+4*skew} {vdd} {19*dwell+4*skew+200p} 0 {20*dwell+4*skew} 0 {20*dwell+4*skew+200p} {vdd}
+ {21*dwell} {vdd} {21*dwell+200p} 0 {22*dwell} 0 {22*dwell+200p} {vdd} {23*dwell} {vdd} {23*dwell+200p} 0)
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

.tran 0.1n {28*dwell} 0 1n

.control
set num_threads=1
set filetype=binary
save time v(wl) v(code0) v(code1) v(code2) v(code3) v(code4) v(track) v(xdut.t1) v(xdut.top) v(xdut.ready)
run
write settle.raw v(wl) v(code0) v(code1) v(code2) v(code3) v(code4) v(track) v(xdut.t1) v(xdut.top) v(xdut.ready)
.endc
.end
