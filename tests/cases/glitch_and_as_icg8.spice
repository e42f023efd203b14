* Stand-in for ixf_icg_8 without its latch: a kit NAND of CLK and GATE, then a large inverter.
.subckt ixf_icg_8 GCLK CLK GATE VDD VSS
X1 nand CLK mid VSS sg13_lv_nmos w=1u l=0.13u
X2 mid GATE VSS VSS sg13_lv_nmos w=1u l=0.13u
X3 nand CLK VDD VDD sg13_lv_pmos w=1u l=0.13u
X4 nand GATE VDD VDD sg13_lv_pmos w=1u l=0.13u
X5 GCLK nand VSS VSS sg13_lv_nmos w=6u l=0.13u
X6 GCLK nand VDD VDD sg13_lv_pmos w=9u l=0.13u
.ends ixf_icg_8
