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

The search simulates both ends of its range first and stops with an error
if they do not bracket the edge. It starts from the neighbouring grid
point's result and ends with a bracket under 0.5 ps. It takes up to 10
steps per edge, not the 8 of the plan, because the falling-GATE edge of
ixf_icg_8 at slow is too sharp to close in 8 (signoff/pending,
``characterise:search-steps``).

Each table runs in one ngspice process driven in pipe mode, and every
transient analysis counts against a limit of 300 per cell and corner.
