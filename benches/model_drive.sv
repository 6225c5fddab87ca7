// Drives the real-number model: a sweep over the band, or a long damped-tone record from the EMF.
`timescale 1ps / 1fs

// FARNA_MODEL_FIT and FARNA_MODEL_FIT2 are the parameter lists that benches/model.tcl
// writes from the block runs.
module model_drive #(
  parameter int  RECORD  = 0,                  // 0 sweep, 1 record
  parameter int  CHANNEL = 1,                  // 2: channel 2 of farna_dual_model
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

  model_channel #(.CHANNEL(CHANNEL), .SAMPLE_S(SAMPLE_S), .PROBE(1)) normal (
    .clk, .trim(code), .short_on(1'b0), .tone_on(1'b0), .tone_gnd(1'b1), .mon_on(1'b0), .blank(1'b0),
    .coil_on(1'b1), .emf, .tone(zero), .probe(zero),
    .tank(tank[NORMAL]), .out(out[NORMAL]), .atest_ua(atest_ua[NORMAL])
  );

  model_channel #(.CHANNEL(CHANNEL), .SAMPLE_S(SAMPLE_S), .PROBE(1)) receiver (
    .clk(probe_clk), .trim(code), .short_on(1'b0), .tone_on(1'b0), .tone_gnd(1'b1), .mon_on(1'b0), .blank(1'b0),
    .coil_on(1'b1), .emf(zero), .tone(zero), .probe,
    .tank(tank[RECEIVER]), .out(out[RECEIVER]), .atest_ua(atest_ua[RECEIVER])
  );

  model_channel #(.CHANNEL(CHANNEL), .SAMPLE_S(SAMPLE_S), .PROBE(3), .COIL_NOISE(1'b1)) coil (
    .clk(probe_clk), .trim(code), .short_on(1'b0), .tone_on(1'b0), .tone_gnd(1'b1), .mon_on(1'b0), .blank(1'b0),
    .coil_on(1'b1), .emf(zero), .tone(zero), .probe,
    .tank(tank[COIL]), .out(out[COIL]), .atest_ua(atest_ua[COIL])
  );

  model_channel #(.CHANNEL(CHANNEL), .SAMPLE_S(SAMPLE_S), .PROBE(1)) shorted (
    .clk(probe_clk), .trim(code), .short_on(1'b1), .tone_on(1'b0), .tone_gnd(1'b1), .mon_on(1'b0), .blank(1'b0),
    .coil_on(1'b1), .emf, .tone(zero), .probe(zero),
    .tank(tank[SHORTED]), .out(out[SHORTED]), .atest_ua(atest_ua[SHORTED])
  );

  // NOISE mode as a tester reads it, with no coil
  model_channel #(.CHANNEL(CHANNEL), .SAMPLE_S(SAMPLE_S), .PROBE(1)) tester (
    .clk(probe_clk), .trim(code), .short_on(1'b1), .tone_on(1'b0), .tone_gnd(1'b1), .mon_on(1'b0), .blank(1'b0),
    .coil_on(1'b0), .emf(zero), .tone(zero), .probe,
    .tank(tank[TESTER]), .out(out[TESTER]), .atest_ua(atest_ua[TESTER])
  );

  model_channel #(.CHANNEL(CHANNEL), .SAMPLE_S(SAMPLE_S), .PROBE(2)) tester_short (
    .clk(probe_clk), .trim(code), .short_on(1'b1), .tone_on(1'b0), .tone_gnd(1'b1), .mon_on(1'b0), .blank(1'b0),
    .coil_on(1'b0), .emf(zero), .tone(zero), .probe,
    .tank(tank[TESTER_SHORT]), .out(out[TESTER_SHORT]), .atest_ua(atest_ua[TESTER_SHORT])
  );

  // from the EMF with every source drawn at random, the coil's included
  model_channel #(.CHANNEL(CHANNEL), .SAMPLE_S(SAMPLE_S), .PROBE(0), .COIL_NOISE(1'b1)) record_model (
    .clk(record_clk), .trim(code), .short_on(1'b0), .tone_on(1'b0), .tone_gnd(1'b1), .mon_on(1'b0), .blank(1'b0),
    .coil_on(1'b1), .emf, .tone(zero), .probe(zero),
    .tank(record_tank), .out(record_out), .atest_ua(record_atest_ua)
  );

  // CHANNEL 2 POWERED DOWN
  // Both channels driven from the EMF with en2 low: the peak of each output over the
  // probed points
  real off_peak [2];

  if (CHANNEL == 2) begin : powered_down
    real tank_off [2];
    real out_off [2];
    real atest_off_ua;

    farna_dual_model #(.SAMPLE_S(SAMPLE_S)) dual (
      .clk(probe_clk), .trim1(8'(`FARNA_MODEL_CODE)), .trim2(code), .en1(1'b1), .en2(1'b0), .short_on(1'b0),
      .tone_on(1'b0), .tone_gnd(1'b1), .mon_on(1'b0), .blank(1'b0), .coil1_on(1'b1), .coil2_on(1'b1),
      .emf1(emf), .emf2(emf), .tone(zero), .probe(zero),
      .tank1(tank_off[0]), .tank2(tank_off[1]), .out1(out_off[0]), .out2(out_off[1]), .atest_ua(atest_off_ua)
    );

    initial off_peak = '{0.0, 0.0};
    always @(negedge probe_clk)
      for (int k = 0; k < 2; k++)
        if ((out_off[k] < 0.0 ? -out_off[k] : out_off[k]) > off_peak[k])
          off_peak[k] = out_off[k] < 0.0 ? -out_off[k] : out_off[k];
  end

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
    if (CHANNEL == 2)
      $display("off %0.6e %0.6e", off_peak[1], off_peak[0]);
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

// The channel under test: farna_model alone for channel 1, or channel 2 of
// farna_dual_model with channel 1 off and without its coil.
module model_channel #(
  parameter int  CHANNEL    = 1,
  parameter real SAMPLE_S   = 62.5e-12,
  parameter int  PROBE      = 0,
  parameter bit  COIL_NOISE = 1'b0
) (
  input  logic       clk,
  input  logic [7:0] trim,
  input  logic       short_on,
  input  logic       tone_on,
  input  logic       tone_gnd,
  input  logic       mon_on,
  input  logic       blank,
  input  logic       coil_on,
  input  real        emf,
  input  real        tone,
  input  real        probe,
  output real        tank,
  output real        out,
  output real        atest_ua
);

  real zero = 0.0;

  if (CHANNEL == 1) begin : single
    farna_model #(`FARNA_MODEL_FIT, .SAMPLE_S(SAMPLE_S), .PROBE(PROBE), .COIL_NOISE(COIL_NOISE)) model (
      .clk, .trim, .short_on, .tone_on, .tone_gnd, .mon_on, .blank, .coil_on, .emf, .tone, .probe,
      .tank, .out, .atest_ua
    );
  end else begin : dual
    real idle_tank;
    real idle_out;

    farna_dual_model #(.SAMPLE_S(SAMPLE_S), .PROBE(PROBE), .COIL_NOISE(COIL_NOISE)) model (
      .clk, .trim1(8'd0), .trim2(trim), .en1(1'b0), .en2(1'b1), .short_on, .tone_on, .tone_gnd, .mon_on,
      .blank, .coil1_on(1'b0), .coil2_on(coil_on), .emf1(zero), .emf2(emf), .tone, .probe,
      .tank1(idle_tank), .tank2(tank), .out1(idle_out), .out2(out), .atest_ua
    );
  end

endmodule
