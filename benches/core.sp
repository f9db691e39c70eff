denlog core: ladder, footer and tree alone, codes stepped through the select lines
.include $ROOT/spice/denlog_core.sp
.include $ROOT/benches/wl_load.sp

.param dwell=200n

* SUPPLIES AND REFERENCE
vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 10
vdrain vd 0 {vdd/2}

* SELECT LINES COUNT UP, ONE DWELL PER CODE
vs0 s0_source 0 pulse(0 {vdd} {dwell}    200p 200p {dwell-200p}    {2*dwell})
vs1 s1_source 0 pulse(0 {vdd} {2*dwell}  200p 200p {2*dwell-200p}  {4*dwell})
vs2 s2_source 0 pulse(0 {vdd} {4*dwell}  200p 200p {4*dwell-200p}  {8*dwell})
vs3 s3_source 0 pulse(0 {vdd} {8*dwell}  200p 200p {8*dwell-200p}  {16*dwell})
vs4 s4_source 0 pulse(0 {vdd} {16*dwell} 200p 200p {16*dwell-200p} {32*dwell})
vsb0 sb0_source 0 pulse({vdd} 0 {dwell}    200p 200p {dwell-200p}    {2*dwell})
vsb1 sb1_source 0 pulse({vdd} 0 {2*dwell}  200p 200p {2*dwell-200p}  {4*dwell})
vsb2 sb2_source 0 pulse({vdd} 0 {4*dwell}  200p 200p {4*dwell-200p}  {8*dwell})
vsb3 sb3_source 0 pulse({vdd} 0 {8*dwell}  200p 200p {8*dwell-200p}  {16*dwell})
vsb4 sb4_source 0 pulse({vdd} 0 {16*dwell} 200p 200p {16*dwell-200p} {32*dwell})
rs0 s0_source s0 500
rs1 s1_source s1 500
rs2 s2_source s2 500
rs3 s3_source s3 500
rs4 s4_source s4 500
rsb0 sb0_source sb0 500
rsb1 sb1_source sb1 500
rsb2 sb2_source sb2 500
rsb3 sb3_source sb3 500
rsb4 sb4_source sb4 500

* FOOTER ENABLED
vfoot foot_source 0 {vdd}
rfoot foot_source foot 500

* CORE AND LOAD
xcore vref t1 wl foot s0 sb0 s1 sb1 s2 sb2 s3 sb3 s4 sb4 0 denlog_core
xload wl vd 0 wl_load

.tran 0.1n {32*dwell} 0 1n

.control
set num_threads=1
set filetype=binary
save time v(wl) v(xcore.bot) v(s0) v(s1) v(s2) v(s3) v(s4)
run
write core.raw v(wl) v(xcore.bot) v(s0) v(s1) v(s2) v(s3) v(s4)
.endc
.end
