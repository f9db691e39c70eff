.subckt denlog_track VREF TOP TOPS TOPF T1 T1S T1F TRACK PD READY VDD VSS

* TRACK INVERTER
xtrackbn TRACKB TRACK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrackbp TRACKB TRACK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* TOP SWITCH
* ron W80 Vg=VDD at 10 uA: 13.6 Ohm tt, 14.4 ss_cold, 15.4 ff_hot, solved into the ladder like the footer
* ioff ff_hot L0.15 Vds0.477: 0.0099 nA/um, 0.8 nA while TRACK is high
xtop0 VREF TRACKB TOP VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.25 as=2.5 pd=5.5 ps=11
xtop1 VREF TRACKB TOP VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.25 as=1.25 pd=5.5 ps=5.5
xtop2 VREF TRACKB TOP VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.25 as=1.25 pd=5.5 ps=5.5
xtop3 VREF TRACKB TOP VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.25 as=1.25 pd=5.5 ps=5.5
xtop4 VREF TRACKB TOP VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.25 as=1.25 pd=5.5 ps=5.5
xtop5 VREF TRACKB TOP VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.25 as=1.25 pd=5.5 ps=5.5
xtop6 VREF TRACKB TOP VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.25 as=1.25 pd=5.5 ps=5.5
xtop7 VREF TRACKB TOP VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.25 as=1.25 pd=5.5 ps=5.5
xtop8 VREF TRACKB TOP VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.25 as=1.25 pd=5.5 ps=5.5
xtop9 VREF TRACKB TOP VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.25 as=1.25 pd=5.5 ps=5.5
xtop10 VREF TRACKB TOP VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.25 as=1.25 pd=5.5 ps=5.5
xtop11 VREF TRACKB TOP VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.25 as=1.25 pd=5.5 ps=5.5
xtop12 VREF TRACKB TOP VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.25 as=1.25 pd=5.5 ps=5.5
xtop13 VREF TRACKB TOP VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.25 as=1.25 pd=5.5 ps=5.5
xtop14 VREF TRACKB TOP VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.25 as=1.25 pd=5.5 ps=5.5
xtop15 VREF TRACKB TOP VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.25 as=1.25 pd=5.5 ps=5.5

* ENABLE
* RUN = TRACK and not PD. Logic is L 0.35 throughout, ioff ff_hot pfet L0.35 Vds1.98: 0.00285 nA/um.
xrunpn RUN PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xruntn RUN TRACKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrunpp RUNX PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xruntp RUN TRACKB RUNX VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrunbn RUNB RUN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrunbp RUNB RUN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* PRESET
* Both delays charge from the PB bias, so neither runs out before the bias is up. During the short one
* (PGSET) the master is a diode into RU, which brings PG down from VDD. During the long one (PRESET)
* the replica drains, VMID and both loops' integrators are set near their final levels.
xdlyap DLYA PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdlyar DLYA RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcdlya DLYA VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xdlya2n DLYAB DLYA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdlya2p DLYAB DLYA VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdlya3n RUNDA DLYAB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdlya3p RUNDA DLYAB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* PGSET = NOR(RUNB, RUNDA)
xpgsn1 PGSET RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpgsn2 PGSET RUNDA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpgsp1 PGSX RUNB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpgsp2 PGSET RUNDA PGSX VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdlyp DLY1 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdlyr DLY1 RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcdly DLY1 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xdly2n DLYB DLY1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdly2p DLYB DLY1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdly3n RUND DLYB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdly3p RUND DLYB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* PRESET = NOR(RUNB, RUND), LOOP = RUN and not PRESET
xpsn1 PRESET RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpsn2 PRESET RUND VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpsp1 PSX RUNB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpsp2 PRESET RUND PSX VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpsbn PRESETB PRESET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpsbp PRESETB PRESET VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlpn1 LOOPB RUN LPX VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlpn2 LPX PRESETB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlpp1 LOOPB RUN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlpp2 LOOPB PRESETB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlpn LOOP LOOPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlpp LOOP LOOPB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* half-VDD divider for the drain presets, 18 uA during PRESET only
xvpp VPT PRESETB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrvp1 VPT VP VSS sky130_fd_pr__res_high_po_0p35 l=50
xrvp2 VP VPB VSS sky130_fd_pr__res_high_po_0p35 l=50
xvpn VPB PRESET VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lvt gates, which still conduct at VDD/2 at ss_cold
xtvmn VP PRESET VMID VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtvmp VP PRESETB VMID VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtdan VP PRESET DA VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtdap VP PRESETB DA VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* UNIT CURRENT
* VREF/RU through the master's two units, 637 nA at tt: 50 pA for each of replica A's 6400 units.
* RU is 8 x 78 kOhm, so I(1) follows VREF/RU. Every other mirror off PG is two units, as before the
* master was split.
* Mirror units lvt W1 L20. A strongly inverted mirror's mismatch falls with L: the 6:1 ratio of W1 L12
* units spread 0.96 % sigma in 20 tt_mm seeds. lvt keeps PG at 0.44 V at ss_cold.
xmaster VIX PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xru0 VIX RU1 VSS sky130_fd_pr__res_high_po_0p35 l=77.5
xru1 RU1 RU2 VSS sky130_fd_pr__res_high_po_0p35 l=77.5
xru2 RU2 RU3 VSS sky130_fd_pr__res_high_po_0p35 l=77.5
xru3 RU3 RU4 VSS sky130_fd_pr__res_high_po_0p35 l=77.5
xru4 RU4 RU5 VSS sky130_fd_pr__res_high_po_0p35 l=77.5
xru5 RU5 RU6 VSS sky130_fd_pr__res_high_po_0p35 l=77.5
xru6 RU6 RU7 VSS sky130_fd_pr__res_high_po_0p35 l=77.5
xru7 RU7 VSS VSS sky130_fd_pr__res_high_po_0p35 l=77.5
xpgoff PG RUN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpgset PG PGSET VIX VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* VREF AMPLIFIER
* Symmetric OTA, pfet pair for a common mode of 0.31 to 0.48 V. The drain-reference copy in the tail
* keeps it alive with the mirror off, so PG cannot rest at VDD and no start-up switch is needed.
* Output mirrors x2 for slew on PG, which carries about 1 pF of mirror gates.
xvit VIT PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvitm VIT VMID VMT VMT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvi1 VN1 VREF VIT VIT sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvi2 VN2 VIX VIT VIT sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvn1 VN1 VN1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvn2 VN2 VN2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvn3 VP3 VN1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvn4 PG VN2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvp3 VP3 VP3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvp4 PG VP3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BIAS LINES
* NB 257 nA, PB 263 nA at tt
xnbp NB PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnboff NB RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpbs PB NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpbd PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpboff PB RUN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DRAIN REFERENCE
* VMID = VDD/2 from two equal lvt diodes, each in its own well: 93 nA at tt, 13 nA at ss_cold, 228 nA at ff_hot.
* The loops hold both replica drains at VMID, the access cells' drain level in the benches.
xmidsw VMT RUNB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmid1 VMID VMID VMT VMT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmid2 VSS VSS VMID VMID sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* REPLICA A
* 6400 units at the unit current, B 3600 units at 32 times it, so B's current is 18 units of the mirror.
* The span spreads 1.29 mV sigma over the track bench's 30 samples at tt, 0.2 mV of it from the 18:1
* mirror and the rest from the two replicas.
* Each is one instance with m = mult = N, one draw with the spread of N units. Per-unit ad/as for
* shared-diffusion rows.
xpa DA PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xra DA GA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=6400 mult=6400 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
* The gate switch keeps replica A's 2.3 pF off the code-1 node while TRACK is low.
xga T1S RUN GA VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgaoff GA RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdaoff DA RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* LOOP A
* 5T OTA, D against VMID, lvt pair W1 L4 so the tail keeps 0.14 V at ss_cold. Output rises with DA.
xsat SAT PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsa1 SAN1 DA SAT SAT sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsa2 VA VMID SAT SAT sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsan1 SAN1 SAN1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsan2 VA SAN1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvaoff VA RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvazoff VAZ RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* PI network to VSS: 465 kOhm and 2.3 pF of MIM, zero near 0.15 MHz. A MOS capacitor on VDD made the
* word line follow the supply (R39).
* Loop A, broken at T1 with loop B closed (loop bench), codes 1 and 31, TEST low and high: crossover 0.27
* to 0.42 MHz, phase margin 53.6 degrees at ss_cold, 55.2 at tt, 54.5 at ff_hot.
xrza VA VAZ VSS sky130_fd_pr__res_high_po_0p35 l=500
xcia0 VSS VAZ sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xcia1 VSS VAZ sky130_fd_pr__cap_mim_m3_1 w=24 l=24
* T1 preset: QA sits one span below TOP, four NB units through RSP
xrsp TOP QA VSS sky130_fd_pr__res_high_po_0p35 l=196
xqs QA NB QSX VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqsw QSX PRESET VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtvan QA PRESET VA VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtvap QA PRESETB VA VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtzan T1 PRESET VAZ VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtzap T1 PRESETB VAZ VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* BUFFER A
* Unity gain with a push-pull output. Symmetric first stage with an lvt pair whose body is VDD, so body
* effect lifts the pair's sources and keeps 0.3 V on the pair at ff_hot with T1 at 0.15 V. The output
* mirrors are 1:2 with W1 L0.5 units, which doubles the stage's transconductance for one more branch
* current and keeps the mirror poles above 50 MHz.
xbat BAT PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xba1 BAN1 VA BAT VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xba2 BAN2 T1F BAT VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xban1 BAN1 BAN1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xban2 BAN2 BAN2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xban3 BAP3 BAN1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xban4 XA BAN2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbap3 BAP3 BAP3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbap4 XAP BAP3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaoff XA RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xapoff XAP RUN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Class-AB control between the two output gates, carrying the second stage's branch current. AVP sets
* the pull-up's resting current, AVN the pull-down's least current while the pull-up sources hard.
xacn XAP AVN XA VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* The p side is lvt, so that its loop fits under 1.62 V at ss_cold. The nfet switch opens the path from XAP
* at VDD to XA at VSS while TRACK is low, because an lvt pfet at zero gate voltage leaks there.
xacp ACX AVP XAP VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xacs ACX RUN XA VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xavni AVN PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* a quarter of xacn at a quarter of its current
xavn2 AVN AVN AVN1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xavn1 AVN1 AVN1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xavnoff AVN RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xavpi AVP NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Twice the pull-up and about half of xacp, so that the pull-up rests at 166 nA at tt, 37 nA at ss_cold and
* 1.06 uA at ff_hot.
xavp2 AVP AVP AVP1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xavp1 AVP1 AVP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xavpoff AVP RUN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* sinks the ladder's 6.6 to 14.7 uA; L0.35 for the off state
xoa T1 XA VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
* Pull-up for kicks that pull T1 down. It is lvt so that it conducts at ss_cold, and it sits behind a
* regular-Vt switch that opens with TRACK low, because an lvt pfet leaks about 0.4 uA/um at ff_hot.
xoas AS RUNB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoap T1 XAP AS VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Miller capacitor with a nulling resistor whose zero sits near the output pole, about 12 MHz
xcca XA ZA sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xrca ZA T1 VSS sky130_fd_pr__res_high_po_0p35 l=300

* REPLICA B
xpb DB PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 m=18 mult=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrb DB GB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=3600 mult=3600 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
xgb TOPS LOOP GB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgboff GB RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdboff DB RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 1.15 pF MIM slows DB's integration from about 57 MHz to 11 MHz, so loop B's PI network stays small.
xcdb DB VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=24

* LOOP B
xsbt SBT PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsb1 SBN1 DB SBT SBT sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb2 VB VMID SBT SBT sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsbn1 SBN1 SBN1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsbn2 VB SBN1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvboff VB RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvbzoff VBZ RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 140 kOhm and 3.8 pF of MIM to VSS. Loop B, broken at TOP with loop A closed: crossover 0.78 to
* 1.4 MHz, phase margin 66.9 degrees at ss_cold, 72.6 at tt, 77.1 at ff_hot.
xrzb VB VBZ VSS sky130_fd_pr__res_high_po_0p35 l=150
xcib0 VSS VBZ sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcib1 VSS VBZ sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcib2 VSS VBZ sky130_fd_pr__cap_mim_m3_1 w=25 l=25
* TOP preset from replica B as a diode carrying its own current
xtdbn DB PRESET GB VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtdbp DB PRESETB GB VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtvbn GB PRESET VB VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtvbp GB PRESETB VB VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtzbn TOP PRESET VBZ VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtzbp TOP PRESETB VBZ VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* BUFFER B
* As buffer A, with the pull-up carrying the ladder's current and a small lvt pull-down
xbbt BBT PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbb1 BBN1 VB BBT VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbb2 BBN2 TOPF BBT VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbbn1 BBN1 BBN1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbbn2 BBN2 BBN2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbbn3 BBP3 BBN1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbbn4 XBN BBN2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbbp3 BBP3 BBP3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbbp4 XB BBP3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboff XB RUN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbnoff XBN RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Class-AB control. BVN sets the pull-down's resting current, BVP the pull-up's least current while the
* pull-down sinks hard.
xbcn XB BVN XBN VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xbcp XBN BVP XB VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xbvni BVN PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbvn2 BVN BVN BVN1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* a fifth of the pull-down, for about 0.1 uA at rest at tt
xbvn1 BVN1 BVN1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbvnoff BVN RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbvpi BVP NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbvp2 BVP BVP BVP1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbvp1 BVP1 BVP1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbvpoff BVP RUN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* sources the ladder's 6.6 to 14.7 uA from VDD; L0.35 for the off state
xob TOP XB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xobn TOP XBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Miller capacitor with a nulling resistor, as in buffer A
xccb XB ZB sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xrcb ZB TOP VSS sky130_fd_pr__res_high_po_0p35 l=300

* READY
* Each loop's window holds while the OTA's diode branch carries a quarter to three quarters of the tail,
* so while its drain sits within about 40 mV of VMID.
xwa1n WA1 SAN1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=2 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwa1p WA1 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwa2n WA2 SAN1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=2 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwa2p WA2 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 m=6 mult=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwa1off WA1 RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwa2off WA2 RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwa1in WA1B WA1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwa1ip WA1B WA1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwb1n WB1 SBN1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=2 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwb1p WB1 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwb2n WB2 SBN1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=2 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwb2p WB2 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 m=6 mult=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwb1off WB1 RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwb2off WB2 RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwb1in WB1B WB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwb1ip WB1B WB1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* WINB = NAND(LOOP, both windows)
xwi0n WINB LOOP WI1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwi1n WI1 WA1B WI2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwi2n WI2 WA2 WI3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwi3n WI3 WB1B WI4 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwi4n WI4 WB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwi0p WINB LOOP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwi1p WINB WA1B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwi2p WINB WA2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwi3p WINB WB1B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwi4p WINB WB2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Lock is both windows held for an RC time, about 300 ns at tt. A window that drops sooner restarts the
* count, so a loop that only passes through its window does not lock.
xlksw LKX WINB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrlk LKX LKD VSS sky130_fd_pr__res_high_po_0p35 l=400
xclk LKD VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xlkoff LKD WINB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlkin LKB LKD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlkip LKB LKD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlkn LOCK LKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlkp LOCK LKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* READY latches at lock until LOOP falls, so a test-bus step that pulls a drain out of its window cannot
* ground the word line: READYB = NOR(LOCK, READY), READY = NOR(LOOPB, READYB). PRESET clears it on the
* supply ramp, where the latch can power up set.
xrbn1 READYB LOCK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrbn2 READYB READY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrbp1 RBX LOCK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrbp2 READYB READY RBX VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrdn1 READY LOOPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrdn2 READY READYB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrdp1 RDX LOOPB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrdp2 READY READYB RDX VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends
