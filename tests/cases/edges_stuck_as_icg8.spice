* Stand-in for ixf_icg_8 whose GCLK never leaves VSS.
.subckt ixf_icg_8 GCLK CLK GATE VDD VSS
R1 GCLK VSS 1k
C1 CLK VSS 2f
.ends ixf_icg_8
