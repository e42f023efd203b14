# Yosys: enable-gated registers become our clock gate, before ORFS synthesises the design.
#   IXFOLD_TOP    top module
#   IXFOLD_RTL    Verilog sources
#   IXFOLD_LIBS   Liberty files whose cells stay black boxes (the kit's, our own)
#   IXFOLD_ICG    our clock gate's Liberty file
#   IXFOLD_GATED  netlist written for ORFS
#   IXFOLD_GATE_CELL  optional: a clock gate named instead, with pins GATE, CLK and GCLK, such as
#                     the kit's sg13g2_lgcp_1, which its Liberty marks dont_use

foreach name {IXFOLD_TOP IXFOLD_RTL IXFOLD_LIBS IXFOLD_ICG IXFOLD_GATED} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "clockgate.tcl: $name is not set"
  }
}

foreach lib $::env(IXFOLD_LIBS) {
  yosys read_liberty -lib $lib
}
foreach source $::env(IXFOLD_RTL) {
  yosys read_verilog -defer $source
}
yosys hierarchy -check -top $::env(IXFOLD_TOP)
yosys proc
yosys opt
if {[info exists ::env(IXFOLD_GATE_CELL)] && $::env(IXFOLD_GATE_CELL) ne ""} {
  yosys clockgate -pos $::env(IXFOLD_GATE_CELL) GATE:CLK:GCLK
} else {
  yosys clockgate -liberty $::env(IXFOLD_ICG)
}
yosys opt_clean
yosys stat
yosys write_verilog -noattr $::env(IXFOLD_GATED)
