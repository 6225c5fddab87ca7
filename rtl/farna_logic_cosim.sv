// Vector-port wrapper that places farna_logic inside ngspice d_cosim.
`timescale 1ns / 1ps

module farna_logic_cosim (
  input  logic [4:0]  inputs,    // {clk, rst_n, step, sdi, sen}
  output logic [24:0] outputs    // {short_on, tone_on, tone_gnd, mon_on, state, sdo, trim1, trim2, en1, en2}
);

  logic clk_held;
  logic rst_n_held;
  logic step_held;
  logic sdi_held;
  logic sen_held;

  // INPUT HYSTERESIS
  // adc_bridge reports x between its two thresholds. Passing x on would give
  // clk two posedges per cycle (0 to x, then x to 1), so each input keeps its
  // last known level instead and the bridge behaves as a Schmitt trigger.
  // The loop samples once at time zero because the first input values are
  // written before any wait on inputs has started, and the x to 0 change on
  // rst_n_held then resets the logic at once.
  always begin
    if (inputs[4] !== 1'bx) clk_held   = inputs[4];
    if (inputs[3] !== 1'bx) rst_n_held = inputs[3];
    if (inputs[2] !== 1'bx) step_held  = inputs[2];
    if (inputs[1] !== 1'bx) sdi_held   = inputs[1];
    if (inputs[0] !== 1'bx) sen_held   = inputs[0];
    @(inputs);
  end

  farna_logic logic_top (
    .clk      (clk_held),
    .rst_n    (rst_n_held),
    .step     (step_held),
    .sdi      (sdi_held),
    .sen      (sen_held),
    .short_on (outputs[24]),
    .tone_on  (outputs[23]),
    .tone_gnd (outputs[22]),
    .mon_on   (outputs[21]),
    .state    (outputs[20:18]),
    .sdo      (outputs[17]),
    .trim1    (outputs[16:10]),
    .trim2    (outputs[9:2]),
    .en1      (outputs[1]),
    .en2      (outputs[0])
  );

endmodule
