.subckt denlog_tree T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16
+ T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31
+ WL S0 SB0 S1 SB1 S2 SB2 S3 SB3 S4 SB4 VSS

* ron ss_hot W0.84 Vs0.4: 2.82k, five in series onto the 5 pF test bus
* Drains face the ladder. Sources sit on the diffusion shared with the sibling switch.

* STRING 0
xtap00 VSS SB0 P00 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.3108 as=0.189 pd=2.42 ps=1.29
xtap01 T1 S0 P00 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.3108 as=0.189 pd=2.42 ps=1.29
xtap02 T2 SB0 P01 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.3108 as=0.189 pd=2.42 ps=1.29
xtap03 T3 S0 P01 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.3108 as=0.189 pd=2.42 ps=1.29
xtap04 T4 SB0 P02 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.3108 as=0.189 pd=2.42 ps=1.29
xtap05 T5 S0 P02 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.3108 as=0.189 pd=2.42 ps=1.29
xtap06 T6 SB0 P03 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.3108 as=0.189 pd=2.42 ps=1.29
xtap07 T7 S0 P03 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.3108 as=0.189 pd=2.42 ps=1.29
xpair00 P00 SB1 Q00 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.3108 as=0.189 pd=2.42 ps=1.29
xpair01 P01 S1 Q00 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.3108 as=0.189 pd=2.42 ps=1.29
xpair02 P02 SB1 Q01 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.3108 as=0.189 pd=2.42 ps=1.29
xpair03 P03 S1 Q01 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.3108 as=0.189 pd=2.42 ps=1.29
xquad00 Q00 SB2 ROOT0 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.3108 as=0.189 pd=2.42 ps=1.29
xquad01 Q01 S2 ROOT0 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.3108 as=0.189 pd=2.42 ps=1.29

* STRING 1
xtap10 T8 SB0 P10 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.3108 as=0.189 pd=2.42 ps=1.29
xtap11 T9 S0 P10 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.3108 as=0.189 pd=2.42 ps=1.29
xtap12 T10 SB0 P11 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.3108 as=0.189 pd=2.42 ps=1.29
xtap13 T11 S0 P11 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.3108 as=0.189 pd=2.42 ps=1.29
xtap14 T12 SB0 P12 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.3108 as=0.189 pd=2.42 ps=1.29
xtap15 T13 S0 P12 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.3108 as=0.189 pd=2.42 ps=1.29
xtap16 T14 SB0 P13 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.3108 as=0.189 pd=2.42 ps=1.29
xtap17 T15 S0 P13 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.3108 as=0.189 pd=2.42 ps=1.29
xpair10 P10 SB1 Q10 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.3108 as=0.189 pd=2.42 ps=1.29
xpair11 P11 S1 Q10 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.3108 as=0.189 pd=2.42 ps=1.29
xpair12 P12 SB1 Q11 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.3108 as=0.189 pd=2.42 ps=1.29
xpair13 P13 S1 Q11 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.3108 as=0.189 pd=2.42 ps=1.29
xquad10 Q10 SB2 ROOT1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.3108 as=0.189 pd=2.42 ps=1.29
xquad11 Q11 S2 ROOT1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.3108 as=0.189 pd=2.42 ps=1.29

* STRING 2
xtap20 T16 SB0 P20 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.3108 as=0.189 pd=2.42 ps=1.29
xtap21 T17 S0 P20 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.3108 as=0.189 pd=2.42 ps=1.29
xtap22 T18 SB0 P21 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.3108 as=0.189 pd=2.42 ps=1.29
xtap23 T19 S0 P21 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.3108 as=0.189 pd=2.42 ps=1.29
xtap24 T20 SB0 P22 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.3108 as=0.189 pd=2.42 ps=1.29
xtap25 T21 S0 P22 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.3108 as=0.189 pd=2.42 ps=1.29
xtap26 T22 SB0 P23 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.3108 as=0.189 pd=2.42 ps=1.29
xtap27 T23 S0 P23 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.3108 as=0.189 pd=2.42 ps=1.29
xpair20 P20 SB1 Q20 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.3108 as=0.189 pd=2.42 ps=1.29
xpair21 P21 S1 Q20 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.3108 as=0.189 pd=2.42 ps=1.29
xpair22 P22 SB1 Q21 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.3108 as=0.189 pd=2.42 ps=1.29
xpair23 P23 S1 Q21 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.3108 as=0.189 pd=2.42 ps=1.29
xquad20 Q20 SB2 ROOT2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.3108 as=0.189 pd=2.42 ps=1.29
xquad21 Q21 S2 ROOT2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.3108 as=0.189 pd=2.42 ps=1.29

* STRING 3
xtap30 T24 SB0 P30 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.3108 as=0.189 pd=2.42 ps=1.29
xtap31 T25 S0 P30 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.3108 as=0.189 pd=2.42 ps=1.29
xtap32 T26 SB0 P31 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.3108 as=0.189 pd=2.42 ps=1.29
xtap33 T27 S0 P31 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.3108 as=0.189 pd=2.42 ps=1.29
xtap34 T28 SB0 P32 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.3108 as=0.189 pd=2.42 ps=1.29
xtap35 T29 S0 P32 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.3108 as=0.189 pd=2.42 ps=1.29
xtap36 T30 SB0 P33 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.3108 as=0.189 pd=2.42 ps=1.29
xtap37 T31 S0 P33 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.3108 as=0.189 pd=2.42 ps=1.29
xpair30 P30 SB1 Q30 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.3108 as=0.189 pd=2.42 ps=1.29
xpair31 P31 S1 Q30 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.3108 as=0.189 pd=2.42 ps=1.29
xpair32 P32 SB1 Q31 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.3108 as=0.189 pd=2.42 ps=1.29
xpair33 P33 S1 Q31 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.3108 as=0.189 pd=2.42 ps=1.29
xquad30 Q30 SB2 ROOT3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.3108 as=0.189 pd=2.42 ps=1.29
xquad31 Q31 S2 ROOT3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.3108 as=0.189 pd=2.42 ps=1.29

* STRING SELECT
xstring0 ROOT0 SB3 HALF0 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.3108 as=0.189 pd=2.42 ps=1.29
xstring1 ROOT1 S3 HALF0 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.3108 as=0.189 pd=2.42 ps=1.29
xstring2 ROOT2 SB3 HALF1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.3108 as=0.189 pd=2.42 ps=1.29
xstring3 ROOT3 S3 HALF1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.3108 as=0.189 pd=2.42 ps=1.29
xhalf0 HALF0 SB4 WL VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.3108 as=0.189 pd=2.42 ps=1.29
xhalf1 HALF1 S4 WL VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.3108 as=0.189 pd=2.42 ps=1.29
.ends
