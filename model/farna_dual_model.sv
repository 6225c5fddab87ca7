// Real-number model of both FARNA channels on one shared bias, each with its own enable.
`timescale 1ps / 1fs

// Channel 1 takes FARNA_MODEL_FIT and channel 2 FARNA_MODEL_FIT2, both written by
// benches/model.tcl at one corner. Without them the defaults are the model bench's
// figures at tt on the extracted core.
`ifdef FARNA_MODEL_FIT
  `define FARNA_DUAL_FIT1 `FARNA_MODEL_FIT
`else
  `define FARNA_DUAL_FIT1 .TEMP_C(27.0)
`endif
`ifndef FARNA_MODEL_FIT2
  `define FARNA_MODEL_FIT2 .TANK_COUPLING(0.8883), .INPUT_HP_HZ(0.795e6), .CORE_GAIN(15.31), \
    .CORE_POLE_HZ(0.736e9), .BUFFER_HP_HZ(2.41e6), .BUFFER_GAIN(0.939), .BUFFER_ROUT_OHM(41.8), \
    .OUTPUT_HP_HZ(173.4e3), .NOISE_NV(1.302), .RETURN_S(-0.439e-3), .RETURN_F(-0.331e-12), \
    .TANK_F(11.88e-12), .TANK_S(0.923e-3), .BIT0_F(0.103e-12), .BIT1_F(0.209e-12), .BIT2_F(0.420e-12), \
    .BIT3_F(0.841e-12), .BIT4_F(1.685e-12), .BIT5_F(3.372e-12), .BIT6_F(6.745e-12), .BIT7_F(13.49e-12), \
    .BIT0_S(-0.0073e-3), .BIT1_S(-0.0050e-3), .BIT2_S(0.0000e-3), .BIT3_S(0.0102e-3), .BIT4_S(0.0306e-3), \
    .BIT5_S(0.0714e-3), .BIT6_S(0.153e-3), .BIT7_S(0.316e-3), .SHORT_OHM(4.88), \
    .INJECT_F(49.8e-15), .TEMP_C(27.0)
`endif

module farna_dual_model #(
  parameter real SAMPLE_S    = 62.5e-12,

  // CHANNEL 2 COIL
  // The off-chip coil alone and each of its two bond wires. The bench coil is 5 nH
  // with Q 20 at 500 MHz, wires included.
  parameter real COIL2_H     = 3.0e-9,
  parameter real COIL2_OHM   = 0.5853982,
  parameter real WIRE_H      = 1.0e-9,
  parameter real WIRE_OHM    = 0.1,

  parameter real COIL_KELVIN = 290.0,
  parameter bit  COIL_NOISE  = 1'b0,        // both coils, wires included
  parameter int  SEED        = 1,
  parameter int  PROBE       = 0            // as in farna_model, for both channels
) (
  input  logic       clk,
  input  logic [7:0] trim1,                 // bit 7 unused
  input  logic [7:0] trim2,
  input  logic       en1,
  input  logic       en2,
  input  logic       short_on,
  input  logic       tone_on,
  input  logic       tone_gnd,
  input  logic       mon_on,
  input  logic       blank,
  input  logic       coil1_on,
  input  logic       coil2_on,
  input  real        emf1,
  input  real        emf2,                  // at the off-chip coil
  input  real        tone,
  input  real        probe,
  output real        tank1,
  output real        tank2,                 // across the pads
  output real        out1,
  output real        out2,
  output real        atest_ua
);

  real channel1_out;
  real channel2_out;
  real channel1_atest_ua;
  real channel2_atest_ua;

  // An off channel is not stepped, which halves the cost of a run with one channel
  // on. Its state holds, so a channel switched on resumes from it rather than from
  // start-up. en1 and en2 must change while clk is low, or the gated clock gets an edge.
  logic clk1;
  logic clk2;

  assign clk1 = clk && en1;
  assign clk2 = clk && en2;

  // CHANNELS
  // The bond wires are in series with the coil, so their resistance is part of the
  // coil's noise source at COIL_KELVIN.
  farna_model #(`FARNA_DUAL_FIT1, .SAMPLE_S(SAMPLE_S), .COIL_KELVIN(COIL_KELVIN), .COIL_NOISE(COIL_NOISE),
                .SEED(SEED), .PROBE(PROBE)) channel1 (
    .clk(clk1), .trim(trim1), .short_on, .tone_on, .tone_gnd, .mon_on, .blank, .coil_on(coil1_on),
    .emf(emf1), .tone, .probe, .tank(tank1), .out(channel1_out), .atest_ua(channel1_atest_ua)
  );

  farna_model #(`FARNA_MODEL_FIT2, .SAMPLE_S(SAMPLE_S), .COIL_H(COIL2_H + 2.0 * WIRE_H),
                .COIL_OHM(COIL2_OHM + 2.0 * WIRE_OHM), .COIL_KELVIN(COIL_KELVIN), .COIL_NOISE(COIL_NOISE),
                .SEED(SEED + 1), .PROBE(PROBE)) channel2 (
    .clk(clk2), .trim(trim2), .short_on, .tone_on, .tone_gnd, .mon_on, .blank, .coil_on(coil2_on),
    .emf(emf2), .tone, .probe, .tank(tank2), .out(channel2_out), .atest_ua(channel2_atest_ua)
  );

  // POWER-DOWN
  // farna_enable pulls an off channel's outputs to 0 V. Only channel 1's tail monitor
  // reaches atest, and it reads nothing with that tail off.
  assign out1     = en1 ? channel1_out : 0.0;
  assign out2     = en2 ? channel2_out : 0.0;
  assign atest_ua = en1 ? channel1_atest_ua : 0.0;

endmodule
