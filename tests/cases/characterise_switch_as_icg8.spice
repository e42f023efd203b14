* Stand-in for ixf_icg_8: 5 fF on CLK and two conductances that break before they make, one from
* VDD to GCLK growing as CLK rises past 0.7 V and one from GCLK to VSS growing as CLK falls below
* 0.5 V, so that the supply gives exactly the load's C x VDD^2 when GCLK rises and nothing when it falls.
.subckt ixf_icg_8 GCLK CLK GATE VDD VSS
Cpin CLK VSS 5f
Bup VDD GCLK I = 5m * max(V(CLK, VSS) - 0.7, 0) * V(VDD, GCLK)
Bdown GCLK VSS I = 5m * max(0.5 - V(CLK, VSS), 0) * V(GCLK, VSS)
.ends ixf_icg_8
