* Stand-in for ixf_dlh_4: a store node that follows D through 10 kohm while GATE is above VDD/2
* and holds its 10 fF while it is below; Q is VDD or 0 by the store's side of VDD/2, through 1 kohm.
.subckt ixf_dlh_4 Q D GATE VDD VSS
Cd D VSS 2f
Cg GATE VSS 2f
Bwrite store VSS I = V(GATE, VSS) > V(VDD, VSS) / 2 ? (V(store, VSS) - V(D, VSS)) / 10k : 0
Cstore store VSS 10f
Bout level VSS V = V(store, VSS) > V(VDD, VSS) / 2 ? V(VDD, VSS) : 0
Rout level Q 1k
Rleak VDD VSS 1g
.ends ixf_dlh_4
