# gating of block/gcd before ORFS
GATE_TOP = gcd
GATE_RTL = $(FLOW_HOME)/designs/src/gcd/gcd.v
GATE_SCRIPT = flow/clockgate.tcl
GATE_ICG = views/lib/typ/ixf_icg_8.lib
BLOCK_ROWS = yes
