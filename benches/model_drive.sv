// Drives the real-number model: a sweep over the band, or a long damped-tone record from the EMF.
`timescale 1ps / 1fs

// FARNA_MODEL_FIT is the parameter list that benches/model.tcl writes from the block runs.
module model_drive #(
  parameter int  RECORD  = 0,                  // 0 sweep, 1 record
  parameter int  CODE    = 46,                 // bank code
  parameter real TONE_HZ = 500.2e6,            // record: Larmor line, off the band centre
  parameter real DECAY_S = 10.0e-6,            // record: T2*
  parameter int  SAMPLES = 655360,             // record: 40.96 us
  parameter      FILE    = "model_record.txt"
);

  localparam real PI       = 3.14159265358979323846;
  localparam real SAMPLE_S = 62.5e-12;

  // SWEEP
  localparam real SWEEP_V = 10.0e-3;           // EMF
  localparam int  SETTLE  = 480;               // 30 ns, over eight time constants of the tank
  localparam int  WINDOW  = 1600;              // 100 ns, whole cycles on a 10 MHz grid
  localparam int  POINTS  = 21;                // 450 to 550 MHz

  // RECORD
  localparam real RECORD_V = 4.0e-6;           // at the EMF

  logic       clk = 1'b0;
  logic       probe_clk = 1'b0;                // noise and short instances, at 450, 500 and 550 MHz
  logic       record_clk = 1'b0;
  bit         probing = 1'b0;
  bit         recording = 1'b0;
  logic [7:0] code = 8'(CODE);
  real        emf = 0.0;
  real        probe = 0.0;
  real        zero = 0.0;

  // MODEL INSTANCES
  // Each sees the same sine: at its EMF, or at a noise source through probe. Only
  // the record draws noise at random.
  localparam int  COUNT = 6;
  localparam int  NORMAL = 0, RECEIVER = 1, COIL = 2, SHORTED = 3, TESTER = 4, TESTER_SHORT = 5;
  real tank [COUNT];
  real out [COUNT];
  real atest_ua [COUNT];
  real amplitude [COUNT];
  real tank_amplitude;
  real record_tank;
  real record_out;
  real record_atest_ua;

  farna_model #(`FARNA_MODEL_FIT, .SAMPLE_S(SAMPLE_S), .PROBE(1)) normal (
    .clk, .trim(code), .short_on(1'b0), .tone_on(1'b0), .tone_gnd(1'b1), .mon_on(1'b0), .blank(1'b0),
    .coil_on(1'b1), .emf, .tone(zero), .probe(zero),
    .tank(tank[NORMAL]), .out(out[NORMAL]), .atest_ua(atest_ua[NORMAL])
  );

  farna_model #(`FARNA_MODEL_FIT, .SAMPLE_S(SAMPLE_S), .PROBE(1)) receiver (
    .clk(probe_clk), .trim(code), .short_on(1'b0), .tone_on(1'b0), .tone_gnd(1'b1), .mon_on(1'b0), .blank(1'b0),
    .coil_on(1'b1), .emf(zero), .tone(zero), .probe,
    .tank(tank[RECEIVER]), .out(out[RECEIVER]), .atest_ua(atest_ua[RECEIVER])
  );

  farna_model #(`FARNA_MODEL_FIT, .SAMPLE_S(SAMPLE_S), .PROBE(3), .COIL_NOISE(1'b1)) coil (
    .clk(probe_clk), .trim(code), .short_on(1'b0), .tone_on(1'b0), .tone_gnd(1'b1), .mon_on(1'b0), .blank(1'b0),
    .coil_on(1'b1), .emf(zero), .tone(zero), .probe,
    .tank(tank[COIL]), .out(out[COIL]), .atest_ua(atest_ua[COIL])
  );

  farna_model #(`FARNA_MODEL_FIT, .SAMPLE_S(SAMPLE_S), .PROBE(1)) shorted (
    .clk(probe_clk), .trim(code), .short_on(1'b1), .tone_on(1'b0), .tone_gnd(1'b1), .mon_on(1'b0), .blank(1'b0),
    .coil_on(1'b1), .emf, .tone(zero), .probe(zero),
    .tank(tank[SHORTED]), .out(out[SHORTED]), .atest_ua(atest_ua[SHORTED])
  );

  // NOISE mode as a tester reads it, with no coil
  farna_model #(`FARNA_MODEL_FIT, .SAMPLE_S(SAMPLE_S), .PROBE(1)) tester (
    .clk(probe_clk), .trim(code), .short_on(1'b1), .tone_on(1'b0), .tone_gnd(1'b1), .mon_on(1'b0), .blank(1'b0),
    .coil_on(1'b0), .emf(zero), .tone(zero), .probe,
    .tank(tank[TESTER]), .out(out[TESTER]), .atest_ua(atest_ua[TESTER])
  );

  farna_model #(`FARNA_MODEL_FIT, .SAMPLE_S(SAMPLE_S), .PROBE(2)) tester_short (
    .clk(probe_clk), .trim(code), .short_on(1'b1), .tone_on(1'b0), .tone_gnd(1'b1), .mon_on(1'b0), .blank(1'b0),
    .coil_on(1'b0), .emf(zero), .tone(zero), .probe,
    .tank(tank[TESTER_SHORT]), .out(out[TESTER_SHORT]), .atest_ua(atest_ua[TESTER_SHORT])
  );

  // from the EMF with every source drawn at random, the coil's included
  farna_model #(`FARNA_MODEL_FIT, .SAMPLE_S(SAMPLE_S), .PROBE(0), .COIL_NOISE(1'b1)) record_model (
    .clk(record_clk), .trim(code), .short_on(1'b0), .tone_on(1'b0), .tone_gnd(1'b1), .mon_on(1'b0), .blank(1'b0),
    .coil_on(1'b1), .emf, .tone(zero), .probe(zero),
    .tank(record_tank), .out(record_out), .atest_ua(record_atest_ua)
  );

  // One sample a period: the inputs are set half a period ahead of the edge.
  task automatic sample(input real emf_value, input real probe_value);
    emf = emf_value;
    probe = probe_value;
    #(SAMPLE_S * 0.5e12);
    clk = 1'b1;
    probe_clk = probing;
    record_clk = recording;
    #(SAMPLE_S * 0.5e12);
    clk = 1'b0;
    probe_clk = 1'b0;
    record_clk = 1'b0;
  endtask

  // Amplitude of every instance's out, and of the normal tank, at one frequency.
  // tank and out lag the inputs by one sample.
  task automatic measure(input real frequency);
    real phase;
    real in_phase [COUNT + 1];
    real quadrature [COUNT + 1];
    real value;
    for (int k = 0; k <= COUNT; k++) begin
      in_phase[k] = 0.0;
      quadrature[k] = 0.0;
    end
    for (int n = 0; n < SETTLE + WINDOW; n++) begin
      phase = 2.0 * PI * frequency * SAMPLE_S * n;
      sample(SWEEP_V * $sin(phase), $sin(phase));
      if (n > SETTLE) begin
        phase = 2.0 * PI * frequency * SAMPLE_S * (n - 1);
        for (int k = 0; k <= COUNT; k++) begin
          value = k == COUNT ? tank[NORMAL] : out[k];
          in_phase[k]   = in_phase[k] + value * $sin(phase);
          quadrature[k] = quadrature[k] + value * $cos(phase);
        end
      end
    end
    for (int k = 0; k < COUNT; k++)
      amplitude[k] = 2.0 * $sqrt(in_phase[k] ** 2 + quadrature[k] ** 2) / (WINDOW - 1);
    tank_amplitude = 2.0 * $sqrt(in_phase[COUNT] ** 2 + quadrature[COUNT] ** 2) / (WINDOW - 1);
  endtask

  // Each point: EMF to load and tank to load in dB. Each probe: tank-referred noise
  // of the receiver with the coil in nV/rtHz, EMF to load with the short closed in
  // dB, and the noise over the normal tank-to-load gain with the short closed and
  // no coil in nV/rtHz.
  task automatic sweep;
    real frequency;
    real gain;
    int  count;

    count = 0;
    for (int point = 0; point < POINTS; point++) begin
      frequency = 450.0e6 + 5.0e6 * point;
      probing = point % 10 == 0;
      measure(frequency);
      gain = amplitude[NORMAL] / tank_amplitude;
      $display("point %0.0f %0.6f %0.6f", frequency, 20.0 * $log10(amplitude[NORMAL] / SWEEP_V),
               20.0 * $log10(gain));
      if (probing)
        $display("probe %0.0f %0.6f %0.6f %0.6f", frequency, amplitude[RECEIVER] / gain * 1.0e9,
                 20.0 * $log10(amplitude[SHORTED] / SWEEP_V),
                 $sqrt(amplitude[TESTER] ** 2 + amplitude[TESTER_SHORT] ** 2) / gain * 1.0e9);
      count++;
    end
    $display("points %0d", count);
  endtask

  // The header gives the line and the noise both at the EMF, the coil's own noise
  // included, so that the record's signal-to-noise can be checked against it.
  task automatic record;
    int  channel;
    real time_s;
    real emf_noise;

    probing = 1'b1;
    recording = 1'b1;
    measure(TONE_HZ);
    emf_noise = $sqrt(amplitude[RECEIVER] ** 2 + amplitude[COIL] ** 2) / (amplitude[NORMAL] / SWEEP_V);
    repeat (SETTLE) sample(0.0, 0.0);

    channel = $fopen(FILE, "w");
    if (channel == 0) $fatal(1, "cannot write %s", FILE);
    $fdisplay(channel, "# sample_s %e tone_hz %e amplitude %e decay_s %e noise_nv %e gain %e",
              SAMPLE_S, TONE_HZ, RECORD_V, DECAY_S, emf_noise * 1.0e9, amplitude[NORMAL] / SWEEP_V);
    for (int n = 0; n < SAMPLES; n++) begin
      time_s = SAMPLE_S * n;
      sample(RECORD_V * $exp(-time_s / DECAY_S) * $sin(2.0 * PI * TONE_HZ * time_s), 0.0);
      $fdisplay(channel, "%.9e", record_out);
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
