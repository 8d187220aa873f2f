`timescale 1ns / 1ps

module logic_tb #(
  // The ideal slicer, not the model's defaults, so that the expected results
  // stay put when the model is fitted to the transistors
  parameter real LATCH_OFFSET   = 0.0,
  parameter real MIRROR_ERROR   = 0.0,
  parameter real COPY_GAIN      = 1.0,
  parameter real REFERENCE_GAIN = 1.0,
  parameter real INPUT_LEAK     = 0.0,
  parameter real REF_BIT0       = 1.0 / 250.0,
  parameter real REF_BIT1       = 2.0 / 250.0,
  parameter real REF_BIT2       = 4.0 / 250.0,
  parameter real REF_BIT3       = 8.0 / 250.0,
  parameter real REF_BIT4       = 16.0 / 250.0,
  parameter real REF_BIT5       = 32.0 / 250.0,
  parameter real REF_HALF       = 0.5 / 250.0,
  parameter real IN_BIT0        = 1.0 / 250.0,
  parameter real IN_BIT1        = 2.0 / 250.0,
  parameter real IN_BIT2        = 4.0 / 250.0,
  parameter real IN_BIT3        = 8.0 / 250.0,
  parameter real IN_BIT4        = 16.0 / 250.0,
  parameter real IN_BIT5        = 32.0 / 250.0,
  parameter real IN_HALF        = 0.5 / 250.0,
  parameter real NODE_TAU       = 100e-9,
  parameter real NOISE          = 0.0,
  parameter int  SEED           = 1,
  parameter int  VOTES          = 7
);

  localparam realtime PERIOD = 2500ns;       // start at 400 kHz
  localparam realtime EDGE = 2ns;
  localparam realtime DRIVE_DELAY = 10ns;    // after a falling edge of start
  localparam int      DONE_LIMIT = 80;
  localparam int      WATCHDOG = 400;        // falling edges without done
  localparam int      FIRST_VOTE = 8;        // falling edge of the first sign vote
  localparam int      DECISIONS = 7;         // sign and six magnitude bits
  localparam int      DONE_AT = FIRST_VOTE + DECISIONS * VOTES + 1;
  localparam int      SEARCH_STEPS = 24;
  localparam real     SEARCH_SPAN = 512e-9;  // A either side of the copy

  real        iin = 0.0;
  real        iref = 1e-6;
  real        idd;
  logic       start = 1'b0;
  logic       rst_n = 1'b1;
  logic       out;
  logic       done;
  logic [6:0] trim;

  quell_slicer_model #(
    .LATCH_OFFSET   (LATCH_OFFSET),
    .MIRROR_ERROR   (MIRROR_ERROR),
    .COPY_GAIN      (COPY_GAIN),
    .REFERENCE_GAIN (REFERENCE_GAIN),
    .INPUT_LEAK     (INPUT_LEAK),
    .REF_BIT0       (REF_BIT0),
    .REF_BIT1       (REF_BIT1),
    .REF_BIT2       (REF_BIT2),
    .REF_BIT3       (REF_BIT3),
    .REF_BIT4       (REF_BIT4),
    .REF_BIT5       (REF_BIT5),
    .REF_HALF       (REF_HALF),
    .IN_BIT0        (IN_BIT0),
    .IN_BIT1        (IN_BIT1),
    .IN_BIT2        (IN_BIT2),
    .IN_BIT3        (IN_BIT3),
    .IN_BIT4        (IN_BIT4),
    .IN_BIT5        (IN_BIT5),
    .IN_HALF        (IN_HALF),
    .NODE_TAU       (NODE_TAU),
    .NOISE          (NOISE),
    .SEED           (SEED),
    .VOTES          (VOTES)
  ) dut (
    .iin   (iin),
    .iref  (iref),
    .start (start),
    .rst_n (rst_n),
    .out   (out),
    .done  (done),
    .trim  (trim),
    .idd   (idd)
  );

  // CASE ARGUMENTS
  // Index 1 holds the expectations of a calibration before any rst_n pulse of
  // the case, index 2 those after one.
  string name;
  real   raw_expected;        // nA, untrimmed threshold minus the copy
  real   raw_tolerance;
  real   iref_case[1:2];      // A
  int    sign_expected[1:2];  // -1 for either sign
  int    magnitude_low[1:2];
  int    magnitude_high[1:2];
  real   residual_low[1:2];   // nA, trimmed threshold minus the copy
  real   residual_high[1:2];
  int    search_votes;
  int    outvoted_min;
  int    reset_at;            // falling edge of the search, 0 for none
  realtime reset_width;
  bit    reset_after_done;
  int    stop_at;             // falling edge after which start stops, 0 for none
  int    stop_periods;
  bit    stop_level;
  int    data_periods;
  int unsigned data_seed;

  // CHECKS
  int    errors;
  string first_error;

  task automatic fail(input string message);
    $display("error: %s", message);
    if (errors == 0) first_error = message;
    errors++;
  endtask

  // START CLOCK
  // Edges are placed at their 50 % points. out is sampled just before each
  // falling edge, where the controller takes dec.
  int   falls;              // falling edges since rst_n last rose
  int   stopped_periods;
  logic sampled;
  event fell;
  bit   stop_taken;

  initial begin
    #(PERIOD / 2);
    forever begin
      start = 1'b1;
      #(PERIOD / 2);
      if (stop_level && falls == stop_at && !stop_taken) hold_start();
      sampled = out;
      start = 1'b0;
      if (rst_n) falls++;
      -> fell;
      #(PERIOD / 2);
      if (!stop_level && falls == stop_at && !stop_taken) hold_start();
    end
  end

  task automatic hold_start();
    stop_taken = 1'b1;
    stopped_periods += stop_periods;
    #(stop_periods * PERIOD);
  endtask

  // SOURCES
  // Each step of iin or iref is a 2 ns ramp.
  task automatic drive_iin(input real target);
    real from;
    from = iin;
    for (int step = 1; step <= 4; step++) begin
      #(EDGE / 4);
      iin = from + (target - from) * step / 4.0;
    end
  endtask

  task automatic drive_iref(input real target);
    real from;
    from = iref;
    for (int step = 1; step <= 4; step++) begin
      #(EDGE / 4);
      iref = from + (target - from) * step / 4.0;
    end
  endtask

  function automatic real copy();
    return COPY_GAIN * iref;
  endfunction

  function automatic int unsigned random_word();
    data_seed = data_seed * 32'd1103515245 + 32'd12345;
    return data_seed >> 8;
  endfunction

  function automatic real random_fraction();
    return real'(random_word() % 1000001) / 1.0e6;
  endfunction

  // THRESHOLD SEARCH
  // Bisection on iin. Each step takes the majority of search_votes decisions.
  // The first decision after iin moves is left out, because with slow diode
  // nodes the lag of a large step would decide the step nearest the threshold.
  task automatic find_threshold(output real threshold);
    real low;
    real high;
    real middle;
    int  ones;
    low  = copy() - SEARCH_SPAN;
    high = copy() + SEARCH_SPAN;
    @(fell);
    for (int step = 0; step < SEARCH_STEPS; step++) begin
      middle = 0.5 * (low + high);
      #(DRIVE_DELAY);
      drive_iin(middle);
      @(fell);
      ones = 0;
      repeat (search_votes) begin
        @(fell);
        if (sampled === 1'b1) ones++;
        else if (sampled !== 1'b0) fail($sformatf("out is %b in the threshold search", sampled));
      end
      if (2 * ones > search_votes) high = middle;
      else low = middle;
    end
    threshold = 0.5 * (low + high);
  endtask

  // CONTROLLER STATE
  task automatic expect_cleared(input string when);
    if (trim !== 7'd0 || done !== 1'b0 || dut.cal !== 1'b0 || dut.half !== 1'b0)
      fail($sformatf("%s: trim=%b done=%b cal=%b half=%b", when, trim, done, dut.cal, dut.half));
  endtask

  // Once done is set the code, cal, half and done must not move until rst_n falls.
  bit         holding;
  logic [6:0] held_trim;

  always @(trim or done or dut.cal or dut.half)
    if (holding && (trim !== held_trim || done !== 1'b1 || dut.cal !== 1'b0 || dut.half !== 1'b1))
      fail($sformatf("held state moved at %0t: trim=%b done=%b cal=%b half=%b",
                     $realtime, trim, done, dut.cal, dut.half));

  // RESET
  task automatic release_reset();
    @(fell);
    #(PERIOD / 4);
    falls = 0;
    rst_n = 1'b1;
  endtask

  // The pulse starts in the low phase of start. With the default width rst_n
  // rises again while start is high.
  int pulses;

  task automatic pulse_reset();
    realtime fallen;
    holding = 1'b0;
    #(300ns);
    rst_n = 1'b0;
    fallen = $realtime;
    #(DRIVE_DELAY);
    expect_cleared($sformatf("%0t, 10 ns after rst_n fell", $realtime));
    if (iref_case[2] != iref) drive_iref(iref_case[2]);
    #(reset_width - ($realtime - fallen));
    expect_cleared("end of the rst_n pulse");
    pulses++;
    falls = 0;
    rst_n = 1'b1;
  endtask

  // CALIBRATION
  // rst_n has just risen. The detector sends random data throughout, which the
  // comparator must not see while cal is high.
  task automatic calibrate(input int index);
    int   done_at;
    int   votes;
    int   ones;
    int   outvoted;
    int   data_errors;
    realtime released;
    real  threshold;
    real  residual;
    logic bit_value;
    logic expected_out;
    real  half_lsb;

    released = $realtime;
    stopped_periods = 0;
    votes = 0;
    ones = 0;
    outvoted = 0;
    done_at = 0;

    while (done_at == 0) begin
      @(fell);
      if (falls >= FIRST_VOTE && falls < FIRST_VOTE + DECISIONS * VOTES) begin
        votes++;
        if (sampled === 1'b1) ones++;
        if (votes % VOTES == 0) begin
          outvoted += ones < VOTES - ones ? ones : VOTES - ones;
          ones = 0;
        end
      end
      if (reset_at > 0 && pulses == 0 && falls == reset_at) begin
        pulse_reset();
        calibrate(2);
        return;
      end
      #(DRIVE_DELAY);
      if (done === 1'b1) begin
        done_at = falls;
      end else if (falls >= WATCHDOG) begin
        fail($sformatf("calibration %0d: no done after %0d falling edges", index, falls));
        return;
      end
      drive_iin(2.0 * iref * random_fraction());
    end

    held_trim = trim;
    holding = 1'b1;

    // RESULT
    $display("calibration %0d at iref %0.2f uA: done at falling edge %0d, %0.1f periods after rst_n rose, start stopped for %0d",
             index, iref * 1e6, done_at, ($realtime - released) / PERIOD, stopped_periods);
    $display("calibration %0d: code %b %b (sign %0d, magnitude %0d), %0d of %0d votes outvoted",
             index, trim[6], trim[5:0], trim[6], trim[5:0], outvoted, votes);
    if (trim[5:0] == 6'd63) $display("calibration %0d: code at the end of the trim range", index);

    // The calibration table fixes the edge, and the vote count above relies on it.
    if (done_at > DONE_LIMIT || done_at != DONE_AT)
      fail($sformatf("calibration %0d: done at falling edge %0d, expected %0d, limit %0d", index, done_at,
                     DONE_AT, DONE_LIMIT));
    if ($isunknown(trim))
      fail($sformatf("calibration %0d: code %b", index, trim));
    if (sign_expected[index] >= 0 && trim[6] !== sign_expected[index][0])
      fail($sformatf("calibration %0d: sign %b, expected %0d", index, trim[6], sign_expected[index]));
    if (trim[5:0] < magnitude_low[index] || trim[5:0] > magnitude_high[index])
      fail($sformatf("calibration %0d: magnitude %0d, expected %0d to %0d", index, trim[5:0],
                     magnitude_low[index], magnitude_high[index]));
    if (outvoted < outvoted_min)
      fail($sformatf("calibration %0d: %0d votes outvoted, expected at least %0d", index, outvoted, outvoted_min));

    // TRIMMED THRESHOLD
    find_threshold(threshold);
    residual = (threshold - copy()) * 1e9;
    half_lsb = iref / 500.0 * 1e9;
    $display("calibration %0d: residual %0.3f nA, half an LSB %0.3f nA, expected %0.3f to %0.3f nA",
             index, residual, half_lsb, residual_low[index], residual_high[index]);
    if (residual < residual_low[index] || residual > residual_high[index])
      fail($sformatf("calibration %0d: residual %0.3f nA outside %0.3f to %0.3f nA", index, residual,
                     residual_low[index], residual_high[index]));

    // DATA AFTER DONE
    // Random bits at 20 to 120 nA from the measured threshold.
    data_errors = 0;
    expected_out = 1'bx;
    for (int period = 0; period <= data_periods; period++) begin
      @(fell);
      if (period > 0 && sampled !== expected_out) data_errors++;
      if (period == data_periods) break;
      #(DRIVE_DELAY);
      bit_value = random_word() % 2;
      expected_out = bit_value;
      drive_iin(threshold + (bit_value ? 1.0 : -1.0) * (20e-9 + 100e-9 * random_fraction()));
    end
    $display("calibration %0d: %0d wrong decisions in %0d periods of data, code held for %0d periods",
             index, data_errors, data_periods, falls - done_at);
    if (data_errors > 0) fail($sformatf("calibration %0d: %0d wrong decisions on data", index, data_errors));
    if (trim !== held_trim || done !== 1'b1)
      fail($sformatf("calibration %0d: code %b done %b at the end of the data", index, trim, done));

    if (reset_after_done && pulses == 0) begin
      @(fell);
      pulse_reset();
      calibrate(2);
    end
  endtask

  // ARGUMENTS
  function automatic bit made_of(input string text, input string allowed);
    bit found;
    if (text.len() == 0) return 1'b0;
    for (int i = 0; i < text.len(); i++) begin
      found = 1'b0;
      for (int j = 0; j < allowed.len(); j++)
        if (text[i] == allowed[j]) found = 1'b1;
      if (!found) return 1'b0;
    end
    return 1'b1;
  endfunction

  function automatic string text_argument(input string key, input string fallback);
    string text;
    if ($value$plusargs({key, "=%s"}, text)) return text;
    if (fallback == "") $fatal(1, "missing +%s", key);
    return fallback;
  endfunction

  function automatic real real_argument(input string key, input string fallback);
    string text;
    real   value;
    text = text_argument(key, fallback);
    if (!made_of(text, "0123456789.+-e") || $sscanf(text, "%f", value) != 1)
      $fatal(1, "garbled +%s=%s", key, text);
    return value;
  endfunction

  function automatic int int_argument(input string key, input string fallback);
    string text;
    int    value;
    text = text_argument(key, fallback);
    if (!made_of(text, "0123456789") || $sscanf(text, "%d", value) != 1)
      $fatal(1, "garbled +%s=%s", key, text);
    return value;
  endfunction

  function automatic int sign_argument(input string key, input string fallback);
    string text;
    text = text_argument(key, fallback);
    if (text == "0") return 0;
    if (text == "1") return 1;
    if (text == "any") return -1;
    $fatal(1, "garbled +%s=%s", key, text);
    return 0;
  endfunction

  task automatic range_argument(input string key, input string fallback, output real low, output real high);
    string text;
    text = text_argument(key, fallback);
    if (!made_of(text, "0123456789.+-e:")) $fatal(1, "garbled +%s=%s", key, text);
    if ($sscanf(text, "%f:%f", low, high) != 2) begin
      if ($sscanf(text, "%f", low) != 1) $fatal(1, "garbled +%s=%s", key, text);
      high = low;
    end
    if (low > high) $fatal(1, "+%s=%s runs backwards", key, text);
  endtask

  task automatic read_arguments();
    string text;
    real   low;
    real   high;

    name = text_argument("name", "");
    raw_expected  = real_argument("raw_na", "");
    raw_tolerance = real_argument("raw_tolerance_na", "0.1");
    iref_case[1]  = real_argument("iref_ua", "1.0") * 1e-6;
    sign_expected[1] = sign_argument("sign", "");
    range_argument("magnitude", "", low, high);
    magnitude_low[1]  = int'(low);
    magnitude_high[1] = int'(high);
    range_argument("residual_na", "", residual_low[1], residual_high[1]);

    text = $sformatf("%0.6f", iref_case[1] * 1e6);
    iref_case[2] = real_argument("second_iref_ua", text) * 1e-6;
    text = "any";
    if (sign_expected[1] >= 0) text = $sformatf("%0d", sign_expected[1]);
    sign_expected[2] = sign_argument("second_sign", text);
    range_argument("second_magnitude", $sformatf("%0d:%0d", magnitude_low[1], magnitude_high[1]), low, high);
    magnitude_low[2]  = int'(low);
    magnitude_high[2] = int'(high);
    range_argument("second_residual_na", $sformatf("%0.6f:%0.6f", residual_low[1], residual_high[1]),
                   residual_low[2], residual_high[2]);

    search_votes = int_argument("search_votes", "1");
    outvoted_min = int_argument("outvoted_min", "0");
    reset_at     = int_argument("reset_at", "0");
    reset_width  = real_argument("reset_width_ns", "1000") * 1ns;
    reset_after_done = $test$plusargs("reset_after_done");
    stop_at      = int_argument("stop_at", "0");
    stop_periods = int_argument("stop_periods", "0");
    stop_level   = int_argument("stop_level", "0") != 0;
    data_periods = int_argument("data_periods", "48");
    data_seed    = int_argument("data_seed", "1");

    if (search_votes % 2 == 0) $fatal(1, "+search_votes=%0d must be odd", search_votes);
    if (reset_width < 3 * EDGE) $fatal(1, "+reset_width_ns too short");
    if (stop_at == 0) stop_taken = 1'b1;
  endtask

  // SEQUENCE
  real raw_threshold;
  real raw_offset;

  initial begin
    read_arguments();
    iref = iref_case[1];
    iin  = copy();

    // Untrimmed threshold
    #(PERIOD / 5);
    rst_n = 1'b0;
    #(DRIVE_DELAY);
    expect_cleared("rst_n low");
    find_threshold(raw_threshold);
    raw_offset = (raw_threshold - copy()) * 1e9;
    $display("raw offset %0.3f nA, expected %0.3f +- %0.3f nA", raw_offset, raw_expected, raw_tolerance);
    if (raw_offset < raw_expected - raw_tolerance || raw_offset > raw_expected + raw_tolerance)
      fail($sformatf("raw offset %0.3f nA", raw_offset));
    expect_cleared("after the untrimmed search");

    release_reset();
    calibrate(1);
    if ((reset_at > 0 || reset_after_done) && pulses == 0) fail("the rst_n pulse was never given");

    if (errors == 0) $display("PASS %s", name);
    else $display("FAIL %s: %s (%0d errors)", name, first_error, errors);
    $finish;
  end

endmodule
