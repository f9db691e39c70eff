denlog track wake: PD released with TRACK high, then TRACK raised with PD low, at codes 1 and 31, word-line load, test gate off
.include $ROOT/spice/denlog_core.sp
.include $ROOT/spice/denlog_wires.sp
.include $ROOT/spice/denlog.sp
.include $ROOT/benches/wl_load.sp
.include $ROOT/benches/seq_port.sp

.param asleep=300n awake=10u settle=50n
.param dwell={asleep+awake} half={2*dwell}

* SEQUENCER RTL, UNPOWERED WHILE TEST IS LOW
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/denlog_seq.vvp"]

* SUPPLIES AND REFERENCE
vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 10
vdrain vd 0 {vdd/2}
vtbus tbus 0 0

* CODES 1 AND 31, CHANGED WHILE ASLEEP OR IN NORMAL MODE
* Each wake is timed by the loops, and a tap's error is a weighted mean of the errors at T1 and TOP, so
* code 1 (T1 alone) and code 31 (almost TOP alone, and the largest step of the word line) bound every
* other code. Code 0 is held at ground in every mode.
vcode0 code0_source 0 {vdd}
vcode1 code1_source 0 pulse(0 {vdd} {dwell+settle} 200p 200p {dwell-200p} {2*dwell})
rcode0 code0_source code0 500
rcode1 code1_source code1 500
rcode2 code1_source code2 500
rcode3 code1_source code3 500
rcode4 code1_source code4 500

* CONTROL
* First half: PD high for the start of each dwell with TRACK high. Second half: TRACK low for the start of
* each dwell with PD low, so each wake starts from normal mode. Both pulse trains stop after two pulses.
* A dwell outlasts the slowest wake by more than the measurement's 500 ns tail.
ven en_source 0 {vdd}
ren en_source en 500
vpd pd_source 0 pulse(0 {vdd} 0 200p 200p {asleep-200p} {dwell} 2)
rpd pd_source pd 500
vtrack track_source 0 pulse({vdd} 0 {half} 200p 200p {asleep-200p} {dwell} 2)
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

.tran 0.1n {2*half} 0 5n

.control
set num_threads=1
set filetype=binary
save time v(wl) v(code0) v(code1) v(code2) v(code3) v(code4) v(pd) v(track) v(xdut.ready) v(xdut.t1) v(xdut.top)
run
write track_wake.raw v(wl) v(code0) v(code1) v(code2) v(code3) v(code4) v(pd) v(track) v(xdut.ready) v(xdut.t1) v(xdut.top)
.endc
.end
