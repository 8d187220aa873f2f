* run at tt, 1.8 V, 27 C
.option seed=1
.temp 27
.param vdd=1.8
.include cells.spice
xdut vdd vss iin iref start out clk dec cal trim6 trim5 trim4 trim3 trim2 trim1 trim0 half quell_slicer
xsar vdd vss clk rst_n dec cal trim6 trim5 trim4 trim3 trim2 trim1 trim0 half done quell_sar_cosim
.control
let value = 91.5 / v(probe_fstart)
if v(fast) gt v(vdd) / 2
  let value = 86.5 / v(probe_fstart)
end
set tstop = "$&value"
.endc
.param vdd=1.8
