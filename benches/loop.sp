denlog loop: each track loop broken at its force output and each buffer at its feedback gate, codes 1 and 31, TEST low and high, the word line against VDD, then a step of VREF
.include $ROOT/spice/denlog_core.sp
.include $ROOT/spice/denlog_wires.sp
.include $ROOT/benches/wl_load.sp

.param code=31 test=0
.param step_at=2u step=0.1

* SUPPLIES AND REFERENCE
* VREF steps by STEP for the transient, which moves the unit current by the same share.
vsupply vdd 0 dc {vdd} ac 0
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

* BLOCKS AS IN THE MACRO
* Each slow loop breaks between its force port and the ladder, with the sense inputs on the ladder side. Each
* buffer breaks between the ladder end and its feedback gate.
xcore top t1 wl foot s0 sb0 s1 sb1 s2 sb2 s3 sb3 s4 sb4 vss_core denlog_core
xtrack vref_far top_force top top_gate t1_force t1 t1_gate track pd ready vdd 0 denlog_track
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
vbreakt1 t1 t1_force dc 0 ac 0
ibreakt1 0 t1 dc 0 ac 0
vbreaktop top top_force dc 0 ac 0
ibreaktop 0 top dc 0 ac 0
vbreakbuffera t1_gate t1_force dc 0 ac 0
ibreakbuffera 0 t1_gate dc 0 ac 0
vbreakbufferb top_gate top_force dc 0 ac 0
ibreakbufferb 0 top_gate dc 0 ac 0

.control
set num_threads=1
set filetype=binary

* LOOP GAIN
* A break's sources are set in turn, a voltage run then a current run. The slow loops cross over below
* 2 MHz and the buffers at 10 to 50 MHz, so each sweep covers its own band.
foreach code 1 31
  foreach test 1 0
    alterparam code = $code
    alterparam test = $test
    reset
    op
    write loop_code{$code}_test{$test}_op.raw v(t1) v(top) v(wl) v(ready)
    foreach side 1 2 3 4
      if $side = 1
        set break = t1
        set load = t1
        set driver = t1_force
      end
      if $side = 2
        set break = top
        set load = top
        set driver = top_force
      end
      if $side = 3
        set break = buffera
        set load = t1_gate
        set driver = t1_force
      end
      if $side = 4
        set break = bufferb
        set load = top_gate
        set driver = top_force
      end
      set low = 10
      set high = 100meg
      if $side > 2
        set low = 10k
        set high = 1g
      end
      alter vbreak{$break} acmag = 1
      ac dec 10 $low $high
      write loop_{$break}_code{$code}_test{$test}_v.raw v({$load}) v({$driver}) i(vbreak{$break})
      destroy all
      alter vbreak{$break} acmag = 0
      alter ibreak{$break} acmag = 1
      ac dec 10 $low $high
      write loop_{$break}_code{$code}_test{$test}_i.raw v({$load}) v({$driver}) i(vbreak{$break})
      destroy all
      alter ibreak{$break} acmag = 0
    end
  end
end

* WORD LINE AGAINST VDD
* at code 31 with TEST low, the last case above
alter vsupply acmag = 1
ac dec 10 10 10meg
write loop_supply.raw v(wl) v(vdd)
destroy all
alter vsupply acmag = 0

* STEP OF THE UNIT CURRENT
alterparam code = 31
alterparam test = 0
reset
save time v(vref) v(t1) v(top) v(wl)
tran 1n 20u 0 5n
write loop_step.raw v(vref) v(t1) v(top) v(wl)
.endc
.end
