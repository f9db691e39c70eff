// Reference model of the test sequencer, taken from the clocks counted since reset.
`timescale 1ns / 1ps

module seq_model (
    input  logic       clk,
    input  logic       rst_n,
    output logic [4:0] code,
    output logic       strobe
);

  localparam int DWELL = 16;        // clocks per code
  localparam int STROBE_CLOCK = 12; // clock after a code change on which strobe rises
  localparam int CODES = 32;

  int unsigned clocks;  // rising edges since reset was released

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) clocks <= 0;
    else clocks <= clocks + 1;
  end

  assign code   = 5'((clocks / DWELL) % CODES);
  assign strobe = (clocks % DWELL) >= STROBE_CLOCK;

endmodule
