* Stand-in for ixf_icg_8: 5 fF on CLK and ideal switches that pull GCLK to VDD while CLK is above 0.6 V
* and to VSS below it, so one cycle draws exactly the load's C x VDD^2 from VDD at 1.2 V.
.subckt ixf_icg_8 GCLK CLK GATE VDD VSS
Cpin CLK VSS 5f
Sup VDD GCLK CLK VSS half
Sdown GCLK VSS VDD CLK half
.model half sw vt=0.6 vh=0 ron=100 roff=1e12
.ends ixf_icg_8
