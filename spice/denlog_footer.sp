.subckt denlog_footer BOT FOOT VSS

* ron ff_hot W5 Vs0: 187, eight fingers 23.4 Ohm (19.0 at tt); ioff ff_hot L0.15 Vds0.477: 0.0099 nA/um, 0.4 nA
* One instance a finger. The outer sources belong to the end fingers alone, the shared regions are split.
xfoot0 BOT FOOT VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.25 as=2.5 pd=5.5 ps=11
xfoot1 BOT FOOT VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.25 as=1.25 pd=5.5 ps=5.5
xfoot2 BOT FOOT VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.25 as=1.25 pd=5.5 ps=5.5
xfoot3 BOT FOOT VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.25 as=1.25 pd=5.5 ps=5.5
xfoot4 BOT FOOT VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.25 as=1.25 pd=5.5 ps=5.5
xfoot5 BOT FOOT VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.25 as=1.25 pd=5.5 ps=5.5
xfoot6 BOT FOOT VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.25 as=1.25 pd=5.5 ps=5.5
xfoot7 BOT FOOT VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.25 as=2.5 pd=5.5 ps=11
.ends
