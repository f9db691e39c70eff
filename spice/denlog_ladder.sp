.subckt denlog_ladder VREF BOT T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16
+ T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 VSS

* lengths solved by scripts/ladder_solve.py at tt with the footer and the top switch, w 0.69 for every device

* COARSE STRING, 10 uA, 40k with the fine strings
xc4 VREF T24 VSS sky130_fd_pr__res_high_po_0p69 l=1.275
xc3 T24 T16 VSS sky130_fd_pr__res_high_po_0p69 l=2.3
xc2 T16 T8 VSS sky130_fd_pr__res_high_po_0p69 l=4.725
xc1 T8 T1 VSS sky130_fd_pr__res_high_po_0p69 l=16.4

* BOTTOM SEGMENT, 27.48k plus the footer's 19 Ohm
xc0 T1 BOT VSS sky130_fd_pr__res_high_po_0p69 l=57.235

* FINE STRING 3, ten times its 1.14k segment
xf31 VREF T31 VSS sky130_fd_pr__res_high_po_0p69 l=1.24
xf30 T31 T30 VSS sky130_fd_pr__res_high_po_0p69 l=1.645
xf29 T30 T29 VSS sky130_fd_pr__res_high_po_0p69 l=1.74
xf28 T29 T28 VSS sky130_fd_pr__res_high_po_0p69 l=1.84
xf27 T28 T27 VSS sky130_fd_pr__res_high_po_0p69 l=1.945
xf26 T27 T26 VSS sky130_fd_pr__res_high_po_0p69 l=2.065
xf25 T26 T25 VSS sky130_fd_pr__res_high_po_0p69 l=2.19
xf24 T25 T24 VSS sky130_fd_pr__res_high_po_0p69 l=2.325

* FINE STRING 2, ten times its 1.61k segment
xf23 T24 T23 VSS sky130_fd_pr__res_high_po_0p69 l=2.47
xf22 T23 T22 VSS sky130_fd_pr__res_high_po_0p69 l=2.63
xf21 T22 T21 VSS sky130_fd_pr__res_high_po_0p69 l=2.805
xf20 T21 T20 VSS sky130_fd_pr__res_high_po_0p69 l=2.995
xf19 T20 T19 VSS sky130_fd_pr__res_high_po_0p69 l=3.205
xf18 T19 T18 VSS sky130_fd_pr__res_high_po_0p69 l=3.44
xf17 T18 T17 VSS sky130_fd_pr__res_high_po_0p69 l=3.7
xf16 T17 T16 VSS sky130_fd_pr__res_high_po_0p69 l=3.99

* FINE STRING 1, ten times its 2.75k segment
xf15 T16 T15 VSS sky130_fd_pr__res_high_po_0p69 l=4.32
xf14 T15 T14 VSS sky130_fd_pr__res_high_po_0p69 l=4.695
xf13 T14 T13 VSS sky130_fd_pr__res_high_po_0p69 l=5.125
xf12 T13 T12 VSS sky130_fd_pr__res_high_po_0p69 l=5.625
xf11 T12 T11 VSS sky130_fd_pr__res_high_po_0p69 l=6.215
xf10 T11 T10 VSS sky130_fd_pr__res_high_po_0p69 l=6.915
xf9 T10 T9 VSS sky130_fd_pr__res_high_po_0p69 l=7.76
xf8 T9 T8 VSS sky130_fd_pr__res_high_po_0p69 l=8.805

* FINE STRING 0, ten times its 8.25k segment
xf7 T8 T7 VSS sky130_fd_pr__res_high_po_0p69 l=10.13
xf6 T7 T6 VSS sky130_fd_pr__res_high_po_0p69 l=11.87
xf5 T6 T5 VSS sky130_fd_pr__res_high_po_0p69 l=14.24
xf4 T5 T4 VSS sky130_fd_pr__res_high_po_0p69 l=17.68
xf3 T4 T3 VSS sky130_fd_pr__res_high_po_0p69 l=23.12
xf2 T3 T2 VSS sky130_fd_pr__res_high_po_0p69 l=33.04
xf1 T2 T1 VSS sky130_fd_pr__res_high_po_0p69 l=57.275
.ends
