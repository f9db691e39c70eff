.subckt denlog_core VREF T1 WL FOOT S0 SB0 S1 SB1 S2 SB2 S3 SB3 S4 SB4 VSS
xladder VREF BOT T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16
+ T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 VSS denlog_ladder
xfooter BOT FOOT VSS denlog_footer
xtree T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16
+ T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31
+ WL S0 SB0 S1 SB1 S2 SB2 S3 SB3 S4 SB4 VSS denlog_tree
.ends
