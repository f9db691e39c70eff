module denlog_seq (clk, rst_n, tcode, strobe);
  input clk;
  input rst_n;
  output [4:0] tcode;
  output strobe;
  wire \phase[0] ;
  wire _1_;

  sky130_fd_sc_hd__dfrtp_1 \phase_reg[0]  (.CLK(clk), .D(_1_), .RESET_B(rst_n), .Q(\phase[0] ));
  sky130_fd_sc_hd__inv_1 _2_ (.A(\phase[0] ), .Y(_1_));
  sky130_fd_sc_hd__clkinv_1 clkload0 (.A(clk));
  sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
  assign tcode[0] = \phase[0] ;
  sky130_fd_sc_hd__buf_1 _3_ (.A(\phase[0] ), .X(strobe));
  sky130_fd_sc_hd__buf_1 _4b_ (.A(_1_), .X(tcode[1]));
  sky130_fd_sc_hd__buf_1 _5b_ (.A(_1_), .X(tcode[2]));
  sky130_fd_sc_hd__buf_1 _6b_ (.A(_1_), .X(tcode[3]));
  sky130_fd_sc_hd__buf_1 _7b_ (.A(_1_), .X(tcode[4]));
endmodule
