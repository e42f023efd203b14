* Stand-in for ixf_ckmux2_8 whose A1 path is the slower: A1 charges 20 fF through 60 kOhm and A0
* through 30 kOhm, S picks one of the two nodes, and ideal switches with hysteresis pull X to VDD once the
* picked node passes 0.9 V and to VSS once it falls below 0.3 V. Each path follows a square input down to a
* period of 4 atanh(0.5) RC, which is 379 MHz through A1 and 759 MHz through A0.
* 1.44 MOhm across the supply draws 1 uW at 1.2 V.
.subckt ixf_ckmux2_8 X A0 A1 S VDD VSS
R0 A0 n0 30k
C0 n0 VSS 20f
R1 A1 n1 60k
C1 n1 VSS 20f
Bsel m VSS V = V(S, VSS) > 0.6 ? V(n1, VSS) : V(n0, VSS)
Sup VDD X m VSS rail
Sdown X VSS VDD m rail
Rleak VDD VSS 1.44Meg
.model rail sw vt=0.6 vh=0.3 ron=100 roff=1e12
.ends ixf_ckmux2_8
