// Digital top of the FARNA front end: test-mode sequencer and control register.
`timescale 1ns / 1ps

module farna_logic (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       step,
  input  logic       sdi,
  input  logic       sen,
  output logic       short_on,
  output logic       tone_on,
  output logic       tone_gnd,
  output logic       mon_on,
  output logic [2:0] state,
  output logic       sdo,
  output logic [6:0] trim1,
  output logic [7:0] trim2,
  output logic       en1,
  output logic       en2
);

  farna_seq sequencer (
    .clk, .rst_n, .step, .short_on, .tone_on, .tone_gnd, .mon_on, .state
  );

  farna_reg control (
    .clk, .rst_n, .sdi, .sen, .sdo, .trim1, .trim2, .en1, .en2
  );

endmodule
