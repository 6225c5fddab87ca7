// Real-number model of one FARNA receive channel, from the coil's EMF to the 50 ohm loads.
`timescale 1ps / 1fs

module farna_model #(
  // Defaults are the model bench's figures at tt on the extracted core, channel 1
  // (signoff sim signoff/farna.toml model --corner tt).
  parameter real SAMPLE_S        = 62.5e-12,  // 16 GS/s

  // COIL
  parameter real COIL_H          = 6.53e-9,
  parameter real COIL_OHM        = 3.74,
  parameter real COIL_KELVIN     = 290.0,     // noise temperature of the coil's resistance
  parameter bit  COIL_NOISE      = 1'b0,

  // TANK
  // Receiver across the tank at code 0 and each bit's share, as parallel C and G at 500 MHz
  parameter real TANK_F          = 9.95e-12,
  parameter real TANK_S          = 0.50e-3,
  parameter real BIT0_F          = 0.10e-12,
  parameter real BIT1_F          = 0.20e-12,
  parameter real BIT2_F          = 0.40e-12,
  parameter real BIT3_F          = 0.80e-12,
  parameter real BIT4_F          = 1.60e-12,
  parameter real BIT5_F          = 3.20e-12,
  parameter real BIT6_F          = 6.40e-12,
  parameter real BIT7_F          = 0.0,       // channel 1 has seven bits
  parameter real BIT0_S          = 0.01e-3,
  parameter real BIT1_S          = 0.02e-3,
  parameter real BIT2_S          = 0.04e-3,
  parameter real BIT3_S          = 0.08e-3,
  parameter real BIT4_S          = 0.16e-3,
  parameter real BIT5_S          = 0.32e-3,
  parameter real BIT6_S          = 0.64e-3,
  parameter real BIT7_S          = 0.0,
  parameter real SHORT_OHM       = 4.8,       // farna_short closed
  parameter real INJECT_F        = 50.0e-15,  // tone pin to tank through farna_inject
  parameter real TEMP_C          = 27.0,

  // RECEIVER
  parameter real TANK_COUPLING   = 0.887,     // tank to NMOS pair gates at 500 MHz
  parameter real INPUT_HP_HZ     = 0.80e6,    // Cc with the gate bias resistor
  parameter real CORE_GAIN       = 15.5,      // NMOS pair gates to core outputs, mid-band
  parameter real CORE_POLE_HZ    = 0.78e9,
  parameter real BUFFER_HP_HZ    = 2.4e6,     // Cb with the follower's bias resistor
  parameter real BUFFER_GAIN     = 0.94,      // follower, unloaded
  parameter real BUFFER_ROUT_OHM = 41.8,
  parameter real LOAD_OHM        = 50.0,
  parameter real OUTPUT_HP_HZ    = 173.0e3,   // 10 nF DC block into the load

  // NOISE
  // Voltage noise at the tank node, and the part of it that the receiver drives back
  // into the tank as a current (G + j omega C, at any frequency)
  parameter real NOISE_NV        = 1.30,
  parameter real RETURN_S        = -0.5e-3,
  parameter real RETURN_F        = -0.33e-12,
  parameter real MONITOR_UA      = 100.0,     // sunk from atest in BIASMON, from a transistor run
  parameter int  SEED            = 1,
  // 0 draws every noise source at random. 1, 2 and 3 replace the receiver's, the
  // short's or the coil's source by probe, in units of its own density.
  parameter int  PROBE           = 0
) (
  input  logic       clk,                     // sample clock
  input  logic [7:0] trim,                    // bank code
  input  logic       short_on,
  input  logic       tone_on,
  input  logic       tone_gnd,
  input  logic       mon_on,
  input  logic       blank,                   // closes the short whatever the others hold
  input  logic       coil_on,                 // coil across the tank; a tester has none
  input  real        emf,                     // coil EMF, V
  input  real        tone,                    // tester tone, V
  input  real        probe,
  output real        tank,                    // across the tank, V
  output real        out,                     // across the two loads, V
  output real        atest_ua
);

  localparam real PI        = 3.14159265358979323846;
  localparam real BOLTZMANN = 1.380649e-23;

  // Every section is integrated by the trapezoidal rule with a step prewarped at
  // 500 MHz, so that its response there is exactly that of its analog circuit.
  localparam real CENTER_HZ = 500.0e6;
  localparam real OMEGA     = 2.0 * PI * CENTER_HZ;
  localparam real STEP_S    = 2.0 / OMEGA * $tan(OMEGA * SAMPLE_S / 2.0);

  function automatic real warp(input real corner_hz);
    return corner_hz / CENTER_HZ * $tan(PI * CENTER_HZ * SAMPLE_S);
  endfunction

  localparam real INPUT_K  = warp(INPUT_HP_HZ);
  localparam real CORE_K   = warp(CORE_POLE_HZ);
  localparam real BUFFER_K = warp(BUFFER_HP_HZ);
  localparam real OUTPUT_K = warp(OUTPUT_HP_HZ);

  localparam real LOAD_DIVIDER = LOAD_OHM / (LOAD_OHM + BUFFER_ROUT_OHM);
  localparam real NYQUIST_RMS  = $sqrt(0.5 / SAMPLE_S);
  localparam real NOISE_V      = NOISE_NV * 1.0e-9;
  localparam real SHORT_A      = $sqrt(4.0 * BOLTZMANN * (TEMP_C + 273.15) / SHORT_OHM);
  localparam real COIL_V       = $sqrt(4.0 * BOLTZMANN * COIL_KELVIN * COIL_OHM);

  // NOISE SOURCES
  // xorshift64 into Box-Muller, so that a seed gives the same record in every simulator
  logic [63:0] noise_state;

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

  initial noise_state = 64'h9e37_79b9_7f4a_7c15 ^ 64'(SEED);

  // SWITCHES
  // The series switch follows the interlock in farna_inject, which holds it off
  // while tone_gnd is high. blank acts in farna_short's gate drive, not in the logic.
  logic series_on;
  logic shorted;

  assign series_on = tone_on && !tone_gnd;
  assign shorted   = short_on || blank;

  // TANK AT THE CODE
  // The receiver's parallel C and G at 500 MHz become a capacitor with a series
  // resistance, whose loss follows frequency as the bank switches' does. The
  // coefficients of the step change only with the code and the switches, so they
  // are worked out again only when those change.
  real tank_f;
  real tank_s;
  real series_f;
  real series_ohm;
  real node_ohm;                              // series resistance against the short
  real a11, a12, a21, a22, b1, c1, c2;
  real m11, m12, m21, m22, determinant;
  logic [9:0] settings;
  bit         settled = 1'b0;

  task automatic update;
    tank_f = TANK_F + (trim[0] ? BIT0_F : 0.0) + (trim[1] ? BIT1_F : 0.0) + (trim[2] ? BIT2_F : 0.0)
           + (trim[3] ? BIT3_F : 0.0) + (trim[4] ? BIT4_F : 0.0) + (trim[5] ? BIT5_F : 0.0)
           + (trim[6] ? BIT6_F : 0.0) + (trim[7] ? BIT7_F : 0.0);
    tank_s = TANK_S + (trim[0] ? BIT0_S : 0.0) + (trim[1] ? BIT1_S : 0.0) + (trim[2] ? BIT2_S : 0.0)
           + (trim[3] ? BIT3_S : 0.0) + (trim[4] ? BIT4_S : 0.0) + (trim[5] ? BIT5_S : 0.0)
           + (trim[6] ? BIT6_S : 0.0) + (trim[7] ? BIT7_S : 0.0);
    series_f   = (tank_s * tank_s + OMEGA * OMEGA * tank_f * tank_f) / (OMEGA * OMEGA * tank_f);
    series_ohm = tank_s / (tank_s * tank_s + OMEGA * OMEGA * tank_f * tank_f);
    node_ohm   = shorted ? 1.0 / (1.0 / series_ohm + 1.0 / SHORT_OHM) : series_ohm;

    a11 = coil_on ? -(COIL_OHM + node_ohm) / COIL_H : 0.0;
    a12 = coil_on ? -(node_ohm / series_ohm) / COIL_H : 0.0;
    a21 = node_ohm / (series_ohm * series_f);
    a22 = (node_ohm / series_ohm - 1.0) / (series_ohm * series_f);
    b1  = coil_on ? 1.0 / COIL_H : 0.0;
    c1  = coil_on ? -node_ohm / COIL_H : 0.0;
    c2  = a21;

    m11 = 1.0 - STEP_S / 2.0 * a11;
    m12 = -STEP_S / 2.0 * a12;
    m21 = -STEP_S / 2.0 * a21;
    m22 = 1.0 - STEP_S / 2.0 * a22;
    determinant = m11 * m22 - m12 * m21;
  endtask

  // TANK STATE
  // coil current into the tank and voltage on the series capacitor
  real current;
  real capacitor;
  real emf_last;
  real inject_last;
  real charge_last;
  real noise;

  // SIGNAL CHAIN
  real input_last;
  real gate;
  real core;
  real follower;
  real load;

  initial begin
    current     = 0.0;
    capacitor   = 0.0;
    emf_last    = 0.0;
    inject_last = 0.0;
    charge_last = 0.0;
    noise       = 0.0;
    input_last  = 0.0;
    gate        = 0.0;
    core        = 0.0;
    follower    = 0.0;
    load        = 0.0;
    tank        = 0.0;
    out         = 0.0;
  end

  always @(posedge clk) begin
    logic [63:0] first;
    logic [63:0] second;
    logic [63:0] third;
    logic [63:0] fourth;
    real radius, angle, normal, short_normal, coil_normal;
    real receiver_v, short_a, coil_v;
    real drive, inject, charge;
    real step, rhs1, rhs2, next_current, next_capacitor;
    real gate_next, core_next, follower_next, load_next;

    if (!settled || {trim, shorted, coil_on} !== settings) begin
      update();
      settings = {trim, shorted, coil_on};
      settled  = 1'b1;
    end

    // NOISE DRAW
    // Box-Muller only where a source is drawn at random, because it costs more than the step
    normal = 0.0;
    short_normal = 0.0;
    coil_normal = 0.0;
    if (PROBE == 0) begin
      first  = xorshift(noise_state);
      second = xorshift(first);
      third  = xorshift(second);
      fourth = xorshift(third);
      noise_state <= fourth;
      radius = $sqrt(-2.0 * $ln(uniform(first[63:11])));
      angle  = 2.0 * PI * uniform(second[63:11]);
      normal = radius * $cos(angle);
      short_normal = radius * $sin(angle);
      if (COIL_NOISE)
        coil_normal = $sqrt(-2.0 * $ln(uniform(third[63:11]))) * $cos(2.0 * PI * uniform(fourth[63:11]));
    end
    receiver_v = NOISE_V * (PROBE == 1 ? probe : NYQUIST_RMS * normal);
    short_a    = shorted ? SHORT_A * (PROBE == 2 ? probe : NYQUIST_RMS * short_normal) : 0.0;
    coil_v     = COIL_NOISE ? COIL_V * (PROBE == 3 ? probe : NYQUIST_RMS * coil_normal) : 0.0;

    // TANK INPUTS
    // drive: EMF at the coil; inject: current into the tank node; charge: a charge
    // whose rate is a current into the node, taken as its difference over the step
    drive  = coil_on ? emf + coil_v : 0.0;
    inject = RETURN_S * receiver_v + short_a;
    charge = RETURN_F * receiver_v + (series_on ? INJECT_F * tone : 0.0);

    // TANK STEP
    step = STEP_S / 2.0;
    rhs1 = current + step * (a11 * current + a12 * capacitor + b1 * (drive + emf_last)
           + c1 * (inject + inject_last)) + c1 * (charge - charge_last);
    rhs2 = capacitor + step * (a21 * current + a22 * capacitor + c2 * (inject + inject_last))
           + c2 * (charge - charge_last);
    next_current   = coil_on ? (m22 * rhs1 - m12 * rhs2) / determinant : 0.0;
    next_capacitor = (m11 * rhs2 - m21 * rhs1) / determinant;

    current     <= next_current;
    capacitor   <= next_capacitor;
    emf_last    <= drive;
    inject_last <= inject;
    charge_last <= charge;
    // The charge's rate also drops across node_ohm, about 8% of the tone's tank
    // voltage with the short closed; a backward difference serves for so small a term.
    tank        <= node_ohm * (next_current + inject + next_capacitor / series_ohm
                               + (charge - charge_last) / SAMPLE_S);

    // RECEIVER
    gate_next     = (TANK_COUPLING * (tank + noise - input_last) + (1.0 - INPUT_K) * gate) / (1.0 + INPUT_K);
    core_next     = (CORE_GAIN * CORE_K * (gate_next + gate) - (CORE_K - 1.0) * core) / (1.0 + CORE_K);
    follower_next = (core_next - core + (1.0 - BUFFER_K) * follower) / (1.0 + BUFFER_K);
    load_next     = BUFFER_GAIN * LOAD_DIVIDER * follower_next;

    noise      <= receiver_v;
    input_last <= tank + noise;
    gate       <= gate_next;
    core       <= core_next;
    follower   <= follower_next;
    load       <= load_next;
    out        <= (load_next - load + (1.0 - OUTPUT_K) * out) / (1.0 + OUTPUT_K);
  end

  // BIAS MONITOR
  assign atest_ua = mon_on ? MONITOR_UA : 0.0;

endmodule
