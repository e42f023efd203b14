# Ixfold cells against the kit

Made by `ixfold compare -j 6` at commit 0586dab.

Every device was extracted by `signoff extract` and simulated in ngspice with N x 20 fF on the output. A kit composite is the kit cell followed by the kit buffer, both on the device's own supply. Each cell is judged against the composite whose area bounds it, the smallest kit cell of the same function followed by the kit buffer of the same drive. A row marked for reference only is shown beside it and never judged.

For pins, delays and energy, the driven input goes through the kit's sg13g2_buf_2 on a supply of its own, from a straight ramp of 100 ps (20-80%) at 100 MHz. Rise and fall are the delays from the sg13g2_buf_2 input at 50% to the output at 50%, for the rising and the falling output, and skew is their difference in size. A pin's capacitance is the charge into it over the swing, averaged over both edges. Energy is the charge drawn from the device's own VDD in one settled cycle times VDD, so it includes charging the load.

fmax is the highest frequency that the search of the fmax bench (ixfold/benches/fmax.py) finds passing between 10 MHz and 10 GHz, with that bench's stimulus, load and judge. Its inputs come from ideal sources, not through sg13g2_buf_2, so an input pin's capacitance does not slow them. Their edges are straight ramps of 100 ps (20-80%), shortened to half a period above 3 GHz. A frequency passes when, after 4 output cycles of settling, each of the next 8 crosses 10% and 90% of VDD with a duty cycle from 45% to 55%.

Leakage is the static power in pW drawn from the device's own VDD, the mean of two states. The input named in each section rises 5 ns into the run and is held high for 50 us, then falls and is held low for 50 us. The other inputs are held as stated there, and the output carries its load. Each state is thus set by a transient and never by a DC operating point, at which a latch can sit on its metastable point. Each state's current is averaged over the last 10 us of its hold, and the command stops if that differs by more than 5% from its average 15 to 25 us into the hold.

Our area is from the LEF that the command draws and the composite's is the sum of its cells in the kit's LEF. We count rise and fall as misses when they are not below the composite's, fmax when it is below, and every other figure when it is above. Output-node capacitance is not measured here, nor leakage in any input state other than the two named.

## ixf_icg_8 against sg13g2_lgcp_1 + sg13g2_buf_8

CLK is driven with GATE held high. For fmax, CLK runs at the trial frequency with GATE held high. Leakage is taken with GATE high and CLK held high, then low. The output carries 160 fF.

| device | corner | area (um²) | CLK pin (fF) | rise (ps) | fall (ps) | skew (ps) | energy (fJ) | fmax (MHz) | leakage (pW) |
|---|---|---|---|---|---|---|---|---|---|
| ixf_icg_8 | typ | 50.80 | 9.21 | 269.0 | 268.7 | 0.3 | 304.5 | 2340 | 734.7 |
| ixf_icg_8 | slow | 50.80 | 8.92 | 407.3 | 403.1 | 4.1 | 245.7 | 1601 | 3981.3 |
| sg13g2_lgcp_1 + sg13g2_buf_8 | typ | 50.80 | 5.19 | 305.6 | 287.3 | 18.3 | 344.0 | 2340 | 974.4 |
| sg13g2_lgcp_1 + sg13g2_buf_8 | slow | 50.80 | 5.01 | 465.0 | 436.1 | 28.9 | 277.2 | 1369 | 5210.9 |

Misses, ours first:

- CLK pin (fF): 9.21 against 5.19 at typ, 8.92 against 5.01 at slow

## ixf_dlh_4 against sg13g2_dlhq_1 + sg13g2_buf_4

D to Q is measured with GATE held high. GATE to Q is measured at rising GATE edges, with D toggling at half the GATE rate a quarter period before each of them, so Q rises at one and falls at the next. For fmax, GATE runs at the trial frequency and D at half of it, each D edge in the middle of GATE's closed phase, and Q is judged over its own period. Leakage is taken with GATE high and D held high, then low. The output carries 80 fF.

| device | corner | area (um²) | D pin (fF) | GATE pin (fF) | D to Q rise (ps) | D to Q fall (ps) | D to Q skew (ps) | GATE to Q rise (ps) | GATE to Q fall (ps) | GATE to Q skew (ps) | fmax (MHz) | leakage (pW) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ixf_dlh_4 | typ | 36.29 | 2.92 | 4.48 | 344.4 | 316.5 | 27.9 | 331.7 | 335.8 | 4.1 | 2221 | 412.4 |
| ixf_dlh_4 | slow | 36.29 | 2.83 | 4.38 | 536.4 | 477.3 | 59.1 | 515.1 | 511.2 | 3.9 | 1540 | 2162.1 |
| sg13g2_dlhq_1 + sg13g2_buf_4 | typ | 45.36 | 2.68 | 2.96 | 403.5 | 362.8 | 40.7 | 389.4 | 379.9 | 9.5 | 2848 | 645.8 |
| sg13g2_dlhq_1 + sg13g2_buf_4 | slow | 45.36 | 2.60 | 2.87 | 623.0 | 560.4 | 62.6 | 601.6 | 590.3 | 11.3 | 2848 | 3354.8 |

Misses, ours first:

- D pin (fF): 2.92 against 2.68 at typ, 2.83 against 2.60 at slow
- GATE pin (fF): 4.48 against 2.96 at typ, 4.38 against 2.87 at slow
- fmax (MHz): 2221 against 2848 at typ, 1540 against 2848 at slow

## ixf_ckmux2_8 against sg13g2_mux2_1 + sg13g2_buf_8

A0 to X is measured with S and A1 low, A1 to X with S high and A0 low, and the S pin with A0 low and A1 high. For fmax, A0 runs at the trial frequency with S and A1 low, and A1 with S high and A0 low, both in the same trial, so fmax is the lower of the two paths' limits. Leakage is taken with S and A1 low and A0 held high, then low. sg13g2_mux2_2 + sg13g2_buf_8, a larger kit composite, is shown for reference only, and no miss is judged against it. The output carries 160 fF.

| device | corner | area (um²) | A0 pin (fF) | A1 pin (fF) | S pin (fF) | A0 to X rise (ps) | A0 to X fall (ps) | A0 to X skew (ps) | A1 to X rise (ps) | A1 to X fall (ps) | A1 to X skew (ps) | fmax (MHz) | leakage (pW) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ixf_ckmux2_8 | typ | 39.92 | 4.16 | 4.17 | 8.44 | 313.5 | 322.1 | 8.5 | 311.2 | 323.7 | 12.5 | 2848 | 791.1 |
| ixf_ckmux2_8 | slow | 39.92 | 4.04 | 4.05 | 8.17 | 479.8 | 490.4 | 10.6 | 476.0 | 493.0 | 16.9 | 1898 | 4030.2 |
| sg13g2_mux2_1 + sg13g2_buf_8 | typ | 41.73 | 3.11 | 4.12 | 5.17 | 314.7 | 336.9 | 22.2 | 318.9 | 342.9 | 24.0 | 2340 | 835.8 |
| sg13g2_mux2_1 + sg13g2_buf_8 | slow | 41.73 | 3.01 | 4.03 | 4.98 | 481.1 | 517.1 | 35.9 | 488.0 | 527.1 | 39.0 | 1424 | 4309.6 |
| sg13g2_mux2_2 + sg13g2_buf_8 (reference only) | typ | 43.55 | 3.04 | 4.06 | 5.20 | 305.4 | 337.5 | 32.1 | 309.9 | 343.9 | 34.0 | 1732 | 893.8 |
| sg13g2_mux2_2 + sg13g2_buf_8 (reference only) | slow | 43.55 | 2.94 | 3.97 | 5.01 | 467.3 | 516.2 | 48.9 | 474.6 | 526.7 | 52.1 | 1110 | 4612.4 |

Misses, ours first:

- A0 pin (fF): 4.16 against 3.11 at typ, 4.04 against 3.01 at slow
- A1 pin (fF): 4.17 against 4.12 at typ, 4.05 against 4.03 at slow
- S pin (fF): 8.44 against 5.17 at typ, 8.17 against 4.98 at slow
