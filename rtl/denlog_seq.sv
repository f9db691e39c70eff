// Test sequencer that steps the DAC through its 32 codes and strobes each one for the tester.
`timescale 1ns / 1ps

module denlog_seq (
    input  logic       clk,
    input  logic       rst_n,
    output logic [4:0] tcode,
    output logic       strobe
);

  localparam logic [3:0] STROBE_CLOCK = 4'd12;  // strobe rises 12 clocks after a code change

  logic [3:0] phase;  // clocks since the last code change
  logic [3:0] phase_next;

  assign phase_next = phase + 4'd1;

  // CODE AND STROBE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase  <= '0;
      tcode  <= '0;
      strobe <= 1'b0;
    end else begin
      phase  <= phase_next;
      strobe <= (phase_next >= STROBE_CLOCK);
      if (phase == 4'd15) tcode <= tcode + 5'd1;
    end
  end

endmodule
