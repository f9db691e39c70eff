.subckt denlog_out WL HOLD VSS

* ron tt W1 Vs0: 815, ss_hot W1 Vs0: 1.25k; ioff ff_hot L0.15 Vds0.477: 0.0099 nA/um
xpull WL HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
