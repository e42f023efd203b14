* Stand-in for ixf_icg_8: two kit inverters, the second with a weak pull-up.
.subckt ixf_icg_8 GCLK CLK GATE VDD VSS
X1 mid CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X2 mid CLK VDD VDD sg13_lv_pmos w=0.62u l=0.13u
X3 GCLK mid VSS VSS sg13_lv_nmos w=4u l=0.13u
X4 GCLK mid VDD VDD sg13_lv_pmos w=2u l=0.13u
.ends ixf_icg_8
