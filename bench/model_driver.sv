// Calibration and trimmed threshold search of one real-number model, as the calib bench runs them.

`timescale 1ns / 1ps

module model_driver #(
  parameter real IREF    = 1.0e-6,  // delivered reference, A
  parameter int  RELEASE = 8,       // periods before rst_n rises
  parameter int  SPAN    = 128,     // search half-width, codes of 0.25 nA
  parameter int  STEPS   = 8        // bisection steps, log2 of 2 SPAN
) (
  input  logic start,
  input  logic out,
  input  logic done,
  input  logic cal,
  input  real  difference,          // the model's last comparison, A
  output real  iin,
  output logic rst_n,
  output logic finished,
  output logic window_ok,
  output real  threshold_na,
  output real  margin_na,
  output int   cal_periods
);

  localparam real STEP = 0.25e-9;
  localparam int  HOLD = 2;         // periods each level is applied

  // LEVELS
  // A level is applied at a falling edge and judged at the falling edge
  // HOLD periods later, on the decision of the last period.
  task automatic apply(input int code, output logic decision);
    iin = IREF + code * STEP;
    repeat (HOLD) @(negedge start);
    decision = out;
  endtask

  int   periods = 0;
  int   released_at;
  int   low;
  int   high;
  int   code;
  logic decision;
  logic high_ok;
  logic low_ok;

  always @(negedge start) periods++;

  // CALIBRATION MARGIN
  // The closest that any comparison with cal high came to its threshold.
  real margin = 1.0;

  always @(negedge start) begin
    if (cal && (difference < 0.0 ? -difference : difference) < margin)
      margin = difference < 0.0 ? -difference : difference;
  end

  initial begin
    iin = IREF;
    rst_n = 1'b0;
    finished = 1'b0;
    window_ok = 1'b0;
    repeat (RELEASE) @(negedge start);
    rst_n = 1'b1;
    released_at = periods;
    wait (done);
    @(negedge start);
    cal_periods = periods - released_at;
    @(negedge start);

    // END CHECKS
    apply(SPAN, high_ok);
    apply(-SPAN, low_ok);

    // BISECTION
    low  = -SPAN;
    high = SPAN;
    code = 0;
    repeat (STEPS) begin
      apply(code, decision);
      if (decision) high = code;
      else          low = code;
      code = (low + high) >>> 1;
    end

    window_ok    = high_ok && !low_ok;
    threshold_na = high * STEP * 1.0e9;
    margin_na    = margin * 1.0e9;
    finished     = 1'b1;
  end

endmodule
