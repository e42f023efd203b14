Characterisation trials
=======================

``ixfold lib`` extracts each cell with ``signoff extract`` and characterises
the netlist at typ and slow (ixfold/characterise). Its constraint trials
follow these rules, from Ixfold architecture (Extraction and
characterisation) and the rows R4 and C1 of doc/design_review.rst.

A setup, hold, recovery or removal trial is judged by what the correct
result is.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - correct result
     - the trial passes only if
   * - an output transition
     - the 50% crossing comes no later than 1.1 times the delay measured with
       ample margin and, for a clock gate, the GCLK high time is within 10% of
       its nominal value
   * - no output transition
     - the output stays within 10% of VDD of its correct rail until the latch
       reopens; for latch hold, counted from GATE closing

The second row covers the clock gate's setup for a falling GATE and hold for
a rising GATE, and latch hold, where Q has already crossed on time during
transparency. A bare 50% crossing would pass a trial that loses the value
afterwards.

A latch trial starts with GATE high and D at its old level, and GATE closes
(falls) while D moves to the new one. Q's delay is taken from D's 50%
crossing, because a D that comes early passes while the latch is still
open. The nominal delay is the D to Q arc's own figure at that D slew and the
rated load. A trial whose correct result is the new level also needs Q to end
there, within 10% of VDD. With a slow GATE the write weakens, and the
feedback starts to fight it, well before GATE's 50% point, so at 1.26 ns of
GATE slew ixf_dlh_4's setup for a rising D is about 1 ns.

The least GATE pulse is searched for separately at each of the three
constraint slews. D changes while the latch is closed and GATE opens for a
pulse whose 50% points are the width apart (narrower than one ramp, the pulse
is a triangle that peaks below VDD). A pulse passes if Q crosses within 1.1
times the GATE to Q delay of a long pulse and ends at the new level. The
search runs from a triangle that peaks at a quarter of VDD up to a pulse one
ramp plus 1 ns long, by false position on Q's excess delay, and stops within
5% of the width, far inside the 30% by which signoff's arcs check shortens
it.

The clock mux has no constraints. Each delay point of an A0 or A1 arc runs
with the other data input at both levels and keeps the slower one for each
output edge, as signoff's arcs check expects of an arc without a ``when``.
The select arcs run with the data inputs apart (``A0&!A1`` and ``!A0&A1``).

The search simulates both ends of its range first and stops with an error
if they do not bracket the edge. It starts from the neighbouring grid
point's result and ends with a bracket under 0.5 ps. It takes up to 10
steps per edge, not the 8 of the plan, because the falling-GATE edge of
ixf_icg_8 at slow is too sharp to close in 8 (signoff/pending,
``characterise:search-steps``).

A latch that closes while Q is still moving gives punctual trials whose
push-out sits flat at a few ps over tens of ps of margin, or even falls
towards the edge. The falling D experiment of sg13g2_dlhq_1, run over its
whole constraint grid, does this at 0.019 ns of GATE slew, with 0.2 ns of D
slew at typ and 1.26 ns at slow. That push-out is
an offset of the nominal delay and says nothing of the edge's distance, and
steps led by it moved a fraction of a picosecond at a time until they ran
out. A punctual trial therefore steers a step only if its push-out falls, by
at least 1% of their distance, from every punctual trial below it and to
every one above it. Late trials steer as before. Where no trial steers, the
search bisects the bracket as it does before trials tell the edges apart, so
a flat push-out with a sharp edge closes from a range of up to 512 ps within
the 10 bisections allowed.

Each transient steps at most a tenth of the fastest output edge it can
see. The delay tables go down to 2% of the largest load, where X of
ixf_ckmux2_8 rises in about 17 ps at typ, so their runs step at most 1 ps.
Every other run sits at the rated load, where the output edges of our three
cells take 70 ps or more, and steps at most 5 ps. Each point of a delay
table is held to this rule, its rated-load column also for the 5 ps runs,
and characterisation stops on an edge that is too short.

Each input pin's Liberty capacitance is the charge it draws over the swing
on each edge, at the rated load, taken from the first run that measures the
pin. A delay arc's run measures its related pin with the output switching,
at the second slew (0.06 ns). An input energy run measures its own pin with
the output held, at 0.2 ns. The latch's D energy run, with GATE low, comes
after the D to Q arc and is not used for it. reports/kit_check.md takes the
same runs for the kit's sg13g2_lgcp_1 and sg13g2_dlhq_1.

.. list-table::
   :header-rows: 1
   :widths: 15 10 25 25 25

   * - cell
     - pin
     - run
     - other inputs
     - output
   * - clock gate
     - CLK
     - CLK to GCLK arc
     - GATE high
     - switching
   * - clock gate
     - GATE
     - GATE input energy
     - CLK low
     - held low
   * - latch
     - D
     - D to Q arc
     - GATE high
     - switching
   * - latch
     - GATE
     - GATE to Q arc
     - D changed while GATE was low
     - switching as GATE rises, held as it falls
   * - clock mux
     - A0
     - A0 to X arc
     - S low, A1 low
     - switching
   * - clock mux
     - A1
     - A1 to X arc
     - S high, A0 low
     - switching
   * - clock mux
     - S
     - S to X arc for ``A0&!A1``
     - A0 high, A1 low
     - switching

Each table runs in one ngspice process driven in pipe mode, and every
transient analysis counts against a limit of 300 per cell and corner. The
latch comes nearest to it (297 at slow). Its leakage states come from one
run through all six, its input energy table has three slews like every
cell's, and its quiet edges are located from the size of Q's glitch from the
first grid point on.
