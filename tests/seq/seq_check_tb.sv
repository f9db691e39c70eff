// Self-checking testbench of the test sequencer against its reference model, with resets at random times.
`timescale 1ns / 1ps

module seq_check_tb;

  localparam real PERIOD = 100.0;
  localparam int SEED = 7919;
  localparam int RESETS = 12;
  localparam int LONGEST_RUN = 700;       // clocks between random resets, at most
  localparam int DWELL = 16;
  localparam int STROBE_CLOCK = 12;
  localparam int CODES = 32;
  localparam int PASSES = 2;
  localparam int PRINTED = 40;            // failure lines printed, the rest only counted

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic [4:0] tcode;
  logic strobe;
  logic [4:0] model_code;
  logic model_strobe;

  integer seed = SEED;
  int checks = 0;
  int failures = 0;
  int resets = 0;
  int wraps = 0;              // wraps from 31 to 0 since the last reset
  int clocks_held = 0;        // rising edges since the code last changed
  logic [4:0] last_code = '0;
  logic last_strobe = 1'b0;
  int strobes [CODES];

  denlog_seq dut (
      .clk,
      .rst_n,
      .tcode,
      .strobe
  );

  seq_model model (
      .clk,
      .rst_n,
      .code  (model_code),
      .strobe(model_strobe)
  );

  always #(PERIOD / 2) clk = ~clk;

  // CHECKS
  task automatic check(input bit pass, input string what);
    checks++;
    if (!pass) begin
      failures++;
      if (failures <= PRINTED)
        $display("FAIL %0.1f ns %s: tcode %0d strobe %b, model %0d %b, held %0d", $realtime, what, tcode,
                 strobe, model_code, model_strobe, clocks_held);
    end
  endtask

  always @(posedge clk) if (rst_n === 1'b1) clocks_held++;

  always @(negedge rst_n) begin
    clocks_held = 0;
    wraps = 0;
  end

  // SAMPLES ON THE FALLING EDGE
  always @(negedge clk) begin
    check((^{tcode, strobe}) !== 1'bx, "unknown output");
    check(tcode === model_code && strobe === model_strobe, "model mismatch");

    if (rst_n === 1'b0) begin
      check(tcode === 5'd0 && strobe === 1'b0, "reset value");
      last_code = '0;
      clocks_held = 0;
    end else begin
      if (tcode !== last_code) begin
        check(clocks_held == DWELL, "dwell");
        check(tcode === 5'(last_code + 5'd1), "code order");
        if (last_code == 5'd31) begin
          check(tcode === 5'd0, "wrap");
          wraps++;
        end
        clocks_held = 0;
      end else begin
        check(clocks_held < DWELL, "code held too long");
      end

      check(strobe === (clocks_held >= STROBE_CLOCK), "strobe");
      if (strobe && !last_strobe) strobes[tcode]++;
      last_code = tcode;
    end
    last_strobe = strobe;
  end

  // STIMULUS
  // Reset changes at least 10.5 ns away from the falling edge, where outputs are sampled, so that the routed
  // netlist with unit delays has settled by the sample. The half nanosecond keeps it off every clock edge.
  function automatic real random_offset();
    real offset;
    offset = 5.5 + ($urandom(seed) % 34);
    if ($urandom(seed) % 2) offset += 55.0;
    return offset;
  endfunction

  task automatic pulse_reset();
    @(posedge clk);
    #(random_offset());
    rst_n = 1'b0;
    resets++;
    $display("RESET %0.1f ns at code %0d, strobe %b, %0d clocks held", $realtime, tcode, strobe, clocks_held);
    repeat (1 + $urandom(seed) % 3) @(posedge clk);
    #(random_offset());
    rst_n = 1'b1;
  endtask

  // The first reset is a real edge after time 0, because an initial value of 0 may raise no event.
  initial begin
    #(PERIOD / 4);
    rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #(random_offset());
    rst_n = 1'b1;

    repeat (RESETS) begin
      repeat (1 + $urandom(seed) % LONGEST_RUN) @(posedge clk);
      pulse_reset();
    end

    // two whole passes after the last reset
    repeat (PASSES * CODES * DWELL + 2 * DWELL) @(posedge clk);
    @(negedge clk);

    check(wraps >= PASSES, "passes after the last reset");
    foreach (strobes[code]) check(strobes[code] >= PASSES, $sformatf("strobes at code %0d", code));

    $display("SUMMARY checks %0d failures %0d resets %0d wraps %0d", checks, failures, resets, wraps);
    $finish;
  end

endmodule
