// Vector-port wrapper that places farna_seq inside ngspice d_cosim.
`timescale 1ns / 1ps

module farna_seq_cosim (
  input  logic [2:0] inputs,    // {clk, rst_n, step}
  output logic [6:0] outputs    // {short_on, tone_on, tone_gnd, mon_on, state}
);

  logic clk_held;
  logic rst_n_held;
  logic step_held;

  // INPUT HYSTERESIS
  // adc_bridge reports x between its two thresholds. Passing x on would give
  // clk two posedges per cycle (0 to x, then x to 1), so each input keeps its
  // last known level instead and the bridge behaves as a Schmitt trigger.
  // The loop samples once at time zero because the first input values are
  // written before any wait on inputs has started, and the x to 0 change on
  // rst_n_held then resets the sequencer at once.
  always begin
    if (inputs[2] !== 1'bx) clk_held   = inputs[2];
    if (inputs[1] !== 1'bx) rst_n_held = inputs[1];
    if (inputs[0] !== 1'bx) step_held  = inputs[0];
    @(inputs);
  end

  farna_seq sequencer (
    .clk      (clk_held),
    .rst_n    (rst_n_held),
    .step     (step_held),
    .short_on (outputs[6]),
    .tone_on  (outputs[5]),
    .tone_gnd (outputs[4]),
    .mon_on   (outputs[3]),
    .state    (outputs[2:0])
  );

endmodule
