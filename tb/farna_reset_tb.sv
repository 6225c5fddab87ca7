// Reset test of the digital top and the front end model, counting unknown outputs.
`timescale 1ns / 1fs

module farna_reset_tb;

  localparam real CLOCK_NS = 10.0;
  localparam real PI = 3.14159265358979;
  localparam int  RESET_CYCLES = 4;
  localparam int  RUN_CYCLES = 40;

  logic       clk = 1'b0;
  logic       sample_clk = 1'b0;
  logic       rst_n;
  logic       step;
  logic       short_on;
  logic       tone_on;
  logic       tone_gnd;
  logic       mon_on;
  logic [2:0] state;
  logic       sdi;
  logic       sen;
  logic       sdo;
  logic [6:0] trim1;
  logic [7:0] trim2;
  logic       en1;
  logic       en2;
  logic       blank;
  real        emf;
  real        tank;
  real        tone;
  real        out;
  real        atest_ua;

  int unknowns = 0;
  int checks = 0;

  farna_logic logic_top (
    .clk, .rst_n, .step, .sdi, .sen, .short_on, .tone_on, .tone_gnd, .mon_on, .state,
    .sdo, .trim1, .trim2, .en1, .en2
  );

  farna_model #(`FARNA_MODEL_FIT) model (
    .clk(sample_clk), .trim({1'b0, trim1}), .short_on, .tone_on, .tone_gnd, .mon_on, .blank, .coil_on(1'b1),
    .emf, .tone, .probe(0.0), .tank, .out, .atest_ua
  );

  // CLOCKS AND SIGNALS
  always #(CLOCK_NS / 2.0) clk = ~clk;
  always #(model.SAMPLE_S * 0.5e9) sample_clk = ~sample_clk;

  always @(negedge sample_clk) begin
    emf = 0.2e-3 * $sin(2.0 * PI * 500.0e6 * $realtime * 1.0e-9);
    tone = 0.1 * $sin(2.0 * PI * 500.0e6 * $realtime * 1.0e-9);
  end

  // UNKNOWN COUNT
  // Every X or Z bit counts once at every check, and a real output counts
  // when it is NaN.
  function automatic bit is_nan(input real value);
    logic [63:0] bits;
    bits = $realtobits(value);
    return bits[62:52] == 11'h7ff && bits[51:0] != 52'd0;
  endfunction

  task automatic check(input string label);
    logic [24:0] bits;
    int count;
    bits = {short_on, tone_on, tone_gnd, mon_on, state, sdo, trim1, trim2, en1, en2};
    count = 0;
    foreach (bits[i])
      if ($isunknown(bits[i]))
        count++;
    if (is_nan(out))
      count++;
    if (is_nan(tank))
      count++;
    if (is_nan(atest_ua))
      count++;
    checks++;
    if (count > 0) begin
      unknowns += count;
      $display("FAIL %t: %0d unknown outputs %s (logic %b, out %g, atest_ua %g)",
               $realtime, count, label, bits, out, atest_ua);
    end
  endtask

  initial begin
    $timeformat(-9, 3, " ns", 0);
    rst_n = 1'b0;
    step = 1'b0;
    sdi = 1'b0;
    sen = 1'b0;
    blank = 1'b0;
    emf = 0.0;
    tone = 0.0;

    // In reset
    #0.5;
    check("with reset asserted");
    repeat (RESET_CYCLES) begin
      @(negedge clk);
      check("with reset asserted");
    end

    // After release, through every state and a serial load
    #2.2;
    rst_n = 1'b1;
    #0.5;
    check("at reset release");
    for (int cycle = 0; cycle < RUN_CYCLES; cycle++) begin
      @(posedge clk);
      #1.0;
      step = cycle >= 10 && cycle % 6 < 3;
      sen = cycle >= 4 && cycle < 28;
      sdi = cycle % 5 < 2;
      blank = cycle % 7 == 3;
      @(negedge clk);
      check("after reset release");
    end

    $display("reset checks %0d", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
