// The bench has no reset to give, so the sequencer starts from its declared values.
/* verilator lint_off PROCASSINIT */
module step_seq #(
  parameter int HOLD   = 7,  // periods at the starting level before each step
  parameter int TRIALS = 6
) (
  input  logic       clk,
  input  logic       done,
  output logic       active    = 1'b0,
  output logic       at_target = 1'b0,
  output logic [2:0] trial     = '0,
  output logic       finished  = 1'b0
);

  logic [3:0] count = '0;
  logic       last  = 1'b0;

  // The bench's step clock rises one lead before each start rise, so every
  // level change lands at that lead and each level is held for whole periods.
  // finished rises one period after the last target, once its decision is out.
  always_ff @(posedge clk) begin
    if (!active) begin
      if (done) active <= 1'b1;
    end else if (at_target) begin
      at_target <= 1'b0;
      count     <= '0;
      if (trial == 3'(TRIALS - 1)) last  <= 1'b1;
      else                         trial <= trial + 3'd1;
    end else if (last) begin
      finished <= 1'b1;
    end else if (count == 4'(HOLD - 1)) begin
      at_target <= 1'b1;
    end else begin
      count <= count + 4'd1;
    end
  end

endmodule
/* verilator lint_on PROCASSINIT */
