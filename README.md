# Ixfold

Ixfold generates high-drive clock gates, latches and clock muxes for IHP SG13G2. Each cell is two kit rows high (7.56 um, VSS on both outer rails and VDD in the middle) on the kit's 0.48 um grid, so it sits in the same rows as sg13g2_stdcell and abuts its cells on both rows. The template (sg13g2_dh) takes its rails, NWell, pSD and tie positions from the kit's own LEF and GDS. Every design rule the generator uses comes from a rule table keyed by the rule names of the kit's KLayout deck.

The point of the generator is the output stage. At drive 8 or 16 the output drain's area and perimeter are a real part of the switched capacitance, so we arrange the output fingers ourselves in one of three styles:

| style | output stack |
|---|---|
| finger | alternating drain and source, with a drain at each end |
| drain-inner | a source at each end, so every output drain sits between two gates of its own device |
| tap-split | drain-inner groups with a tie column at both ends of every group |

The method follows Area-Efficient Layout Design for Output Transistors with Consideration of ESD Reliability (Sections II and III), drawn with straight gates because SG13G2 allows no bent gate on active. The inserted tie columns follow New GGNMOS I/O Cell Array for Improved Electrical Overstress Robustness (Section III). Every release cell uses drain-inner. The other styles are built as study variants.

## Cells

All cells use 1.2 V sg13_lv devices and have VDD and VSS besides the pins below. The two VSS rails are not joined inside the cell, so the level above joins them. The first four are the central cells.

| cell | pins | function |
|---|---|---|
| ixf_icg_8 | CLK, GATE, GCLK | clock gate, latch transparent while CLK is low, GCLK = CLK & latched GATE |
| ixf_dlh_4 | D, GATE, Q | D latch, transparent while GATE is high |
| ixf_ckmux2_8 | A0, A1, S, X | clock mux, X = S ? A1 : A0 |
| ixf_tap_dh | none | double-height well and substrate tie |
| ixf_icg_4, ixf_icg_16 | CLK, GATE, GCLK | clock gate at drive 4 and 16 |
| ixf_icgte_8 | CLK, GATE, SCE, GCLK | clock gate with test enable, GCLK = CLK & latched (GATE or SCE) |
| ixf_dll_4 | D, GATE_N, Q | D latch, transparent while GATE_N is low |
| ixf_dlhr_4 | D, GATE, RESET_B, Q | D latch, transparent while GATE is high, asynchronous active-low reset |
| ixf_ckmux2_4 | A0, A1, S, X | clock mux at drive 4 |

## The clock gate

ixf_icg_8 is 14 sites wide (50.80 um²), the same area as sg13g2_lgcp_1 followed by sg13g2_buf_8. The lower half holds the output inverter (8 fingers of 0.74 um NMOS and 1.12 um PMOS, drain-inner) and, sharing its last source strip, the NAND of CLK and the latched enable. The upper half holds the latch, the clock inverter and the enable inverter. The CLK pin runs beside the middle rail in the upper half, and CLK and en reach the NAND on gate columns that run straight through gaps in the middle tie strip, so no Metal1 crosses a rail and the cell has nothing above Metal1. Every gate is within 25 squares of GatPoly of a contact that its signal reaches on Metal1.

The NAND's fingers are 0.74 um (NMOS) and 0.72 um (PMOS), chosen so that the rising and falling delays from CLK match. The edge bench (`edges_ixf_icg_8`, 160 fF, 100 ps input ramp) gives these figures after extraction, from `signoff sim signoff/central.toml edges_ixf_icg_8` at commit 5678966:

| corner | rise (ps) | fall (ps) | skew (ps) | limit (ps) |
|---|---|---|---|---|
| typ | 191.1 | 194.1 | 3.1 | 15 |
| slow | 288.0 | 283.2 | 4.8 | 15 |

reports/compare.md sets our cell beside the kit composite, both driven through sg13g2_buf_2. Our cell is faster on both edges at both corners and draws less energy per cycle, but its CLK pin is 9.2 fF against 5.2 fF.

The same generator draws ixf_icg_4 in 10 sites (its bound is 11) and ixf_icg_16 in 23 sites (its bound is 20). Both reuse the drive-8 NAND, and neither is in a sign-off configuration yet.

## Characterisation

`ixfold lib` extracts every cell of a configuration with `signoff extract` and characterises that netlist with our own ngspice runs at typ (tt, 1.20 V, 25 °C) and slow (ss, 1.08 V, 125 °C). It writes one whole Liberty library per cell and corner, views/lib/CORNER/CELL.lib, and `ixfold build` writes the Verilog's specify delays from the committed typical Liberty. The trial rules of the constraint searches are in doc/characterisation.rst. For ixf_icg_8, `make lib` at commit f553f77 gave these figures:

| corner | analyses | CLK to GCLK rise / fall (ps) | GATE setup rising / falling (ps) | CLK pin (fF) |
|---|---|---|---|---|
| typ | 253 | 178.8 / 176.6 | 139.5 / 226.7 | 9.2 |
| slow | 271 | 275.1 / 264.9 | 210.8 / 295.3 | 8.9 |

Delays are at a 0.06 ns input slew and 160 fF, setups at 0.2 ns on both pins. Both libraries pass signoff's liberty and arcs checks. The glitch bench sees no pulse while GATE toggles with CLK high, and the fmax bench gives 2403 MHz at typ and 1650 MHz at slow. reports/kit_lgcp_check.md runs the same characteriser on the kit's sg13g2_lgcp_1 beside the kit's own table.

## Status

Built so far are ixf_tap_dh and ixf_icg_8, with layout, CDL, LEF, Liberty at typ and slow, Verilog with delays, the edge, glitch and fmax benches, three planted faults, `ixfold compare` and `ixfold lib`. The other cells, the routed block, the fourth fault and the style study are not built. Each of these stands as a row in signoff/pending with its reason, and `make check` prints that list.

## Set-up

These two commands do all set-up on a fresh machine that has the tools below:

| command | what it does |
|---|---|
| `make install cells` | installs the package with its test extra, then builds the central configuration's cells into build/gds, build/cdl, build/lef and build/verilog |
| `make install check` | installs, runs the unit tests, builds and characterises the cells, runs `signoff run signoff/central.toml` and prints the pending list |

The package needs Python 3.11 and installs gdstk (the layout writer), klayout, click and numpy. We pin no versions, so which versions pip installs is up to pip. The project also needs these tools on the machine:

| tool | used for |
|---|---|
| `signoff` | sign-off: DRC, LVS, extraction, LEF, abutment, logic and rebuilt views |
| KLayout | the kit's DRC deck and reading the kit's LEF and GDS |
| Magic, Netgen | extraction and LVS inside `signoff` |
| ngspice | characterisation and benches |
| OpenROAD flow scripts ($FLOW_HOME) | the routed block |
| the IHP SG13G2 kit ($PDK_ROOT/ihp-sg13g2) | layers, rules, models and the kit cells |

Only `SIGNOFF PASS` on the last line of `signoff run` means signed off. `SIGNOFF OPEN` means that every failure is on the pending list in signoff/pending, and that is where the project stands today. The style study will run only the drc, lvs and pex checks, so its verdict is `SIGNOFF PARTIAL` by design.

## Use

From the command line:

| command | what it does |
|---|---|
| `ixfold cell icg --drive 8 --style drain-inner --out build/` | one clock gate: its views, its extracted netlist, Liberty at typ (`--corners typ,slow` for both) and Verilog |
| `ixfold lib --corners typ,slow` | every cell of the central configuration, extracted and characterised, into build/lib |
| `ixfold cell tap` | the double-height tie cell |
| `ixfold compare` | ixf_icg_8 beside sg13g2_lgcp_1 with sg13g2_buf_8 after extraction, written to reports/compare.md |
| `make views` | characterises the cells, then rebuilds them and copies their Liberty, CDL, LEF and Verilog into views/ |
| `make template` | reads the kit again and regenerates the template table |
| `make clean` | removes build/ |

From Python:

```python
from ixfold import Template, icg

c = icg(Template.load('sg13g2_dh'), drive=8, style='drain-inner')
c.write_gds('icg8.gds')
```

The committed views in views/ must equal the rebuilt ones, which `signoff` compares. After a change to a cell, run `make views` and commit the result. The faults found in the plan before design work and how each is covered are listed in doc/design_review.rst.
