# Yosys: the flow's clock gating, then stable names for the SDC and the reports.
source $::env(IXFOLD_ROOT)/flow/clockgate.tcl

yosys rename -enumerate -pattern gate_b_% t:ixf_icg_8 c:gate_a %d
yosys write_verilog -noattr $::env(IXFOLD_GATED)
