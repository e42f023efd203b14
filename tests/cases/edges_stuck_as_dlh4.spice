* Stand-in for ixf_dlh_4 whose Q never leaves VSS.
.subckt ixf_dlh_4 Q D GATE VDD VSS
R1 Q VSS 1k
C1 D VSS 2f
C2 GATE VSS 2f
.ends ixf_dlh_4
