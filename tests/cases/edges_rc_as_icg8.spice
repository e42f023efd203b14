* Stand-in for ixf_icg_8: a plain 1 kOhm resistor from CLK to GCLK.
.subckt ixf_icg_8 GCLK CLK GATE VDD VSS
R1 CLK GCLK 1k
.ends ixf_icg_8
