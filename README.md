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

## The latch

ixf_dlh_4 is 10 sites wide (36.29 um²) against 45.36 um² for sg13g2_dlhq_1 followed by sg13g2_buf_4. The lower half holds the 4-finger output inverter and the input clocked inverter, which shares the stage's last source strip, so the storage node m reaches the output gate on Metal1. The upper half holds the gate inverter, the feedback inverter and the feedback clocked inverter. GATE, its inverse gn and m cross the middle on three gate columns in one gap of the tie strip.

| device | NMOS (um) | PMOS (um) |
|---|---|---|
| input clocked inverter, one stack | 0.52 | 1.12 |
| gate, feedback and feedback clocked inverters | 0.45 | 0.60 |
| output inverter, 4 fingers | 3.84 | 4.48 |

A latch in a clock path passes its gate edge to Q, so it keeps a clock's duty only if Q rises and falls equally fast from that edge. At an opening GATE edge, Q rises as soon as the input stack's NMOS enable turns on, but it falls only once the gate inverter has pulled gn down and the series PMOS has pulled m up. We therefore give the output NMOS fingers the full band height of 0.96 um and narrow the input NMOS stack until the two edges match at both corners. The cost is on the D to Q path, which now rises about 35 ps later than it falls. `signoff run signoff/central.toml` on the tree of commit cc47947 gives these figures for `edges_ixf_dlh_4`, at 80 fF with a 100 ps input ramp:

| corner | GATE to Q rise / fall (ps) | skew_ps | limit (ps) | D to Q rise / fall (ps), not bound |
|---|---|---|---|---|
| typ | 267.0 / 274.3 | 7.3 | 15 | 283.1 / 247.8 |
| slow | 412.6 / 414.9 | 2.4 | 15 | 441.5 / 375.1 |

The clocked inverter at the input drives the output gate with a fanout of about 4. reports/compare.md sets the latch beside sg13g2_dlhq_1 followed by sg13g2_buf_4, both driven through sg13g2_buf_2.

## The clock mux

ixf_ckmux2_8 is 11 sites wide (39.92 um²) against 41.74 um² for sg13g2_mux2_1 followed by sg13g2_buf_8. Its path has four stages: two clocked inverters drive node m, then a first and a second inverter drive the output stage. The upper half holds the clocked inverters and the select inverter, mirrored about the select inverter's output: the A0 clocked inverter (enabled while S is low) on the left and the A1 one on the right, each in two series stacks whose internal nodes are uncontacted 0.18 um strips. Each data input sits at the supply end of its own stacks, so the two paths match. The lower half holds the output stage, the second inverter and the first inverter in one pair of bands, as tall as the band limits allow. The output stage's last source strip is the second inverter's first. m leaves the upper half on a GatPoly run beside the middle rail and reaches the first inverter's gate where that column comes up through a gap in the middle tie.

| device | fingers | NMOS (um) | PMOS (um) |
|---|---|---|---|
| clocked inverters, per stack | 1 | 0.46 | 0.62 |
| select inverter | 2 | 0.92 | 1.24 |
| first inverter | 1 | 0.96 | 1.24 |
| second inverter | 2 | 1.92 | 2.48 |
| output stage | 6 | 5.76 | 7.44 |

Drive 8 has six output fingers of the tallest band rather than eight of the kit's unit height (5.92 and 8.96 um), because eight leave room for only one inverter finger beside them in 11 sites. The split of the clocked inverters' height between NMOS and PMOS sets the balance of X's rising and falling edges. `signoff run signoff/central.toml` on the tree of commit ba9dbc4 gives these figures for `edges_ixf_ckmux2_8`, at 160 fF with a 100 ps input ramp:

| corner | A0 rise / fall (ps) | A1 rise / fall (ps) | skew_ps | limit (ps) |
|---|---|---|---|---|
| typ | 248.1 / 251.3 | 246.6 / 252.3 | 5.7 | 15 |
| slow | 379.4 / 384.2 | 376.3 / 386.3 | 9.9 | 15 |

The same run gives an fmax of 2883 MHz at typ and 1930 MHz at slow. reports/compare.md sets the cell beside the composite with both driven through sg13g2_buf_2.

The same generator draws ixf_ckmux2_4 with four output fingers and the same two inverters, in 11 sites against its bound of 9 (32.66 um²), because the upper half does not narrow with drive. It is not in a sign-off configuration yet.

## The routed blocks

block/central is a small clock-gated register design that ORFS places and routes on the ihp-sg13g2 platform with the platform's own power grid. `make block` builds it in build/block/central and leaves 6_final.odb and 6_final.gds in build/block/central/results/ihp-sg13g2/central/base, which the `[routed]` table of signoff/central.toml names.

| part | what it does |
|---|---|
| clock_mux (ixf_ckmux2_8) | chooses clk_a or clk_b by clk_sel |
| gate_a (ixf_icg_8) | gates bank a, eight sg13g2_dfrbpq_1 instantiated by name |
| gate_b_0 (ixf_icg_8) | gates bank b, an eight-bit shift register with an enable, inferred by Yosys's clockgate pass from our Liberty |
| lockup (ixf_dlh_4) | passes bank a's last bit to bank b while the clock is low |
| ixf_tap_1 and on (ixf_tap_dh) | ties at both ends of every double-height row |

The clock mux and the latch are fixed under the grid's two TopMetal1 stripes, so its Metal1-to-TopMetal1 via stacks land on their rails. `make block` also lists every double-height instance of the routed database with its first kit row in build/block/central/rows.md, and fails if one is off an even row pair. A double-height instance may stand in R0 or MX, both legal because its rails are symmetric.

block/gcd is a design that nobody here wrote: ORFS's own gcd, read in place from $FLOW_HOME/designs/src/gcd with its own SDC. Yosys's clockgate pass turns its two enabled 16-bit registers into two ixf_icg_8 over 32 flip-flops. `signoff run signoff/gcd.toml` signs off the two cells it uses and its routed database.

### Using the cells in your own ORFS design

A design takes our cells through three files in flow/, the same ones that block/central and block/gcd use. block/gcd/config.mk is the worked example:

```make
export IXFOLD_CELLS = ixf_tap_dh ixf_icg_8
include /path/to/ixfold/flow/ixfold.mk
```

| file | what it does |
|---|---|
| flow/ixfold.mk | sets ADDITIONAL_LEFS, ADDITIONAL_LIBS, ADDITIONAL_TYP_LIBS, ADDITIONAL_SLOW_LIBS, ADDITIONAL_GDS and ADDITIONAL_SITES with absolute paths for the cells in IXFOLD_CELLS, adds the clock muxes and latches to DONT_USE_CELLS so that synthesis never maps data logic onto them (instances by name still place), and sets TAPCELL_TCL and PRE_CTS_TCL; an unknown cell stops make with one line |
| flow/clockgate.tcl | a Yosys script, run before ORFS, that reads the RTL, takes the top module from IXFOLD_TOP and runs the clockgate pass with our clock gate's Liberty, or with a clock gate named in IXFOLD_GATE_CELL; ORFS's own synthesis script has no such pass |
| flow/tapcell.tcl | places ixf_tap_dh at both ends of every double-height row of any design |
| flow/cts.tcl | lets a clock gate drive its own flip-flops, see below |

The GDS comes from build/gds, so run `make cells` in the Ixfold checkout first. These two commands build gcd and sign it off:

```sh
make block BLOCK=gcd
make gcd
```

With ORFS's default CTS settings TritonCTS puts a buffer level under every gated net, so a drive-8 clock gate drives two buffers and costs more power than the kit's sg13g2_lgcp_1. flow/cts.tcl therefore adds up, for each net on the GCLK pin of one of our clock gates, its sinks' pin capacitance and a half-perimeter estimate of its wire, and passes the nets within the gate's rated load of N x 20 fF to `set_cts_config -skip_nets`. A net over its rated load keeps its tree. The root tree then ends at the clock gate's CLK pin, so the gate's own delay adds to the latency of the gated flip-flops and shows as skew against the ungated ones. We accept that because in gcd it is smaller than the skew of the buffered tree. reports/blocks.md (`python3 -m ixfold.blocks`) sets gcd beside the same design built with sg13g2_lgcp_1 forced into the clockgate pass (`make reference`, built outside CI):

| figure | gcd with ixf_icg_8 | gcd with sg13g2_lgcp_1 |
|---|---|---|
| buffers under the gated nets | 0 | 10 |
| worst setup slack (ns) | 0.126 | 0.153 |
| worst hold slack (ns) | 0.314 | 0.321 |
| clock skew (ps) | 32.6 | 40.6 |
| skew, gated against ungated (ps) | 32.6 | 40.6 |
| total power (uW) | 1421.8 | 1710.7 |
| clock power (uW) | 386.8 | 672.4 |

These figures are from reports/blocks.md at commit 611272a. Our block draws 43% less clock power with no buffer under its clock gates, and its setup and hold slack are slightly lower, which signoff/pending lists.

The SDC must not let two clocks reach the same net, because OpenROAD's CTS stops with CTS-0114 when they do, so block/central/constraint.sdc defines the muxed clock at the mux's output and a generated clock at each clock gate's output.

## Characterisation

`ixfold lib` extracts every cell of a configuration with `signoff extract` and characterises that netlist with our own ngspice runs at typ (tt, 1.20 V, 25 °C) and slow (ss, 1.08 V, 125 °C). It writes one whole Liberty library per cell and corner, build/lib/CORNER/CELL.lib, which `make views` copies into views/lib, and `ixfold build` writes the Verilog's specify delays from the committed typical Liberty. The trial rules of the constraint searches are in doc/characterisation.rst. `make lib` on the tree of commit a549c2a gave these figures, delays at a 0.06 ns input slew and N x 20 fF, constraints at 0.2 ns on both pins:

| cell | corner | analyses | delays, rise / fall (ps) | constraints (ps) |
|---|---|---|---|---|
| ixf_icg_8 | typ | 246 | CLK to GCLK 178.7 / 176.7 | GATE setup rising / falling 139.7 / 226.9 |
| ixf_icg_8 | slow | 262 | CLK to GCLK 275.0 / 265.1 | GATE setup rising / falling 210.9 / 295.3 |
| ixf_dlh_4 | typ | 289 | D to Q 269.1 / 235.1, GATE to Q 251.9 / 259.2 | D setup 346.4 / 178.5, hold -274.2 / -133.5, GATE pulse 342.3 |
| ixf_dlh_4 | slow | 291 | D to Q 426.7 / 360.6, GATE to Q 397.8 / 396.7 | D setup 469.7 / 252.6, hold -363.4 / -186.8, GATE pulse 447.4 |
| ixf_ckmux2_8 | typ | 163 | A0 to X 234.8 / 238.3, A1 to X 232.8 / 239.6 | none |
| ixf_ckmux2_8 | slow | 163 | A0 to X 365.2 / 369.7, A1 to X 361.4 / 372.0 | none |

The latch is the one near the limit of 300 analyses per cell and corner. Its searches take their nominal delays from its own D and GATE arcs, and its quiet edges are found from the size of Q's glitch, which keeps it at 289 at typ. Every library passes signoff's liberty and arcs checks, including the latch's pulse width and its setup and hold on both D edges.

The glitch bench sees no pulse of ixf_icg_8 while GATE toggles with CLK high. The fmax bench gives these figures in `signoff run signoff/central.toml` on the tree of commit 0586dab (not bound, compared with the kit in reports/compare.md):

| cell | typ (MHz) | slow (MHz) |
|---|---|---|
| ixf_icg_8 | 2340 | 1601 |
| ixf_dlh_4 | 2221 | 1540 |
| ixf_ckmux2_8 | 2848 | 1898 |

The fmax search assumes nothing about frequencies it has not tried, because the first latch passed up to 1.8 GHz, failed from 2.0 to 2.25 GHz and passed again up to 2.8 GHz. It tries 10 MHz, walks up a grid of 8 points per decade from 100 MHz to the first failure F, then walks from F/2 upwards in steps of 4% and stops at its first failure. fmax is the last pass of that second walk, so every frequency tried below it passed. Each judged output cycle must also last its expected period within 2%. A latch's D edge sits in the middle of the gate's closed phase and must end before the opening ramp begins, which it cannot do above about 2.94 GHz with a 100 ps ramp, so the latch bench fails there without a run. reports/kit_check.md runs the same characteriser on the kit's sg13g2_lgcp_1 and sg13g2_dlhq_1 beside the kit's own tables.

## Status

Built and signed off in signoff/central.toml are ixf_tap_dh, ixf_icg_8, ixf_dlh_4 and ixf_ckmux2_8: layout, CDL, LEF, Liberty at typ and slow, Verilog with delays, the edge, glitch and fmax benches, all four planted faults and the routed block. signoff/gcd.toml signs off ORFS's gcd with ixf_icg_8. The other cells of the release, the full configuration with its block and most of the style study are not built, and the finger and tap-split styles are study styles, not release ones. Each of these stands as a row in signoff/pending with its reason, and `make check` prints that list.

## Set-up

These two commands do all set-up on a fresh machine that has the tools below:

| command | what it does |
|---|---|
| `make install cells` | installs the package with its test extra, then builds the central configuration's cells into build/gds, build/cdl, build/lef and build/verilog |
| `make install check` | installs, runs the unit tests, builds and characterises the cells, places and routes block/central, runs `signoff run signoff/central.toml`, then routes and signs off block/gcd, and prints the pending list |

The package needs Python 3.11 and installs gdstk (the layout writer), klayout, click and numpy. We pin no versions, so which versions pip installs is up to pip. CI installs the package into a virtual environment of its own. The project also needs these tools on the machine:

| tool | used for |
|---|---|
| `signoff` | the project's sign-off command, installed and tested on the machine: DRC, LVS, extraction, LEF, abutment, logic, Liberty, arcs, benches against the specification and rebuilt views |
| KLayout | the kit's DRC deck and reading the kit's LEF and GDS |
| Magic, Netgen | extraction and LVS inside `signoff` |
| ngspice | characterisation and benches |
| OpenROAD flow scripts ($FLOW_HOME), with Yosys and OpenROAD | the routed blocks |
| Icarus Verilog, Verilator | the test that every Verilog model reads |
| the IHP SG13G2 kit ($PDK_ROOT/ihp-sg13g2) | layers, rules, models and the kit cells |

Only `SIGNOFF PASS` on the last line of `signoff run` means signed off. `SIGNOFF OPEN` means that every failure is on the pending list in signoff/pending. `signoff run signoff/central.toml` and `signoff run signoff/gcd.toml` both end `SIGNOFF PASS`, while signoff/pending still lists the cells, study figures and comparisons that are not met yet, so no release is cut. The style study will run only the drc, lvs and pex checks, so its verdict will be `SIGNOFF PARTIAL` by design.

JOBS sets the parallel ngspice runs of `make lib` (default: every core), and NUM_CORES the cores that ORFS uses for a block (default: every core). `make test` runs the unit tests alone (`python3 -m pytest -q tests`).

`.ci/run` runs `make check` and prints each step's wall time. On this machine, held to two cores with `taskset -c 0,1` and run with JOBS=2 and NUM_CORES=2 on a clean clone of commit 6f17889 with CI=true and an empty HOME, the whole run took 1386 s (23 minutes) against CI's limit of 60 minutes:

| step | wall time (s) |
|---|---|
| install into a scratch virtual environment | 11 |
| unit tests | 328 |
| cells | 0 |
| lib, three cells at two corners | 611 |
| block/central | 49 |
| `signoff run signoff/central.toml` | 180 |
| block/gcd and `signoff run signoff/gcd.toml` | 207 |

## Use

Every command works from any folder; what it needs from the project ships with the package. Bad input stops with one `Error:` line before anything runs, and a failed run leaves the previous views or nothing, with the failed tool's log kept under `--out`. The times are wall times on this machine, with 8 cores.

| command | what it does | time |
|---|---|---|
| `ixfold cell icg --drive 8 --out build/` | one clock gate: GDS, CDL, LEF, its extracted netlist, Liberty at typ (`--corners typ,slow` or `both` for both) and Verilog | 42 s |
| `ixfold cell dlh --drive 4` | the D latch, the same way, into build/ | 52 s |
| `ixfold cell ckmux2 --drive 8` | the clock mux, the same way | 118 s |
| `ixfold cell ckmux2 --drive 8 --style finger` | a study variant, named ixf_ckmux2_8_finger so that it never overwrites the release cell | 117 s |
| `ixfold cell tap` | the double-height tie cell | 0.6 s |
| `ixfold build --config central` | every cell of a configuration, with its Verilog from the committed Liberty, without simulation | 0.7 s |
| `ixfold lib --corners typ,slow` | every cell of the central configuration (`--cell` for some), extracted and characterised, into build/lib/CORNER/CELL.lib (`--out` for another folder), with one merged library per corner in build/lib/ixfold_CORNER.lib | 419 s |
| `ixfold compare -j 6` | the three central logic cells beside their kit composites after extraction (area, pin capacitance, delay, energy, fmax and leakage), written to reports/compare.md | 163 s |
| `ixfold area` | the area accounting of Area-Efficient Layout Design for Output Transistors with Consideration of ESD Reliability (Sections II and III) beside its 11484 and 10296 um², and the clock gate's output stage predicted from the rule table for both styles at drives 4, 8 and 16 | 1 s |
| `python3 -m ixfold.characterise.kitcheck` | our characteriser on sg13g2_lgcp_1 and sg13g2_dlhq_1 beside the kit's tables, into reports/kit_check.md | 59 s |
| `make test` | the unit tests | 215 s |
| `make block` | block/central through Yosys's clockgate pass and ORFS, into build/block/central | 154 s |
| `make block BLOCK=gcd` | ORFS's gcd with our clock gates, into build/block/gcd | 284 s, beside other runs |
| `make gcd` | the gcd block and `signoff run signoff/gcd.toml` (26 s) | |
| `make reference` | gcd with sg13g2_lgcp_1, the reference for reports/blocks.md, outside CI | 313 s, beside other runs |
| `make signoff` | `signoff run signoff/central.toml` | 74 s |
| `make views` | `make lib`, then rebuilds the cells and copies their Liberty, CDL, LEF and Verilog into views/ | |
| `make template` | reads the kit again and regenerates the template table | |
| `make clean` | removes build/ | |

Each time comes from one run: the four cell commands, `ixfold lib` (as `make lib`) and the kit check on the tree of commit a549c2a, the tap, build and area commands on the trees of commits 648bd98 and 611272a, `ixfold compare` at 0586dab, `make test`, `make block` and `make signoff` from a CI run of `make check` at 6f2e53e, and the two gcd blocks at 611272a while other runs shared the cores. A command without a time was not timed.

From Python:

```python
from ixfold import Template, icg

c = icg(Template.load('sg13g2_dh'), drive=8, style='drain-inner')
c.write_gds('icg8.gds')
```

The committed views in views/ must equal the rebuilt ones, which `signoff` compares. After a change to a cell, run `make views` and commit the result. The faults found in the plan before design work and how each is covered are listed in doc/design_review.rst.
