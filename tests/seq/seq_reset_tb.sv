// Reset test of the test sequencer from an unknown start, for the RTL and the routed netlist alike.
`timescale 1ns / 1ps

module seq_reset_tb;

  localparam real PERIOD = 100.0;
  localparam int CLOCKS_IN_RESET = 3;
  localparam int CLOCKS_AFTER = 40;  // past two strobes

  logic clk = 1'bx;
  logic rst_n = 1'bx;
  logic [4:0] tcode;
  logic strobe;

  logic watching = 1'b0;
  int samples = 0;
  int unknowns = 0;
  int glitches = 0;
  int start_unknowns;  // output bits unknown before reset

  denlog_seq dut (
      .clk,
      .rst_n,
      .tcode,
      .strobe
  );

  function automatic int unknown_bits(input logic [5:0] bits);
    int count = 0;
    foreach (bits[i]) if (bits[i] !== 1'b0 && bits[i] !== 1'b1) count++;
    return count;
  endfunction

  task automatic sample(input string when);
    int count;
    count = unknown_bits({tcode, strobe});
    samples++;
    unknowns += count;
    if (count > 0) $display("UNKNOWN %0.1f ns %s: tcode %b strobe %b", $realtime, when, tcode, strobe);
  endtask

  // An unknown that comes and goes between samples is counted too.
  always @(tcode or strobe) begin
    if (watching && unknown_bits({tcode, strobe}) > 0) begin
      glitches++;
      unknowns += unknown_bits({tcode, strobe});
      $display("UNKNOWN %0.1f ns between samples: tcode %b strobe %b", $realtime, tcode, strobe);
    end
  end

  initial begin
    #(PERIOD / 2);
    start_unknowns = unknown_bits({tcode, strobe});
    #(PERIOD / 2);

    // RESET WITH THE CLOCK UNKNOWN
    rst_n = 1'b0;
    #(PERIOD / 4);
    watching = 1'b1;
    sample("reset, clock unknown");

    // RESET WITH THE CLOCK RUNNING
    clk = 1'b0;
    #(PERIOD / 4);
    sample("reset, clock low");
    fork
      forever #(PERIOD / 2) clk = ~clk;
    join_none
    repeat (CLOCKS_IN_RESET) @(negedge clk) sample("reset, clock running");

    // RELEASE
    @(posedge clk);
    #(PERIOD / 4);
    rst_n = 1'b1;
    repeat (CLOCKS_AFTER) @(negedge clk) sample("after reset");

    $display("SUMMARY samples %0d unknowns %0d glitches %0d start %0d", samples, unknowns, glitches,
             start_unknowns);
    $finish;
  end

endmodule
