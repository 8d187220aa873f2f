module quell_sar_cosim (
  input  logic [2:0]  in,   // {clk, rst_n, dec}
  output logic [9:0]  out   // {cal, trim[6:0], half, done}
);

  quell_sar sar (
    .clk   (in[2]),
    .rst_n (in[1]),
    .dec   (in[0]),
    .cal   (out[9]),
    .trim  (out[8:2]),
    .half  (out[1]),
    .done  (out[0])
  );

endmodule
