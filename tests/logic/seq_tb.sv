`timescale 1ns / 1ps

module seq_tb;

  localparam realtime HALF_PERIOD = 1250ns;
  localparam realtime DEC_DELAY = 300ns;
  localparam real LSB_NA = 0.25;
  localparam int DONE_PERIODS = 16;     // a controller with VOTES = 1
  localparam int TIMEOUT_PERIODS = 200;

  logic               clk = 1'b0;
  logic               dec = 1'b0;
  logic               done = 1'b0;
  logic               fast = 1'b0;
  logic               rst_n;
  logic               raw_ok;
  logic               trim_ok;
  logic               raw_park;
  logic               trim_park;
  logic               finished;
  logic signed [11:0] code;

  calib_seq sequencer (
    .clk       (clk),
    .dec       (dec),
    .done      (done),
    .fast      (fast),
    .rst_n     (rst_n),
    .raw_ok    (raw_ok),
    .trim_ok   (trim_ok),
    .raw_park  (raw_park),
    .trim_park (trim_park),
    .finished  (finished),
    .code      (code)
  );

  always #(HALF_PERIOD) clk = !clk;

  // CASE ARGUMENTS
  string name;
  real   raw_threshold;    // nA
  real   trim_threshold;
  bit    expect_raw_ok;
  bit    expect_trim_ok;
  bit    inverted;
  bit    lagging;          // the first compare after a code change sees the old code

  // IDEAL COMPARATOR AND CONTROLLER
  int released_periods;

  logic signed [11:0] compared_code = '0;
  logic signed [11:0] seen_code;

  always @(posedge clk) begin
    seen_code = (lagging && code != compared_code) ? compared_code : code;
    compared_code = code;
    #(DEC_DELAY);
    dec = (real'(seen_code) * LSB_NA > (rst_n ? trim_threshold : raw_threshold)) ^ inverted;
  end

  always @(negedge clk) begin
    if (!rst_n) released_periods <= 0;
    else released_periods <= released_periods + 1;
    done <= rst_n && released_periods >= DONE_PERIODS - 1;
  end

  // CHECKS
  int    errors;
  string first_error;

  task automatic fail(input string message);
    if (errors == 0) first_error = message;
    errors++;
  endtask

  task automatic check_park(input string label, input real threshold, input bit expected_ok);
    real found;
    found = real'(code) * LSB_NA;
    $display("%s: code %0d (%0.2f nA) against %0.2f nA, rst_n %b", label, code, found, threshold, rst_n);
    if (expected_ok && (found - threshold > LSB_NA || threshold - found > LSB_NA))
      fail($sformatf("%s estimate %0.2f nA, threshold %0.2f nA", label, found, threshold));
  endtask

  // ARGUMENTS
  function automatic bit is_number(input string text);
    if (text.len() == 0) return 1'b0;
    for (int i = 0; i < text.len(); i++)
      if (!(text[i] inside {["0":"9"], ".", "-", "+", "e"})) return 1'b0;
    return 1'b1;
  endfunction

  function automatic real real_argument(input string key);
    string text;
    real   value;
    if (!$value$plusargs({key, "=%s"}, text)) $fatal(1, "missing +%s", key);
    if (!is_number(text) || $sscanf(text, "%f", value) != 1) $fatal(1, "garbled +%s=%s", key, text);
    return value;
  endfunction

  function automatic bit flag_argument(input string key);
    real value;
    value = real_argument(key);
    if (value != 0.0 && value != 1.0) $fatal(1, "+%s must be 0 or 1", key);
    return value != 0.0;
  endfunction

  // SEQUENCE
  int  raw_parks;
  int  trim_parks;
  int  done_seen;
  int  first_trim_check;

  initial begin
    if (!$value$plusargs("name=%s", name)) $fatal(1, "missing +name");
    raw_threshold  = real_argument("raw_na");
    trim_threshold = real_argument("trim_na");
    expect_raw_ok  = flag_argument("raw_ok");
    expect_trim_ok = flag_argument("trim_ok");
    inverted       = $test$plusargs("inverted");
    lagging        = $test$plusargs("lagging");
    fast           = $test$plusargs("fast");

    for (int k = 1; k <= TIMEOUT_PERIODS && !finished; k++) begin
      @(posedge clk);
      #1ns;
      if (done && done_seen == 0) done_seen = k;
      if (rst_n && code == 12'sd128 && first_trim_check == 0) first_trim_check = k;

      if (raw_park) begin
        raw_parks++;
        if (rst_n !== 1'b0) fail("rst_n high during the raw search");
        check_park("raw", raw_threshold, expect_raw_ok);
      end
      if (trim_park) begin
        trim_parks++;
        if (rst_n !== 1'b1) fail("rst_n low during the trimmed search");
        check_park("trimmed", trim_threshold, expect_trim_ok);
      end
      if (!rst_n && (code > 12'sd1600 || code < -12'sd1600)) fail($sformatf("raw code %0d", code));
      if (rst_n && (code > 12'sd128 || code < -12'sd128)) fail($sformatf("trimmed code %0d", code));
    end

    if (!finished) fail("no finish within the timeout");
    if (raw_parks != (fast ? 0 : 1) || trim_parks != 1)
      fail($sformatf("%0d raw and %0d trimmed park periods", raw_parks, trim_parks));
    if (first_trim_check - done_seen < 2)
      fail($sformatf("trimmed search began %0d periods after done", first_trim_check - done_seen));
    if (raw_ok !== expect_raw_ok) fail($sformatf("raw_ok %b", raw_ok));
    if (trim_ok !== expect_trim_ok) fail($sformatf("trim_ok %b", trim_ok));

    if (errors == 0) $display("PASS %s", name);
    else $display("FAIL %s: %s (%0d errors)", name, first_error, errors);
    if (errors != 0) $fatal(1, "case failed");
    $finish;
  end

endmodule
