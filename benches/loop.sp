denlog loop: each track loop broken at its force output, codes 1 and 31, TEST low and high, then a step of VREF
.include $ROOT/spice/denlog_core.sp
.include $ROOT/spice/denlog_wires.sp
.include $ROOT/benches/wl_load.sp

.param code=31 test=0 inject_t1=0 inject_top=0 current=0
.param step_at=2u step=0.1

* SUPPLIES AND REFERENCE
* VREF steps by STEP for the transient, which moves the unit current by the same share.
vsupply vdd 0 {vdd}
vreference vref_source 0 pwl(0 {vref} {step_at} {vref} {step_at+200p} {vref*(1+step)})
rreference vref_source vref 10
vdrain vd 0 {vdd/2}

* CODE ON CODE AND TCODE
vcode0 code0_source 0 {vdd*(code-2*floor(code/2))}
vcode1 code1_source 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode2 code2_source 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcode3 code3_source 0 {vdd*(floor(code/8)-2*floor(code/16))}
vcode4 code4_source 0 {vdd*(floor(code/16)-2*floor(code/32))}
rcode0 code0_source code0 500
rcode1 code1_source code1 500
rcode2 code2_source code2 500
rcode3 code3_source code3 500
rcode4 code4_source code4 500
rtcode0 code0_source tcode0 500
rtcode1 code1_source tcode1 500
rtcode2 code2_source tcode2 500
rtcode3 code3_source tcode3 500
rtcode4 code4_source tcode4 500

* CONTROL
vhigh high_source 0 {vdd}
vlow low_source 0 0
ren high_source en 500
rtrack high_source track 500
rpd low_source pd 500
rstrobe low_source seqstrobe 500
vtest test_source 0 {test*vdd}
rtest test_source test 500

* TEST BUS
* 5 pF as in the test-mode bench; the resistor gives the bus a DC level while the test gate is open.
ctbus tbus 0 5p
rtbus tbus 0 1g

* BLOCKS AS IN THE MACRO, EACH LOOP BROKEN BETWEEN ITS FORCE PORT AND THE LADDER
* The sense inputs stay on the ladder side of the break.
xcore top t1 wl foot s0 sb0 s1 sb1 s2 sb2 s3 sb3 s4 sb4 vss_core denlog_core
xtrack vref_far top_force top t1_force t1 track pd ready vdd 0 denlog_track
xdecode code0 code1 code2 code3 code4 tcode0 tcode1 tcode2 tcode3 tcode4
+ test en pd track ready s0 sb0 s1 sb1 s2 sb2 s3 sb3 s4 sb4 foot hold vdd 0 denlog_decode
xout wl hold 0 denlog_out
xtest wl tbus test seqstrobe strobe vddt vdd 0 denlog_test
xwires vref vref_far wl s0 sb0 s1 sb1 s2 sb2 s3 sb3 s4 sb4 foot hold vss_core 0 denlog_wires
xload wl vd 0 wl_load

* INJECTION
* Tian's method, with a voltage run and a current run at each break. The buffer output on one side and the
* ladder end with its replica gate, upper ladder, word line and test bus on the other are a decade or more
* apart at the slow loop's crossover, but meet towards 10 MHz (ratio 0.01 to 2 from 10 kHz to 10 MHz at tt),
* where a voltage injection alone crosses unity again and reads a false margin. A closed break is a 0 V source.
vbreakt1 t1 t1_force dc 0 ac {inject_t1*(1-current)}
ibreakt1 0 t1 dc 0 ac {inject_t1*current}
vbreaktop top top_force dc 0 ac {inject_top*(1-current)}
ibreaktop 0 top dc 0 ac {inject_top*current}

.control
set num_threads=1
set filetype=binary

* LOOP GAIN
foreach side 1 2
  if $side = 1
    set end = t1
    alterparam inject_t1 = 1
    alterparam inject_top = 0
  else
    set end = top
    alterparam inject_t1 = 0
    alterparam inject_top = 1
  end
  foreach code 1 31
    foreach test 0 1
      alterparam code = $code
      alterparam test = $test
      alterparam current = 0
      reset
      op
      write loop_{$end}_code{$code}_test{$test}_op.raw v(t1) v(top) v(wl) v(ready)
      ac dec 20 10 10g
      write loop_{$end}_code{$code}_test{$test}_v.raw v({$end}) v({$end}_force) i(vbreak{$end})
      alterparam current = 1
      reset
      ac dec 20 10 10g
      write loop_{$end}_code{$code}_test{$test}_i.raw v({$end}) v({$end}_force) i(vbreak{$end})
      destroy all
    end
  end
end

* STEP OF THE UNIT CURRENT
alterparam inject_t1 = 0
alterparam inject_top = 0
alterparam current = 0
alterparam code = 31
alterparam test = 0
reset
save time v(vref) v(t1) v(top) v(wl)
tran 1n 20u 0 5n
write loop_step.raw v(vref) v(t1) v(top) v(wl)
.endc
.end
