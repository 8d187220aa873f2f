module setup_seq_cosim (
  input  logic [1:0] in,   // {clk, done}
  output logic [5:0] out   // {active, at_target, trial[2:0], finished}
);

  step_seq #(.HOLD(4), .TRIALS(6)) sequencer (
    .clk       (in[1]),
    .done      (in[0]),
    .active    (out[5]),
    .at_target (out[4]),
    .trial     (out[3:1]),
    .finished  (out[0])
  );

endmodule
