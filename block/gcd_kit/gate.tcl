# Yosys: gcd's enabled registers gated by the kit's sg13g2_lgcp_1, named in the pass because the
# kit's Liberty marks that cell dont_use.
foreach lib $::env(IXFOLD_LIBS) {
  yosys read_liberty -lib $lib
}
foreach source $::env(IXFOLD_RTL) {
  yosys read_verilog -defer $source
}
yosys hierarchy -check -top $::env(IXFOLD_TOP)
yosys proc
yosys opt
yosys clockgate -pos sg13g2_lgcp_1 GATE:CLK:GCLK
yosys opt_clean
yosys stat
yosys write_verilog -noattr $::env(IXFOLD_GATED)
