.subckt denlog_track VREF TOP T1 TRACK PD READY VDD VSS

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
xtop15 VREF TRACKB TOP VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.25 as=2.5 pd=5.5 ps=11

* READY
xreadyoff READY VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
