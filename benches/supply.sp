denlog supply: enabled at a static code, then power-down with TEST low
.include $ROOT/spice/denlog_core.sp
.include $ROOT/spice/denlog_wires.sp
.include $ROOT/spice/denlog.sp
.include $ROOT/benches/wl_load.sp
.include $ROOT/build/flow/denlog_seq_routed.sp

.param awake=3u asleep=4u
* track mode, 0 or 1, set by the track rows
.param track=0

* SUPPLIES AND REFERENCE
vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 10
vdrain vd 0 {vdd/2}
vtbus tbus 0 0

* STATIC CODE 16
vlow low_source 0 0
vhigh high_source 0 {vdd}
rcode0 low_source code0 500
rcode1 low_source code1 500
rcode2 low_source code2 500
rcode3 low_source code3 500
rcode4 high_source code4 500

* CONTROL
ven en_source 0 {vdd}
ren en_source en 500
vpd pd_source 0 pwl(0 0 {awake} 0 {awake+200p} {vdd})
rpd pd_source pd 500
vtrack track_source 0 {track*vdd}
rtrack track_source track 500
vtest test_source 0 0
rtest test_source test 500
rclock test_source tclk 500
rreset test_source rst_n 500

* DUT, ROUTED SEQUENCER ON VDDT AND LOAD
xdut vdd 0 vref code0 code1 code2 code3 code4 en pd track test strobe wl tbus
+ vddt tcode0 tcode1 tcode2 tcode3 tcode4 seqstrobe denlog
xseq tclk rst_n tcode0 tcode1 tcode2 tcode3 tcode4 seqstrobe vddt 0 denlog_seq_routed
xload wl vd 0 wl_load

.tran 0.1n {awake+asleep} 0 2n

.control
set num_threads=1
set filetype=binary
save time v(wl) v(pd) i(vsupply) i(vreference)
run
write supply.raw v(wl) v(pd) i(vsupply) i(vreference)
.endc
.end
