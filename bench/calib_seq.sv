// The bench has no reset to give, so the sequencer starts from its declared values.
/* verilator lint_off PROCASSINIT */
module calib_seq #(
  parameter int SETTLE    = 4,
  parameter int RAW_SPAN  = 1600,  // codes of 0.25 nA
  parameter int TRIM_SPAN = 128
) (
  input  logic               clk,
  input  logic               dec,
  input  logic               done,
  input  logic               fast,       // start faster than 500 kHz
  output logic               rst_n     = 1'b0,
  output logic               raw_ok    = 1'b0,
  output logic               trim_ok   = 1'b0,
  output logic               raw_park  = 1'b0,
  output logic               trim_park = 1'b0,
  output logic               finished  = 1'b0,
  output logic signed [11:0] code      = '0
);

  localparam int RAW_STEPS  = $clog2(2 * RAW_SPAN);
  localparam int TRIM_STEPS = $clog2(2 * TRIM_SPAN);

  typedef enum logic [2:0] {
    SETTLING,
    CHECK_HIGH,
    CHECK_LOW,
    SEARCH,
    PARK,
    WAIT_DONE,
    AFTER_DONE,
    FINISHED
  } phase_t;

  phase_t             phase   = SETTLING;
  logic               trimmed = 1'b0;  // second search, after calibration
  logic               high_ok = 1'b0;
  logic signed [12:0] low     = '0;
  logic signed [12:0] high    = '0;
  logic signed [12:0] next_low;
  logic signed [12:0] next_high;
  logic signed [12:0] span;
  logic [7:0]         count   = '0;
  logic [1:0]         held    = '0;
  logic               waiting;
  logic [7:0]         steps;

  assign span  = trimmed ? 13'(TRIM_SPAN) : 13'(RAW_SPAN);
  assign steps = trimmed ? 8'(TRIM_STEPS) : 8'(RAW_STEPS);

  // A comparator that decides 1 puts the threshold below the applied code.
  assign next_low  = dec ? low : 13'(code);
  assign next_high = dec ? 13'(code) : high;

  // The diode nodes settle with up to 0.5 us, so at 1 MHz the first
  // comparison after a level change still sees part of the previous level.
  // There the trimmed search holds each level two periods and judges it on
  // the second. At 400 kHz the 1.25 us of reset settle it within one.
  assign waiting = trimmed && fast && held == 2'd0;

  always_ff @(negedge clk) begin
    case (phase)
      // No row reads the untrimmed threshold at fast start rates, so there
      // the calibration starts at once.
      SETTLING: begin
        count <= count + 8'd1;
        if (count == 8'(SETTLE - 1)) begin
          if (fast) begin
            rst_n <= 1'b1;
            code  <= '0;
            phase <= WAIT_DONE;
          end else begin
            code  <= 12'(span);
            phase <= CHECK_HIGH;
          end
        end
      end

      // END CHECKS
      CHECK_HIGH: begin
        if (waiting) held <= held + 2'd1;
        else begin
          held    <= '0;
          high_ok <= dec;
          code    <= 12'(-span);
          phase   <= CHECK_LOW;
        end
      end

      CHECK_LOW: begin
        if (waiting) held <= held + 2'd1;
        else begin
          held <= '0;
          if (trimmed) trim_ok <= high_ok && !dec;
          else         raw_ok  <= high_ok && !dec;
          low   <= -span;
          high  <= span;
          code  <= '0;
          count <= '0;
          phase <= SEARCH;
        end
      end

      // BISECTION
      SEARCH: begin
        if (waiting) held <= held + 2'd1;
        else begin
          held  <= '0;
          low   <= next_low;
          high  <= next_high;
          count <= count + 8'd1;
          if (count == steps - 8'd1) begin
            code      <= 12'(next_high);
            raw_park  <= !trimmed;
            trim_park <= trimmed;
            phase     <= PARK;
          end else begin
            code <= 12'((next_low + next_high) >>> 1);
          end
        end
      end

      PARK: begin
        raw_park  <= 1'b0;
        trim_park <= 1'b0;
        if (trimmed) begin
          finished <= 1'b1;
          phase    <= FINISHED;
        end else begin
          rst_n <= 1'b1;
          code  <= '0;
          phase <= WAIT_DONE;
        end
      end

      // CALIBRATION
      WAIT_DONE: begin
        count <= '0;
        if (done) phase <= AFTER_DONE;
      end

      AFTER_DONE: begin
        count <= count + 8'd1;
        if (count == 8'd1) begin
          trimmed <= 1'b1;
          code    <= 12'(TRIM_SPAN);
          phase   <= CHECK_HIGH;
        end
      end

      default: ;
    endcase
  end

endmodule
/* verilator lint_on PROCASSINIT */
