`timescale 1ns/1ps

// Self-checking bench of the calibration logic on the behavioural amplifier and comparator
module huldo_cal_bench;

  localparam real    PERIOD_NS    = 500.0;
  localparam real    STEP_V       = 0.5e-3;
  localparam real    NOISE_V      = 1.0e-3;
  localparam integer READY_CYCLES = 36;
  localparam real    READY_NS     = 18000.0;
  localparam integer READY_LIMIT  = 60;
  localparam integer SWEEP_POINTS = 320;
  localparam real    SWEEP_FROM_V = -10.0e-3;
  localparam integer REPORT_LIMIT = 40;
  localparam real    TIME_LIMIT_NS = 120.0e6;

  // Every sequence runs at each amplifier gain. The core's gain runs from 37.1 dB (the extracted core at
  // ss_cold, where OUT meets DIODE during calibration) to 52.6 dB (the highest core_gain figure at 1 mA
  // over the corners), and 46 dB is the figure of the DC error budget.
  localparam integer GAINS = 3;

  function automatic real gain_db(input integer index);
    case (index)
      0:       return 37.1;
      1:       return 46.0;
      default: return 52.6;
    endcase
  endfunction

  // A residue within five sigma of the comparator noise, referred to the amplifier input, may
  // tip the search one code either way, so the window widens as the gain falls.
  real noise_window_v;

  logic       clk = 1'b0;
  logic       en = 1'bx;
  logic       cmp;
  logic [4:0] trim;
  logic       hold, short, cmp_en, boost_en, ready;
  wire        strobe = clk & cmp_en;

  huldo_cal dut (
      .clk     (clk),
      .en      (en),
      .cmp     (cmp),
      .trim    (trim),
      .hold    (hold),
      .short   (short),
      .cmp_en  (cmp_en),
      .boost_en(boost_en),
      .ready   (ready)
  );

  huldo_cal_analog #(
      .STEP_V (STEP_V),
      .NOISE_V(NOISE_V)
  ) model (
      .trim  (trim),
      .short (short),
      .strobe(strobe),
      .cmp   (cmp)
  );

  // 2 MHz clock. The cycle count is raised just before each rising edge, which every watcher then sees.
  integer  cycle = 0;
  realtime edge_at = 0;

  always begin
    #(PERIOD_NS / 2);
    cycle   = cycle + 1;
    edge_at = $realtime;
    clk     = 1'b1;
    #(PERIOD_NS / 2);
    clk = 1'b0;
  end

  // tally
  integer checks = 0;
  integer failures = 0;
  integer code_failures = 0;
  integer calibrations = 0;
  integer below_range = 0;
  integer above_range = 0;
  integer held_low = 0;
  integer held_high = 0;
  integer tipped = 0;

  task automatic check(input bit ok, input string what);
    checks = checks + 1;
    if (!ok) begin
      failures = failures + 1;
      if (failures <= REPORT_LIMIT)
        $display("FAIL at %0.3f us: %s", $realtime / 1000.0, what);
    end
  endtask

  // events of one calibration, counted in clock edges
  bit         recording = 1'b0;
  integer     en_cycle;
  realtime    en_at;
  realtime    ready_at;
  integer     short_rise, short_fall, hold_fall, ready_rise, boost_rise;
  integer     short_rises, hold_falls;
  integer     trial_start[0:4];
  integer     trial_rises[0:4];
  integer     strobe_cycle[0:4];
  integer     strobes;
  realtime    strobe_at;
  logic [4:0] trim_before = '0;

  task automatic start_record();
    short_rise  = -100;
    short_fall  = -100;
    hold_fall   = -100;
    ready_rise  = -100;
    boost_rise  = -100;
    short_rises = 0;
    hold_falls  = 0;
    strobes     = 0;
    for (int b = 0; b < 5; b++) begin
      trial_start[b]  = -100;
      trial_rises[b]  = 0;
      strobe_cycle[b] = -100;
    end
    recording = 1'b1;
  endtask

  always @(posedge short)
    if (recording) begin
      short_rise  = cycle;
      short_rises = short_rises + 1;
    end

  always @(negedge short)
    if (recording) short_fall = cycle;

  always @(negedge hold)
    if (recording) begin
      hold_fall  = cycle;
      hold_falls = hold_falls + 1;
    end

  always @(posedge ready)
    if (recording) begin
      ready_rise = cycle;
      ready_at   = $realtime;
    end

  always @(posedge boost_en)
    if (recording) boost_rise = cycle;

  // a trial starts where its bit is set while the inputs are shorted
  always @(trim) begin
    if (recording && short === 1'b1)
      for (int b = 0; b < 5; b++)
        if (trim[b] === 1'b1 && trim_before[b] !== 1'b1) begin
          trial_start[b] = cycle;
          trial_rises[b] = trial_rises[b] + 1;
        end
    trim_before = trim;
  end

  always @(posedge strobe)
    if (recording) begin
      if (strobes < 5) strobe_cycle[strobes] = cycle;
      strobes   = strobes + 1;
      strobe_at = $realtime;
      check(short === 1'b1 && hold === 1'b1 && ready === 1'b0 && boost_en === 1'b0,
            $sformatf("strobe %0d: SHORT %b HOLD %b READY %b BOOST_EN %b", strobes, short, hold, ready, boost_en));
      check($realtime == edge_at, $sformatf("strobe %0d starts off the clock edge", strobes));
    end

  always @(negedge strobe)
    if (recording)
      check($realtime - strobe_at > PERIOD_NS / 2 - 1.0 && $realtime - strobe_at < PERIOD_NS / 2 + 1.0,
            $sformatf("strobe %0d lasts %0.1f ns", strobes, $realtime - strobe_at));

  // reference search: settled OUT and no noise
  function automatic real residue(input integer code, input real offset);
    return offset - (code - 16) * STEP_V;
  endfunction

  function automatic integer ideal_code(input real offset);
    integer code = 0;
    for (int b = 4; b >= 0; b--)
      if (residue(code | (1 << b), offset) > 0.0)
        code = code | (1 << b);
    return code;
  endfunction

  function automatic bit within_noise(input real volts);
    return volts < noise_window_v && volts > -noise_window_v;
  endfunction

  task automatic check_code(input logic [4:0] code, input real offset);
    integer ideal;
    integer got;
    bit     ok;

    ideal = ideal_code(offset);
    got   = code;
    if ($isunknown(code))
      ok = 1'b0;
    else if (got == ideal)
      ok = 1'b1;
    else if (got == ideal + 1)
      ok = within_noise(residue(ideal + 1, offset));
    else if (got == ideal - 1)
      ok = within_noise(residue(ideal, offset));
    else
      ok = 1'b0;
    if (ok && got != ideal) tipped = tipped + 1;
    if (!ok) code_failures = code_failures + 1;
    check(ok, $sformatf("code %b for an offset of %0.5f mV, ideal search gives %0d", code, offset * 1.0e3, ideal));
  endtask

  task automatic check_sequence();
    check(ready_rise - en_cycle == READY_CYCLES,
          $sformatf("READY on clock edge %0d after EN, expected %0d", ready_rise - en_cycle, READY_CYCLES));
    check(ready_at - en_at <= READY_NS, $sformatf("READY %0.3f us after EN", (ready_at - en_at) / 1000.0));
    check(boost_rise == ready_rise, "BOOST_EN rises with READY");
    check(short_rises == 1 && hold_falls == 1,
          $sformatf("%0d SHORT pulses and %0d HOLD releases", short_rises, hold_falls));
    check(trial_start[4] - short_rise == 4,
          $sformatf("%0d settling cycles before the first trial", trial_start[4] - short_rise));
    for (int b = 4; b >= 0; b--)
      check(trial_rises[b] == 1 && trial_start[b] == trial_start[4] + 4 * (4 - b),
            $sformatf("trial of bit %0d set %0d times, from edge %0d", b, trial_rises[b], trial_start[b] - trial_start[4]));
    check(strobes == 5, $sformatf("%0d comparator strobes", strobes));
    for (int k = 0; k < 5; k++)
      check(strobe_cycle[k] == trial_start[4 - k] + 3,
            $sformatf("strobe of bit %0d on edge %0d of its trial", 4 - k, strobe_cycle[k] - trial_start[4 - k]));
    check(short_fall == trial_start[0] + 4, "SHORT drops as the last trial ends");
    check(hold_fall == short_fall + 1, $sformatf("HOLD drops %0d cycles after SHORT", hold_fall - short_fall));
    check(ready_rise == hold_fall + 8, $sformatf("READY %0d cycles after HOLD drops", ready_rise - hold_fall));
  endtask

  task automatic check_reset(input string when);
    check(trim === 5'd0, $sformatf("TRIM %b %s", trim, when));
    check(hold === 1'b1, $sformatf("HOLD %b %s", hold, when));
    check(short === 1'b0, $sformatf("SHORT %b %s", short, when));
    check(cmp_en === 1'b0, $sformatf("CMP_EN %b %s", cmp_en, when));
    check(boost_en === 1'b0, $sformatf("BOOST_EN %b %s", boost_en, when));
    check(ready === 1'b0, $sformatf("READY %b %s", ready, when));
  endtask

  // EN rises now and the whole calibration is judged once READY is up
  task automatic calibrate(input real offset);
    logic [4:0] code;
    integer     waited;

    model.set_offset(offset);
    start_record();
    check_reset("before EN rises");
    en_cycle = cycle;
    en_at    = $realtime;
    en       = 1'b1;

    waited = 0;
    while (ready !== 1'b1 && waited < READY_LIMIT) begin
      @(posedge clk);
      #1;
      waited = waited + 1;
    end
    calibrations = calibrations + 1;
    check(ready === 1'b1, $sformatf("READY not up %0d cycles after EN", READY_LIMIT));
    code = trim;
    check_code(code, offset);
    check_sequence();

    repeat (4) @(posedge clk);
    #1;
    check(trim === code && ready === 1'b1 && boost_en === 1'b1 && hold === 1'b0 && short === 1'b0
          && cmp_en === 1'b0 && strobes == 5, "outputs held after READY");
  endtask

  task automatic drop_enable(input real low_ns, input string when);
    recording = 1'b0;
    en = 1'b0;
    #1;
    check_reset($sformatf("at once after EN drops %s", when));
    #(low_ns - 1.0);
  endtask

  // EN rises this long after a rising clock edge
  task automatic align(input real phase_ns);
    @(posedge clk);
    #(phase_ns);
  endtask

  // keeps an EN edge at least 10 ns from a rising clock edge
  function automatic real clear_of_edge(input real delay_ns, input real from_edge_ns);
    real lands;
    lands = from_edge_ns + delay_ns;
    lands = lands - PERIOD_NS * $floor(lands / PERIOD_NS);
    if (lands < 10.0 || lands > PERIOD_NS - 10.0)
      return delay_ns + 50.0;
    return delay_ns;
  endfunction

  real offset;
  real second;
  real phase;
  real gap;

  task automatic run_sequences();
    below_range = 0;
    above_range = 0;
    held_low    = 0;
    held_high   = 0;

    // sweep in eighths of a code, past both ends of the trim range
    for (int k = 0; k < SWEEP_POINTS; k++) begin
      offset = SWEEP_FROM_V + (k + 0.5) * STEP_V / 8.0;
      align(20.0 + (k * 97) % 460);
      calibrate(offset);
      if (offset < -15 * STEP_V - noise_window_v) begin
        below_range = below_range + 1;
        if (trim === 5'd0) held_low = held_low + 1;
      end
      if (offset > 15 * STEP_V + noise_window_v) begin
        above_range = above_range + 1;
        if (trim === 5'd31) held_high = held_high + 1;
      end
      drop_enable(2 * PERIOD_NS, "after READY");
    end
    check(below_range >= 4 && held_low == below_range,
          $sformatf("code 0 held for %0d of %0d offsets below the trim range", held_low, below_range));
    check(above_range >= 4 && held_high == above_range,
          $sformatf("code 31 held for %0d of %0d offsets above the trim range", held_high, above_range));

    // offsets on each code boundary and just either side, where the noise decides
    for (int c = 1; c < 32; c++)
      for (int side = -1; side <= 1; side++) begin
        align(120.0 + (c * 53) % 300);
        calibrate((c - 16) * STEP_V + side * 0.3 * noise_window_v);
        drop_enable(PERIOD_NS, "after READY");
      end

    // EN drops on every clock edge of a calibration, with the clock high and low, and rises again
    for (int drop = 1; drop <= READY_CYCLES + 1; drop++)
      for (int half = 0; half < 2; half++) begin
        offset = -7.0e-3 + drop * 0.37e-3;
        second = 6.3e-3 - drop * 0.33e-3 - half * 0.11e-3;
        phase  = half ? 350.0 : 100.0;
        gap    = clear_of_edge(200.0 + (drop * 173) % 1800, phase);
        align(40.0);
        model.set_offset(offset);
        start_record();
        en = 1'b1;
        repeat (drop) @(posedge clk);
        #(phase);
        drop_enable(gap, $sformatf("on edge %0d", drop));
        calibrate(second);
        drop_enable(PERIOD_NS, "after READY");
      end

    // second calibration without a power cycle: EN low for a moment after READY
    for (int pair = 0; pair < 8; pair++) begin
      align(60.0 + pair * 40);
      offset = -6.1e-3 + pair * 1.7e-3;
      calibrate(offset);
      recording = 1'b0;
      en = 1'b0;
      #1;
      check_reset("at once after EN drops after READY");
      #(clear_of_edge(150.0 + pair * 90, 1.0) - 1.0);
      calibrate(-offset * 0.8 + 0.2e-3);
      drop_enable(PERIOD_NS, "after the second READY");
    end
  endtask

  integer failures_before;
  integer code_failures_before;
  integer tipped_before;
  real    gain_now;

  initial begin
    #10 en = 1'b0;
    #1;
    check_reset("after the first EN fall");

    for (int index = 0; index < GAINS; index++) begin
      gain_now = 10.0 ** (gain_db(index) / 20.0);
      noise_window_v = 5.0 * NOISE_V / gain_now;
      model.set_gain(gain_now);
      failures_before      = failures;
      code_failures_before = code_failures;
      tipped_before        = tipped;
      run_sequences();
      $display("gain %0.1f dB: %0d failures, %0d code failures, %0d results one code off inside the noise window",
               gain_db(index), failures - failures_before, code_failures - code_failures_before, tipped - tipped_before);
    end

    $display("results one code off inside the noise window: %0d", tipped);
    $display("calibrations = %0d", calibrations);
    $display("checks = %0d", checks);
    $display("code_failures = %0d", code_failures);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(TIME_LIMIT_NS);
    $display("bench stopped at its time limit of %0.1f ms", TIME_LIMIT_NS / 1.0e6);
    $finish;
  end

endmodule
