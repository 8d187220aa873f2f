// Trim controller of the quell slicer, clocked on the falling edge of start.

module quell_sar #(
  parameter int VOTES = 7  // comparisons per decision, odd, 1 to 7
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       dec,
  output logic       cal,
  output logic [6:0] trim,
  output logic       half,
  output logic       done
);

  if (VOTES < 1 || VOTES > 7 || VOTES % 2 == 0) begin : g_votes_check
    $error("quell_sar: VOTES must be odd and between 1 and 7");
  end

  localparam int SETTLE_PERIODS = 4;

  // Every decision is the majority of VOTES comparisons. The reset switches
  // sample kT/C noise, and one comparison near the threshold would keep it.
  localparam logic [2:0] LAST_VOTE = 3'(VOTES - 1);
  localparam logic [2:0] MAJORITY = 3'(VOTES / 2 + 1);

  typedef enum logic [2:0] {
    IDLE,
    SETTLE,
    SIGN,
    MAGNITUDE,
    RELEASE,
    HOLD
  } state_t;

  // RESET SYNCHRONISER
  logic [1:0] sync;
  logic       rst_sync_n;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) sync <= 2'b00;
    else        sync <= {sync[0], 1'b1};
  end

  assign rst_sync_n = sync[1];

  // STATE
  // Binary encoding keeps every flop cleared by reset. The library has a
  // falling-edge flop with reset (dfrtn) but none with set alone.
  (* fsm_encoding = "none" *)
  state_t     state;
  logic [2:0] count;     // settle periods or votes taken
  logic [2:0] ones;      // votes for dec = 1
  logic [2:0] bit_index;
  logic       sign;
  logic [5:0] magnitude;
  logic       last_vote;
  logic       majority;

  assign last_vote = count == LAST_VOTE;
  assign majority  = (ones + 3'(dec)) >= MAJORITY;

  // SEQUENCE
  // Once done is set the HOLD state has no way out, so every register keeps
  // its value through its own enable until rst_n falls. No clock gate is used.
  always_ff @(negedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      state     <= IDLE;
      count     <= '0;
      ones      <= '0;
      bit_index <= '0;
      sign      <= 1'b0;
      magnitude <= '0;
      cal       <= 1'b0;
      half      <= 1'b0;
      done      <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          cal   <= 1'b1;
          count <= '0;
          state <= SETTLE;
        end

        SETTLE: begin
          if (count == 3'(SETTLE_PERIODS - 1)) begin
            count <= '0;
            ones  <= '0;
            state <= SIGN;
          end else begin
            count <= count + 3'd1;
          end
        end

        SIGN: begin
          if (last_vote) begin
            sign         <= !majority;
            magnitude[5] <= 1'b1;
            bit_index    <= 3'd5;
            count        <= '0;
            ones         <= '0;
            state        <= MAGNITUDE;
          end else begin
            count <= count + 3'd1;
            ones  <= ones + 3'(dec);
          end
        end

        // A trial bit stays while the comparator still decides as it did at code +0.
        MAGNITUDE: begin
          if (last_vote) begin
            if (majority == sign) magnitude[bit_index] <= 1'b0;
            count <= '0;
            ones  <= '0;
            if (bit_index == 3'd0) begin
              half  <= 1'b1;
              cal   <= 1'b0;
              state <= RELEASE;
            end else begin
              magnitude[bit_index - 3'd1] <= 1'b1;
              bit_index <= bit_index - 3'd1;
            end
          end else begin
            count <= count + 3'd1;
            ones  <= ones + 3'(dec);
          end
        end

        RELEASE: begin
          if (count == 3'd1) begin
            done  <= 1'b1;
            state <= HOLD;
          end else begin
            count <= count + 3'd1;
          end
        end

        HOLD: ;

        default: state <= IDLE;
      endcase
    end
  end

  assign trim = {sign, magnitude};

endmodule
