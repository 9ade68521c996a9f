=====================================
jigdelay design review
=====================================

1. First review of the architecture
===================================

The architecture was reviewed for ordinary operation, limits and mode changes, and budgets before any cell was drawn. The table below gives each failing case, its severity, the fix taken in the design and the test or run that covers it. A row whose test belongs to a later part names that part.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - The stock flow's timing-driven placement removes X = A buffers, and its repair steps fix the hold misses of ``bare`` with kit buffers, so ``bare`` shows no violation and ``fixed`` loses row cells.
     - high
     - Every jd instance dont_touch, jd cells dont_use, GPL_TIMING_DRIVEN = 0, SKIP_CTS_REPAIR_TIMING = 1 and SKIP_INCREMENTAL_REPAIR = 1 in both variants.
     - Pending: the routed block brings the master count test and the hold study.
   * - DR2
     - With d = T/4 at T = 1.0 ns the slow-corner overlap T/2 - d falls to about 100 ps before duty error and skew, and a shorter d removes the hold misses of ``bare``.
     - high
     - Shortest period 1.2 ns, typical d held by device size in a band set by the overlap budget.
     - Pending: jd_ph4gen_1 brings the ph4gen bench on the extracted netlist at both CI corners, over the sweep and in 30 mismatch samples.
   * - DR3
     - With one inverter of the chain bypassed, PH2 and PH4 are inverted, yet an overlap measured as the time both phases are high still reads near d.
     - high
     - The overlap is signed and ordered: the fall of PHk less the first rise of PHk+1 after the rise of PHk.
     - Pending: jd_ph4gen_1 brings the fault ph4_bypass and a unit test of the overlap figure on an inverted PH2.
   * - DR4
     - Characterisation at 7 by 7 points, two corners and mismatch at every temperature would take CI past 60 min.
     - high
     - 5 by 5 tables, one transient for the four phase arcs, time steps from each point, mismatch only at the typical corner and 25 C.
     - ``make test`` logs each step's time in build/times.log. The run from a clean clone on two cores with an empty HOME is in section 3. The characterisation part brings its own time and the estimate for nine cells.
   * - DR5
     - A unit slip in the shared parser either stops the build, which is no catch, or hides on the suffix branch that the gdsfactory build never takes.
     - medium
     - The fault length_unit reads the ``n`` suffix ten times too large, within the model's range, and is caught by the KLayout-host test that compares the drawn gate length.
     - ``signoff run`` shows length_unit caught with the message "drawn gate length differs from l"; the same test passes on a clean copy (tests/klayout/place_primitives.py).
   * - DR6
     - A hold fix that leaves a slack of 42% to 50% of its delay survives halving its delay in the typical Liberty alone.
     - medium
     - Slack after the fix at most 35% of the fix delay at each corner, and the fault halves every Liberty of the holdfix cells.
     - Pending: the block brings the fault holdfix_halved on the hold study.
   * - DR7
     - Long-L stacked stages spread by up to 40% on the falling edge from -40 C to 125 C, and a figure from the mean or one edge would hide it.
     - medium
     - Short stacks in the delay cells, L raised only as far as the spread row allows, and the spread figure taken on the worse edge.
     - Pending: the characterisation part brings the spread bench and a unit test of the figure with unequal edges in both orders.

2. Second review of the plan
============================

Three more cases were raised from the plan and the specification. The table below gives each one as it stands. The cells and studies they concern are not built yet, so each rule is recorded here and each case stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R2-1
     - The hold fix is judged only at the typical and slow corners. At the fast corner the flip-flop gains on the delay cells, so a fix with a small typical slack fails hold there while CI stays green.
     - high
     - The hold fix is sized for a positive slack at all five corners, and a release needs ``make corners`` to run the hold study and every specification row at all five, each miss listed in signoff/pending.
     - Pending (project:case:fast_corner_hold): the block and ``make corners``. The ratio of fast to typical delay was measured as 0.72 for jd_dly2_1 and read as 0.67 for the clock-to-output delay of sg13g2_dfrbpq_1 (section 3).
   * - R2-2
     - A select code of a tap-select delay that changes soon after an edge of A moves X from a settled tap to one that has not switched yet, so X gives an extra edge. No view forbids it.
     - high
     - The datasheet states that S may change only while A is steady and the line has settled, and the Liberty of each corner has non-sequential setup and hold checks of S against A.
     - Pending (project:case:select_change): jd_pdly2b_1 and jd_pdly3b_1 bring the checks and a bench that changes S after an edge.
   * - R2-3
     - A typical d of 280 ps gives 600 - 1.60 x 280 - 36 - 20 = 96 ps of overlap at the slow corner, under the 100 ps row, while the mismatch row runs only at the typical corner, where the margin is ample.
     - high
     - The typical d is held between 260 and 275 ps, and the project's configuration adds a mismatch row of the overlap at the slow corner with the same 100 ps limit.
     - Pending (project:case:slow_overlap_mismatch): jd_ph4gen_1 brings the row.

3. Runs
=======

The figures below were measured with benches/delay_corners.sh on the netlist that ``signoff extract`` wrote for jd_dly2_1, with a 0.1 ns input edge and 6 fF of load. The flip-flop figures are read from the kit's Liberty at an input slew of 0.0186 ns and a load of 0.0234 pF.

.. list-table::
   :header-rows: 1

   * - Corner
     - jd_dly2_1 rise (ps)
     - jd_dly2_1 fall (ps)
     - sg13g2_dfrbpq_1 clock to Q rise (ps)
   * - typ, 1.20 V, 25 C
     - 155.2
     - 155.2
     - 221.6
   * - fast, 1.32 V, -40 C
     - 112.0
     - 111.2
     - 148.1
   * - slow, 1.08 V, 125 C
     - 233.6
     - 227.4
     - 344.0

The step times of ``.ci/run`` on two cores with an empty HOME, from a clean clone, are given below.

.. list-table::
   :header-rows: 1

   * - Step
     - Time (s)
     - Budget
   * - venv
     - 9.3
     - 2 min
   * - cells and views
     - 31.3
     - 2 min
   * - unit tests
     - 37.5
     - 3 min
   * - signoff run
     - 38.5
     - 18 min
