// Drives the real-number model: a gain sweep over the band, or a long damped-tone record.
`timescale 1ps / 1fs

module model_drive #(
  parameter real TANK_COUPLING   = 0.887,
  parameter real INPUT_HP_HZ     = 0.80e6,
  parameter real CORE_GAIN       = 15.5,
  parameter real CORE_POLE_HZ    = 0.78e9,
  parameter real BUFFER_HP_HZ    = 2.4e6,
  parameter real BUFFER_GAIN     = 0.94,
  parameter real BUFFER_ROUT_OHM = 41.8,
  parameter real OUTPUT_HP_HZ    = 173.0e3,
  parameter real NOISE_NV        = 1.18,
  parameter real TONE_GAIN       = 3.13e-3,
  parameter real SHORT_RESIDUAL  = 0.045,
  parameter int  SEED            = 1,
  parameter int  RECORD          = 0,          // 0 sweep, 1 record
  parameter real TONE_HZ         = 500.2e6,    // record: Larmor line, off the band centre
  parameter real DECAY_S         = 10.0e-6,    // record: T2*
  parameter int  SAMPLES         = 655360,     // record: 40.96 us
  parameter      FILE            = "model_record.txt"
);

  localparam real PI       = 3.14159265358979323846;
  localparam real SAMPLE_S = 62.5e-12;

  // SWEEP
  localparam real SWEEP_V = 10.0e-3;
  localparam int  SETTLE  = 800;               // 50 ns
  localparam int  WINDOW  = 3200;              // 200 ns, whole cycles on a 5 MHz grid
  localparam int  POINTS  = 21;                // 450 to 550 MHz

  // RECORD
  localparam real RECORD_V = 20.0e-6;          // at the tank

  logic clk = 1'b0;
  real  tank = 0.0;
  real  out;
  real  atest_ua;

  farna_model #(
    .SAMPLE_S(SAMPLE_S), .TANK_COUPLING(TANK_COUPLING), .INPUT_HP_HZ(INPUT_HP_HZ),
    .CORE_GAIN(CORE_GAIN), .CORE_POLE_HZ(CORE_POLE_HZ), .BUFFER_HP_HZ(BUFFER_HP_HZ),
    .BUFFER_GAIN(BUFFER_GAIN), .BUFFER_ROUT_OHM(BUFFER_ROUT_OHM),
    .OUTPUT_HP_HZ(OUTPUT_HP_HZ), .NOISE_NV(NOISE_NV),
    .TONE_GAIN(TONE_GAIN), .SHORT_RESIDUAL(SHORT_RESIDUAL), .SEED(SEED)
  ) model (
    .clk, .short_on(1'b0), .tone_on(1'b0), .tone_gnd(1'b1), .mon_on(1'b0),
    .tank, .tone(0.0), .out, .atest_ua
  );

  // One sample a period: the tank value is set half a period ahead of the edge.
  task automatic sample(input real value);
    tank = value;
    #(SAMPLE_S * 0.5e12) clk = 1'b1;
    #(SAMPLE_S * 0.5e12) clk = 1'b0;
  endtask

  task automatic sweep;
    real frequency;
    real phase;
    real in_phase;
    real quadrature;
    real gain;
    int  count;

    count = 0;
    for (int point = 0; point < POINTS; point++) begin
      frequency  = 450.0e6 + 5.0e6 * point;
      in_phase   = 0.0;
      quadrature = 0.0;
      for (int n = 0; n < SETTLE + WINDOW; n++) begin
        phase = 2.0 * PI * frequency * SAMPLE_S * n;
        sample(SWEEP_V * $sin(phase));
        // out lags tank by one sample
        if (n > SETTLE) begin
          phase      = 2.0 * PI * frequency * SAMPLE_S * (n - 1);
          in_phase   = in_phase + out * $sin(phase);
          quadrature = quadrature + out * $cos(phase);
        end
      end
      gain = 2.0 * $sqrt(in_phase * in_phase + quadrature * quadrature) / ((WINDOW - 1) * SWEEP_V);
      $display("point %0.0f %0.6f", frequency, 20.0 * $log10(gain));
      count++;
    end
    $display("points %0d", count);
  endtask

  task automatic record;
    int  channel;
    real time_s;

    channel = $fopen(FILE, "w");
    if (channel == 0) $fatal(1, "cannot write %s", FILE);
    $fdisplay(channel, "# sample_s %e tone_hz %e amplitude %e decay_s %e noise_nv %e gain500 %e",
              SAMPLE_S, TONE_HZ, RECORD_V, DECAY_S, NOISE_NV,
              TANK_COUPLING * CORE_GAIN / $sqrt(1.0 + (500.0e6 / CORE_POLE_HZ) ** 2)
              * BUFFER_GAIN * 50.0 / (50.0 + BUFFER_ROUT_OHM));
    for (int n = 0; n < SAMPLES; n++) begin
      time_s = SAMPLE_S * n;
      sample(RECORD_V * $exp(-time_s / DECAY_S) * $sin(2.0 * PI * TONE_HZ * time_s));
      $fdisplay(channel, "%.9e", out);
    end
    $fclose(channel);
  endtask

  initial begin
    if (RECORD != 0)
      record();
    else
      sweep();
    $finish;
  end

endmodule
