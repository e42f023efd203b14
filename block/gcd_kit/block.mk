# gating of block/gcd_kit before ORFS
GATE_TOP = gcd
GATE_RTL = $(FLOW_HOME)/designs/src/gcd/gcd.v
GATE_SCRIPT = block/gcd_kit/gate.tcl
GATE_ICG = $(KIT_TYP_LIB)
BLOCK_ROWS = no
