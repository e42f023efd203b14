* Stand-in for ixf_icg_8: CLK charges 20 fF at m through 50 kOhm, and ideal switches with hysteresis
* pull GCLK to VDD once m passes 0.9 V and to VSS once it falls below 0.3 V. In steady state m swings
* 0.6 V +- 0.6 tanh(T / 4RC), so GCLK follows a square CLK down to a period of 4 atanh(0.5) RC (455 MHz).
* 1.44 MOhm across the supply draws 1 uW at 1.2 V.
.subckt ixf_icg_8 GCLK CLK GATE VDD VSS
Rclk CLK m 50k
Cm m VSS 20f
Sup VDD GCLK m VSS rail
Sdown GCLK VSS VDD m rail
Rleak VDD VSS 1.44Meg
.model rail sw vt=0.6 vh=0.3 ron=100 roff=1e12
.ends ixf_icg_8
