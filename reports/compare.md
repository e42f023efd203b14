# Ixfold cells against the kit

Made by `ixfold compare -j 4` at commit 28fb5c4.

Every device was extracted by `signoff extract` and simulated in ngspice with N x 20 fF on the output. The driven input goes through the kit's sg13g2_buf_2 on a supply of its own, from a straight ramp of 100 ps (20-80%) at 100 MHz. Rise and fall are the delays from the sg13g2_buf_2 input at 50% to the output at 50%, for the rising and the falling output, and skew is their difference in size. A pin's capacitance is the charge into it over the swing, averaged over both edges. Energy is the charge drawn from the device's own VDD in one settled cycle times VDD, so it includes charging the load. Our area is from the LEF that the command draws and the composite's is the sum of its cells in the kit's LEF. We count rise and fall as misses when they are not below the composite's, and every other figure when it is above. Output-node capacitance, fmax and leakage are not measured here.

## ixf_icg_8 against sg13g2_lgcp_1 + sg13g2_buf_8

CLK is driven with GATE held high. The output carries 160 fF.

| device | corner | area (um²) | CLK pin (fF) | rise (ps) | fall (ps) | skew (ps) | energy (fJ) |
|---|---|---|---|---|---|---|---|
| ixf_icg_8 | typ | 50.80 | 9.21 | 269.0 | 268.7 | 0.3 | 304.5 |
| ixf_icg_8 | slow | 50.80 | 8.92 | 407.3 | 403.1 | 4.1 | 245.7 |
| sg13g2_lgcp_1 + sg13g2_buf_8 | typ | 50.80 | 5.19 | 305.6 | 287.3 | 18.3 | 344.0 |
| sg13g2_lgcp_1 + sg13g2_buf_8 | slow | 50.80 | 5.01 | 465.0 | 436.1 | 28.9 | 277.2 |

Misses, ours first:

- CLK pin (fF): 9.21 against 5.19 at typ, 8.92 against 5.01 at slow

## ixf_dlh_4 against sg13g2_dlhq_1 + sg13g2_buf_4

D to Q is measured with GATE held high. GATE to Q is measured at rising GATE edges, with D toggling at half the GATE rate a quarter period before each of them, so Q rises at one and falls at the next. The output carries 80 fF.

| device | corner | area (um²) | D pin (fF) | GATE pin (fF) | D to Q rise (ps) | D to Q fall (ps) | D to Q skew (ps) | GATE to Q rise (ps) | GATE to Q fall (ps) | GATE to Q skew (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| ixf_dlh_4 | typ | 36.29 | 3.05 | 4.61 | 309.4 | 325.1 | 15.6 | 299.0 | 343.4 | 44.5 |
| ixf_dlh_4 | slow | 36.29 | 2.95 | 4.50 | 477.9 | 492.3 | 14.5 | 460.2 | 524.8 | 64.6 |
| sg13g2_dlhq_1 + sg13g2_buf_4 | typ | 45.36 | 2.68 | 2.96 | 403.5 | 362.8 | 40.7 | 389.4 | 379.9 | 9.5 |
| sg13g2_dlhq_1 + sg13g2_buf_4 | slow | 45.36 | 2.60 | 2.87 | 623.0 | 560.4 | 62.6 | 601.6 | 590.3 | 11.3 |

Misses, ours first:

- D pin (fF): 3.05 against 2.68 at typ, 2.95 against 2.60 at slow
- GATE pin (fF): 4.61 against 2.96 at typ, 4.50 against 2.87 at slow
- GATE to Q skew (ps): 44.5 against 9.5 at typ, 64.6 against 11.3 at slow

## ixf_ckmux2_8 against sg13g2_mux2_2 + sg13g2_buf_8

A0 to X is measured with S and A1 low, A1 to X with S high and A0 low, and the S pin with A0 low and A1 high. The kit's area is that of sg13g2_mux2_1 + sg13g2_buf_8, the smallest kit mux, and its delays are those of sg13g2_mux2_2 + sg13g2_buf_8. The output carries 160 fF.

| device | corner | area (um²) | A0 pin (fF) | A1 pin (fF) | S pin (fF) | A0 to X rise (ps) | A0 to X fall (ps) | A0 to X skew (ps) | A1 to X rise (ps) | A1 to X fall (ps) | A1 to X skew (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ixf_ckmux2_8 | typ | 39.92 | 4.09 | 4.10 | 8.30 | 349.0 | 359.3 | 10.2 | 346.8 | 361.1 | 14.3 |
| ixf_ckmux2_8 | slow | 39.92 | 3.97 | 3.98 | 8.04 | 546.6 | 545.4 | 1.2 | 543.2 | 548.5 | 5.3 |
| sg13g2_mux2_2 + sg13g2_buf_8 | typ | 41.73 | 3.04 | 4.06 | 5.20 | 305.4 | 337.5 | 32.1 | 309.9 | 343.9 | 34.0 |
| sg13g2_mux2_2 + sg13g2_buf_8 | slow | 41.73 | 2.94 | 3.97 | 5.01 | 467.3 | 516.2 | 48.9 | 474.6 | 526.7 | 52.1 |

Misses, ours first:

- A0 pin (fF): 4.09 against 3.04 at typ, 3.97 against 2.94 at slow
- A1 pin (fF): 4.10 against 4.06 at typ, 3.98 against 3.97 at slow
- S pin (fF): 8.30 against 5.20 at typ, 8.04 against 5.01 at slow
- A0 to X rise (ps): 349.0 against 305.4 at typ, 546.6 against 467.3 at slow
- A0 to X fall (ps): 359.3 against 337.5 at typ, 545.4 against 516.2 at slow
- A1 to X rise (ps): 346.8 against 309.9 at typ, 543.2 against 474.6 at slow
- A1 to X fall (ps): 361.1 against 343.9 at typ, 548.5 against 526.7 at slow
