Design review
=============

Rows R1 to R12 are the findings of Design review of the Ixfold plan, each
with a case that fails, and the plan was changed before any design work. Row
C1 came from a second reading of the changed plan and the specification. Rows
C2 to C6 came from the review of the change after the first clock gate, which
put logic in both halves, set sizes by edge balance and bounded each cell's
area by its kit composite. Rows D1 to D4 came from the review of the change
after the central cells, which gave the clock mux an inverter chain, compared
each cell with the one composite that bounds its area, balanced the latch on
its gate path, changed the fmax search and added gcd as a routed design; the
rows stand here as the work that answers them lands. Rows L1 and K1 came from
the same change, from the latch's measured skew and from our characteriser run
on the kit's own latch. For each row we give the fix and the test or run of
this project that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 37 30 20

   * - ID
     - Severity
     - Failing case
     - Fix, or why there is none
     - Covered by
   * - R1
     - high
     - The platform's power grid drops a Metal1-to-TopMetal1 via stack on every
       rail under every TopMetal1 stripe (every 75.6 um), with a Metal2 pad on
       the VDD rail. A cell whose Metal2 crosses its middle VDD rail is shorted
       to VDD wherever it lands under a stripe, and detailed routing reports
       nothing because both shapes are fixed.
     - No Metal2 in any cell. The output stage is in one half and the logic in
       the other, and the one net that crosses the middle (the output stage's
       gate) crosses on GatPoly through a gap in the middle tie strip. The
       stock power grid is kept.
     - ``tests/test_layout.py::test_no_metal2_or_above`` and
       ``test_only_poly_crosses_the_middle``. The routed check of
       ``signoff run signoff/central.toml`` runs DRC and LVS on block/central,
       routed by ORFS with the stock grid, in which the clock mux and the
       latch are fixed under the two TopMetal1 stripes so that the grid's
       via stacks land on their rails.
   * - R2
     - high
     - The central configuration compared the committed Liberty and Verilog of
       all ten cells with a build of four, so the rebuilt check would fail on
       every landing once the release exists.
     - One Liberty file per cell and corner, each a whole library. The rebuilt
       and corner entries name only the configuration's own cells.
     - ``tests/test_config.py::test_rebuilt_views_are_own_cells_only``, and
       the rebuilt check of ``signoff run signoff/central.toml``, which passes
       with only the two central cells built. Liberty entries wait for
       characterisation.
   * - R3
     - high
     - About 9,000 ngspice runs for the release at two corners, most of them
       12-step constraint bisections, put CI at about 65 min on 8 cores and
       past two hours on 2 cores.
     - The budget is set for 2 cores. At most 300 analyses per cell and corner,
       one ngspice process per table looping with ``alterparam``, searches
       seeded from the neighbouring grid point with at most 8 steps, and
       planted faults only in the central configuration.
     - ``tests/test_characterise.py::test_session_stops_one_analysis_past_its_budget``.
       ``make lib`` prints each corner's count. ixf_icg_8 takes 246 and 262
       analyses at typ and slow, ixf_dlh_4 289 and 291, ixf_ckmux2_8 163 at
       both. The search may take up to 10 steps per edge, not 8, and stands
       in signoff/pending as ``characterise:search-steps``.
   * - R4
     - high
     - A criterion of "the output reaches its rail" puts a clock gate's setup
       on the metastable edge. The kit's sg13g2_lgcp_1 at tt still gives a full
       GCLK pulse 451 ps late at 52.7 ps of setup, where its table says
       74.5 ps, and sign-off never sees the push-out.
     - A trial passes only if the 50% crossing comes within 1.1 times the delay
       measured with ample margin and, for a clock gate, the GCLK high time is
       within 10% of nominal. The search stops with an error unless its range
       brackets the edge.
     - ``tests/test_characterise.py``: a late full pulse, a runt pulse and an
       unbracketed search must fail. reports/kit_check.md runs our
       characteriser on the extracted sg13g2_lgcp_1: its delays are within
       8% of the kit's table, its GATE setup is 87.8 ps against 74.6 ps and
       its hold -47.1 ps against -36.9 ps, both listed there as misses. The
       arcs check of ``signoff run signoff/central.toml`` passes at setup and
       30% short of it.
   * - R5
     - high
     - The latch fmax bench toggled GATE with D idle, so Q never moved, every
       trial failed and the log bisection quietly returned 10 MHz. ngspice
       exits 0 even when a ``.meas`` fails.
     - The latch bench drives D at f/2 and judges Q over its own period. The
       search simulates both ends first and stops if 10 MHz fails or 10 GHz
       passes. Every log is read, and a failed measure or a missing value is an
       error.
     - ``tests/test_spice.py`` (a failed measure raises),
       ``tests/test_fmax.py`` (an unbracketed search raises at both ends; the
       real cell passes a second simulation at its fmax and fails one at 1.1
       times it, for ixf_icg_8 and ixf_dlh_4), and
       ``test_recorded_q_at_half_the_gate_frequency_passes`` and
       ``test_recorded_stuck_q_passes_nothing_and_the_search_raises`` on
       recorded waveforms. The search does not catch a cell that
       fails in a band below a frequency it passes at; ixf_dlh_4 at typ does,
       and signoff/pending lists it as ``bench:fmax-latch-search``.
   * - R6
     - medium
     - The style was not part of the cell name, so a sweep wrote nine layouts
       under three names into build/gds, and a finger build of a release cell
       replaced its GDS.
     - The release manifest records each cell's style. Study variants are named
       ixf_FAMILY_DRIVE_STYLE, built under build/study/ and extracted into
       their own folder.
     - Not yet covered. Waits for the sweep command and the study
       configuration.
   * - R7
     - medium
     - The rebuilt check lets Liberty drift by 1% or 0.5 ps but compares
       Verilog exactly, and the Verilog copied Liberty values. A 0.2% drift of
       a 150 ps delay flips a printed digit about one time in three, and the
       last bisection step was 0.73 ps.
     - The Verilog is written from the committed Liberty, never from a fresh
       characterisation. The constraint search ends with a bracket under
       0.5 ps.
     - ``tests/test_verilog.py::test_reads_only_the_committed_liberty`` and
       the rebuilt check of ``signoff run signoff/central.toml``. The search's
       final bracket is under 0.5 ps.
   * - R8
     - medium
     - With a tie column every four fingers and ties only between groups,
       drives 4 and 8 had a single group and no tie column, so tap-split was
       silently the same as drain-inner.
     - Tie columns stand at both ends of every group. The group size is lowered
       until there are two groups, and a request that still gives fewer is
       refused.
     - Not yet covered. Waits for the tap-split style.
   * - R9
     - medium
     - A tie column butted against a 0.34 um source strip puts the implant edge
       0.07 um from the source contact, which breaks Cnt.g1 (NMOS) and Cnt.g2
       (PMOS), both 0.09 um.
     - A butted source strip is Cnt.f + Cnt.a + Cnt.g1 = 0.36 um wide and the
       tie part at least pSD.e = 0.30 um. Cnt.g1, Cnt.g2, pSD.e and pSD.f are
       in the rule table.
     - ``tests/test_rules.py`` compares Cnt.g1, Cnt.g2, pSD.e and pSD.f with
       the kit's deck. DRC of the tap-split variants waits for the study.
   * - R10
     - medium
     - With the output stage split over both halves and the logic crossing on
       two nets, the central cells came out about 1.5 times the kit cell plus a
       buffer (ixf_icg_8 about 76 um² against 50.8 um²).
     - The whole output stage goes in one half and the logic in the other. The
       estimate is 15 sites (54.4 um²) for ixf_icg_8 and 20 sites (72.6 um²)
       for ixf_icg_16.
     - The goal ``ixf_icg_8.area_um2`` in ``signoff run signoff/central.toml``
       passes at 14 sites (50.80 um²) since the redesign of row C2 onwards.
       reports/compare.md gives the same area for sg13g2_lgcp_1 with
       sg13g2_buf_8.
   * - R11
     - medium
     - signoff copies the project with what it has built and runs a fault's
       build only if one is given, so a patch to the layout code left the old
       GDS in place and LVS passed. Characterising in that build would cost
       about 77 CPU min and fails on the latch-as-AND copy.
     - Every fault entry names a build that regenerates only the patched
       cell's GDS and CDL (and its Verilog where the patch touches it), with no
       characterisation.
     - The faults check of ``signoff run signoff/central.toml`` catches
       icg_latch_as_and, icg_clk_gate_swapped and output_finger_dropped.
       ckmux2_select_swapped, whose build remakes only ixf_ckmux2_8.
   * - R12
     - medium
     - The kit's junction parameters give drain-inner 20 to 30% less junction
       capacitance, but the gate overlap (about 0.45 fF/um) is the same in both
       styles and larger. The bare output devices simulated 18%, 10% and 5%
       lower at drives 4, 8 and 16 with the fingers in both halves, and less
       with the stage in one half, so the 15% target is missed.
     - None to the design, because minimum drain spacing cannot reach the
       target. The misses are listed in signoff/pending from the start, and the
       study sweeps the drain contact-to-gate spacing d at drive 8 to show
       where 15% is reached.
     - Not yet covered. Waits for the study's output capacitance runs and
       their hand check.
   * - C1
     - high
     - The setup and hold criterion is wrong wherever the correct result is no
       output transition. For a falling GATE just before CLK rises, the correct
       trial has no GCLK crossing and fails the delay criterion, while a GATE
       that falls far too late gives a full, punctual pulse and passes. The
       search then brackets the edge between full and degraded pulses, and the
       table allows setup times that give runt pulses. Hold for a rising GATE
       and latch hold have the same fault.
     - Where no transition is expected, a trial passes only if the output stays
       within 10% of VDD of its correct rail until the latch reopens (for latch
       hold, counted from GATE closing).
     - ``tests/test_characterise.py::test_no_transition_trial_by_its_excursion``
       and ``test_quiet_rule_at_its_limit``: a trial that leaves the rail by
       12% fails and one by 8% passes. The glitch bench counts the same way
       (``tests/test_glitch.py``).
   * - C2
     - medium
     - The extraction gives GatPoly no resistance, so a long poly run between
       a driver and its gates shows in no bench, Liberty or arc check. The
       first ixf_icg_8 fed its output gates through about 58 squares (about
       410 ohm into 23 fF).
     - Every gate is reached through at most 25 squares of GatPoly from its
       net's nearest driven contact. The output bar is as wide as the channel
       and fed on Metal1 from the NAND in the same half, and the columns that
       cross the middle are widened off the Activ. Only contacts whose
       Metal1 reaches a diffusion contact or a pin count as driven. A
       ``tool:`` row in signoff/pending names the test that stands in.
     - ``tests/test_polysquares.py``: cases at 25 and 26 squares, jumpers
       that carry no signal of their own, and every cell that the package
       builds. The worst net of the clock gates is en at 23.1 squares. CLK
       runs beside the middle rail in the logic half, so both NAND clock
       fingers cross the middle from the CLK pin itself.
   * - C3
     - medium
     - The first area bounds used kit latches that also drive Q_N and the
       larger mux2_2, so they allowed a site or two more than the smallest
       kit cell of the same function.
     - The locked bounds use sg13g2_dllrq_1, sg13g2_dlhrq_1 and
       sg13g2_mux2_1. We copy the lock as it is.
     - The goals and lock checks of ``signoff run signoff/central.toml``:
       ixf_dlh_4 passes at 10 sites (36.29 um² against 45.36) and
       ixf_ckmux2_8, with its four stages, at 11 sites (39.92 um² against
       41.74). reports/compare.md judges every figure of the mux against
       sg13g2_mux2_1 + sg13g2_buf_8 and shows sg13g2_mux2_2 + sg13g2_buf_8
       only as a further row for reference.
   * - C4
     - medium
     - With the taller output fingers, a tap-split p+ tie column's implant
       comes within pSD.b of its neighbours, and the hole around an n+ column
       leaves slivers under pSD.a.
     - One pSD stripe for a p+ column, a full-height cut for an n+ column.
       pSD.a, pSD.b, pSD.c1 and pSD.d1 are in the rule table.
     - Not yet covered. The tap-split style is refused as not built yet and
       stands in signoff/pending.
   * - C5
     - low
     - An AOI22 clock mux puts one data PMOS at the supply and the other at the
       output, so its two data paths cannot match.
     - Two tri-state inverters into one node, then the inverter chain.
     - ``edges_ixf_ckmux2_8`` prints each path's rise, fall and skew and
       ``skew_ps``, the larger path skew, which the locked row holds at 15 ps
       (5.7 ps at typ and 9.9 ps at slow in ``signoff run
       signoff/central.toml`` on the tree of commit ba9dbc4). ``tests/test_edges.py`` and
       ``tests/test_mux_edges.py`` check that skew_ps follows the worse path
       whichever it is, that a missing measure of either path fails the run,
       and the four delays against a second simulation of the extracted
       cell.
   * - C6
     - low
     - An ideal clock source hides the larger load that our clock pin puts on
       the clock tree.
     - In the study both our cell and the kit composite take CLK through the
       same sg13g2_buf_2, and the clock pin capacitance stands beside the
       delays.
     - reports/compare.md, made by ``ixfold compare``. Our CLK pin is 9.2 fF
       against 5.2 fF for sg13g2_lgcp_1, and signoff/pending lists that miss.
   * - D1
     - high
     - The fmax bisection assumed that a cell passing at one frequency passes
       at every lower one. The first ixf_dlh_4 passed to about 1.8 GHz at
       typ, failed from 2.0 to 2.25 GHz and passed again to 2.8 GHz, so the
       bisection printed 3.0 GHz. A log grid of 8 points per decade steps
       33% and stepped over that 12.5% band. The passes above the band came
       where D's edge ran into the opening ramp, so D and not the gate timed
       Q there.
     - A walk: 10 MHz, then 8 points per decade from 100 MHz to the first
       failure F, then 4% steps from F/2 to the first failure, fmax being the
       last pass. Every judged cycle must last its expected period within 2%.
       A latch trial where D's edge cannot end before the opening ramp fails
       without a run.
     - ``tests/test_fmax.py``: a stand-in that fails only from 2.0 to 2.25
       GHz gives a figure below 2.0 GHz with every lower trial passing; an
       output at the wrong rate fails at 2.1% and passes at 1.9%; the search
       stops one trial past its limit; 10 MHz failing, no failure up to 10
       GHz and a fine walk that fails at once or never are errors; garbled
       or cut waveforms raise. The found fmax of the extracted ixf_icg_8 and
       ixf_dlh_4 passes again and fails at 1.1 times it.
       ``signoff run signoff/central.toml`` on the tree of commit 0586dab
       gives 2221 MHz at typ for ixf_dlh_4.
   * - L1
     - medium
     - The first ixf_dlh_4's Q fell through the gate inverter and the input
       stack's series PMOS at an opening edge, but rose as soon as the NMOS
       enable turned on, so GATE to Q differed by 47.8 ps at typ and 71.1 ps
       at slow in the edge bench. A lock-up latch in a clock path passes
       that to the duty cycle.
     - The output NMOS fingers take the full band of 0.96 um and the input
       NMOS stack is narrowed to 0.52 um, so the gate path balances at both
       corners. D to Q then rises about 35 ps later than it falls, which is
       reported and not bound.
     - The locked row skew_ixf_dlh_4 on ``edges_ixf_dlh_4`` in ``signoff run
       signoff/central.toml``: 7.3 ps at typ and 2.4 ps at slow on the tree
       of commit cc47947. ``tests/test_edges.py`` reads both latch edges a
       second way from the raw waveform, takes skew_ps from the gate path in
       both orders, and fails a latch whose Q never moves.
   * - K1
     - medium
     - Our characteriser did not close the D-falling setup search of the
       kit's sg13g2_dlhq_1 at typ or slow: every trial stayed punctual with a
       flat push-out of about 6 ps, and the search crept down a fraction of a
       picosecond a step until its steps ran out.
     - A punctual trial steers the search only while its push-out falls
       measurably from its neighbours; otherwise the search bisects.
     - ``tests/test_characterise.py``: stand-ins with a flat push-out until a
       sharp edge at either end of the range close within the step limit.
       reports/kit_check.md runs sg13g2_dlhq_1 at typ and slow beside the
       kit's tables, each search closing within 300 analyses.
   * - D2
     - medium
     - With the default CTS settings TritonCTS put a buffer level under each
       gated net, so a drive-8 clock gate drove two buffers; clustering and
       buffer-list settings did not remove it, and ``set_cts_config
       -skip_nets`` skips a net whatever its load.
     - flow/cts.tcl, run through PRE_CTS_TCL, skips only the nets on our
       clock gates' GCLK pins whose sink pin capacitance and half-perimeter
       wire estimate stay within the rated load of N x 20 fF. A net over
       that keeps its tree.
     - ``tests/test_flow.py::test_cts_keeps_the_tree_of_a_net_over_its_rated_load``
       places 4 and 60 flip-flops behind two ixf_icg_8 and expects only the
       first net skipped, with cases just past the rating on pins and on
       wire; a sink without Liberty fails. reports/blocks.md puts no buffer
       under either gated net of gcd, against 5 under each sg13g2_lgcp_1.
   * - D3
     - medium
     - The CI budget left out the gcd sign-off, the kit-gate reference
       blocks and the longer fmax walks, and came to about 72 minutes.
     - The reference block is built by ``make reference`` outside CI and only
       its figures are committed; gcd.toml lists two cells; CI prints each
       step's wall time.
     - ``make check`` prints each step's wall time. A whole ``.ci/run``
       held to 2 cores with JOBS=2 and NUM_CORES=2 took 1386 s at commit
       6f17889, and the README gives its steps.
   * - D4
     - low
     - A clock mux with three stages at drive 4 gives X = S ? not A1 : not A0,
       because the tri-state stage inverts, and the logic check fails it.
     - Two or four stages in all. Both drives have the two clocked inverters,
       two inverters and the output stage, four stages.
     - ``tests/test_schematic.py::test_ckmux2_inverts_an_odd_number_of_times_after_m``
       walks the CDL of both drives from m to X and counts three inverters,
       and a walk that meets a fork fails. The logic check of ``signoff run
       signoff/central.toml`` passes on ixf_ckmux2_8. ixf_ckmux2_4 is in no
       sign-off configuration yet, so no logic check has run on it.
   * - T1
     - medium
     - Typical rise_transition of ixf_ckmux2_8 at 6.4 fF read 19.35 ps, against 16.93 ps at a 1 ps step.
     - Delay tables step at most 1 ps, rated-load runs 5 ps.
     - ``tests/test_transition_step.py``
