denlog track: operating point at each code with the ladder driven by the replica loops, one access transistor
.include $ROOT/spice/denlog_core.sp
.include $ROOT/spice/denlog_wires.sp
.include $ROOT/spice/denlog.sp

* SUPPLIES AND REFERENCE
vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 10
vdrain vd 0 {vdd/2}
vtbus tbus 0 {vdd}

* CODE, SET BY EACH OPERATING POINT
vcode0 code0_source 0 0
vcode1 code1_source 0 0
vcode2 code2_source 0 0
vcode3 code3_source 0 0
vcode4 code4_source 0 0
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
vtrack track_source 0 {vdd}
rtrack track_source track 500
vtest test_source 0 0
rtest test_source test 500

* UNPOWERED SEQUENCER
rtcode0 tcode0 0 500
rtcode1 tcode1 0 500
rtcode2 tcode2 0 500
rtcode3 tcode3 0 500
rtcode4 tcode4 0 500
rseqstrobe seqstrobe 0 500

* DUT AND ONE ACCESS TRANSISTOR
xdut vdd 0 vref code0 code1 code2 code3 code4 en pd track test strobe wl tbus
+ vddt tcode0 tcode1 tcode2 tcode3 tcode4 seqstrobe denlog
xcell vd wl 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
set num_threads=1
set filetype=binary

* The cell carries femtoamperes at code 1 in the specification's mode at ss_cold and needs the law bench's
* tight abstol here too, because the measurement compares every code with code 1.
* ngspice puts gmin across every drain junction, m times over: at the default 1e-12 S each replica unit
* leaks 0.9 pA at VDD/2 that no real device has, and the loops count it as unit current.
option abstol=1e-18 gmin=1e-15
* Newton from the initial guess converged at none of the 1023 operating points of one CI run, so it is
* skipped. gmin stepping converges at tt and ff_hot, and each ss_cold point ends in the transient operating
* point. That transient must start from source stepping's end: started from gmin stepping's, it failed with
* too small a time step at code 29 under the replica-size fault.
optran 0 1 1 100n 10u 0
setplot new
set results = $curplot
let code = vector(31)
let level = vector(31)
let current = vector(31)
let bottom = vector(31)
let top = vector(31)
let ready = vector(31)
let high = @vsupply[dc]
let k = 1
while k < 32
  alter vcode0 dc = high * (k - 2 * floor(k / 2))
  alter vcode1 dc = high * (floor(k / 2) - 2 * floor(k / 4))
  alter vcode2 dc = high * (floor(k / 4) - 2 * floor(k / 8))
  alter vcode3 dc = high * (floor(k / 8) - 2 * floor(k / 16))
  alter vcode4 dc = high * floor(k / 16)
  op
  set point = $curplot
  setplot $results
  let code[k - 1] = k
  let level[k - 1] = {$point}.v(wl)
  let current[k - 1] = @m.xcell.msky130_fd_pr__nfet_01v8[id]
  let bottom[k - 1] = {$point}.v(xdut.t1)
  let top[k - 1] = {$point}.v(xdut.top)
  let ready[k - 1] = {$point}.v(xdut.ready)
  destroy $point
  let k = k + 1
end
write track_op.raw code level current bottom top ready
.endc
.end
