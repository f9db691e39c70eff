.subckt wl_load WL VD VSS

* FEED, 20 um
* met1 at 0.15 fF/um and 0.9 Ohm/um
rfeed WL N0 18
cfeed0 WL VSS 1.5f
cfeed1 N0 VSS 1.5f

* SECTIONS, 2.5 um each
rsec1 N0 N1 2.25
csec1 N1 VSS 0.375f
rsec2 N1 N2 2.25
csec2 N2 VSS 0.375f
rsec3 N2 N3 2.25
csec3 N3 VSS 0.375f
rsec4 N3 N4 2.25
csec4 N4 VSS 0.375f
rsec5 N4 N5 2.25
csec5 N5 VSS 0.375f
rsec6 N5 N6 2.25
csec6 N6 VSS 0.375f
rsec7 N6 N7 2.25
csec7 N7 VSS 0.375f
rsec8 N7 N8 2.25
csec8 N8 VSS 0.375f
rsec9 N8 N9 2.25
csec9 N9 VSS 0.375f
rsec10 N9 N10 2.25
csec10 N10 VSS 0.375f
rsec11 N10 N11 2.25
csec11 N11 VSS 0.375f
rsec12 N11 N12 2.25
csec12 N12 VSS 0.375f
rsec13 N12 N13 2.25
csec13 N13 VSS 0.375f
rsec14 N13 N14 2.25
csec14 N14 VSS 0.375f
rsec15 N14 N15 2.25
csec15 N15 VSS 0.375f
rsec16 N15 N16 2.25
csec16 N16 VSS 0.375f

* ACCESS TRANSISTORS
xcell1 VD N1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcell2 VD N2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcell3 VD N3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcell4 VD N4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcell5 VD N5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcell6 VD N6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcell7 VD N7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcell8 VD N8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcell9 VD N9 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcell10 VD N10 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcell11 VD N11 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcell12 VD N12 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcell13 VD N13 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcell14 VD N14 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcell15 VD N15 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcell16 VD N16 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends wl_load
