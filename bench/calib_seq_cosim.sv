module calib_seq_cosim (
  input  logic [3:0]  in,   // {clk, dec, done, fast}
  output logic [17:0] out   // {rst_n, raw_ok, trim_ok, raw_park, trim_park, finished, code[11:0]}
);

  calib_seq sequencer (
    .clk       (in[3]),
    .dec       (in[2]),
    .done      (in[1]),
    .fast      (in[0]),
    .rst_n     (out[17]),
    .raw_ok    (out[16]),
    .trim_ok   (out[15]),
    .raw_park  (out[14]),
    .trim_park (out[13]),
    .finished  (out[12]),
    .code      (out[11:0])
  );

endmodule
