`timescale 1ns / 1ps

module farna_seq_tb;

  localparam real PERIOD = 10.0;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       step = 1'b0;
  logic       short_on;
  logic       tone_on;
  logic       tone_gnd;
  logic       mon_on;
  logic [2:0] state;

  int failures = 0;
  int presses = 0;                // step rising edges since reset
  int entries = 0;                // stable states entered since reset
  logic [2:0] previous = 3'd0;
  logic [2:0] last_stable = 3'd0;

  farna_seq dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  task automatic fail(input string message);
    failures++;
    $display("FAIL %t: %s (state %0d, short %b tone %b gnd %b mon %b)",
             $time, message, state, short_on, tone_on, tone_gnd, mon_on);
  endtask

  // ENABLE DECODE
  function automatic logic [3:0] enables_of(input logic [2:0] value);
    case (value)
      3'd0:    return 4'b0010;
      3'd1:    return 4'b1010;
      3'd2:    return 4'b0100;
      3'd3:    return 4'b0011;
      3'd4:    return 4'b0000;
      default: return 4'bxxxx;
    endcase
  endfunction

  task automatic check_outputs;
    if (^{state, short_on, tone_on, tone_gnd, mon_on} === 1'bx)
      fail("unknown output");
    else if (state > 3'd4)
      fail("illegal state");
    else if ({short_on, tone_on, tone_gnd, mon_on} !== enables_of(state))
      fail("enables do not match state");
    if (tone_on && (tone_gnd || short_on || mon_on))
      fail("tone_on overlaps another enable");
    if (short_on && mon_on)
      fail("short_on overlaps mon_on");
  endtask

  // CYCLE MONITOR
  always @(negedge clk) begin
    if (rst_n) begin
      check_outputs();
      if (state != previous) begin
        if (previous != 3'd4 && state != 3'd4)
          fail($sformatf("change %0d to %0d without GAP", previous, state));
        if (previous == 3'd4 && state != 3'd4) begin
          entries++;
          if (state != ((last_stable + 3'd1) & 3'd3))
            fail($sformatf("GAP left to %0d after %0d", state, last_stable));
        end
      end
      if (previous == 3'd4 && state == 3'd4)
        fail("GAP longer than one cycle");
      if (state != 3'd4)
        last_stable = state;
      previous = state;
    end
  end

  // STIMULUS
  task automatic reset_async(input real offset);
    #(offset);
    rst_n = 1'b0;
    #0.1;
    check_outputs();
    if (state !== 3'd0)
      fail("reset did not act at once");
    presses = 0;
    entries = 0;
    previous = 3'd0;
    last_stable = 3'd0;
  endtask

  task automatic press(input int high_cycles, input int low_cycles, input real skew);
    #(skew);
    step = 1'b1;
    presses++;
    repeat (high_cycles) @(posedge clk);
    #(skew);
    step = 1'b0;
    repeat (low_cycles) @(posedge clk);
  endtask

  task automatic expect_state(input logic [2:0] value, input string label);
    @(negedge clk);
    if (state !== value)
      fail($sformatf("%s: state %0d, expected %0d", label, state, value));
    if (entries != presses)
      fail($sformatf("%s: %0d advances for %0d presses", label, entries, presses));
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // Reset released with step high
    rst_n = 1'b0;
    step = 1'b1;
    #1.0;
    check_outputs();
    #(3.3 * PERIOD - 1.0);
    rst_n = 1'b1;
    repeat (20) @(posedge clk);
    expect_state(3'd0, "step high through reset release");
    step = 1'b0;
    repeat (5) @(posedge clk);
    expect_state(3'd0, "step released after reset");

    // Long presses through one full cycle
    press(20, 10, 1.3);
    expect_state(3'd1, "first long press");
    press(20, 10, 2.7);
    expect_state(3'd2, "second long press");
    press(20, 10, 4.1);
    expect_state(3'd3, "third long press");
    press(20, 10, 0.4);
    expect_state(3'd0, "fourth long press");

    // Shortest legal spacing
    repeat (9) press(2, 2, 1.0);
    repeat (4) @(posedge clk);
    expect_state(3'd1, "nine fast presses");

    // Asynchronous reset in a stable state and in GAP
    press(3, 6, 1.0);
    expect_state(3'd2, "press before reset");
    reset_async(2.2);
    #(2.5 * PERIOD);
    rst_n = 1'b1;
    repeat (5) @(posedge clk);
    expect_state(3'd0, "after reset in LOOPBACK");
    step = 1'b1;
    wait (state == 3'd4);
    reset_async(1.7);
    step = 1'b0;
    #(1.5 * PERIOD);
    rst_n = 1'b1;
    repeat (8) @(posedge clk);
    expect_state(3'd0, "after reset in GAP");

    if (failures == 0) begin
      $display("PASS farna_seq_tb");
      $finish;
    end
    $fatal(1, "%0d failures in farna_seq_tb", failures);
  end

  initial begin
    #(5000 * PERIOD);
    $fatal(1, "farna_seq_tb timed out");
  end

endmodule
