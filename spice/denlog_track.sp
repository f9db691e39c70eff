.subckt denlog_track VREF TOP TOPS T1 T1S TRACK PD READY VDD VSS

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
* PRESET runs for an RC time after RUN rises, so it needs no bias current: about 250 ns at tt, 300 ns at
* ss_cold, 200 ns at ff_hot. While it is high the start-up amplifier takes PG down, the replica drains and
* VMID are held at VDD/2, and the integrators stay switched off.
xstsw STX RUNB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrst STX STD VSS sky130_fd_pr__res_high_po_0p35 l=700
xcst STD VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xstoff STD RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* two inverters square up the slow edge of STD
xstin1 STDB STD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstip1 STDB STD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xstin2 STDD STDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstip2 STDD STDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* PRESET = NOR(RUNB, STDD), LOOP = RUN and not PRESET
xpsn1 PRESET RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpsn2 PRESET STDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpsp1 PSX RUNB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpsp2 PRESET STDD PSX VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpsbn PRESETB PRESET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpsbp PRESETB PRESET VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlpn1 LOOPB RUN LPX VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlpn2 LPX PRESETB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlpp1 LOOPB RUN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlpp2 LOOPB PRESETB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlpn LOOP LOOPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlpp LOOP LOOPB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* Half-VDD divider, 90 uA during PRESET only. Its switches are wide, so that their on-resistance moves VP
* by about a millivolt against 10 kOhm. They open two gates after the preset gates, because VP jumps
* towards VDD once the nfet is off.
xprn1 PRD PRESETB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprp1 PRD PRESETB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xprn2 PRDB PRD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprp2 PRDB PRD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvpp VPT PRDB VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrvp1 VPT VP VSS sky130_fd_pr__res_high_po_0p35 l=10.5
xrvp2 VP VPB VSS sky130_fd_pr__res_high_po_0p35 l=10.5
xvpn VPB PRD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* VMID has a divider of its own, 18 uA during PRESET, so that a replica drain pulled hard during the
* preset cannot drag the reference with it.
xvmpp VMPT PRDB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrvm1 VMPT VM VSS sky130_fd_pr__res_high_po_0p35 l=50
xrvm2 VM VMPB VSS sky130_fd_pr__res_high_po_0p35 l=50
xvmpn VMPB PRD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* lvt gates, which still conduct at VDD/2 at ss_cold
xtvmn VM PRESET VMID VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtvmp VM PRESETB VMID VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtdan VP PRESET DA VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtdap VP PRESETB DA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtdbn VP PRESET DB VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtdbp VP PRESETB DB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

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
* Start-up amplifier, on during PRESET only: a symmetric OTA with about 10 uA from a resistor tail, which
* slews PG's 4 pF of mirror gates down from VDD and holds VIX at VREF while the VREF amplifier catches up.
xsusw SUX PRESETB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrsu SUX SUT VSS sky130_fd_pr__res_high_po_0p35 l=100
xsu1 SN1 VREF SUT SUT sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsu2 SN2 VIX SUT SUT sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsun1 SN1 SN1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsun2 SN2 SN2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsun3 SP3 SN1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsun4 SUO SN2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsup3 SP3 SP3 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsup4 SUO SP3 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn1off SN1 PRESETB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn2off SN2 PRESETB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp3off SP3 PRESET VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsuon SUO PRESET PG VSS sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsuop SUO PRESETB PG VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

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

* DRAIN REFERENCE
* VMID = VDD/2 from two equal lvt diodes, each in its own well: 93 nA at tt, 13 nA at ss_cold, 228 nA at ff_hot.
* The loops hold both replica drains at VMID, the access cells' drain level in the benches.
xmidsw VMT RUNB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmid1 VMID VMID VMT VMT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmid2 VSS VSS VMID VMID sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slows VMID's drift from the preset level to its own, which the replica drains must follow
xcmid VMID VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* REPLICA A
* 6400 units at the unit current, B 3600 units at 32 times it, so B's current is 18 units of the mirror.
* B sets the span's spread: one unit spreads 1.52 in ln I at 0.324 V of gate, 0.9 mV of span at 3600.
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
xsat SAT PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsa1 SAN1 DA SAT SAT sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsa2 VAO VMID SAT SAT sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsan1 SAN1 SAN1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsan2 VAO SAN1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvaoff VAO RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The integrator keeps its charge while LOOP is low, so a wake starts from the last lock. L1 for 0.1 pA off.
xvas VAO LOOP VA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* PI network to VSS: 465 kOhm and 2.3 pF of MIM, zero near 0.15 MHz. A MOS capacitor on VDD made the
* word line follow the supply (R39).
* Loop A, broken at T1 with loop B closed (scratch AC deck, Middlebrook double injection), codes 1 and 31,
* TEST low and high: crossover 0.50 to 0.79 MHz, phase margin 52 degrees at ss_cold, 58 at tt, 59 at ff_hot.
xrza VA VAZ VSS sky130_fd_pr__res_high_po_0p35 l=500
xcia0 VSS VAZ sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xcia1 VSS VAZ sky130_fd_pr__cap_mim_m3_1 w=24 l=24
* BUFFER A
* Unity gain, symmetric first stage with an lvt pair whose body is VDD. Body effect lifts the pair's
* sources at low input, which keeps 0.3 V on the pair at ff_hot with T1 at 0.15 V. Closed-loop
* bandwidth 8 to 10 MHz into 2.3 pF (scratch AC). The ladder's current is its pull-up.
xbat BAT PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xba1 BAN1 VA BAT VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xba2 BAN2 T1 BAT VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xban1 BAN1 BAN1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xban2 BAN2 BAN2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xban3 BAP3 BAN1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xban4 XA BAN2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbap3 BAP3 BAP3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbap4 XA BAP3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaoff XA RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* sinks 6.6 to 14.4 uA, vdsat 87 mV against 148 mV at ff_hot; L0.35 for the off state
xoa T1 XA VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcca XA T1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* REPLICA B
xpb DB PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 m=18 mult=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrb DB GB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=3600 mult=3600 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
xgb TOPS LOOP GB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgboff GB RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdboff DB RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 1.15 pF MIM slows DB's integration from about 57 MHz to 11 MHz, so loop B's PI network stays small.
xcdb DB VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=24

* LOOP B
xsbt SBT PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsb1 SBN1 DB SBT SBT sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb2 VBO VMID SBT SBT sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsbn1 SBN1 SBN1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsbn2 VBO SBN1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvboff VBO RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvbs VBO LOOP VB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 140 kOhm and 3.8 pF of MIM to VSS. Loop B, broken at TOP with loop A closed: crossover 0.74 to
* 1.3 MHz, phase margin 64 degrees at ss_cold, 74 at tt, 80 at ff_hot.
xrzb VB VBZ VSS sky130_fd_pr__res_high_po_0p35 l=150
xcib0 VSS VBZ sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcib1 VSS VBZ sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcib2 VSS VBZ sky130_fd_pr__cap_mim_m3_1 w=25 l=25
* Replica B's gate on TOP during PRESET as well, beside xgb
xtgb TOPS PRESET GB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* BUFFER B
xbbt BBT PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbb1 BBN1 VB BBT VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbb2 BBN2 TOP BBT VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbbn1 BBN1 BBN1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbbn2 BBN2 BBN2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbbn3 BBP3 BBN1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbbn4 XB BBN2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbbp3 BBP3 BBP3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbbp4 XB BBP3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboff XB RUN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* sources 6.6 to 14.4 uA from VDD; L0.35 for the off state
xob TOP XB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xccb XB TOP sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* READY
* Each loop's window holds while the OTA's diode branch carries a quarter to three quarters of the tail,
* so while its drain sits within about 40 mV of VMID.
xwa1n WA1 SAN1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=2 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwa1p WA1 PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwa2n WA2 SAN1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=2 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwa2p WA2 PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 m=3 mult=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwa1off WA1 RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwa2off WA2 RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwa1in WA1B WA1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwa1ip WA1B WA1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwb1n WB1 SBN1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=2 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwb1p WB1 PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwb2n WB2 SBN1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=2 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwb2p WB2 PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 m=3 mult=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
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
* Lock is the window held for an RC time, about 300 ns at tt, longer than the loops take to settle from
* a preset. A window that drops sooner restarts the count.
xlksw LKX WINB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrlk LKX LKD VSS sky130_fd_pr__res_high_po_0p35 l=400
xclk LKD VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xlkoff LKD WINB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlkin LKB LKD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlkip LKB LKD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* READY latches at lock until RUN falls: READYB = NOR(LOCK, READY), READY = NOR(RUNB, READYB)
xlkn LOCK LKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlkp LOCK LKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrbn1 READYB LOCK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrbn2 READYB READY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrbp1 RBX LOCK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrbp2 READYB READY RBX VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrdn1 READY RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrdn2 READY READYB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrdp1 RDX RUNB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrdp2 READY READYB RDX VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends
