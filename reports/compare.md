# ixf_icg_8 against sg13g2_lgcp_1 + sg13g2_buf_8

Made by `ixfold compare` at commit 4b6a343.

Both devices were extracted by `signoff extract` and simulated in ngspice with 160 fF on the output. Each clock input is driven through the kit's sg13g2_buf_2 on a supply of its own, from a straight ramp of 100 ps (20-80%) at 100 MHz, with GATE held high.

Rise and fall are the delays from the sg13g2_buf_2 input at 50% to the output at 50%, for the rising and the falling output, and skew is their difference in size. The CLK pin capacitance is the charge into the clock pin over the swing, averaged over both edges. Energy is the charge drawn from the device's own VDD in one settled cycle times VDD, so it includes charging the load. Our area is from the built LEF and the composite's is the sum of its cells in the kit's LEF. Output-node capacitance, fmax and leakage are not measured here.

| device | corner | area (um²) | CLK pin (fF) | rise (ps) | fall (ps) | skew (ps) | energy (fJ) |
|---|---|---|---|---|---|---|---|
| ixf_icg_8 | typ | 50.80 | 9.21 | 269.0 | 268.7 | 0.3 | 304.5 |
| ixf_icg_8 | slow | 50.80 | 8.92 | 407.3 | 403.1 | 4.1 | 245.7 |
| sg13g2_lgcp_1 + sg13g2_buf_8 | typ | 50.80 | 5.19 | 305.6 | 287.3 | 18.3 | 344.0 |
| sg13g2_lgcp_1 + sg13g2_buf_8 | slow | 50.80 | 5.01 | 465.0 | 436.1 | 28.9 | 277.2 |

## Misses

Each figure where ixf_icg_8 is worse than sg13g2_lgcp_1 + sg13g2_buf_8, ours first. Rise and fall count as worse when they are not below the composite's.

- CLK pin (fF) at typ: 9.21 against 5.19
- CLK pin (fF) at slow: 8.92 against 5.01
