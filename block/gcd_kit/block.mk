# gating of block/gcd_kit before ORFS
GATE_TOP = gcd
GATE_RTL = $(FLOW_HOME)/designs/src/gcd/gcd.v
GATE_SCRIPT = flow/clockgate.tcl
GATE_ICG = $(KIT_TYP_LIB)
GATE_CELL = sg13g2_lgcp_1
BLOCK_ROWS = no
