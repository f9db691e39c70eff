.subckt denlog_decode CODE0 CODE1 CODE2 CODE3 CODE4 TCODE0 TCODE1 TCODE2 TCODE3 TCODE4
+ TEST EN PD TRACK READY S0 SB0 S1 SB1 S2 SB2 S3 SB3 S4 SB4 FOOT HOLD VDD VSS

* Every device is L 0.35 because an off pfet_01v8 of L 0.15 leaks tens of nA at ff_hot.
* ioff ff_hot pfet L0.15 Vds1.98: 56.7 nA/um, L0.35: 0.00285 nA/um
* ioff ff_hot nfet L0.35 Vds1.98: 0.00786 nA/um
* Minimum width except where a group says otherwise.

* TEST INVERTER
xtestn TESTB TEST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtestp TESTB TEST VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* CODE MULTIPLEXER
* The TCODE gates are open while TEST is low, so an unpowered sequencer never reaches a logic input.
xcode0n CODE0 TESTB C0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcode0p CODE0 TEST C0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcode0n TCODE0 TEST C0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcode0p TCODE0 TESTB C0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcode1n CODE1 TESTB C1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcode1p CODE1 TEST C1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcode1n TCODE1 TEST C1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcode1p TCODE1 TESTB C1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcode2n CODE2 TESTB C2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcode2p CODE2 TEST C2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcode2n TCODE2 TEST C2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcode2p TCODE2 TESTB C2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcode3n CODE3 TESTB C3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcode3p CODE3 TEST C3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcode3n TCODE3 TEST C3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcode3p TCODE3 TESTB C3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcode4n CODE4 TESTB C4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcode4p CODE4 TEST C4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcode4n TCODE4 TEST C4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcode4p TCODE4 TESTB C4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* TAP LINE DRIVERS
* invdelay tt wn0.42 wp0.84 L0.35 fo8: 358 ps, so twice that size for 16 tree gates and 120 um of line
* Tap 0 breaks before it makes. S0 and SB0 both come from C0, SB0 through one inverter with a low threshold
* and S0 through two whose first has a high one, and both drivers pull up weakly. Each line therefore
* leaves early and arrives late, so the tap-0 pair never joins T1 to VSS through P00.
xc0bn C0B C0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc0bp C0B C0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsb0n SB0 C0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsb0p SB0 C0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0n S0 C0B VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xs0p S0 C0B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsb1n SB1 C1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsb1p SB1 C1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xs1n S1 SB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs1p S1 SB1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsb2n SB2 C2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsb2p SB2 C2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xs2n S2 SB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs2p S2 SB2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* STRING LINES
* two tree gates each, pfet doubled for equal edges
xsb3n SB3 C3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsb3p SB3 C3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs3n S3 SB3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3p S3 SB3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc4bn C4B C4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc4bp C4B C4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ENABLE
* ON = EN and not PD, and in track mode only once READY: ONB = NAND(EN, PDB, TREADY)
xpdbn PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdbp PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreadybn READYB READY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreadybp READYB READY VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtreadytn TREADY TRACK TREADYX VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xtreadyrn TREADYX READYB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xtreadytp TREADY TRACK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xtreadyrp TREADY READYB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xonben ONB EN ONBX VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xonbpdn ONBX PDB ONBY VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
xonbtrn ONBY TREADY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xonbenp ONB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xonbpdp ONB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xonbtrp ONB TREADY VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xonn ON ONB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xonp ON ONB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BIT 4 GATED BY ON
* S4 = NOR(C4B, ONB) and SB4 = NOR(C4, ONB), so neither string half reaches WL unless ON.
* series pfet pair at W0.84
xs4cn S4 C4B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xs4on S4 ONB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xs4cp S4X C4B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xs4op S4 ONB S4X VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xsb4cn SB4 C4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xsb4on SB4 ONB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xsb4cp SB4X C4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xsb4op SB4 ONB SB4X VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.1218 pd=2.26 ps=1.13

* FOOTER DRIVER
* FOOT = NOR(PD, TRACK). The footer is open in track mode, so the bottom segment carries no current.
* rising edge on the 40 um footer gate, each series pfet twice the W1.26 of an inverter (invdelay tt fo8: 358 ps)
xfootpn FOOT PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfoottn FOOT TRACK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfootpp FOOTX PD VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.35 ad=0.3654 as=0.7308 pd=2.81 ps=5.62
xfoottp FOOT TRACK FOOTX VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.35 ad=0.7308 as=0.3654 pd=5.62 ps=2.81

* ZERO DETECT
* NZ = NAND(SB0, SB1, SB2, SB3, C4B) is high for every code but 0. Its five-high nfet stack is W0.84.
xnz0n NZ SB0 NZ1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xnz1n NZ1 SB1 NZ2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
xnz2n NZ2 SB2 NZ3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
xnz3n NZ3 SB3 NZ4 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
xnz4n NZ4 C4B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xnz0p NZ SB0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xnz1p NZ SB1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xnz2p NZ SB2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xnz3p NZ SB3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xnz4p NZ C4B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.0609 as=0.1218 pd=0.71 ps=1.42

* HOLD = NAND(ON, NZ)
xholdon HOLD ON HOLDX VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xholdnz HOLDX NZ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xholdop HOLD ON VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xholdzp HOLD NZ VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
.ends
