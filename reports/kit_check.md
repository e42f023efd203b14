# Our characteriser on kit cells against the kit's Liberty

Made by `python3 -m ixfold.characterise.kitcheck` at commit a549c2a.

Each kit cell was extracted by `signoff extract ixfold/signoff/cell.toml` and characterised by the jobs that make our Liberty, at the rated load of N x 20 fF, with a straight input ramp, delays from 50% to 50% and the constraint trial rules of doc/characterisation.rst. The delay arcs ran whole, 5 slews by 5 loads, because the latch's searches take their nominal delays from those tables. The input energy run of a pin that no arc measures ran whole too. One constraint search ran for each experiment listed below, at the fastest slew on both pins, as a grid point with no neighbour. The latch's least GATE pulse was searched at the fastest slew. The kit's figures are its own Liberty tables interpolated at the same points, and its pins' rise_capacitance and fall_capacitance. A difference over 10% of the kit's figure is a miss.

Leakage, the input energy runs of pins that an arc already measures, the other eight points of each constraint grid and the pulse width at the other slews were not run, and neither were sg13g2_lgcp_1's gate_fall experiment and sg13g2_lgcp_1 at slow. Output slews and internal power are not compared.

| cell | corner | experiments | analyses | CPU (s) |
|---|---|---|---|---|
| sg13g2_lgcp_1 | typ | gate_rise | 42 of 300 | 24.9 |
| sg13g2_dlhq_1 | typ | d_rise, d_fall | 91 of 300 | 56.2 |
| sg13g2_dlhq_1 | slow | d_rise, d_fall | 94 of 300 | 57.1 |

The check took 138.6 s of CPU in all.

## Which run gives each pin's capacitance

Our Liberty takes each input pin's capacitance, charge over swing on each edge, from the first job that measures the pin. A delay arc's run at the rated load measures its related pin while the output switches. An input energy run measures its own pin while the output is held. The check takes the same runs for the kit cells.

| family | cells | pin | run | slew (ns) | other inputs | output |
|---|---|---|---|---|---|---|
| icg | ixf_icg_8, sg13g2_lgcp_1 | CLK | CLK to GCLK arc | 0.06 | GATE high | switching |
| icg | ixf_icg_8, sg13g2_lgcp_1 | GATE | GATE input energy | 0.2 | CLK low | held |
| dlh | ixf_dlh_4, sg13g2_dlhq_1 | D | D to Q arc | 0.06 | GATE high | switching |
| dlh | ixf_dlh_4, sg13g2_dlhq_1 | GATE | GATE to Q arc | 0.06 | D changed while GATE was low | switching as GATE rises, held as it falls |
| ckmux2 | ixf_ckmux2_8 | A0 | A0 to X arc | 0.06 | S low, A1 low | switching |
| ckmux2 | ixf_ckmux2_8 | A1 | A1 to X arc | 0.06 | S high, A0 low | switching |
| ckmux2 | ixf_ckmux2_8 | S | S to X arc | 0.06 | A0 high, A1 low | switching |

## sg13g2_lgcp_1 at typ

tt, 1.20 V, 25 C, against sg13g2_stdcell_typ_1p20V_25C.lib.

| figure | at | ours (ps) | kit (ps) | difference |
|---|---|---|---|---|
| CLK to GCLK rise | 0.2 ns, 20 fF | 176.9 | 191.5 | -7.6% |
| CLK to GCLK fall | 0.2 ns, 20 fF | 165.3 | 176.2 | -6.2% |
| GATE rising setup | 0.019 ns on both pins | 87.8 | 74.6 | +17.7% |
| GATE rising hold | 0.019 ns on both pins | -47.1 | -36.9 | -27.6% |

| pin | edge | ours (fF) | kit (fF) | difference |
|---|---|---|---|---|
| CLK | rise | 5.25 | 4.98 | +5.5% |
| CLK | fall | 5.20 | 4.90 | +6.1% |
| GATE | rise | 3.06 | 2.56 | +19.5% |
| GATE | fall | 3.01 | 2.04 | +47.5% |

## sg13g2_dlhq_1 at typ

tt, 1.20 V, 25 C, against sg13g2_stdcell_typ_1p20V_25C.lib.

| figure | at | ours (ps) | kit (ps) | difference |
|---|---|---|---|---|
| GATE to Q rise | 0.2 ns, 20 fF | 280.9 | 267.9 | +4.8% |
| GATE to Q fall | 0.2 ns, 20 fF | 286.0 | 270.1 | +5.9% |
| D to Q rise | 0.2 ns, 20 fF | 293.3 | 293.4 | -0.1% |
| D to Q fall | 0.2 ns, 20 fF | 259.2 | 263.3 | -1.5% |
| D rising setup | 0.019 ns on both pins | 100.7 | 102.8 | -2.0% |
| D rising hold | 0.019 ns on both pins | -90.7 | -95.4 | +4.9% |
| D falling setup | 0.019 ns on both pins | 37.7 | 46.5 | -18.8% |
| D falling hold | 0.019 ns on both pins | -29.6 | -36.7 | +19.2% |
| least GATE pulse | 0.019 ns | 87.4 | 80.4 | +8.6% |

| pin | edge | ours (fF) | kit (fF) | difference |
|---|---|---|---|---|
| D | rise | 2.69 | 2.31 | +16.1% |
| D | fall | 2.69 | 2.25 | +19.2% |
| GATE | rise | 3.03 | 2.58 | +17.3% |
| GATE | fall | 2.91 | 1.69 | +72.3% |

## sg13g2_dlhq_1 at slow

ss, 1.08 V, 125 C, against sg13g2_stdcell_slow_1p08V_125C.lib.

| figure | at | ours (ps) | kit (ps) | difference |
|---|---|---|---|---|
| GATE to Q rise | 0.2 ns, 20 fF | 418.2 | 398.8 | +4.9% |
| GATE to Q fall | 0.2 ns, 20 fF | 432.8 | 408.1 | +6.1% |
| D to Q rise | 0.2 ns, 20 fF | 441.6 | 438.6 | +0.7% |
| D to Q fall | 0.2 ns, 20 fF | 394.0 | 396.6 | -0.7% |
| D rising setup | 0.019 ns on both pins | 161.8 | 159.0 | +1.7% |
| D rising hold | 0.019 ns on both pins | -143.8 | -146.8 | +2.0% |
| D falling setup | 0.019 ns on both pins | 63.6 | 75.8 | -16.1% |
| D falling hold | 0.019 ns on both pins | -48.9 | -61.1 | +20.1% |
| least GATE pulse | 0.019 ns | 140.5 | 122.0 | +15.1% |

| pin | edge | ours (fF) | kit (fF) | difference |
|---|---|---|---|---|
| D | rise | 2.60 | 2.17 | +19.8% |
| D | fall | 2.60 | 2.10 | +23.7% |
| GATE | rise | 2.92 | 2.42 | +21.0% |
| GATE | fall | 2.80 | 1.55 | +80.6% |

## Misses

- sg13g2_lgcp_1 at typ, GATE rising setup: 87.8 ps against the kit's 74.6 ps
- sg13g2_lgcp_1 at typ, GATE rising hold: -47.1 ps against the kit's -36.9 ps
- sg13g2_lgcp_1 at typ, GATE rise capacitance: 3.06 fF against the kit's 2.56 fF
- sg13g2_lgcp_1 at typ, GATE fall capacitance: 3.01 fF against the kit's 2.04 fF
- sg13g2_dlhq_1 at typ, D falling setup: 37.7 ps against the kit's 46.5 ps
- sg13g2_dlhq_1 at typ, D falling hold: -29.6 ps against the kit's -36.7 ps
- sg13g2_dlhq_1 at typ, D rise capacitance: 2.69 fF against the kit's 2.31 fF
- sg13g2_dlhq_1 at typ, D fall capacitance: 2.69 fF against the kit's 2.25 fF
- sg13g2_dlhq_1 at typ, GATE rise capacitance: 3.03 fF against the kit's 2.58 fF
- sg13g2_dlhq_1 at typ, GATE fall capacitance: 2.91 fF against the kit's 1.69 fF
- sg13g2_dlhq_1 at slow, D falling setup: 63.6 ps against the kit's 75.8 ps
- sg13g2_dlhq_1 at slow, D falling hold: -48.9 ps against the kit's -61.1 ps
- sg13g2_dlhq_1 at slow, least GATE pulse: 140.5 ps against the kit's 122.0 ps
- sg13g2_dlhq_1 at slow, D rise capacitance: 2.60 fF against the kit's 2.17 fF
- sg13g2_dlhq_1 at slow, D fall capacitance: 2.60 fF against the kit's 2.10 fF
- sg13g2_dlhq_1 at slow, GATE rise capacitance: 2.92 fF against the kit's 2.42 fF
- sg13g2_dlhq_1 at slow, GATE fall capacitance: 2.80 fF against the kit's 1.55 fF
