* stand-in for ixf_ckmux2_8 whose X is held at VSS
.subckt ixf_ckmux2_8 A0 A1 S VDD VSS X
R1 X VSS 1k
.ends
