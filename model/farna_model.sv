// Real-number model of the FARNA receive front end, from the tank node to the 50 ohm loads.
`timescale 1ps / 1fs

module farna_model #(
  // Defaults are the model bench's figures at tt on the extracted core
  // (signoff sim signoff/farna.toml model --corner tt).
  parameter real SAMPLE_S        = 62.5e-12,  // 16 GS/s
  parameter real TANK_COUPLING   = 0.887,     // tank to NMOS pair gates at 500 MHz
  parameter real INPUT_HP_HZ     = 0.80e6,    // Cc with the gate bias resistor
  parameter real CORE_GAIN       = 15.5,      // NMOS pair gates to core outputs, mid-band
  parameter real CORE_POLE_HZ    = 0.78e9,
  parameter real BUFFER_HP_HZ    = 2.4e6,     // Cb with the follower's bias resistor
  parameter real BUFFER_GAIN     = 0.94,      // follower, unloaded
  parameter real BUFFER_ROUT_OHM = 41.8,
  parameter real LOAD_OHM        = 50.0,
  parameter real OUTPUT_HP_HZ    = 173.0e3,   // 10 nF DC block into the load
  parameter real NOISE_NV        = 1.18,      // input-referred at the tank, nV/rtHz
  parameter real TONE_GAIN       = 3.13e-3,   // tone pin to tank in LOOPBACK, no coil
  parameter real SHORT_RESIDUAL  = 0.045,     // share of the coil voltage left across the short
  parameter real MONITOR_UA      = 100.0,     // copy of iref sunk from atest
  parameter int  SEED            = 1
) (
  input  logic clk,                           // sample clock
  input  logic short_on,
  input  logic tone_on,
  input  logic tone_gnd,
  input  logic mon_on,
  input  real  tank,                          // tank voltage from the coil, V
  input  real  tone,                          // tester tone, V
  output real  out,                           // across the two loads, V
  output real  atest_ua
);

  localparam real PI = 3.14159265358979323846;

  // First-order sections by the bilinear transform, prewarped at 500 MHz so that
  // each section's response there is exactly that of its analog corner.
  localparam real CENTER_HZ = 500.0e6;

  function automatic real warp(input real corner_hz);
    return corner_hz / CENTER_HZ * $tan(PI * CENTER_HZ * SAMPLE_S);
  endfunction

  // y = b * (x + x_last) - a * y_last for a low pass, b * (x - x_last) for a high pass
  localparam real INPUT_K  = warp(INPUT_HP_HZ);
  localparam real CORE_K   = warp(CORE_POLE_HZ);
  localparam real BUFFER_K = warp(BUFFER_HP_HZ);
  localparam real OUTPUT_K = warp(OUTPUT_HP_HZ);

  localparam real LOAD_DIVIDER = LOAD_OHM / (LOAD_OHM + BUFFER_ROUT_OHM);
  localparam real NOISE_RMS    = NOISE_NV * 1.0e-9 * $sqrt(0.5 / SAMPLE_S);

  // NOISE SOURCE
  // xorshift64 into Box-Muller, so that a seed gives the same record in every simulator
  logic [63:0] noise_state;
  logic        spare_ready;
  real         noise_spare;
  real         noise;

  function automatic logic [63:0] xorshift(input logic [63:0] value);
    logic [63:0] next = value;
    next = next ^ (next << 13);
    next = next ^ (next >> 7);
    next = next ^ (next << 17);
    return next;
  endfunction

  // top 53 bits into (0, 1)
  function automatic real uniform(input logic [52:0] value);
    return (real'(value) + 0.5) / 9007199254740992.0;
  endfunction

  initial begin
    noise_state = 64'h9e37_79b9_7f4a_7c15 ^ 64'(SEED);
    spare_ready = 1'b0;
    noise_spare = 0.0;
    noise       = 0.0;
  end

  always @(posedge clk) begin
    logic [63:0] first;
    logic [63:0] second;
    real radius;
    real angle;
    if (spare_ready) begin
      noise       <= NOISE_RMS * noise_spare;
      spare_ready <= 1'b0;
    end else begin
      first  = xorshift(noise_state);
      second = xorshift(first);
      radius = $sqrt(-2.0 * $ln(uniform(first[63:11])));
      angle  = 2.0 * PI * uniform(second[63:11]);
      noise       <= NOISE_RMS * radius * $cos(angle);
      noise_spare <= radius * $sin(angle);
      spare_ready <= 1'b1;
      noise_state <= second;
    end
  end

  // TANK NODE
  // The series switch follows the interlock in farna_inject, which holds it off
  // while tone_gnd is high.
  logic series_on;
  real  tank_node;

  assign series_on = tone_on && !tone_gnd;

  always @* begin
    if (short_on)
      tank_node = SHORT_RESIDUAL * tank;
    else if (series_on)
      tank_node = tank + TONE_GAIN * tone;
    else
      tank_node = tank;
  end

  // SIGNAL CHAIN
  real input_last;
  real gate;
  real core;
  real follower;
  real load;

  real gate_next;
  real core_next;
  real follower_next;
  real load_next;

  initial begin
    input_last = 0.0;
    gate       = 0.0;
    core       = 0.0;
    follower   = 0.0;
    load       = 0.0;
    out        = 0.0;
  end

  always @* begin
    gate_next     = (TANK_COUPLING * (tank_node + noise - input_last) + (1.0 - INPUT_K) * gate)
                    / (1.0 + INPUT_K);
    core_next     = (CORE_GAIN * CORE_K * (gate_next + gate) - (CORE_K - 1.0) * core)
                    / (1.0 + CORE_K);
    follower_next = (core_next - core + (1.0 - BUFFER_K) * follower) / (1.0 + BUFFER_K);
    load_next     = BUFFER_GAIN * LOAD_DIVIDER * follower_next;
  end

  always @(posedge clk) begin
    input_last <= tank_node + noise;
    gate       <= gate_next;
    core       <= core_next;
    follower   <= follower_next;
    load       <= load_next;
    out        <= (load_next - load + (1.0 - OUTPUT_K) * out) / (1.0 + OUTPUT_K);
  end

  // BIAS MONITOR
  assign atest_ua = mon_on ? MONITOR_UA : 0.0;

endmodule
