* Stand-in for ixf_icg_8: ideal switches that pull GCLK to VDD while CLK is above 0.6 V and to VSS
* below it, and GCLK charging 40 pF through 1 MOhm, so the current drawn from VDD with GCLK high decays
* with a time constant of 40 us and has not settled within the leakage hold.
.subckt ixf_icg_8 GCLK CLK GATE VDD VSS
Sup VDD GCLK CLK VSS half
Sdown GCLK VSS VDD CLK half
Rslow GCLK n 1Meg
Cslow n VSS 40p
Rsupply VDD VSS 1.2Meg
.model half sw vt=0.6 vh=0 ron=100 roff=1e12
.ends ixf_icg_8
