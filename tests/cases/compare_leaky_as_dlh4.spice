* Stand-in for ixf_dlh_4 that leaks: a 20 kOhm switch passes D onto 20 fF at m while GATE is above
* 0.6 V, and ideal switches with hysteresis pull Q to VDD once m passes 0.9 V and to VSS once it falls
* below 0.3 V.
* In steady state m swings 0.6 V +- 0.6 tanh(T / 4RC), so Q follows D down to a period of 4 atanh(0.5) RC.
* 1.44 MOhm across the supply draws 1 uW at 1.2 V.
.subckt ixf_dlh_4 Q D GATE VDD VSS
Spass D m GATE VSS pass
Cm m VSS 20f
Sup VDD Q m VSS rail
Sdown Q VSS VDD m rail
.model pass sw vt=0.6 vh=0 ron=20k roff=1e12
.model rail sw vt=0.6 vh=0.3 ron=100 roff=1e12
Rleak VDD VSS 1.44Meg
.ends ixf_dlh_4
