# Double-height instances of block/central

Made by `python3 -m ixfold.rows build/block/central/results/ihp-sg13g2/central/base/6_final.odb` at commit 68e3aab.

The kit rows of the routed database are 3.78 um high and alternate R0 and MX from the lowest one, so VDD is shared by rows 0 and 1, 2 and 3, and so on. A double-height cell must start on such an even row, whose orientation is R0. The table lists every instance whose master is two kit rows high, from the placed and routed database.

| instance | master | x (um) | y (um) | first row | orientation | even pair |
|---|---|---|---|---|---|---|
| ixf_tap_1 | ixf_tap_dh | 17.76 | 18.90 | 0 | R0 | yes |
| ixf_tap_2 | ixf_tap_dh | 76.32 | 18.90 | 0 | R0 | yes |
| ixf_tap_3 | ixf_tap_dh | 17.76 | 26.46 | 2 | MX | yes |
| clock_mux | ixf_ckmux2_8 | 28.32 | 26.46 | 2 | MX | yes |
| ixf_tap_4 | ixf_tap_dh | 76.32 | 26.46 | 2 | MX | yes |
| ixf_tap_5 | ixf_tap_dh | 17.76 | 34.02 | 4 | R0 | yes |
| gate_a | ixf_icg_8 | 45.60 | 34.02 | 4 | R0 | yes |
| gate_b_0 | ixf_icg_8 | 56.16 | 34.02 | 4 | R0 | yes |
| lockup | ixf_dlh_4 | 66.72 | 34.02 | 4 | R0 | yes |
| ixf_tap_6 | ixf_tap_dh | 76.32 | 34.02 | 4 | R0 | yes |
| ixf_tap_7 | ixf_tap_dh | 17.76 | 41.58 | 6 | MX | yes |
| ixf_tap_8 | ixf_tap_dh | 76.32 | 41.58 | 6 | MX | yes |
| ixf_tap_9 | ixf_tap_dh | 17.76 | 49.14 | 8 | R0 | yes |
| ixf_tap_10 | ixf_tap_dh | 76.32 | 49.14 | 8 | R0 | yes |
| ixf_tap_11 | ixf_tap_dh | 17.76 | 56.70 | 10 | MX | yes |
| ixf_tap_12 | ixf_tap_dh | 76.32 | 56.70 | 10 | MX | yes |
| ixf_tap_13 | ixf_tap_dh | 17.76 | 64.26 | 12 | R0 | yes |
| ixf_tap_14 | ixf_tap_dh | 76.32 | 64.26 | 12 | R0 | yes |

18 instances, 0 off an even row pair.
