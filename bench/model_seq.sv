// Bench sequencer that sets the slicer's code and input for the model's block runs.

/* verilator lint_off PROCASSINIT */
module model_seq #(
  parameter int SETTLE = 4,
  parameter int SPAN   = 1024   // search half-width, codes of 0.25 nA
) (
  input  logic               clk,
  input  logic               dec,
  output logic               cal       = 1'b0,
  output logic [6:0]         trim      = '0,
  output logic               half      = 1'b0,
  output logic               mark      = 1'b0,
  output logic               search_ok = 1'b1,
  output logic               finished  = 1'b0,
  output logic signed [11:0] code      = '0
);

  localparam int WINDOWS = 16;
  localparam int STEPS   = $clog2(2 * SPAN);

  typedef enum logic [2:0] {
    SETTLING,
    WINDOW,
    CHECK_HIGH,
    CHECK_LOW,
    SEARCH,
    PARK,
    FINISHED
  } phase_t;

  // DC WINDOWS
  // Code 0, each magnitude bit and the half cell on either sign, and the
  // copy on the input port. The last entry is cal high at code 0.
  function automatic logic [8:0] window_setting(input int index);  // {cal, trim, half}
    if (index == 0)  return 9'b0_0000000_0;
    if (index <= 6)  return {1'b0, 1'b0, 6'(1 << (index - 1)), 1'b0};
    if (index == 7)  return 9'b0_0000000_1;
    if (index <= 13) return {1'b0, 1'b1, 6'(1 << (index - 8)), 1'b0};
    if (index == 14) return 9'b0_1000000_1;
    return 9'b1_0000000_0;
  endfunction

  phase_t             phase     = SETTLING;
  logic               second    = 1'b0;  // search at code +32
  logic signed [12:0] centre    = '0;
  logic signed [12:0] low       = '0;
  logic signed [12:0] high      = '0;
  logic signed [12:0] next_low;
  logic signed [12:0] next_high;
  logic               high_ok   = 1'b0;
  logic [7:0]         count     = '0;
  logic               held      = 1'b0;
  logic [8:0]         setting;

  // A comparator that decides 1 puts the threshold below the applied code.
  assign next_low  = dec ? low : 13'(code);
  assign next_high = dec ? 13'(code) : high;
  assign setting   = window_setting(int'(count));

  always_ff @(negedge clk) begin
    case (phase)
      SETTLING: begin
        count <= count + 8'd1;
        if (count == 8'(SETTLE - 1)) begin
          count <= '0;
          {cal, trim, half} <= window_setting(0);
          phase <= WINDOW;
        end
      end

      // Each setting is held two periods and measured in the second.
      WINDOW: begin
        held <= !held;
        mark <= !held;
        if (held) begin
          if (count == 8'(WINDOWS - 1)) begin
            {cal, trim, half} <= '0;
            code  <= 12'(centre + 13'(SPAN));
            phase <= CHECK_HIGH;
          end else begin
            {cal, trim, half} <= window_setting(int'(count) + 1);
            count <= count + 8'd1;
          end
        end
      end

      // END CHECKS
      CHECK_HIGH: begin
        mark    <= 1'b0;
        high_ok <= dec;
        code    <= 12'(centre - 13'(SPAN));
        phase   <= CHECK_LOW;
      end

      CHECK_LOW: begin
        search_ok <= search_ok && high_ok && !dec;
        low   <= centre - 13'(SPAN);
        high  <= centre + 13'(SPAN);
        code  <= 12'(centre);
        count <= '0;
        phase <= SEARCH;
      end

      // BISECTION
      SEARCH: begin
        low   <= next_low;
        high  <= next_high;
        count <= count + 8'd1;
        if (count == 8'(STEPS - 1)) begin
          code  <= 12'(next_high);
          mark  <= 1'b1;
          phase <= PARK;
        end else begin
          code <= 12'((next_low + next_high) >>> 1);
        end
      end

      PARK: begin
        mark <= 1'b0;
        if (second) begin
          trim     <= '0;
          finished <= 1'b1;
          phase    <= FINISHED;
        end else begin
          second <= 1'b1;
          trim   <= 7'b0100000;
          centre <= 13'sd512;
          code   <= 12'(13'sd512 + 13'(SPAN));
          phase  <= CHECK_HIGH;
        end
      end

      default: ;
    endcase
  end

endmodule
/* verilator lint_on PROCASSINIT */
