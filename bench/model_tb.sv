// One real-number model through a calibration and a trimmed threshold search, for the model bench.

`timescale 1ns / 1ps

module model_tb #(
  parameter real IREF   = 1.0e-6,  // delivered reference, A
  parameter real FSTART = 400.0e3
);

  real        iin;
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
    .iref  (IREF),
    .start (start),
    .rst_n (rst_n),
    .out   (out),
    .done  (done),
    .trim  (trim),
    .idd   (idd)
  );

  model_driver #(.IREF(IREF)) driver (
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

  // FORCED CODE
  // With +sign and +magnitude the search runs at that code instead of the
  // model's own, to judge the model at another calibration's end point.
  int sign_forced;
  int magnitude_forced;

  initial begin
    if ($value$plusargs("sign=%d", sign_forced) && $value$plusargs("magnitude=%d", magnitude_forced)) begin
      @(posedge done);
      force dut.trim = {1'(sign_forced), 6'(magnitude_forced)};
      force dut.half = 1'b1;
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
