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

Each table runs in one ngspice process driven in pipe mode, and every
transient analysis counts against a limit of 300 per cell and corner. The
latch comes nearest to it (297 at slow). Its leakage states come from one
run through all six, its input energy table has three slews like every
cell's, and its quiet edges are located from the size of Q's glitch from the
first grid point on.
