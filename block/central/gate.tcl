# Yosys: clock gates inferred from enable-gated registers, taken from our own Liberty only.
# Kit cells and ours stay black boxes; ORFS synthesises the rest.

foreach lib $::env(IXFOLD_LIBS) {
  yosys read_liberty -lib $lib
}
yosys read_verilog $::env(IXFOLD_RTL)
yosys hierarchy -check -top central
yosys proc
yosys opt
yosys clockgate -liberty $::env(IXFOLD_ICG_LIB)
yosys opt_clean

# a stable name, for the SDC and the reports
yosys rename -enumerate -pattern gate_b_% t:ixf_icg_8 c:gate_a %d
yosys stat
yosys write_verilog -noattr $::env(IXFOLD_GATED)
