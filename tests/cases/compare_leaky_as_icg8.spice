* Stand-in for ixf_icg_8: ideal switches that pull GCLK to VDD while CLK is above 0.6 V and to VSS
* below it, 1.2 MOhm across the supply, and 600 kOhm from VDD to GCLK. At 1.2 V it draws 1.2 uW with
* GCLK high and 3.6 uW with GCLK low, 2.4 uW on average.
.subckt ixf_icg_8 GCLK CLK GATE VDD VSS
Sup VDD GCLK CLK VSS half
Sdown GCLK VSS VDD CLK half
Rsupply VDD VSS 1.2Meg
Rpull VDD GCLK 600k
.model half sw vt=0.6 vh=0 ron=100 roff=1e12
.ends ixf_icg_8
