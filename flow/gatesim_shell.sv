// Routed quell_sar under the RTL's name and parameter, for the logic bench.

module quell_sar #(
  parameter int VOTES = 7
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       dec,
  output logic       cal,
  output logic [6:0] trim,
  output logic       half,
  output logic       done
);

  initial begin
    if (VOTES != 7) $fatal(1, "the routed netlist was built for VOTES = 7, not %0d", VOTES);
  end

  quell_sar_routed routed (
    .clk   (clk),
    .rst_n (rst_n),
    .dec   (dec),
    .cal   (cal),
    .trim  (trim),
    .half  (half),
    .done  (done)
  );

  // ACTIVITY DUMP
  // With +vcd=FILE the netlist's nets are dumped from rst_n rising to done,
  // which is the calibration window of the power report, and the run ends
  // there without a verdict.
  string vcd;

  initial begin
    if ($value$plusargs("vcd=%s", vcd)) begin
      @(posedge rst_n);
      $dumpfile(vcd);
      $dumpvars(2, routed);
      @(posedge done);
      $dumpflush;
      $finish;
    end
  end

endmodule
