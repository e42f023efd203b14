* Stand-in for ixf_ckmux2_8: bare pin capacitances of 3 fF on A0, 4 fF on A1 and 6 fF on S, a selector
* that draws no current from any pin, and ideal switches that pull X to VDD while the selected input is
* above 0.6 V and to VSS below it.
.subckt ixf_ckmux2_8 X A0 A1 S VDD VSS
C0 A0 VSS 3f
C1 A1 VSS 4f
Cs S VSS 6f
Bsel m VSS V = V(S, VSS) > 0.6 ? V(A1, VSS) : V(A0, VSS)
Sup VDD X m VSS half
Sdown X VSS VDD m half
.model half sw vt=0.6 vh=0 ron=100 roff=1e12
.ends ixf_ckmux2_8
