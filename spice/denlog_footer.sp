.subckt denlog_footer BOT FOOT VSS

* ron ss_cold W5 Vs0: 151, eight fingers 19 Ohm; ioff ff_hot L0.15 Vds0.477: 0.0099 nA/um, 0.4 nA
xfoot BOT FOOT VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
.ends
