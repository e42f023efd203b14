* stand-in for ixf_ckmux2_8: X follows S through 78.125 kOhm, RC 0.5 ns with the 6.4 fF load
.subckt ixf_ckmux2_8 A0 A1 S VDD VSS X
R1 S X 78.125k
.ends
