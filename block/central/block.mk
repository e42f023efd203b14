# gating of block/central before ORFS
GATE_TOP = central
GATE_RTL = block/central/central.v
GATE_SCRIPT = block/central/gate.tcl
GATE_ICG = views/lib/typ/ixf_icg_8.lib
BLOCK_ROWS = yes
