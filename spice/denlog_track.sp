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
xrunpn RUN PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xruntn RUN TRACKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrunpp RUNX PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xruntp RUN TRACKB RUNX VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrunbn RUNB RUN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrunbp RUNB RUN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* UNIT CURRENT
xmaster VIX PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xru0 VIX RU1 VSS sky130_fd_pr__res_high_po_0p35 l=77.5
xru1 RU1 RU2 VSS sky130_fd_pr__res_high_po_0p35 l=77.5
xru2 RU2 RU3 VSS sky130_fd_pr__res_high_po_0p35 l=77.5
xru3 RU3 RU4 VSS sky130_fd_pr__res_high_po_0p35 l=77.5
xru4 RU4 RU5 VSS sky130_fd_pr__res_high_po_0p35 l=77.5
xru5 RU5 RU6 VSS sky130_fd_pr__res_high_po_0p35 l=77.5
xru6 RU6 RU7 VSS sky130_fd_pr__res_high_po_0p35 l=77.5
xru7 RU7 VSS VSS sky130_fd_pr__res_high_po_0p35 l=77.5
xpgoff PG RUN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* VREF AMPLIFIER
xvit VIT PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvitm VIT VMID VMT VMT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvi1 VN1 VREF VIT VIT sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvi2 VN2 VIX VIT VIT sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvn1 VN1 VN1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvn2 VN2 VN2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvn3 VP3 VN1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvn4 PG VN2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvp3 VP3 VP3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvp4 PG VP3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* NFET BIAS
xnbp NB PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnboff NB RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DRAIN REFERENCE
xmidsw VMT RUNB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmid1 VMID VMID VMT VMT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmid2 VSS VSS VMID VMID sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* REPLICA A
xpa DA PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xra DA GA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=6400 mult=6400 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
xga T1S RUN GA VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgaoff GA RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdaup DA RUN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* LOOP A
xsat SAT NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsa1 SAP1 VMID SAT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsa2 SAP2 DA SAT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsap1 SAP1 SAP1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsap2 SAP2 SAP2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsap3 SAN3 SAP1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsap4 VA SAP2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsan3 SAN3 SAN3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsan4 VA SAN3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrza VA VAZ VSS sky130_fd_pr__res_high_po_0p35 l=500
xcia VAZ VSS sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xvaoff VA RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BUFFER A
xbat BAT PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xba1 BAN1 VA BAT VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xba2 BAN2 T1 BAT VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xban1 BAN1 BAN1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xban2 BAN2 BAN2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xban3 BAP3 BAN1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xban4 XA BAN2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbap3 BAP3 BAP3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbap4 XA BAP3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaoff XA RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoa T1 XA VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcca XA T1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* REPLICA B
xpb DB PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=12 m=6 mult=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrb DB GB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1200 mult=1200 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
xgb TOPS RUN GB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgboff GB RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdbup DB RUN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcdb DB VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=24

* LOOP B
xsbt SBT NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsb1 SBP1 VMID SBT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsb2 SBP2 DB SBT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsbp1 SBP1 SBP1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsbp2 SBP2 SBP2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsbp3 SBN3 SBP1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsbp4 VB SBP2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsbn3 SBN3 SBN3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsbn4 VB SBN3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrzb VB VBZ VSS sky130_fd_pr__res_high_po_0p35 l=300
xcib VBZ VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xvboff VB RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BUFFER B
xbbt BBT PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbb1 BBN1 VB BBT VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbb2 BBN2 TOP BBT VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbbn1 BBN1 BBN1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbbn2 BBN2 BBN2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbbn3 BBP3 BBN1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbbn4 XB BBN2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbbp3 BBP3 BBP3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbbp4 XB BBP3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboff XB RUN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xob TOP XB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xccb XB TOP sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* READY
xwa1 WA1 SAP1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwa1n WA1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwa1off WA1 RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwa2 WA2 SAP2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwa2n WA2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwa2off WA2 RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwb1 WB1 SBP1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwb1n WB1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwb1off WB1 RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwb2 WB2 SBP2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwb2n WB2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwb2off WB2 RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrd0n READYB WA1 RD1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrd0p READYB WA1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrd1n RD1 WA2 RD2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrd1p READYB WA2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrd2n RD2 WB1 RD3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrd2p READYB WB1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrd3n RD3 WB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrd3p READYB WB2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrdon READY READYB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrdor READY RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrdop RDX READYB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrdrp READY RUNB RDX VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends
