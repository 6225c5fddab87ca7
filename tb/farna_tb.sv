// Self-checking testbench of the digital top driving the real-number front end model.
`timescale 1ns / 1fs

module farna_tb;

  localparam real CLOCK_NS = 10.0;
  localparam real STEP_SKEW_NS = 1.0;     // step, sdi and sen move this long after a clk edge
  localparam real WINDOW_EARLY_NS = 0.5;  // input window after a rising clk edge, as the SDC sets it
  localparam real WINDOW_LATE_NS = 2.0;
  localparam int  STEP_EDGE = 3;          // rising clk edge after step rises on which GAP is entered
  localparam int  WORD_BITS = 24;
  localparam real PI = 3.14159265358979;
  localparam real SIGNAL_HZ = 500.0e6;
  localparam real EMF_V = 0.2e-3;         // coil EMF sine amplitude
  localparam real TONE_V = 0.1;           // tester tone amplitude
  localparam real GAIN_TOLERANCE = 0.03;
  localparam real NOISE_TOLERANCE = 0.10;
  localparam real RESIDUAL_MARGIN = 1.2;
  localparam real FLOOR_SIGMAS = 6.0;
  localparam int  SETTLE_CYCLES = 20;
  localparam int  SIGNAL_PERIODS = 400;   // 800 ns at 500 MHz
  localparam int  NOISE_PERIODS = 2000;
  localparam int  WATCHDOG_CYCLES = 4000;

  localparam logic [2:0] NORMAL   = 3'd0;
  localparam logic [2:0] NOISE    = 3'd1;
  localparam logic [2:0] LOOPBACK = 3'd2;
  localparam logic [2:0] BIASMON  = 3'd3;
  localparam logic [2:0] GAP      = 3'd4;

  // RESET CODES
  // Typed here and not read from the RTL, so that a slip on either side fails.
  // tests/test_reset_code.py checks them against benches/board.inc.
  localparam logic [6:0] TRIM1_RESET = 7'd46;
  localparam logic [7:0] TRIM2_RESET = 8'd79;
  localparam logic       EN1_RESET = 1'b1;
  localparam logic       EN2_RESET = 1'b0;

  logic       clk = 1'b0;
  logic       sample_clk = 1'b0;
  logic       rst_n;
  logic       step = 1'b0;
  logic       short_on;
  logic       tone_on;
  logic       tone_gnd;
  logic       mon_on;
  logic [2:0] state;
  logic       sdi = 1'b0;
  logic       sen = 1'b0;
  logic       sdo;
  logic [6:0] trim1;
  logic [7:0] trim2;
  logic       en1;
  logic       en2;
  logic       blank = 1'b0;
  real        emf = 0.0;
  real        tank;
  real        tone = 0.0;
  real        out;
  real        atest_ua;

  int  failures = 0;
  int  presses = 0;               // step rising edges since reset
  int  entries = 0;               // stable states entered since reset
  bit  coil_on = 1'b1;            // a tester runs LOOPBACK with no coil
  bit  emf_drive = 1'b1;
  bit  tone_drive = 1'b1;
  bit  reset_seen = 1'b1;         // no enable history to compare against
  logic [2:0] previous = NORMAL;
  logic [2:0] last_stable = NORMAL;
  logic [3:0] previous_enables = 4'b0010;
  logic [16:0] previous_contents;
  logic [3:0] sen_samples = 4'b0000;  // sen at the last four falling clk edges, oldest first
  int  sen_run = 0;               // falling clk edges with sen high in the present pulse
  int  last_run = 0;              // the same for the last pulse that ended
  int  step_edges = STEP_EDGE + 1;  // rising clk edges since step rose, held past STEP_EDGE
  bit  step_armed = 1'b0;         // step rose with rst_n high and GAP is due
  logic [23:0] readback;
  longint sample = 0;

  farna_logic logic_top (
    .clk, .rst_n, .step, .sdi, .sen, .short_on, .tone_on, .tone_gnd, .mon_on, .state,
    .sdo, .trim1, .trim2, .en1, .en2
  );

  farna_model #(`FARNA_MODEL_FIT) model (
    .clk(sample_clk), .trim({1'b0, trim1}), .short_on, .tone_on, .tone_gnd, .mon_on, .blank, .coil_on,
    .emf, .tone, .probe(0.0), .tank, .out, .atest_ua
  );

  // CLOCKS
  always #(CLOCK_NS / 2.0) clk = ~clk;
  always #(model.SAMPLE_S * 0.5e9) sample_clk = ~sample_clk;

  // TANK AND TONE
  // Both sines are computed from the sample count and not from the time, to
  // keep their phase exact whatever the rounding of the sample clock period.
  function automatic real phase_of(input longint index);
    real cycles;
    cycles = real'(index) * SIGNAL_HZ * model.SAMPLE_S;
    return 2.0 * PI * (cycles - $floor(cycles));
  endfunction

  always @(negedge sample_clk) begin
    sample <= sample + 1;
    emf <= emf_drive ? EMF_V * $sin(phase_of(sample)) : 0.0;
    tone <= tone_drive ? TONE_V * $sin(phase_of(sample) + 1.0) : 0.0;
  end

  // EXPECTED RESPONSE
  function automatic real high_pass(input real frequency, input real corner);
    return frequency / $sqrt(frequency * frequency + corner * corner);
  endfunction

  function automatic real chain_gain(input real frequency);
    real pole;
    pole = 1.0 / $sqrt(1.0 + (frequency / model.CORE_POLE_HZ) ** 2);
    return model.TANK_COUPLING * high_pass(frequency, model.INPUT_HP_HZ)
         * model.CORE_GAIN * pole
         * high_pass(frequency, model.BUFFER_HP_HZ) * model.BUFFER_GAIN
         * model.LOAD_OHM / (model.LOAD_OHM + model.BUFFER_ROUT_OHM)
         * high_pass(frequency, model.OUTPUT_HP_HZ);
  endfunction

  // TANK RESPONSE
  // The model's own capacitance and series resistance at the present code, with the
  // short across them when it is closed
  typedef struct {
    real re;
    real im;
  } complex_t;

  function automatic complex_t divide(input complex_t a, input complex_t b);
    complex_t result;
    real size;
    size = b.re * b.re + b.im * b.im;
    result.re = (a.re * b.re + a.im * b.im) / size;
    result.im = (a.im * b.re - a.re * b.im) / size;
    return result;
  endfunction

  function automatic complex_t node_impedance(input real frequency, input bit shorted);
    complex_t capacitor, conductance;
    capacitor.re = model.series_ohm;
    capacitor.im = -1.0 / (2.0 * PI * frequency * model.series_f);
    if (!shorted)
      return capacitor;
    conductance = divide('{1.0, 0.0}, capacitor);
    conductance.re += 1.0 / model.SHORT_OHM;
    return divide('{1.0, 0.0}, conductance);
  endfunction

  function automatic real magnitude(input complex_t value);
    return $sqrt(value.re * value.re + value.im * value.im);
  endfunction

  // tank over EMF through the coil
  function automatic real tank_gain(input real frequency, input bit shorted);
    complex_t node, loop;
    node = node_impedance(frequency, shorted);
    loop.re = node.re + model.COIL_OHM;
    loop.im = node.im + 2.0 * PI * frequency * model.COIL_H;
    return magnitude(divide(node, loop));
  endfunction

  // tank over tone in LOOPBACK with no coil
  function automatic real tone_gain(input real frequency, input bit shorted);
    return 2.0 * PI * frequency * model.INJECT_F * magnitude(node_impedance(frequency, shorted));
  endfunction

  // White noise over the Nyquist band, shaped by the chain
  function automatic real output_noise_rms();
    localparam int POINTS = 8000;
    real nyquist, width, frequency, power;
    nyquist = 0.5 / model.SAMPLE_S;
    width = nyquist / POINTS;
    power = 0.0;
    for (int i = 0; i < POINTS; i++) begin
      frequency = (i + 0.5) * width;
      power += chain_gain(frequency) ** 2 * width;
    end
    return $sqrt(shorted_density() * power);
  endfunction

  // receiver and short, in V^2/Hz at the tank, the coil's noise off
  function automatic real shorted_density();
    return (model.NOISE_NV * 1.0e-9) ** 2 + 4.0 * 1.380649e-23 * (model.TEMP_C + 273.15) * model.SHORT_OHM;
  endfunction

  // Amplitude noise of the I/Q estimate from the output noise density at the signal
  function automatic real estimate_floor(input int periods);
    return $sqrt(shorted_density()) * chain_gain(SIGNAL_HZ) * $sqrt(SIGNAL_HZ / periods);
  endfunction

  // I/Q ESTIMATE
  typedef struct {
    int  count;
    real sum;
    real square;
    real in_phase;
    real quadrature;
  } sums_t;

  function automatic sums_t accumulate(input sums_t sums, input real value, input longint index);
    sums.count++;
    sums.sum += value;
    sums.square += value * value;
    sums.in_phase += value * $cos(phase_of(index));
    sums.quadrature += value * $sin(phase_of(index));
    return sums;
  endfunction

  function automatic real amplitude_of(input sums_t sums);
    return 2.0 / sums.count * $sqrt(sums.in_phase ** 2 + sums.quadrature ** 2);
  endfunction

  // RMS left after the mean and the coherent sine are taken out
  function automatic real residue_rms_of(input sums_t sums);
    real mean, power;
    mean = sums.sum / sums.count;
    power = sums.square / sums.count - mean * mean - amplitude_of(sums) ** 2 / 2.0;
    return power > 0.0 ? $sqrt(power) : 0.0;
  endfunction

  function automatic int samples_in(input int periods);
    return int'($rtoi(periods / (SIGNAL_HZ * model.SAMPLE_S) + 0.5));
  endfunction

  sums_t tank_sums;                // the tank over the last measure

  task automatic measure(input int periods, output sums_t sums);
    int bad;
    sums = '{0, 0.0, 0.0, 0.0, 0.0};
    tank_sums = '{0, 0.0, 0.0, 0.0, 0.0};
    bad = 0;
    repeat (samples_in(periods)) begin
      @(posedge sample_clk);
      if (!finite(out) || !finite(tank))
        bad++;
      sums = accumulate(sums, out, sample);
      tank_sums = accumulate(tank_sums, tank, sample);
    end
    if (bad > 0)
      fail($sformatf("out not finite in %0d samples", bad));
  endtask

  // CHECKS
  // NaN and infinity are found from the bits, because x != x is folded to false
  // when the bench is verilated.
  function automatic bit finite(input real value);
    logic [63:0] bits;
    bits = $realtobits(value);
    return bits[62:52] != 11'h7ff;
  endfunction

  task automatic fail(input string message);
    failures++;
    $display("FAIL %t: %s (state %0d, short %b tone %b gnd %b mon %b)",
             $realtime, message, state, short_on, tone_on, tone_gnd, mon_on);
  endtask

  function automatic logic [3:0] enables_of(input logic [2:0] value);
    case (value)
      NORMAL:   return 4'b0010;
      NOISE:    return 4'b1010;
      LOOPBACK: return 4'b0100;
      BIASMON:  return 4'b0011;
      GAP:      return 4'b0000;
      default:  return 4'bxxxx;
    endcase
  endfunction

  task automatic check_outputs;
    logic [3:0] enables;
    real monitor;
    enables = {short_on, tone_on, tone_gnd, mon_on};
    monitor = state == BIASMON ? model.MONITOR_UA : 0.0;
    if ($isunknown({state, enables}))
      fail("unknown output");
    else if (state > GAP)
      fail("illegal state");
    else if (enables !== enables_of(state))
      fail("enables do not match state");
    if (tone_on && tone_gnd)
      fail("tone_on and tone_gnd high together");
    if (!finite(atest_ua) || atest_ua < monitor - 1.0e-6 || atest_ua > monitor + 1.0e-6)
      fail($sformatf("atest_ua %g, expected %g", atest_ua, monitor));
  endtask

  task automatic check_near(input string label, input real measured, input real expected,
                            input real tolerance);
    $display("%s: %.4g V at out, expected %.4g V", label, measured, expected);
    if (!finite(measured) || measured < expected * (1.0 - tolerance)
        || measured > expected * (1.0 + tolerance))
      fail($sformatf("%s: %g V, expected %g V within %.0f%%", label, measured, expected,
                     100.0 * tolerance));
  endtask

  task automatic check_below(input string label, input real measured, input real bound);
    $display("%s: %.4g V at out, bound %.4g V", label, measured, bound);
    if (!finite(measured) || !(measured < bound))
      fail($sformatf("%s: %g V, bound %g V", label, measured, bound));
  endtask

  // TANK AND CHAIN
  // The tank against its expected amplitude, and the load against the tank
  task automatic check_chain(input string label, input sums_t sums, input real tank_expected);
    check_near({label, " at the tank"}, amplitude_of(tank_sums), tank_expected, GAIN_TOLERANCE);
    check_near({label, " at the load"}, amplitude_of(sums),
               amplitude_of(tank_sums) * chain_gain(SIGNAL_HZ), GAIN_TOLERANCE);
  endtask

  // BLANK
  // The tank is shorted while blank is high, whatever the state, and is released
  // when it falls. The enables are checked every cycle as ever.
  task automatic check_blank(input string label);
    sums_t sums;
    real open_level, shorted_level;
    logic [2:0] held;
    held = state;
    open_level = coil_on ? EMF_V * tank_gain(SIGNAL_HZ, 1'b0) : TONE_V * tone_gain(SIGNAL_HZ, 1'b0);
    shorted_level = coil_on ? EMF_V * tank_gain(SIGNAL_HZ, 1'b1) : TONE_V * tone_gain(SIGNAL_HZ, 1'b1);
    if (state == LOOPBACK && tone_gnd)
      fail({label, ": tone shunt on in LOOPBACK"});
    @(posedge clk);
    #(STEP_SKEW_NS);
    blank = 1'b1;
    repeat (SETTLE_CYCLES) @(posedge clk);
    measure(SIGNAL_PERIODS, sums);
    check_near({label, ", blank high, tank"}, amplitude_of(tank_sums), shorted_level, GAIN_TOLERANCE);
    @(posedge clk);
    #(STEP_SKEW_NS);
    blank = 1'b0;
    repeat (SETTLE_CYCLES) @(posedge clk);
    measure(SIGNAL_PERIODS, sums);
    if (state == NOISE)
      check_near({label, ", blank low, tank"}, amplitude_of(tank_sums), shorted_level, GAIN_TOLERANCE);
    else
      check_near({label, ", blank low, tank"}, amplitude_of(tank_sums), open_level, GAIN_TOLERANCE);
    if (state !== held)
      fail($sformatf("%s: state %0d after blank, %0d before", label, state, held));
  endtask

  // the short follows blank or short_on at every sample, GAP included
  always @(posedge sample_clk)
    if (rst_n === 1'b1 && model.shorted !== (blank || short_on))
      fail($sformatf("short %b with blank %b and short_on %b", model.shorted, blank, short_on));

  // REGISTER CONTENTS
  function automatic logic [16:0] contents_now();
    return {en2, en1, trim2, trim1};
  endfunction

  function automatic logic [16:0] reset_contents();
    return {EN2_RESET, EN1_RESET, TRIM2_RESET, TRIM1_RESET};
  endfunction

  task automatic check_reset_values(input string label);
    logic [16:0] expected;
    expected = reset_contents();
    if (state !== NORMAL)
      fail($sformatf("%s: state %0d, reset value %0d", label, state, NORMAL));
    if ({short_on, tone_on, tone_gnd, mon_on} !== enables_of(NORMAL))
      fail($sformatf("%s: enables %b, reset value %b", label, {short_on, tone_on, tone_gnd, mon_on},
                     enables_of(NORMAL)));
    if (sdo !== 1'b0)
      fail($sformatf("%s: sdo %b, reset value 0", label, sdo));
    if (trim1 !== expected[6:0])
      fail($sformatf("%s: trim1 %0d, reset value %0d", label, trim1, expected[6:0]));
    if (trim2 !== expected[14:7])
      fail($sformatf("%s: trim2 %0d, reset value %0d", label, trim2, expected[14:7]));
    if (en1 !== expected[15])
      fail($sformatf("%s: en1 %b, reset value %b", label, en1, expected[15]));
    if (en2 !== expected[16])
      fail($sformatf("%s: en2 %b, reset value %b", label, en2, expected[16]));
  endtask

  // Break-before-make is judged once a cycle. A rising enable must follow a
  // full cycle with every enable low. The register outputs may change only on
  // the copy, three clocks after sen falls from a pulse of exactly 24 bits,
  // and the sequencer may enter GAP only on the third rising edge after step
  // rises, and must. Changes made by rst_n are exempt.
  always @(negedge clk) begin
    logic [3:0] enables;
    logic [16:0] contents;
    bit entering;
    enables = {short_on, tone_on, tone_gnd, mon_on};
    contents = contents_now();
    entering = previous != GAP && state == GAP;
    check_outputs();
    if (rst_n && !reset_seen && contents !== previous_contents
        && !(sen_samples == 4'b1000 && !sen && last_run == WORD_BITS))
      fail($sformatf("register outputs %h to %h, not on the copy after a %0d-bit pulse",
                     previous_contents, contents, WORD_BITS));
    if (rst_n && !reset_seen) begin
      if (entering && step_edges != STEP_EDGE)
        fail($sformatf("GAP entered on rising edge %0d after step rose, expected %0d",
                       step_edges, STEP_EDGE));
      if (step_armed && step_edges == STEP_EDGE && !entering)
        fail($sformatf("state %0d on rising edge %0d after step rose, GAP expected",
                       state, STEP_EDGE));
      if ((enables & ~previous_enables) != 4'b0000 && previous_enables != 4'b0000)
        fail($sformatf("enables %b rise from %b", enables, previous_enables));
      if (state != previous) begin
        if (previous != GAP && state != GAP)
          fail($sformatf("change %0d to %0d without GAP", previous, state));
        if (previous == GAP) begin
          entries++;
          if (state != ((last_stable + 3'd1) & 3'd3))
            fail($sformatf("GAP left to %0d after %0d", state, last_stable));
        end
      end
      if (previous == GAP && state == GAP)
        fail("GAP longer than one cycle");
    end
    if (!rst_n && state !== NORMAL)
      fail("state not NORMAL in reset");
    if (state != GAP)
      last_stable = state;
    previous = state;
    previous_enables = enables;
    previous_contents = contents;
    if (step_edges >= STEP_EDGE)
      step_armed = 1'b0;
    if (!rst_n) begin
      sen_run = 0;
      last_run = 0;
    end else if (sen) begin
      sen_run = sen_run + (sen_run <= WORD_BITS ? 1 : 0);
    end else begin
      if (sen_samples[0])
        last_run = sen_run;
      sen_run = 0;
    end
    sen_samples = {sen_samples[2:0], sen};
    reset_seen = !rst_n;
  end

  always @(negedge rst_n) begin
    reset_seen = 1'b1;
    step_armed = 1'b0;
  end

  // STEP EDGE COUNT
  always @(posedge step) begin
    step_edges = 0;
    step_armed = rst_n === 1'b1;
  end

  always @(posedge clk)
    if (step_edges <= STEP_EDGE)
      step_edges++;

  always @(tone_on, tone_gnd)
    if (rst_n && tone_on && tone_gnd)
      fail("tone_on and tone_gnd high together");

  always @(en2, en1, trim2, trim1)
    if (rst_n && sen === 1'b1)
      fail($sformatf("register outputs changed to %h while sen is high", contents_now()));

  // TESTER ACTIONS
  task automatic press(input int high_cycles, input int low_cycles);
    @(posedge clk);
    #(STEP_SKEW_NS);
    step = 1'b1;
    presses++;
    repeat (high_cycles) @(posedge clk);
    #(STEP_SKEW_NS);
    step = 1'b0;
    repeat (low_cycles) @(posedge clk);
  endtask

  task automatic reset_pulse(input real offset, input int cycles);
    @(posedge clk);
    #(offset);
    rst_n = 1'b0;
    #0.1;
    check_reset_values("at reset");
    presses = 0;
    entries = 0;
    last_stable = NORMAL;
    repeat (cycles) @(posedge clk);
    #(offset);
    rst_n = 1'b1;
  endtask

  task automatic expect_state(input logic [2:0] value, input string label);
    @(negedge clk);
    if (state !== value)
      fail($sformatf("%s: state %0d, expected %0d", label, state, value));
    if (entries != presses)
      fail($sformatf("%s: %0d advances for %0d presses", label, entries, presses));
  endtask

  // SERIAL LOADS
  // sen and sdi change sen_ns and sdi_ns after a rising clk edge, and sdo
  // shows the old bit n two clocks after sdi presents the new bit n. sdo
  // changes only on clk, so it is read after both inputs have moved.
  // present() leaves sen high after count bits.
  task automatic drive_serial(input logic enable, input logic data, input real sen_ns,
                              input real sdi_ns);
    @(posedge clk);
    fork
      #(sen_ns) sen = enable;
      #(sdi_ns) sdi = data;
    join
  endtask

  task automatic present_at(input logic [23:0] word, input int count, input real sen_ns,
                            input real sdi_ns);
    for (int j = 0; j < count; j++) begin
      drive_serial(1'b1, word[23 - j], sen_ns, sdi_ns);
      if (j >= 2)
        readback[25 - j] = sdo;
    end
  endtask

  task automatic present(input logic [23:0] word, input int count);
    present_at(word, count, STEP_SKEW_NS, STEP_SKEW_NS);
  endtask

  task automatic load_at(input logic [23:0] word, input string label, input real sen_ns,
                         input real sdi_ns);
    present_at(word, WORD_BITS, sen_ns, sdi_ns);
    for (int j = 24; j < 26; j++) begin
      drive_serial(1'b0, 1'b0, sen_ns, sdi_ns);
      readback[25 - j] = sdo;
    end
    repeat (2) @(posedge clk);
    @(negedge clk);
    if (contents_now() !== word[16:0])
      fail($sformatf("%s: register outputs %h, loaded %h", label, contents_now(), word[16:0]));
  endtask

  task automatic load(input logic [23:0] word, input string label);
    load_at(word, label, STEP_SKEW_NS, STEP_SKEW_NS);
  endtask

  // A pulse on sen of any length but 24 bits changes no output, and the next
  // full load goes in and reads back what the outputs held through the pulse.
  // The pulses carry a pattern unlike the codes around them, so a wrong load shows.
  task automatic pulse_then_load(input int bits, input logic [23:0] word);
    localparam logic [47:0] PATTERN = 48'h9c3a_5f1e_b72d;
    logic [16:0] held;
    string label;
    label = $sformatf("%0d-bit sen pulse", bits);
    held = contents_now();
    for (int j = 0; j < bits; j++)
      drive_serial(1'b1, PATTERN[bits - 1 - j], STEP_SKEW_NS, STEP_SKEW_NS);
    drive_serial(1'b0, 1'b0, STEP_SKEW_NS, STEP_SKEW_NS);
    repeat (4) @(posedge clk);
    @(negedge clk);
    if (contents_now() !== held)
      fail($sformatf("%s: register outputs %h, held %h", label, contents_now(), held));
    load(word, {"load after a ", label});
    check_readback(held, {"load after a ", label});
  endtask

  // what a tester drops while rst_n is low, and the bench's count of states
  task automatic clear_pins();
    step = 1'b0;
    sen = 1'b0;
    sdi = 1'b0;
    presses = 0;
    entries = 0;
    last_stable = NORMAL;
  endtask

  // rst_n rises and the first bit goes out in the same window after an edge,
  // so the load starts on the first rising edge after release.
  task automatic load_from_release(input logic [23:0] word);
    #1.0;
    rst_n = 1'b0;
    clear_pins();
    repeat (3) @(posedge clk);
    fork
      begin
        @(posedge clk);
        #(STEP_SKEW_NS);
        rst_n = 1'b1;
      end
      load(word, "load from reset release");
    join
    check_readback(reset_contents(), "load from reset release");
  endtask

  task automatic check_readback(input logic [16:0] expected, input string label);
    if (readback[16:0] !== expected)
      fail($sformatf("%s: sdo read back %h, expected %h", label, readback[16:0], expected));
    if (readback[23:17] !== 7'd0)
      fail($sformatf("%s: reserved bits read back %b", label, readback[23:17]));
  endtask

  // rst_n falls 1 ns on, which keeps it off the clock edges for every caller.
  // The tester drops step, sdi and sen while it is low, and every output must
  // hold its reset value in reset and after release.
  task automatic reset_and_check(input string label);
    #1.0;
    rst_n = 1'b0;
    #0.1;
    check_reset_values({label, ", at reset"});
    clear_pins();
    repeat (3) @(posedge clk);
    #(STEP_SKEW_NS);
    rst_n = 1'b1;
    repeat (6) @(posedge clk);
    @(negedge clk);
    check_reset_values({label, ", after release"});
  endtask

  task automatic reach(input logic [2:0] value, input int count);
    repeat (count) press(3, 5);
    expect_state(value, $sformatf("%0d presses", count));
  endtask

  // SELF-TEST OF THE ESTIMATE
  // A 0.3 V sine with an offset and a 4 GHz square of 0.02 V must read back exactly.
  task automatic check_estimate;
    sums_t sums;
    int count;
    real value;
    sums = '{0, 0.0, 0.0, 0.0, 0.0};
    count = samples_in(SIGNAL_PERIODS);
    for (int i = 0; i < count; i++) begin
      value = 0.3 * $cos(phase_of(longint'(i)) - 2.0) + 0.05 + ((i % 4) < 2 ? 0.02 : -0.02);
      sums = accumulate(sums, value, longint'(i));
    end
    if ((amplitude_of(sums) - 0.3) ** 2 > 1.0e-12)
      fail($sformatf("estimate reads %g V of a 0.3 V sine", amplitude_of(sums)));
    if ((residue_rms_of(sums) - 0.02) ** 2 > 1.0e-12)
      fail($sformatf("estimate reads %g V RMS of a 0.02 V square", residue_rms_of(sums)));
  endtask

  // SEQUENCE
  initial begin
    sums_t sums;
    real gain, expected_noise;

    $timeformat(-9, 3, " ns", 0);
    gain = chain_gain(SIGNAL_HZ);
    expected_noise = output_noise_rms();
    $display("model gain at 500 MHz %.4g V/V, output noise %.4g V RMS", gain, expected_noise);
    check_estimate();

    // Reset released with step high
    rst_n = 1'b0;
    step = 1'b1;
    repeat (3) @(posedge clk);
    #(2.2);
    rst_n = 1'b1;
    repeat (20) @(posedge clk);
    #(STEP_SKEW_NS);
    step = 1'b0;
    expect_state(NORMAL, "step high through reset release");
    repeat (5) @(posedge clk);
    expect_state(NORMAL, "step low after reset release");

    // Reset released with step low
    reset_pulse(4.7, 3);
    repeat (10) @(posedge clk);
    expect_state(NORMAL, "step low through reset release");

    // NORMAL
    repeat (SETTLE_CYCLES) @(posedge clk);
    measure(SIGNAL_PERIODS, sums);
    check_chain("NORMAL EMF sine", sums, EMF_V * tank_gain(SIGNAL_HZ, 1'b0));

    // One long press
    press(20, 10);
    expect_state(NOISE, "step held for 20 cycles");

    // NOISE
    repeat (SETTLE_CYCLES) @(posedge clk);
    measure(NOISE_PERIODS, sums);
    check_below("NOISE EMF sine", amplitude_of(sums),
                RESIDUAL_MARGIN * EMF_V * tank_gain(SIGNAL_HZ, 1'b1) * gain
                + FLOOR_SIGMAS * estimate_floor(NOISE_PERIODS));
    check_near("NOISE output noise", residue_rms_of(sums), expected_noise, NOISE_TOLERANCE);

    // LOOPBACK with no coil
    press(3, 5);
    expect_state(LOOPBACK, "second press");
    coil_on = 1'b0;
    emf_drive = 1'b0;
    repeat (SETTLE_CYCLES) @(posedge clk);
    measure(SIGNAL_PERIODS, sums);
    check_chain("LOOPBACK tone", sums, TONE_V * tone_gain(SIGNAL_HZ, 1'b0));

    // BIASMON with the coil back
    press(3, 5);
    expect_state(BIASMON, "third press");
    coil_on = 1'b1;
    emf_drive = 1'b1;
    repeat (SETTLE_CYCLES) @(posedge clk);
    measure(SIGNAL_PERIODS, sums);
    check_chain("BIASMON EMF sine", sums, EMF_V * tank_gain(SIGNAL_HZ, 1'b0));
    press(3, 5);
    expect_state(NORMAL, "fourth press");

    // Reset in LOOPBACK with no coil
    coil_on = 1'b0;
    emf_drive = 1'b0;
    press(2, 2);
    press(2, 4);
    expect_state(LOOPBACK, "two presses before reset");
    repeat (SETTLE_CYCLES) @(posedge clk);
    reset_pulse(6.1, 3);
    repeat (SETTLE_CYCLES) @(posedge clk);
    expect_state(NORMAL, "after reset in LOOPBACK");
    measure(SIGNAL_PERIODS, sums);
    check_below("tone after reset", amplitude_of(sums), FLOOR_SIGMAS * estimate_floor(SIGNAL_PERIODS));

    // blank in every state
    coil_on = 1'b1;
    emf_drive = 1'b1;
    check_blank("NORMAL");
    for (int count = 1; count <= 3; count++) begin
      press(3, 5);
      expect_state(3'(count), "press before blank");
      coil_on = count != 2;
      emf_drive = count != 2;
      check_blank(count == 1 ? "NOISE" : count == 2 ? "LOOPBACK" : "BIASMON");
    end
    coil_on = 1'b1;
    emf_drive = 1'b1;

    // blank across GAP and both its edges
    fork
      begin
        @(posedge clk);
        #(STEP_SKEW_NS + 1.0);
        blank = 1'b1;
        repeat (3) @(posedge clk);
        #(STEP_SKEW_NS + 2.0);
        blank = 1'b0;
      end
      press(3, 5);
    join
    expect_state(NORMAL, "press with blank high");

    // Readback of the reset contents, then of a code with every reserved bit set
    load({7'h5b, 1'b1, 1'b0, 8'h35, 7'h53}, "first load");
    check_readback(reset_contents(), "first load");
    load({7'd0, 1'b0, 1'b1, 8'hca, 7'h2d}, "second load");
    check_readback({1'b1, 1'b0, 8'h35, 7'h53}, "second load");

    // Load while the sequencer steps
    fork
      load({7'd0, 1'b1, 1'b1, 8'h0f, 7'h70}, "load with a press");
      begin
        repeat (6) @(posedge clk);
        press(3, 5);
      end
    join
    expect_state(NOISE, "press during a load");
    check_readback({1'b0, 1'b1, 8'hca, 7'h2d}, "load with a press");

    // Reset in every state of the sequencer and of the register
    reset_and_check("NOISE, register idle");
    present({7'd0, 1'b1, 1'b0, 8'h55, 7'h2a}, 11);
    reset_and_check("NORMAL, register shifting");
    load({7'd0, 1'b1, 1'b0, 8'h55, 7'h2a}, "load after reset while shifting");
    check_readback(reset_contents(), "load after reset while shifting");
    reach(NOISE, 1);
    present({7'd0, 1'b1, 1'b0, 8'h33, 7'h4c}, 24);
    @(posedge clk);
    #(STEP_SKEW_NS);
    sen = 1'b0;
    sdi = 1'b0;
    @(posedge clk);
    #(STEP_SKEW_NS);
    reset_and_check("NOISE, sen just fallen");
    load({7'd0, 1'b0, 1'b1, 8'h81, 7'h11}, "load before LOOPBACK");
    reach(LOOPBACK, 2);
    reset_and_check("LOOPBACK, register idle");
    reach(BIASMON, 3);
    present({7'd0, 1'b1, 1'b1, 8'hff, 7'h7f}, 20);
    reset_and_check("BIASMON, register shifting");
    load({7'd0, 1'b1, 1'b0, 8'h00, 7'h00}, "load before GAP");
    @(posedge clk);
    #(STEP_SKEW_NS);
    step = 1'b1;
    repeat (6) begin
      @(negedge clk);
      if (state === GAP)
        break;
    end
    if (state !== GAP)
      fail("GAP not reached before reset");
    #2.0;
    reset_and_check("GAP, register idle");

    // sen pulses of other lengths, each followed by a full load
    pulse_then_load(1, {7'd0, 1'b1, 1'b1, 8'h3c, 7'h19});
    pulse_then_load(23, {7'd0, 1'b0, 1'b1, 8'hd2, 7'h66});
    pulse_then_load(25, {7'd0, 1'b1, 1'b0, 8'h07, 7'h41});
    pulse_then_load(48, {7'd0, 1'b0, 1'b1, 8'ha9, 7'h0e});

    // sen and sdi at both limits of the input window, together and apart
    load_at({7'd0, 1'b1, 1'b1, 8'h5a, 7'h33}, "window early", WINDOW_EARLY_NS, WINDOW_EARLY_NS);
    check_readback({1'b0, 1'b1, 8'ha9, 7'h0e}, "window early");
    load_at({7'd0, 1'b0, 1'b0, 8'hc3, 7'h4c}, "window late", WINDOW_LATE_NS, WINDOW_LATE_NS);
    check_readback({1'b1, 1'b1, 8'h5a, 7'h33}, "window late");
    load_at({7'd0, 1'b1, 1'b0, 8'h96, 7'h2b}, "sen early, sdi late", WINDOW_EARLY_NS,
            WINDOW_LATE_NS);
    check_readback({1'b0, 1'b0, 8'hc3, 7'h4c}, "sen early, sdi late");
    load_at({7'd0, 1'b0, 1'b1, 8'h69, 7'h54}, "sen late, sdi early", WINDOW_LATE_NS,
            WINDOW_EARLY_NS);
    check_readback({1'b1, 1'b0, 8'h96, 7'h2b}, "sen late, sdi early");

    // A load that starts as reset is released
    load_from_release({7'd0, 1'b1, 1'b0, 8'h1d, 7'h62});

    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    repeat (WATCHDOG_CYCLES) @(posedge clk);
    $fatal(1, "bench did not finish in %0d cycles", WATCHDOG_CYCLES);
  end

endmodule
