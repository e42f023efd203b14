* Stand-in for ixf_dlh_4: a 2 kOhm switch passes D onto 5 fF at m while GATE is above 0.6 V, then
* two kit inverters drive Q, the last with a weak pull-down, so Q falls late.
.subckt ixf_dlh_4 Q D GATE VDD VSS
Spass D m GATE VSS pass
Cm m VSS 5f
X1 mid m VSS VSS sg13_lv_nmos w=1u l=0.13u
X2 mid m VDD VDD sg13_lv_pmos w=1.5u l=0.13u
X3 Q mid VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X4 Q mid VDD VDD sg13_lv_pmos w=8u l=0.13u
.model pass sw vt=0.6 vh=0 ron=2k roff=1e12
.ends ixf_dlh_4
