* Stand-in for ixf_dlh_4 with a CLK pin where the latch has GATE.
.subckt ixf_dlh_4 Q D CLK VDD VSS
R1 D Q 1k
C1 CLK VSS 2f
.ends ixf_dlh_4
