// One real-number model through a calibration and a trimmed threshold search, for the model bench.

`timescale 1ns / 1ps

module model_tb #(
  parameter real IREF    = 1.0e-6,  // delivered reference, A
  parameter real FSTART  = 400.0e3,
  parameter real IREF_ON = 0.0,     // s, when iref arrives, 0 for present from the start
  parameter int  RELEASE = 8        // periods before rst_n rises
);

  real        iin;
  real        iref = IREF_ON > 0.0 ? 0.0 : IREF;
  real        idd;
  logic       start = 1'b0;
  logic       rst_n;
  logic       out;
  logic       done;
  logic [6:0] trim;
  logic       finished;
  logic       window_ok;
  real        threshold_na;
  real        margin_na;
  int         cal_periods;

  quell_slicer_model #(
    `include "model_parameters.svh"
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

  model_driver #(.IREF(IREF), .RELEASE(RELEASE)) driver (
    .start        (start),
    .out          (out),
    .done         (done),
    .cal          (dut.cal),
    .difference   (dut.difference),
    .iin          (iin),
    .rst_n        (rst_n),
    .finished     (finished),
    .window_ok    (window_ok),
    .threshold_na (threshold_na),
    .margin_na    (margin_na),
    .cal_periods  (cal_periods)
  );

  // LATE REFERENCE
  initial begin
    if (IREF_ON > 0.0) begin
      #(IREF_ON * 1.0e9);
      iref = IREF;
    end
  end

  // START CLOCK
  // First rise a quarter period in, as in the transistor benches.
  localparam realtime PERIOD = 1.0e9 / FSTART;

  initial begin
    #(PERIOD / 4);
    forever begin
      start = 1'b1;
      #(PERIOD / 2);
      start = 1'b0;
      #(PERIOD / 2);
    end
  end

  // REPLAY
  // With +replay=FILE the controller's outputs follow another calibration
  // period by period (lines of period, cal, sign, magnitude, half and done,
  // from period 1), and the last line holds once the file ends. Each
  // comparison is printed at the fall of start, where the controller takes it.
  string replay_file;
  int    replay_handle;
  int    replay_period;
  int    replay_cal;
  int    replay_sign;
  int    replay_magnitude;
  int    replay_half;
  int    replay_done;
  int    expected_period = 1;

  initial begin
    if ($value$plusargs("replay=%s", replay_file)) begin
      replay_handle = $fopen(replay_file, "r");
      if (replay_handle == 0) begin
        $display("error: cannot open the replay %s", replay_file);
        $finish;
      end
      while ($fscanf(replay_handle, "%d %d %d %d %d %d\n", replay_period, replay_cal, replay_sign,
                     replay_magnitude, replay_half, replay_done) == 6) begin
        if (replay_period != expected_period) begin
          $display("error: the replay gives period %0d where %0d was due", replay_period, expected_period);
          $finish;
        end
        force dut.cal  = 1'(replay_cal);
        force dut.trim = {1'(replay_sign), 6'(replay_magnitude)};
        force dut.half = 1'(replay_half);
        force dut.done = 1'(replay_done);
        @(posedge start);
        @(negedge start);
        $display("comparison %0d difference_na %.4f decision %0d", replay_period, dut.difference * 1.0e9, out);
        expected_period++;
      end
      if (expected_period == 1) begin
        $display("error: the replay %s holds no periods", replay_file);
        $finish;
      end
    end
  end

  initial begin
    wait (finished);
    $display("window_ok = %0d", window_ok);
    $display("threshold_na = %.4f", threshold_na);
    $display("trim_sign = %0d", trim[6]);
    $display("trim_magnitude = %0d", trim[5:0]);
    $display("margin_na = %.4f", margin_na);
    $display("cal_periods = %0d", cal_periods);
    $display("idd_ua = %.4f", idd * 1.0e6);
    $finish;
  end

  // Deadlock guard, by count of start periods.
  initial begin
    repeat (200) @(negedge start);
    $display("error: the model bench ran 200 periods without finishing");
    $finish;
  end

endmodule
