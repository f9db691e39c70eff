.subckt denlog_wires VREF WL S0 SB0 S1 SB1 S2 SB2 S3 SB3 S4 SB4 FOOT HOLD VSS

* met1 at 0.15 fF/um over estimated lengths
* Only the routes outside the drawn core remain here. The select lines inside the tree, the taps and BOT
* come with the extracted core.
cvref VREF VSS 7.5f  $ 50 um, pin to ladder top
cwl WL VSS 6f  $ 40 um, tree root to pull-down, test gate and pin
cs0 S0 VSS 3f  $ 20 um, decode to tree edge
csb0 SB0 VSS 3f  $ 20 um
cs1 S1 VSS 3f  $ 20 um
csb1 SB1 VSS 3f  $ 20 um
cs2 S2 VSS 3f  $ 20 um
csb2 SB2 VSS 3f  $ 20 um
cs3 S3 VSS 3f  $ 20 um
csb3 SB3 VSS 3f  $ 20 um
cs4 S4 VSS 3f  $ 20 um
csb4 SB4 VSS 3f  $ 20 um
cfoot FOOT VSS 9f  $ 60 um, decode to footer
chold HOLD VSS 6f  $ 40 um, decode to pull-down
.ends
