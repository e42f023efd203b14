# Our characteriser on sg13g2_lgcp_1 against the kit's typical Liberty

Made by `python3 -m ixfold.characterise.kitcheck` at commit f553f77.

sg13g2_lgcp_1 was extracted by `signoff extract` and characterised at typ (tt, 1.20 V, 25 C) by the same code that makes our Liberty: a straight input ramp, delays from 50% to 50%, and constraint trials judged by the rule of Characterisation trials (doc/characterisation.rst) at the rated load of 20 fF. The setup is the least margin that still gives a punctual GCLK pulse, the hold the least that keeps GCLK quiet. The kit's figures are its table sg13g2_stdcell_typ_1p20V_25C.lib interpolated at the same point; the kit made them with another tool and its own criteria. A difference over 10% of the kit's figure is a miss. The runs took 13 transient analyses and 1.2 s of CPU.

| figure | ours (ps) | kit (ps) | difference |
|---|---|---|---|
| CLK to GCLK rise, 0.2 ns slew, 20 fF | 177.1 | 191.5 | -7.5% |
| CLK to GCLK fall, 0.2 ns slew, 20 fF | 165.4 | 176.2 | -6.1% |
| GATE rising setup, 0.019 ns on both pins | 88.0 | 74.6 | +17.9% |
| GATE rising hold, 0.019 ns on both pins | -47.5 | -36.9 | -28.7% |

## Misses

- GATE rising setup, 0.019 ns on both pins: 88.0 ps against the kit's 74.6 ps
- GATE rising hold, 0.019 ns on both pins: -47.5 ps against the kit's -36.9 ps
