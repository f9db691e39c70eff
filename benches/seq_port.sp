.subckt seq_port TCLK RST_N TCODE0 TCODE1 TCODE2 TCODE3 TCODE4 SEQSTROBE VDDT VSS

* BRIDGES
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=200p t_fall=200p

* INPUT CELLS
xclk TCLK CLK_CELL VDDT VSS seq_buffer
xrst RST_N RST_CELL VDDT VSS seq_buffer
aclk [CLK_CELL RST_CELL] [clk_logic rst_logic] seq_in

* RTL
* The deck defines the d_cosim model seq_rtl, because only the deck knows where the compiled RTL lies.
aseq [clk_logic rst_logic] [tcode4_logic tcode3_logic tcode2_logic tcode1_logic tcode0_logic strobe_logic] seq_rtl

* OUTPUT CELLS
aout [tcode0_logic tcode1_logic tcode2_logic tcode3_logic tcode4_logic strobe_logic]
+ [TCODE0_BRIDGE TCODE1_BRIDGE TCODE2_BRIDGE TCODE3_BRIDGE TCODE4_BRIDGE STROBE_BRIDGE] seq_out
rout0 TCODE0_BRIDGE TCODE0_DRIVE 500
rout1 TCODE1_BRIDGE TCODE1_DRIVE 500
rout2 TCODE2_BRIDGE TCODE2_DRIVE 500
rout3 TCODE3_BRIDGE TCODE3_DRIVE 500
rout4 TCODE4_BRIDGE TCODE4_DRIVE 500
rstrobe STROBE_BRIDGE STROBE_DRIVE 500
xout0 TCODE0_DRIVE TCODE0 VDDT VSS seq_buffer
xout1 TCODE1_DRIVE TCODE1 VDDT VSS seq_buffer
xout2 TCODE2_DRIVE TCODE2 VDDT VSS seq_buffer
xout3 TCODE3_DRIVE TCODE3 VDDT VSS seq_buffer
xout4 TCODE4_DRIVE TCODE4 VDDT VSS seq_buffer
xstrobe STROBE_DRIVE SEQSTROBE VDDT VSS seq_buffer

* RAIL
* The flip-flops and gates that the RTL stands for are not in the netlist, so their rail load is a capacitor.
crail VDDT VSS 1p
.ends seq_port

.subckt seq_buffer A X VDDT VSS

* sized as the kit's hd buf_2, output fingers merged
xn1 MID A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1 MID A VDDT VDDT sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xn2 X MID VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xp2 X MID VDDT VDDT sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends seq_buffer
