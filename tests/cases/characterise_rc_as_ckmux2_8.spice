* Stand-in for ixf_ckmux2_8: X follows S ? A1 : A0 through 200 ohm rising and 400 ohm falling,
* with 3 fF on each data pin, 4 fF on S and 1 Gohm across the supply (1.44 nW at 1.2 V).
.subckt ixf_ckmux2_8 X A0 A1 S VDD VSS
Ca0 A0 VSS 3f
Ca1 A1 VSS 3f
Cs S VSS 4f
Bpick pick VSS V = V(S, VSS) > V(VDD, VSS) / 2 ? V(A1, VSS) : V(A0, VSS)
Bout VSS X I = V(pick, X) > 0 ? V(pick, X) / 200 : V(pick, X) / 400
Rleak VDD VSS 1g
.ends ixf_ckmux2_8
