.subckt denlog_test WL TBUS TEST SEQSTROBE STROBE VDDT VDD VSS

* TEST INVERTER
* minimum size at L 0.35, ioff ff_hot pfet L0.35 Vds1.98: 0.00285 nA/um
xtestn TESTB TEST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtestp TESTB TEST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* TEST GATE
* ron ss_hot W4 Vs0.4: 469, beside 14k of tree and up to 29k of tap (code 3)
* nfet only. TBUS is shared and may sit anywhere from 0 V to VDD while TEST is low, and a pfet at zero
* gate-source voltage from a bus at VDD leaked about 48 nA into WL (1.41 mV of law error at ff_hot).
xgaten WL TEST TBUS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SEQUENCER HEADER
* ioff ff_hot pfet L0.35 Vds1.98: 0.00285 nA/um
* The routed sequencer's clock edges pull VDDT down by 71 mV at ss, 85 C, 1.62 V and 117 mV at ff_hot
* (header bench), where W16 gave 176 and 270 mV. The flow times the slow corner at 1.44 V to cover it.
xheader VDDT TESTB VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=0.35 nf=24 ad=13.92 as=13.92 pd=97.16 ps=97.16

* STROBE
* STROBE is made on VDD, so it is driven low while TEST is low even when VDDT has collapsed.
* output stage twice minimum for the pin, invdelay tt wn0.42 wp0.84 L0.35 fo8: 358 ps
xnandtn STROBEB TEST STROBEX VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xnandsn STROBEX SEQSTROBE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xnandtp STROBEB TEST VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xnandsp STROBEB SEQSTROBE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xstroben STROBE STROBEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xstrobep STROBE STROBEB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends
