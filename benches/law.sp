denlog law: every code in turn, word-line load, test gate off, TBUS at VDD
.include $ROOT/spice/denlog_core.sp
.include $ROOT/spice/denlog_wires.sp
.include $ROOT/spice/denlog.sp
.include $ROOT/benches/wl_load.sp

.param dwell=200n

* SUPPLIES AND REFERENCE
vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 10
vdrain vd 0 {vdd/2}

* SHARED TEST BUS
* Another macro may hold TBUS anywhere from 0 V to VDD while TEST is low. VDD is the worse level for
* leakage through the open test gate.
vtbus tbus 0 {vdd}

* CODE COUNTS UP, ONE DWELL PER CODE
vcode0 code0_source 0 pulse(0 {vdd} {dwell}    200p 200p {dwell-200p}    {2*dwell})
vcode1 code1_source 0 pulse(0 {vdd} {2*dwell}  200p 200p {2*dwell-200p}  {4*dwell})
vcode2 code2_source 0 pulse(0 {vdd} {4*dwell}  200p 200p {4*dwell-200p}  {8*dwell})
vcode3 code3_source 0 pulse(0 {vdd} {8*dwell}  200p 200p {8*dwell-200p}  {16*dwell})
vcode4 code4_source 0 pulse(0 {vdd} {16*dwell} 200p 200p {16*dwell-200p} {32*dwell})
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
vtrack track_source 0 0
rtrack track_source track 500
vtest test_source 0 0
rtest test_source test 500

* UNPOWERED SEQUENCER
* Icarus runs once per ngspice process, so the operating points after the transient could not restart the
* RTL. With TEST low the sequencer's rail is off and its outputs sit at ground, which the bench holds here.
rtcode0 tcode0 0 500
rtcode1 tcode1 0 500
rtcode2 tcode2 0 500
rtcode3 tcode3 0 500
rtcode4 tcode4 0 500
rseqstrobe seqstrobe 0 500

* DUT AND LOAD
xdut vdd 0 vref code0 code1 code2 code3 code4 en pd track test strobe wl tbus
+ vddt tcode0 tcode1 tcode2 tcode3 tcode4 seqstrobe denlog
xload wl vd 0 wl_load

* Only each code's settled level is read, so the step is limited to 5 ns: against a 1 ns limit the error
* moved by 0.02 uV at tt and the smallest step by 0.13 uV at ss_cold, in half the time.
.tran 0.1n {32*dwell} 0 5n

.control
set num_threads=1
set filetype=binary
save time v(wl) v(code0) v(code1) v(code2) v(code3) v(code4)
run
write law.raw v(wl) v(code0) v(code1) v(code2) v(code3) v(code4)

* ACCESS CURRENT AT EACH CODE
* The cells carry femtoamperes at ss_cold, far below what the transient resolves and below the gmin
* current of their drain junctions. Each code gets its own operating point with a tight abstol, and the
* current is the channel current of the 16 devices. Lowering gmin instead made the operating point fail.
option abstol=1e-18
setplot new
set results = $curplot
let code = vector(32)
let level = vector(32)
let current = vector(32)
let high = @vsupply[dc]
let k = 0
while k < 32
  alter vcode0 dc = high * (k - 2 * floor(k / 2))
  alter vcode1 dc = high * (floor(k / 2) - 2 * floor(k / 4))
  alter vcode2 dc = high * (floor(k / 4) - 2 * floor(k / 8))
  alter vcode3 dc = high * (floor(k / 8) - 2 * floor(k / 16))
  alter vcode4 dc = high * floor(k / 16)
  op
  set point = $curplot
  setplot $results
  let code[k] = k
  let level[k] = {$point}.v(wl)
  let current[k] = 0
  foreach cell 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
    let current[k] = current[k] + @m.xload.xcell{$cell}.msky130_fd_pr__nfet_01v8[id]
  end
  destroy $point
  let k = k + 1
end
write law_op.raw code level current
.endc
.end
