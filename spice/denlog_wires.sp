.subckt denlog_wires VREF VREF_FAR WL S0 SB0 S1 SB1 S2 SB2 S3 SB3 S4 SB4 FOOT HOLD VSS_CORE VSS

* met1 at 0.15 fF/um over estimated lengths
* Only the routes outside the drawn core remain here. The select lines inside the tree, the taps and BOT
* come with the extracted core.
cvref VREF VSS 7.5f  $ 50 um, pin to ladder top

* LADDER CURRENT ROUTES
* Both carry the ladder's 10 uA (13.3 uA at ff_hot), so the macro must draw them wide: 4 um of met2 and
* four vias at each end, 0.125 Ohm/sq and 4.5 Ohm a via. 50 um of minimum met1 would be about 45 Ohm.
rvref VREF VREF_FAR 2.7  $ 50 um, pin to the top switch
rvss VSS_CORE VSS 2.4  $ 40 um, footer and core rings to the VSS pin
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
