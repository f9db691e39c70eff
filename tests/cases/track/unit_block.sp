.subckt unit_block VREF PG VIX VDD VSS
xrun RUN PG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmaster VIX PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xru0 VIX RU1 VSS sky130_fd_pr__res_high_po_0p35 l=77.5
xru1 RU1 RU2 VSS sky130_fd_pr__res_high_po_0p35 l=77.5
xru2 RU2 RU3 VSS sky130_fd_pr__res_high_po_0p35 l=77.5
xru3 RU3 RU4 VSS sky130_fd_pr__res_high_po_0p35 l=77.5
xru4 RU4 RU5 VSS sky130_fd_pr__res_high_po_0p35 l=77.5
xru5 RU5 RU6 VSS sky130_fd_pr__res_high_po_0p35 l=77.5
xru6 RU6 RU7 VSS sky130_fd_pr__res_high_po_0p35 l=77.5
xru7 RU7 VSS VSS sky130_fd_pr__res_high_po_0p35 l=77.5
xpa DA PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xra DA GA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=6400 mult=6400
+ ad=0.0609 as=0.0609 pd=0.71 ps=0.71
.ends
