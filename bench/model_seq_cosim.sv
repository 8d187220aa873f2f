module model_seq_cosim (
  input  logic [1:0]  in,   // {clk, dec}
  output logic [24:0] out   // {cal, trim[6:0], half, mark, search_ok, finished, code[11:0]}
);

  model_seq sequencer (
    .clk       (in[1]),
    .dec       (in[0]),
    .cal       (out[24]),
    .trim      (out[23:17]),
    .half      (out[16]),
    .mark      (out[15]),
    .search_ok (out[14]),
    .finished  (out[13]),
    .code      (out[11:0])
  );

  assign out[12] = 1'b0;

endmodule
