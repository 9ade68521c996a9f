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
     - tests/test_block.py counts the masters of both final databases against the RTL and checks that every jd instance is dont_touch. The hold study (doc/hold_study.rst) shows ``bare`` below zero and ``fixed`` above it at both CI corners, and ``signoff run`` passes the routed check on ``fixed``.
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
     - ``make test`` logs each step's time in build/times.log. The run from a clean clone on two cores with an empty HOME, the characterisation time of jd_dly2_1 and the estimate for nine cells are in section 5.
   * - DR5
     - A unit slip in the shared parser either stops the build, which is no catch, or hides on the suffix branch that the gdsfactory build never takes.
     - medium
     - The fault length_unit reads the ``n`` suffix ten times too large, within the model's range, and is caught by the KLayout-host test that compares the drawn gate length.
     - ``signoff run`` shows length_unit caught with the message "drawn gate length differs from l"; the same test passes on a clean copy (tests/klayout/place_primitives.py).
   * - DR6
     - A hold fix that leaves a slack of 42% to 50% of its delay survives halving its delay in the typical Liberty alone.
     - medium
     - Slack after the fix at most 35% of the fix delay at each corner, and the fault halves every Liberty of the holdfix cells.
     - The fault holdfix_halved halves jd_holdfix_1 in both committed Liberty files, and ``signoff run`` finds the hold study failing. The study reports, for each direct path, the slack, its share of the fix and the slack less half the fix.
   * - DR7
     - Long-L stacked stages spread by up to 40% on the falling edge from -40 C to 125 C, and a figure from the mean or one edge would hide it.
     - medium
     - Short stacks in the delay cells, L raised only as far as the spread row allows, and the spread figure taken on the worse edge.
     - The bench spread_jd_dly2_1 (benches/spread.py) in ``signoff run`` on the extracted netlist, row jd_dly2_1_spread. tests/test_sweep.py tests the figure with unequal edges in both orders. The other delay cells bring their own spread benches.

2. Second review of the plan
============================

Three more cases were raised from the plan and the specification. A fresh review of the fixes then found the further cases R3-1 to R3-8, with rough schematic-only decks of a stand-in phase generator, the kit's flip-flop netlist and a toy Liberty in OpenSTA 3.1.0, which are not part of the project. The table below gives each case as it stands. The cells and studies they concern are not built yet, so each rule is recorded here and each case stands in signoff/pending.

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
     - The hold slack after the fix is zero or more at all five corners, and a release needs ``make corners`` to run the hold study and every specification row at all five, each miss listed in signoff/pending.
     - Pending (project:case:fast_corner_hold): the block and ``make corners``. The ratio of fast to typical delay is 0.73 to 0.76 for jd_dly2_1 and 0.67 for the clock-to-output delay of sg13g2_dfrbpq_1 (section 3).
   * - R3-1
     - A slack of zero or more at all five corners, together with the cap of 35% of the fix delay at each corner (DR6), leaves a typical fix window of about 3 ps, or none.
     - high
     - The cap of DR6 applies at the typical corner, and the slack must not be negative at any corner. holdfix_halved halves every Liberty, so it still flips the verdict.
     - Pending (project:case:fast_corner_hold): the hold study reports the slack per corner.
   * - R3-2
     - The kit has Liberty only at typ, slow and fast, so OpenSTA cannot run the hold study at sf and fs, which bound the fix window in the decks.
     - high
     - A transistor-level bench of one direct path, from a kit flip-flop through the fix to a kit flip-flop, runs at all five corners.
     - Pending (project:case:fast_corner_hold): comes with the block.
   * - R3-3
     - The direct path of ``bare`` misses hold only while the launching Q is lightly loaded, because the kit flip-flop's clock-to-output delay less its hold time grows by about 60 ps from 5 fF to 23 fF of load.
     - medium
     - Each direct path starts at a flip-flop whose Q drives nothing else.
     - Pending (project:block:ph4bank).
   * - R2-2
     - A select code of a tap-select delay that changes soon after an edge of A moves X from a settled tap to one that has not switched yet, so X gives an extra edge. No view forbids it.
     - high
     - The datasheet states that S may change only while A is steady and the line has settled, and the Liberty of each corner has non-sequential setup and hold checks of S against A.
     - Pending (project:case:select_change): jd_pdly2b_1 and jd_pdly3b_1.
   * - R3-4
     - OpenSTA times a non-sequential check only where A carries a clock. With A from a flip-flop, S is left unconstrained with no warning.
     - high
     - The datasheet asks for set_data_check from A to each select pin in the user's constraints.
     - Pending (project:case:select_change).
   * - R3-5
     - The arcs check of signoff notes non-sequential checks but does not simulate them, and measuring them by bisection would cost hours a corner.
     - high
     - The checks are derived from the delay tables already measured, and a select_change bench passes at each Liberty value and fails when S changes 30% short of it.
     - Pending (project:case:select_change).
   * - R2-3
     - A typical d of 280 ps gives 600 - 1.60 x 280 - 36 - 20 = 96 ps of overlap at the slow corner, under the 100 ps row, while the mismatch row runs only at the typical corner, where the margin is ample.
     - high
     - The typical d is held between 260 and 275 ps, and the project's configuration adds a mismatch row of the overlap at the slow corner with the same 100 ps limit.
     - Pending (project:case:slow_overlap_mismatch): jd_ph4gen_1.
   * - R3-6
     - At the slow corner the overlap is least at -55 C, not at 125 C, so a slow mismatch row at 125 C alone misses the worst case.
     - medium
     - The slow mismatch row runs at -55 C and at 125 C, with capacitors in place of the flip-flop load to keep 30 samples within the CI budget.
     - Pending (project:case:slow_overlap_mismatch).
   * - R3-7
     - The 20 ps that the overlap budget gives to skew and mismatch leaves out the mismatch of the d chain itself, which is of the same order at the slow corner.
     - medium
     - The band of d is derived again from the measured spread of the drawn chain, or the chain devices are enlarged.
     - Pending (project:case:d_chain_mismatch): jd_ph4gen_1.
   * - R3-8
     - Rows of the project's own on signoff/pending do not gate ``signoff run --release``, so a hold miss listed there could ship.
     - medium
     - A release needs an empty signoff/pending, project rows included, and ``make corners`` gets a configuration of its own so that CI keeps two corners.
     - Pending (project:case:release_gate).

3. Findings while drawing the cells
===================================

The review of the architecture added two findings after jd_dly2_1 was first drawn (L1 and L2). The project found L3 and K1 while closing them, H1 while drawing jd_holdfix_1 and P1 to P3 while drawing jd_pdly2b_1. The table below gives each with its fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - jd_dly2_1 ended in an output stage of about half of sg13g2_inv_1, so its output slew into four sg13g2_inv_1 inputs was far slower than that of sg13g2_dlygate4sd1_1, the kit gate of the same suffix.
     - medium
     - The output stage of a _1 cell has the devices of sg13g2_inv_1 (nmos 0.74 um, pmos 1.12 um), and the first stage was sized again.
     - tests/test_liberty_figures.py reads the output slew at a 0.1 ns input edge into four sg13g2_inv_1 inputs from both typical Liberty files and holds it within 10% of the kit gate: 59 / 48 ps against 58 / 44 ps. tests/test_delay_corners.py measures it with benches/delay_corners.sh on both extracted netlists, 10% to 90%, and holds it within 10%: 113.6 / 91.0 ps against 112.4 / 85.0 ps.
   * - L2
     - The LEF pins carried no antenna areas, so OpenROAD's antenna repair saw no gate on a jd input.
     - medium
     - The LEF writer adds ANTENNAGATEAREA to each pin whose net reaches a gate and ANTENNADIFFAREA to each pin whose net reaches diffusion, in the kit's order.
     - tests/test_lef_antenna.py compares the gate area of A (0.442 um2) with the sum of W times L in the CDL, and the diffusion area of X (0.6324 um2) with the drawn drain widths times the contact-to-gate spacing, contact and enclosure, and fails any committed LEF whose input lacks a gate area or whose output lacks a diffusion area.
   * - L3
     - With the output stage of L1, two stages cannot give both the 150 ps target and an output slew within 10% of the kit gate. The first stage of nmos 0.15 um and pmos 0.50 um gives 158 / 155 ps but slews 11% and 24% slower than the kit gate, and the falling slew comes within 10% only with a stacked pmos of 1.0 um or more.
     - low
     - None in the cell. The target guides sizing and binds nothing, so jd_dly2_1 keeps the slew of its suffix at 120 ps and an input capacitance of 4.6 fF, against 1.5 fF for the kit gate. Longer delays come from jd_dly4_1 and jd_dlystk_1.
     - The table of README section 3, read from the typical Liberty.
   * - K1
     - The architecture gives the kit's sg13g2_dlygate4sd3_1 a spread of 28% rising and 26% falling from -40 C to 125 C, on which the stretch rows of 14% are based. benches/spread.py on the kit's extracted netlist measures 23.8% and 22.6% at 0.1 ns and 6 fF, and about 29% and 28% only from -55 C to 150 C.
     - low
     - None in the locked rows. The datasheets print the measured kit figure beside each cell's own. jd_dly2_1 spreads by 1.3%, under both the binding row and half of either kit figure.
     - tests/test_spread_bench.py runs the bench on the kit's netlist, and ``signoff run`` judges jd_dly2_1's rows.

   * - H1
     - The architecture gives jd_holdfix_1 a stacked first stage under 2 fF. With the output stage of L1, four stages (stack of two at 0.15 / 0.35 um, then 0.15 / 0.30, 0.40 / 0.70 and the inv_1 stage) give 180 ps at the block's 30 ps input edge and 5 fF, and two stages with a stacked first stage give 121 to 147 ps and slew 13% to 46% slower than the kit gate. The block needs about 70 ps, and a 180 ps fix leaves a slack of 72% of its delay, which holdfix_halved would not turn negative.
     - high
     - jd_holdfix_1 has a single small first stage (nmos 0.35 um, pmos 0.55 um) and the inv_1 output stage: 69 / 71 ps at 30 ps and 5 fF, 1.84 fF of input, output slew within 3% of the kit gate, spread 2.8%. The sizing is in section 5. A fresh review of this change is in section 6.
     - tests/test_liberty_figures.py holds its input under 2 fF at both corners and its output slew within 10% of the kit gate. The hand estimate of its input (1.39 fF) misses by 33% and stands as a listed miss (project:case:holdfix_capacitance_hand).

   * - P1
     - The architecture aims at steps of about 40 ps in jd_pdly2b_1. A step is two inverter stages, and a stage loaded by the next takes about 30 ps at the largest single-finger size (0.93 / 1.24 um), so the steps are 59, 66 and 60 ps at typical on the extracted netlist, 57, 73 and 55 ps on the schematic without wiring.
     - low
     - None. The target guides sizing, and the specification asks 5 ps or more. The least step is 51.6 ps over the corners and temperatures and 44.8 ps over 30 mismatch samples.
     - The rows pdly2b_step and pdly2b_step_mismatch in ``signoff run``, and the fault swapped_taps, which reads -77.7 ps.
   * - P2
     - The output stage of jd_pdly2b_1 is fed through two transmission gates, so its output slew into four sg13g2_inv_1 inputs is 65 / 59 ps at code 0 and 74 / 72 ps at code 3, 12% to 53% slower than sg13g2_buf_1's 58 / 47 ps.
     - medium
     - Not fixed yet. A small inverter ahead of the output stage, with the taps moved to even stages, would restore the edge for about 30 ps more delay.
     - Pending (project:case:pdly2b_output_slew).
   * - P3
     - S0 drives all four first-level legs, so in codes 2 and 3 the leg of the other pair is on and loads an earlier tap with its merge node. An unselected tap then drives more than its own leg, against the architecture's Section 6, and the middle step is 7 ps larger than the others.
     - low
     - Not fixed yet. Enables decoded from both select bits would turn the leg off. The steps stay monotonic at every corner and sample.
     - Pending (project:case:pdly2b_unselected_leg).

4. Review of the characterisation
=================================

A fresh review of the characterisation, the Liberty and Verilog writers, the spread bench and the resized jd_dly2_1 found the cases below, with small ngspice and OpenSTA runs of its own. C1 to C6 are fixed. C7 stands in signoff/pending until jd_pdly3b_1 is measured.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - The held inputs of an arc and its ``when`` were given apart, so an arc that named a select state but did not hold the pin left it floating at 0.68 V, and the tables were written for that state.
     - medium
     - The ``when`` is derived from the held inputs, and an arc that leaves an input undriven, or holds its own input or a pin the cell lacks, is refused.
     - tests/test_characterise.py: the condition of held S0 = 1 and S1 = 0 is ``S0&!S1``, and an arc without S1 is refused with S1 named.
   * - C2
     - Select inputs switch in no arc, so no capacitance is measured for them and no Liberty can be written for a tap-select cell. The kit's sg13g2_mux2_1 also gives its select pin an internal energy.
     - medium
     - A capacitance and energy run for each input that switches in no arc, at each table slew with the other inputs held in every state, and the output checked not to move.
     - tests/test_characterise.py: the tap-select Liberty carries S0 and S1 with their capacitance and a passive power table, and a run whose output moves fails. ``signoff run`` judges the capacitance of jd_pdly2b_1's select pins.
   * - C3
     - Arcs with a ``when`` carry no ``sdf_cond``. OpenSTA's write_sdf then gives unconditioned IOPATH lines, and the last one annotates every code in a timing simulation.
     - medium
     - Write ``sdf_cond`` for each conditional arc, in the same text as the Verilog ``if``.
     - tests/test_characterise.py reads the ``sdf_cond`` of each code back, and tests/test_verilog.py finds the same text in the ``if``. OpenSTA 3.1.0's write_sdf on a netlist of one jd_pdly2b_1 gave one COND for each code beside the default IOPATH; that run is not part of CI.
   * - C4
     - One arc deck measures one output, so each output of a cell with several would carry the whole cell's energy, four times too much in jd_ph4gen_1, and four decks cost about 1.4 min of CI.
     - medium
     - Every output in one transient, each with the table load. The energy is not split, because signoff's arcs check compares each pin with the whole (finding N1 of the architecture's review): each output edge carries the energy of the input edge that causes it, less leakage and the C V2 of every load that rises with it, so each phase's rise plus fall is one clock cycle of the cell.
     - tests/test_characterise.py: one deck loads and measures all four phases, each value lands on its own pin and sense, a missing phase measure names its arc and point, and each phase's rise plus fall is the whole cycle. tests/test_liberty_figures.py holds one table point of jd_ph4gen_1 within 2% of a plain deck. ``signoff run`` judges each phase's energy.
   * - C5
     - The window after each edge did not follow the cell's delay. A chain of eight jd_dly2_1 failed at the slow corner with a missing slew that did not point at the window.
     - medium
     - The window is a setting of each cell, and an output that has not settled is reported with its window before any missing measure.
     - tests/test_characterise.py: an unsettled output names its window.
   * - C6
     - The internal energy is a small remainder after the load's C V2, and the step that held delays and slews within 0.2% left the rise energy 38% low at 0.3294 ns and 0.3 pF.
     - low
     - The largest step shrinks by 1 + load / 0.1 pF. All 50 table points of jd_dly2_1 then agree with a run at a twentieth of the step within 0.5% in energy and 0.2% in delay and slew.
     - tests/test_characterise.py runs that point at both steps and holds the energy within 2%. The old step fails it.
   * - C7
     - The characterisation budget of 13 min is tight. One arc run of jd_dly2_1 takes 5.3 s on one core, and cost grows with the device count. Section 5 gives the estimate.
     - medium
     - A second ramp was taken out of each window (23% less time), the step follows each cell's fastest output edge, and select-input runs step on their own ramp. The three central cells take 156 s at two corners on two cores (section 5).
     - Pending (project:case:characterisation_budget): measured again with jd_pdly3b_1.
   * - C8
     - The resized jd_dly2_1 loses to sg13g2_buf_1 on area and input capacitance and gains 20 ps of delay and a flat temperature response. A first stage of 0.15 / 0.50 um gives 160 ps and a third of the input capacitance but slews 14% and 28% slower than the kit gate.
     - medium
     - None. The architecture's drive rule (L1) binds, so the cell keeps it, and README section 3 compares it with both kit cells.
     - README section 3, read from the typical Liberty.

5. Runs
=======

The figures below are from jd_dly2_1 with the output stage of sg13g2_inv_1 (nmos 0.74 um, pmos 1.12 um) and a first stage of nmos 0.60 um and pmos 1.10 um. They were measured with a 0.1 ns input edge and 6 fF of load by ``benches/delay_corners.sh build/extracted/jd_dly2_1.spice jd_dly2_1 tt:1.20:25 ff:1.32:-40 ss:1.08:125``, on the netlist that ``signoff extract signoff/jigdelay.toml jd_dly2_1`` wrote. The flip-flop figures are read from the kit's Liberty at an input slew of 0.0186 ns and a load of 0.0234 pF.

.. list-table::
   :header-rows: 1

   * - Corner
     - jd_dly2_1 rise (ps)
     - jd_dly2_1 fall (ps)
     - sg13g2_dfrbpq_1 clock to Q rise (ps)
   * - typ, 1.20 V, 25 C
     - 122.2
     - 122.9
     - 221.6
   * - fast, 1.32 V, -40 C
     - 92.8
     - 90.1
     - 148.1
   * - slow, 1.08 V, 125 C
     - 171.7
     - 172.2
     - 344.0

The hold fix is sized from the kit's Liberty of sg13g2_dfrbpq_1 at a clock slew of 0.1 ns, 5 fF on Q and a D slew of 30 ps, and from the project's Liberty of jd_holdfix_1 at an input slew of 30 ps and 5 fF. A direct path from a flip-flop clocked at 0 to one clocked at the phase step d holds when clock-to-Q plus the fix delay is at least d plus the hold time. The falling edge binds, because its hold time is the larger.

.. list-table::
   :header-rows: 1

   * - Corner
     - Clock to Q fall (ps)
     - Hold, D falling (ps)
     - Clock to Q less hold (ps)
     - jd_holdfix_1 fall (ps)
   * - typ, 1.20 V, 25 C
     - 202.7
     - -20.9
     - 223.6
     - 71.1
   * - slow, 1.08 V, 125 C
     - 302.3
     - -30.0
     - 332.3
     - 107.2

At typical the slack is 223.6 + 71.1 - d = 294.7 - d. It is zero or more for d up to 294.7 ps and at most 35% of the fix delay (24.9 ps) for d of 269.8 ps or more, so the block's phase step is taken at 275 ps, which leaves 19.7 ps, 28% of the fix. Halving the fix leaves -15.9 ps. At the slow corner the slack is 107.2 + 332.3 - r d, where r is the slow-to-typical ratio of the chain that makes d; it lies between zero and 35% of the fix for r from 1.46 to 1.60 at d = 275 ps. jd_holdfix_1's own ratio is 1.51 and jd_dly2_1's 1.40, so the block builds d from cells near 1.5 (project:block:ph4bank).

The characterisation of jd_dly2_1 at the two CI corners is four ngspice processes, an arc run and a leakage run at each corner. In ``make test`` on two cores it took the time given in the step table below. One arc run, 25 transients, takes 5.3 s on one core, 0.21 s a transient. Chains of 2 to 14 jd_dly2_1 took about 0.6 s per device for one arc run before the finer step of C6, which added 35% on jd_dly2_1, so about 0.8 s per device is assumed for the estimate. The device counts of the cells not yet drawn are assumed from their structure.

.. list-table::
   :header-rows: 1

   * - Cells
     - Devices (assumed)
     - Arc runs at each corner
     - Device runs
   * - jd_dly2_1, jd_holdfix_1, jd_holdfix_2, jd_dly4_1, jd_dlystk_1, jd_clkdly_2
     - 6, 7, 8, 12, 24, 10
     - 1 each
     - 67
   * - jd_pdly2b_1
     - 40
     - 4
     - 160
   * - jd_pdly3b_1
     - 80
     - 8
     - 640
   * - jd_ph4gen_1
     - 45
     - 1
     - 45

The 912 device runs take about 730 s at each corner, so two corners on two cores take about 12 min against the 13 min of the budget, and jd_pdly3b_1 takes 70% of it. Whole 25-point runs for the five select pins would add 320 device runs and about 4 min (C7).

With jd_pdly2b_1 drawn (38 devices), the three cells took 156 s at the two CI corners on two cores (``taskset -c 0,1``, 22 ngspice runs), of which one arc run of jd_pdly2b_1 takes about 34 s and one select-input run about 9 s on one core. Two changes made that: the largest step follows each cell's fastest output edge (25 ps for the tap-select cells, whose output comes through two transmission gates), and a select-input run, which moves no output, steps at a tenth of its ramp up to 10 ps. Both were checked on one arc run and one select-input run of jd_pdly2b_1 at typical against runs at a fifth of the step: delays, slews, energies and capacitances agree within 0.6%. Scaled by device count and arc runs, jd_pdly3b_1 (about 80 devices, eight codes and three select inputs) would take about 8 min at two corners on two cores, and the nine cells about 12 min against the 13 min of the budget, so the case stays open until jd_pdly3b_1 is measured.

jd_ph4gen_1 (70 devices as extracted) is one arc run and one leakage run at each corner. It took 258 s at the two CI corners on one core (``taskset -c 2``) and 132 s on two, on a shared machine where the three central cells took 296 s on three cores against the 156 s above. The phase arc run costs about 1.7 s per device on that machine, in line with the 0.8 s per device of the estimate once the machine's slowdown is taken out, and its step was checked at typical against a tenth of the step at five points (0.0186 and 2.5074 ns at 1 fF, 0.0966 ns at 48 fF, 0.3294 and 2.5074 ns at 0.3 pF): delays, slews and energies agree within 0.35%.

The step times below come from ``.ci/run`` on a clean clone of commit f9c551e on 2026-12-19, with the three central cells, under ``taskset -c 0,1`` with an empty HOME. The whole run took 383 s.

.. list-table::
   :header-rows: 1

   * - Step
     - Time (s)
     - Budget
   * - uv and .venv
     - 9.2
     - 2 min
   * - cells and LEF
     - 15.4
     - 2 min
   * - extraction and characterisation at two corners, Verilog
     - 145.2
     - 13 min
   * - unit tests
     - 43.4
     - 3 min
   * - signoff run, faults included
     - 169.5
     - 18 min

6. Review of the hold fix
=========================

A fresh review of jd_holdfix_1 and its sizing (finding H1) found the cases below with the Liberty files, OpenSTA 3.1.0 on a one-path netlist, a transistor-level path bench on the extracted netlists at all five corners, 30 mismatch samples of jd_holdfix_1 and a small placement with OpenROAD 26Q2 and a stand-in phase cell. It found no case against dropping the stack: jd_holdfix_1 spreads by 2.8%, its mismatch sigma is 1.7 ps, its input is 1.78 to 1.90 fF over the five corners, and its first stage switches at 0.61 V, as jd_dly2_1's does. Most cases concern the routed block and stand in signoff/pending for it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - The window of 0 to 35% of the fix is about 25 ps of arrival, while the wire and the clock edge of a routed block move the arrival more. At the sizing point OpenSTA gives 17.5 ps, at pin loads only with a 0.05 ns clock -19.4 ps, and with 5 fF of wire per net and a 0.15 ns clock +35.0 ps (46%), where halving the fix no longer gives -10 ps at any corner.
     - high
     - The fix is sized again on the placed block: each direct path's clock-to-Q less hold from ``bare``'s own report, each fix beside its capture flip-flop, and d set to the middle of the window.
     - The hold study reports each path's slack, its share of the fix and the halved slack at each corner. In the routed block clock-to-Q less hold is 185 to 191 ps, so its stand-in step is 232 to 238 ps; the case stays open (project:case:fix_window_in_block) until jd_ph4gen_1 brings d.
   * - V2
     - Clock-tree synthesis with the flow's own call buffered one phase net of a two-output stand-in and not the other, which put about 200 ps on PH1 only and took ``bare`` from -64 ps to +107 ps of hold slack. With two separate phase drivers, latency balancing undid d as well.
     - high
     - The tree is built on the net clk alone, without latency balancing, so the chain of d and the group B clock nets stay unbuffered (README section 6).
     - tests/test_block.py checks that the clock pins of group B are driven by the chain, and the hold study reports the phase step at the flip-flop clock pins.
   * - V3
     - At the fast corner the flip-flop's clock-to-Q less hold scales by 0.654 and every jd chain by 0.68 to 0.76, so the fixed slack is +1.5 ps only if the chain of d scales as the fix does (0.686) and about -14 ps with jd_dly2_1's ratio.
     - high
     - The fast ratio of the chain of d is held at 0.69 or less, or the typical target is moved so that the fast corner stays at zero or more inside the typical cap.
     - ``make corners`` runs the hold study at fast_1p32V_m40C. With the chain of d resized (3G4) and the fix resized for the four-group block (Q2), fixed holds there by 16.4 ps at least, past its margin of 13.3 ps (study at commit 7f73573).
   * - V4
     - At sf the flip-flop's hold time grows by about 13 ps in a transistor-level path bench, which OpenSTA cannot see, because the kit has no sf Liberty.
     - medium
     - The path bench of R3-2 reports sf and fs as shifts from typical, and the typical slack covers them.
     - benches/hold_path.py, run by ``make corners``, on the extracted jd_ph4gen_1, jd_holdfix_1 and sg13g2_dfrbpq_1 at commit 70ed537: the falling-data hold time grows by 12.6 ps at sf, and the worst fixed slack moves by -6.7 ps at sf and -11.8 ps at fs from typical, which the study's 30.7 ps at typical covers.
   * - V5
     - The band of d (260 to 275 ps, R2-3) is wider than the window of the fix (269.8 to 294.7 ps at the sizing point). At d = 260 ps the slack is 47% of the fix and the halved fix still passes at typical.
     - medium
     - One value of d with its tolerance, inside the window of the fix.
     - d is 247.1 ps at typical (3G4), and the fix is sized to it on the routed block with the mismatch margin (Q2). The cap of 35% stands open for six of eight paths (Q1).
   * - V6
     - Nothing tested the sizing, so a change of the first stage would go unseen until the block.
     - medium
     - A test of the window from both Liberty files.
     - tests/test_liberty_figures.py holds the fix at the cell's own d from both Liberty files and the unfixed path below it; the window itself, the margin and the halved fix are judged by the hold study on the routed block (Q2).
   * - V7
     - Section 5 quotes jd_dly2_1's slow ratio at one point (1.40 at 0.1 ns and 6 fF); at the fix's own 30 ps and 5 fF it is 1.52 to 1.54. In the architecture d is a chain inside jd_ph4gen_1, not a string of library cells.
     - low
     - The bounds on the chain's ratios at its own edges (slow 1.46 to 1.59, fast 0.69 or less) become a requirement of jd_ph4gen_1.
     - tests/test_ph4gen.py holds the slow ratio of d in the committed Liberty, 1.53 since the resize of section 11 (3G4).
   * - V8
     - With ideal clocks OpenSTA does not see d, so both variants pass.
     - low
     - The study sets propagated clocks itself and reports the phase step.
     - tests/test_hold_study.py runs the study on a small case of its own.

7. Review of the routed block
=============================

A fresh review of the first version of ph4bank and its hold study ran ``make``, ``make block``, the study and ``signoff run --only routed,faults`` on two cores, and tried the study on damaged inputs: SPEF files with nets removed, swapped and duplicated variants, a flip-flop without its clock, the other kit Liberty revision and a fast-corner Liberty. Block and study took about 2 min against the 10 min of the budget. The SPEF, variant and file checks held. The cases below were found. B5 is stated in the README, and the others are fixed, the last of them with the four-group block of section 12.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - B1
     - With bank_b_3's clock pin moved to a dangling net in both netlists, the study passed with 15 hold endpoints and three direct paths.
     - medium
     - Every flip-flop of the netlist must have a clock arrival, every run must time the same number of direct paths, and each direct path of ``bare`` must violate.
     - tests/test_hold_study.py: an unclocked flip-flop, unequal counts and a holding ``bare`` path in either order fail.
   * - B2
     - The flow reads the platform's copy of the kit Liberty (revision 0.1.3) and the study the one under PDK_ROOT (0.1.4). Their flip-flop tables differ by up to 1.2 ps, and the step reads 231 to 233 ps against 236.5 to 237.4 ps.
     - medium
     - block/config.mk gives the flow the kit Liberty under PDK_ROOT, which the study reads, and the digests of the block's inputs include it.
     - tests/test_block.py and the study refuse a block whose inputs, the kit Liberty among them, changed (B9).
   * - B3
     - The study read only lib/, so the fast corner could not be run from the repository. With a fast Liberty from ``make corners``, ``fixed`` holds by 7.2 ps (19% of a 37.9 ps fix) and ``bare`` misses by 41.1 ps.
     - medium
     - ``--liberty build/lib`` names the folder of the jigdelay Liberty.
     - doc/hold_study.rst gives the command; the fast corner stays in project:case:fast_corner_hold.
   * - B4
     - The study holds ``fixed`` at zero slack with no margin for the mismatch of the chain of d, the fix (sigma 1.7 ps) and the flip-flop; the margin is 7.2 ps at fast and 12.6 ps at typical.
     - medium
     - The study takes 30 fixed-seed samples of its own of both steps of the extracted jd_ph4gen_1 and of the extracted jd_holdfix_1 at each corner, and each fixed path must hold by three standard deviations of a step less the fix. The flip-flop is not sampled.
     - tests/test_hold_study.py: a slack at and just under three standard deviations, in both orders of the corners; tests/test_hold_mismatch.py; the study at commit 7f73573 (Q2).
   * - B5
     - The resets are false paths. Without that, group B's removal check misses by 2 to 11 ps at typical and 191 ps at slow when rst_b_n follows clk by its input delay.
     - medium
     - README section 6 says to release the resets only while clk is stopped.
     - The port table of README section 6.
   * - B6
     - Group A is clocked from tree buffers (33 ps edge) and group B from jd_dly2_1 driving four pins (69 ps), unlike the like phase outputs of jd_ph4gen_1. That gap, not the cells, brings clock-to-Q less hold down to 189 ps and d down to 237 to 247 ps.
     - medium
     - Both groups are clocked by phase stages of jd_ph4gen_1, and d is 247.1 ps at typical (3G4).
     - The hold study at commit 7f73573.
   * - B7
     - The master count checks masters, not connectivity: a kit buffer on the step chain, a D pin wired past its fix or a flip-flop on the wrong clock keeps the counts.
     - low
     - tests/test_block.py compares the set of instance pins and ports of every RTL net, assigns followed, with the nets of the final database.
     - tests/test_block.py: both routed variants, and made-up databases with a D pin wired past its fix, a flip-flop on the wrong phase, a buffer on a phase net and two nets joined.
   * - B8
     - The fault's phrase "hold study fails" matched any failure of the study, such as a missing file.
     - low
     - The fault looks for "violating hold endpoints", which only a violation in ``fixed`` prints.
     - ``signoff run`` catches holdfix_halved with that phrase.
   * - B9
     - The study and the master count accept a block older than its RTL, configuration, LEF and Liberty.
     - low
     - ``make block`` writes the SHA-256 digests of its inputs (block/digests.py), and the study and the master count refuse a variant whose inputs changed, appeared or went away.
     - tests/test_block.py touches the RTL of a copy and expects the refusal from both, and refuses a new LEF, a removed hook and a garbled or missing list.
   * - B10
     - The cap of 35% of the fix (DR6) was not checked; any positive slack passed.
     - low
     - Each direct path of ``fixed`` must leave at most 35% of its fix delay.
     - tests/test_hold_study.py: 34% and 36% of the fix, on either of two paths.
   * - B11
     - The architecture's block has 32 flip-flops in four groups on the phases of jd_ph4gen_1, which this first version cannot have, and no pending row said so.
     - low
     - The four-group block follows jd_ph4gen_1.
     - ph4bank at commit 7f73573 (section 12).


8. Primitives at the kit's density
==================================

The second review found the primitives twice the width of the kit cells that do the same job (A1) and four faults of the two PCell hosts and the README (A2, A3). The kernel was redrawn and the hosts repaired. The table below gives each case with its fix and the test that covers it, and the cases that the redraw itself brought up.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - A1
     - A jd_invstk with sg13g2_inv_1's devices took 5 sites against the kit's 3, a jd_tgate 6 to 7, jd_dly2_1 and jd_holdfix_1 8 sites against sg13g2_buf_1's 4, and jd_pdly2b_1 82 sites against 33 for sg13g2_mux4_1 and three sg13g2_buf_1.
     - high
     - One access point per pin. The input of jd_invstk is contacted over its first source column, an output strip is widened for the grid only in the pad band, and jd_tgate has its enable contacts stacked in one column. In a cell the primitives are packed at the kit's spaces and share the rails, ties and wells. jd_invstk is 3 sites, jd_tgate 4, the two-stage cells 5 and jd_pdly2b_1 47.
     - tests/test_widths.py holds each target and a case one site over it; tests/test_lef_access.py reads every committed LEF; ``signoff run`` passes drc, lvs, abutment, lef and routed on the redrawn cells (commit f954324).
   * - A2
     - The gdsfactory host refused jd_tgate at any l that is an odd multiple of 5 nm (l = 0.135 um) with a port-width error that did not name l.
     - medium
     - Each port is centred on the grid inside the pin's widest box, with a width of an even number of grid steps.
     - tests/test_hosts.py places 35 parameter sets with odd-5 nm lengths through both hosts and compares them by XOR on every layer.
   * - A3
     - The README's KLayout example wrote an empty GDS with exit 0, because the variant stood alone at the top of the layout.
     - medium
     - The example places the variant in a top cell.
     - tests/test_readme.py runs the example as written and finds two NMOS and two PMOS gates of 500 nm in the file.
   * - A3-2
     - KLayout answers a refused value with an empty variant and exit 0, and ignores a misspelt parameter name.
     - medium
     - The README says so, and jigdelay.klayout_library.place() raises on an unknown name, a refused value and an empty variant.
     - tests/test_hosts.py runs 10 refusals and 3 good placements through ``klayout -zz -r``.
   * - A3-3
     - The README left out the ranges of nf, l and sites that the code enforces and gave none for jd_tgate.
     - low
     - README section 2 lists every range and says that a bare number is read as um.
     - tests/test_readme.py holds the table equal to jigdelay/tech.py and to what jigdelay.units accepts and refuses.
   * - D1
     - With the Metal2 tracks of jd_pdly2b_1 running over its S1 pad at the pad's own grid row, detailed routing of the block stopped with "No access point for tap_delay/S1" (DRT-0073). The hop of tap 0 came within the Metal2 space of the via on the A pad in the same way.
     - high
     - The S1 pad reaches down to a grid row that the tracks leave clear, and each hop leaves from the leg's A strip instead of the tap stage's Y.
     - tests/test_lef_access.py finds a via on the grid for every signal pin with its Metal2 at M2.b from every obstruction, and fails a pad with Metal2 5 nm nearer; ``make block`` routes both variants.

A fresh review of the redrawn kernel then drew 60 primitive parameter sets (seed 4060) over the full ranges and 158 edge cases through the kit's DRC, alone, beside sg13g2_inv_1, sg13g2_buf_1 and sg13g2_fill_1, mirrored and in flipped rows, put 5 primitives beside each of the 84 kit core cells, and built 260 rows of its own with the row assembly. All were clean in DRC but K1, and 247 primitives and rows matched their CDL in the kit's LVS. The cells' LVS passed against the committed CDL. The reviewer did not compare the two hosts, route a block of its own or simulate. The cases below were found.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - K1
     - A jd_tap of one site alone breaks pSD.k (0.2232 um2 against 0.25 um2), as sg13g2_fill_1 alone does; it is clean beside any cell.
     - low
     - None needed. README section 2 says that a one-site jd_tap is meant to sit in a row.
     - The reviewer's DRC runs beside the 84 kit cells.
   * - K2
     - The placement search of jd_invstk grew with stack times l, so stack 4, l 10 um, nf 16 took 3 to 5 s to draw, and each edit in the KLayout host redrew it.
     - low
     - The search tries only the grid columns next to the input contact and the first drain, and stops once no later start can give a narrower cell. It examines 2 placements for that case.
     - tests/test_widths.py counts the placements that each search examines, for l 10 um and nf 16, within six (jd_invstk) and twelve (jd_tgate) per start position.
   * - K3
     - The LEF pin X of jd_holdfix_1 held a rectangle 5 nm wide, where the output tab steps out 5 nm past the strip.
     - low
     - The LEF writer splits a pin into horizontal bands wherever KLayout's trapezoid split would leave a narrower rectangle.
     - tests/test_lef_access.py refuses any pin rectangle under 0.16 um in every committed LEF and in a planted one 0.155 um wide; tests/test_cells.py holds the choice of split in both directions.
   * - K4
     - In the routed block the router reached A and X of jd_pdly2b_1 beside their designed access points, because the cell's Metal2 tracks leave the Metal2 column over A 0.61 um long, under the 0.72 um that M2.d needs at the least width. S0's column is 0.19 um from the ends of the enable tracks.
     - low
     - None in this issue. Every pin is reached and the block routes clean; the tap-select cells are laid out again with decoded enables, which moves the tracks.
     - ``make block`` and ``signoff run`` (routed) at commit f954324.

9. A block of one's own
=======================

A design of 274 instances placed and routed with the flow's defaults showed that the cells route and pass the kit's DRC and LVS, but that a user could not reach that from the README alone (U1 to U4). The Liberty of the same cells read low between its load points (A5), and the README gave the least step of jd_pdly2b_1 for corners that no run had covered (U5). flow/jigdelay.mk now carries the library into a design with one line, and the table below gives each case with its fix.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - U1
     - With ADDITIONAL_LIBS alone synthesis stops (``Module \jd_dly2_1 ... is not part of the design``), because the platform builds LIB_FILES from ADDITIONAL_TYP_LIBS.
     - medium
     - The include puts the typical Liberty in both, and the slow one in ADDITIONAL_SLOW_LIBS.
     - ``make userblock`` synthesises tests/cases/userblock, whose config.mk sets no library variable of its own (tests/test_userblock.py holds that).
   * - U2
     - Floorplan and timing-driven global placement remove buffers, and without dont_touch delete every jd_dly2_1 and jd_holdfix_1 with no warning (``[INFO RSZ-0026] Removed 19 buffers.``). DONT_USE_CELLS does not prevent it.
     - high
     - The include's PRE_FLOORPLAN_TCL (flow/pre_floorplan.tcl) sets dont_touch on every jd instance before floorplan removes anything. ph4bank takes the same include.
     - tests/test_userblock.py finds every jd instance of the RTL in the final database of userblock, built with GPL_TIMING_DRIVEN at its default of 1 (``Removed 0 buffers.`` at commit b7fea8c).
   * - U3
     - dont_touch set before global_connect leaves the jd supplies on no net (``[WARNING ODB-0383]``), the flow ends with no router violation, and only LVS finds it.
     - high
     - The hook connects VDD and VSS first and then sets dont_touch. A design's own PRE_FLOORPLAN_TCL, set before the include, runs after it.
     - tests/test_userblock.py checks VDD and VSS of every jd instance on the nets VDD and VSS, and fails six made-up cases. A copy of the flow with the hook's two steps swapped gave nine ODB-0383 warnings at floorplan and six supply pins on no net in its final database, each named by the same check (commit b7fea8c).
   * - U4
     - Layouts are never committed, so a design fails late without ``make cells``, and lib/ holds no fast corner.
     - low
     - The include stops at once with the name of the first missing layout. It adds the fast Liberty only where ``make corners`` has written it. README section 5 says both.
     - README section 5.
   * - A5
     - At 0.1 ns and 6 fF the Liberty read delays 1.8% to 3.1% low and one slew 5.3% low, from interpolation between the kit's load points 1 fF and 23.4 fF. On the Liberty of commit 2568742, jd_pdly2b_1 at code 0 read 2.8% low at 6 fF and 2.2% low at 15 fF.
     - low
     - The three load points between the kit's ends follow the drive of the output stage: 4, 12 and 40 fF for the devices of sg13g2_inv_1, and N times that for N such stages. Tables stay 5 by 5.
     - tests/test_liberty_figures.py holds jd_pdly2b_1 at 6 fF and 15 fF within 2% of a second simulation of its extracted netlist (within 1.2% on every delay and slew at commit b7fea8c), and tests/test_characterise.py holds the points of each drive.
   * - U5
     - README section 3 gave the least step of jd_pdly2b_1 as holding over every corner of the specification, but ``signoff run`` measures it at typical and slow only. At the fast corner it is smaller.
     - low
     - README section 3 names the corners of each figure. ``make corners`` runs the bench pdly2b at ff, sf and fs through ``signoff sim`` (signoff/jigdelay-corners.toml) into build/corners.
     - ``make corners`` at commit b7fea8c.

A fresh review then took the include as a user would, from README section 5 alone, with designs of its own run through the flow to placement, clock tree or the end: the include before and after the design's settings, a design's own hooks, floorplans by utilization, hierarchical RTL and synthesis, no jd instance, tied selects, a jd output of 32 loads, a jd input on nets of 2 to 32 loads, a jd cell on the clock, missing and stale layouts and relative homes. The plain case, hierarchy, utilization and a design without jd cells passed. It did not run multiple corners, DRC or LVS of the final layout, ``make test`` or ``signoff run``. The cases below were found. It also proposed to drop ``function`` from the Liberty of X, so that the resizer no longer sees a buffer. That is not taken, because synthesis, equivalence checks and signoff's logic check read the function.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - A jd input on a net of more than eight loads stops timing-driven global placement (``[ERROR RSZ-3006] Failed to insert buffer before loads``), because the load is dont_touch.
     - high
     - PRE_GLOBAL_PLACE_TCL (flow/pre_global_place.tcl) puts the other loads of a jd input's net of more than four loads behind an sg13g2_buf_1, after the flow has removed its buffers and before global_placement, so the jd cells stay dont_touch. Lifting dont_touch for global_placement was tried first: timing-driven placement then removed jd_holdfix_1 and jd_dly2_1 of userblock, so each lift now stops the flow if a jd instance is gone.
     - The jd_holdfix_1 of tests/cases/userblock sits on a net of ten loads, with GPL_TIMING_DRIVEN at 1; ``make userblock`` and tests/test_userblock.py. A copy of the include of commit 6858a7b without that step stopped userblock at global placement with RSZ-3006 on the net launch[0].
   * - F2
     - A jd cell on a clock net stops the clock tree (``[ERROR ODB-0370] Attempt to disconnect term A of dont_touch instance``).
     - high
     - PRE_CTS_TCL (flow/pre_cts.tcl) lifts dont_touch for clock_tree_synthesis alone. ph4bank's own scripts for step_head are dropped for it.
     - The jd_dly2_1 on the clock of tests/cases/userblock; ``make userblock`` and ``make block``.
   * - F3
     - A design's hook path written with names that the flow sets later (``$(DESIGN_HOME)/$(PLATFORM)/$(DESIGN_NICKNAME)/pre.tcl``) was read before they existed, and floorplan could not find the file.
     - medium
     - The include keeps the design's setting as written and expands it when the flow reads it.
     - tests/test_flow_include.py, a hook written with DESIGN_HOME and DESIGN_NICKNAME.
   * - F4
     - A hook set on the make command line, or with = after the include line, replaced the include's hook, and jd_dly2_1 and jd_holdfix_1 were removed with exit 0.
     - medium
     - A hook on the command line stops the flow with a message. One set after the include cannot be seen from it, so README section 5 says that hooks are set before the include line, and the clock tree hook stops the flow when a jd instance of the synthesised netlist is gone.
     - tests/test_flow_include.py for the command line. A hook after the include line is caught by the clock tree hook (3F4b, section 11).
   * - F5
     - A hook added to with += named two scripts in one ``source`` and stopped floorplan.
     - low
     - README section 5 says that hooks are set with =, and only the lists are added to.
     - README section 5.
   * - F6
     - A layout left from an older checkout was placed in the outline of the new LEF with exit 0 (a 39.8 um jd_pdly2b_1 in 22.56 um).
     - medium
     - The include stops unless the LEF that ``make cells`` wrote beside the layouts equals the committed one.
     - tests/test_flow_include.py, a stale and a missing build LEF.
   * - F7
     - The flow's CDL target stopped (``[ERROR ODB-0287] Master jd_dly2_1 was not in the masters CDL files``).
     - low
     - The include adds cells/jd_*.cdl to the platform's CDL_FILE.
     - tests/test_flow_include.py reads CDL_FILE. The CDL target is not run in CI.
   * - F8
     - README section 4 still put the load index on the kit's points.
     - low
     - Reworded with the load points of each drive.
     - README section 4.
   * - F9
     - A JIGDELAY_HOME relative to the design's folder was not found, because the flow resolves it from FLOW_HOME.
     - low
     - README section 5 says that the path is absolute or relative to FLOW_HOME.
     - README section 5.
   * - F10
     - Without layouts, the flow's clean targets stopped on the missing layout.
     - low
     - The include checks layouts only for goals other than clean ones.
     - tests/test_flow_include.py, clean_all with no build folder.

10. The four-phase generator
============================

jd_ph4gen_1 was drawn on the dense primitives, characterised with its four arcs in one transient and clocked into ph4bank in place of the stand-in chain of jd_dly2_1. The findings of the architecture's review that concern it, and the cases that drawing and measuring it raised, are given below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - N1
     - Splitting the cell's energy four ways would fail signoff's arcs check, which compares each output pin with the whole energy of one input toggle.
     - high
     - Each phase pin carries the whole internal energy of one CLK cycle, less leakage and the C V2 of all four loads. README section 3 says that a sum over the pins counts it four times.
     - ``signoff run`` (arcs) on jd_ph4gen_1; tests/test_characterise.py and one table point in tests/test_liberty_figures.py (item C4).
   * - N2
     - d is bound by the hold cap, the slow overlap and the fast slack at once, and the window closes if the chain of d slows less than the fix at the fast corner.
     - high
     - d is 255.9 ps at typical (Liberty at 0.1 ns and 42 fF), inside 250 to 270 ps, from a chain of unstacked inverters. Its ratio is 0.68 at ff and -40 C on the extracted netlist and 1.58 at the slow corner in the Liberty, 0.01 past the band of 1.49 to 1.57. Shorter chains with a single stage of l 0.75 to 0.85 um reached 1.51 to 1.55, but put the duty of PH2 at 46.5% at the slow corner and -55 C.
     - tests/test_ph4gen.py held d in its band and the slow ratio as a listed miss. The resize of section 11 (3G4) meets both: 1.53 at slow in the committed Liberty, and 0.669 at fast in the Liberty of ``make corners`` at commit 38fc7b5.
   * - N3
     - A clock tree ahead of CLK shortens its high time, which the bench's ideal clock hides.
     - medium
     - The bench drives CLK at 49%, the low end of the cell's range.
     - The ph4gen rows of ``signoff run``. The duty cycle at the pin in the block comes with the four-group block (project:case:clk_duty_in_block).
   * - N4
     - The study's mismatch sigmas would come from samples that ``signoff run`` empties first.
     - medium
     - None in this issue. The study runs samples of its own with the four-group block.
     - Pending (project:case:hold_mismatch_margin).
   * - N5
     - Every stage is a primitive of at least 3 sites, so the long delay cells cannot reach the old widths.
     - medium
     - None in this issue. It comes with jd_dly4_1 and jd_dlystk_1.
     - Pending (project:cell:jd_dly4_1, project:cell:jd_dlystk_1).
   * - DR2
     - At T = 1.0 ns and d = T/4, T/2 - d fell under 100 ps at the slow corner.
     - high
     - T = 1.2 ns and d = 255.9 ps at typical, 247.1 ps since the resize of section 11 (3G4).
     - The ph4gen rows of ``signoff run`` at both CI corners over the sweep and the samples (README section 3), and of ``make corners`` at commit 5d1adb7: the least overlap is 156.3 ps at ff (-55 C), 221.1 ps at sf and 216.5 ps at fs.
   * - DR3
     - Measured as the time both phases are high, an inverted PH2 still read a positive overlap.
     - high
     - The overlap is signed and ordered (jigdelay/phases.py). With PH2 and PH4 swapped the least overlap reads about -(0.51 T - d), -356 ps on PH4 to PH1, rather than the -d of the architecture's review, because d is under T/4.
     - tests/test_ph4gen_bench.py feeds the measurement an inverted PH2 and expects a negative figure; the fault ph4_bypass fails spec:ph4_overlap in ``signoff run``.
   * - S1
     - The bench loads each phase with 42 fF, not with the flip-flop clock pins and wire that it stands for.
     - low
     - None needed. A second simulation of the bench deck with eight extracted sg13g2_dfrbpq_1 clock pins and 20 fF on each phase moves the least overlap by 0.59 ps at typical and 0.73 ps at slow, against 3 ps.
     - benches/ph4gen_second.py at commit 81b2204, one run at each CI corner.
   * - S2
     - The bench's overlap arithmetic could swap an edge or a pair.
     - low
     - None needed. The least overlap agrees with the hand figure min(d, T/2 - d), each side less its duty error from the printed duty cycles, within 1.40 ps at typical and 0.00 ps at slow, against 5 ps.
     - benches/ph4gen_second.py at commit 81b2204; tests/test_ph4gen_bench.py holds the hand figure on both sides.
   * - G1
     - The first layout put the always-on jd_tgate of PH3 right of its phase stage, so the pad-row track that fed the stage ran over its outputs, and the chain's track ran over PH1 and CLK. CLK, PH1 and PH3 had no access point clear of Metal2.
     - medium
     - Each always-on jd_tgate lies at an end of the cell, before its phase stage, with EN leaving at the foot of its pin to VDD on the left and EN_N at the head of its pin to VSS on the right. The chain's track runs a row above the pad row. A stage of several fingers takes its access point on its join band, without a tab that left slivers in the pin.
     - tests/test_lef_access.py on lef/jd_ph4gen_1.lef; the kit's DRC and LVS in ``signoff run``.
   * - G2
     - Under mismatch at the typical corner the least duty of the four phases reaches 46.8%, under the 47% of the specification, and no specification row samples the duty.
     - low
     - None. The duty rows are judged at the corners and temperatures only.
     - ``signoff sim`` of the ph4gen bench at commit 13d5da3, on an earlier layout of the same circuit. After the resize of section 11 (3G4) the typical samples keep 47.7% to 52.0% (``signoff run`` at commit 38fc7b5), and the case is closed.
   * - G3
     - At sf_1p20V_25C the duty of PH2 falls to 46.3% to 46.6% over -55 C to 150 C, under the 47% of the specification, while ff and fs keep 47.3% and 48.6% at least. Each path through the chain of d has two long-channel stages pulling one way and one the other, so a process that favours one device type moves the rising and falling delays of d apart.
     - medium
     - None in this issue. A chain with an even number of long-channel stages balances both paths, and is to be sized against the slow ratio of N2.
     - ``make corners`` at commit 5d1adb7. Closed by the resize of section 11 (3G4): 48.5% to 51.3% at sf in ``make corners`` at commit 38fc7b5.

11. Cases of the third review
=============================

The architecture's third review measured jd_ph4gen_1, the redrawn primitives and the flow include from outside the project and found the cases G1 to G5, and its review of the revised plan found F1 to F5. They keep those numbers here with a leading 3, because sections 9 and 10 already use G and F. The table below gives each case that has been taken, with its fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 3G1
     - jd_ph4gen_1 tied the enables of its always-on jd_tgate stages through Via1 0.155 um inside the rail bands, with Metal2 strips from there into the cell (Via1 at x = 0.385, 4.5, 23.365 and 27.25 um). Where a TopMetal1 stripe crosses a row, the grid drops a Via1 array and a Metal2 landing on the rail beside them, so the user's block failed the kit's DRC (M2.a and V1.b at 72.43, 71.94) wherever the placer put the cell under a stripe. CI ran the routed check on ph4bank alone, whose jd_ph4gen_1 no stripe crossed.
     - high
     - No Metal2 or Via1 of a cell lies within 0.43 um of its top or bottom edge: the grid's Metal1 strip reaches 0.22 um into the cell and holds its stack, and a cell's Metal2 keeps M2.b (0.21 um) from it, which is also V1.b (0.22 um) from a grid Via1 enclosed by V1.c. Access points lie on the grid rows from 0.84 to 2.94 um. The tie vias of jd_ph4gen_1 now sit 0.575 um inside the edge and Metal1 carries each tie to its rail, with the cell 58 sites wide as before. tests/cases/userblock fixes every jd instance across a stripe, and ``make test`` runs ``signoff run signoff/userblock.toml --only routed``.
     - tests/test_rail_band.py reads every cell, a planted Via1 5 nm into each band and one at its edge, Metal2 in the band, and the primitives at the 32 + 8 + 2 corners of their ranges; the row check of tests/test_cells.py includes the band. The layout of commit 5187905 fails it with four Via1 and four Metal2 shapes. tests/test_userblock.py holds the grid's stack inside the strip (Metal2 0.145 um and Via1 0.095 um from the rail's centre) and every jd instance under a stripe crossing. ``signoff run signoff/userblock.toml --only routed`` with that placement: at commit 5187905 FAIL, three V1.b at (71.34, 71.69); at commit 2f357d1 PASS, 6 of 6 items. ``signoff run`` at commit 2f357d1 passes every check but the pending spec rows.
   * - 3F3
     - The user's block has one TopMetal1 stripe of each supply, whose landing covers 1.84 um, so one placement meets at most one of jd_ph4gen_1's four intrusions, and a layout that fails in another block could pass the user's.
     - high
     - None beyond 3G1. The band test reads every cell's whole layout, and the user's block stays the end-to-end case.
     - tests/test_rail_band.py, as for 3G1.
   * - 3G2
     - The include's placement hook put the other loads of a busy net behind a buffer, and those held a second jd input, which is dont_touch, so the flow stopped (``[ERROR RSZ-3006] Failed to insert buffer before loads for net launch\[0\]``, ``ODB-1211 ... Load pin 'second_gate/A' is dont_touch``). One register on the selects of several jd_pdly2b_1 stopped the same way.
     - high
     - The hook moves only the loads that are not jd inputs, behind one sg13g2_buf_1 for each net, and never moves a jd input. A net left with more than four jd inputs is dont_touch, because timing-driven placement would otherwise try to buffer it.
     - tests/cases/userblock: launch[0] with a jd_holdfix_1, a jd_dly2_1 and nine other loads; select[0] on S0 of two jd_pdly2b_1 and four flip-flops; select[1] on S1 of both and nine jd_dly2_1, so that net is dont_touch. tests/test_userblock.py holds every jd input on its RTL net in the final database. The include of commit e5cb793 stopped on this design with RSZ-3006 on launch[0]. A probe design with one register on S0 and S1 of eight jd_pdly2b_1 routed with the new hook, and stopped with RSZ-3006 on select[0] with the dont_touch of the net taken out; it is not part of CI.
   * - 3G3
     - With the flow's default clock tree, a design clocked from jd_ph4gen_1 got two sg13g2_buf_4 on PH1 and none on PH2, so the step at the flip-flops fell from 256 ps to about 105 ps.
     - high
     - The include's floorplan hook sets dont_touch on every net that jd_ph4gen_1 drives. Its clock tree hook holds CLK of each jd_ph4gen_1 off its net while clock_tree_synthesis runs and puts it back on that net afterwards, so the phases carry no clock during the tree and get no tree, and CLK is on the root ahead of the tree's buffers. A design whose registers all run on phases gets no tree. ph4bank drops its own CTS_ARGS and phase hook for it.
     - The include's final report hook writes jigdelay_phases.rpt from OpenSTA on the final database and SPEF. In tests/cases/userblock, four flip-flops on PH1 and four on PH2 with no phase setting of the design's own: the step at the registers is 255.7 ps against d of 255.7 ps at the cell's pins (within 5%), and no phase net holds a buffer (tests/test_userblock.py). ph4bank's hold study on the block built through this include gives the same slacks and steps as at commit 81b2204 (doc/hold_study.rst).
   * - 3F4
     - ph4bank set its own CTS_ARGS and phase dont_touch, and the user's block had no flip-flop on a phase, so removing the include's phase handling would have left CI green.
     - medium
     - The user's block clocks four flip-flops from PH1 and four from PH2, and sets no phase or clock tree setting of its own.
     - tests/test_userblock.py, as for 3G3; tests/test_userblock.py also holds that the design's config.mk sets no hook but its placement.
   * - 3F5
     - The tree on the root clock put at least one buffer ahead of CLK, and one sg13g2_buf_4 takes a 50% clock to 48.9% at typical and 48.2% at slow, outside the pin's 49% to 51%, with nothing to report it.
     - medium
     - CLK is put back on its own net ahead of the tree's buffers, and the include's report gives the duty cycle at the pin against 49% to 51%.
     - jigdelay_phases.rpt of tests/cases/userblock: 49.999% at typical, where it was 49.71% with CLK on a leaf of the tree at commit 2f357d1; tests/test_userblock.py fails outside the range, with cases at 48.99% and 51.01%.
   * - 3F4b
     - A design's hook set after the include line replaced the include's hook, floorplan and placement then removed the jd cells (``[INFO RSZ-0026] Removed 19 buffers.``), and the clock tree hook counted only the jd instances that were left.
     - medium
     - The clock tree hook reads the jd instances of the synthesised netlist (1_2_yosys.v) and stops the flow with their names when any is gone. A hook set on the command line still stops the flow at once.
     - tests/cases/latehook sets its floorplan hook after the include line; ``make latehook`` runs it to the clock tree, where it stops with "2 jd instances of the synthesised netlist are gone before the clock tree (delay_gate, hold_fix)", which tests/test_flow_include.py reads. The netlist reader fails on a missing netlist and on one without a module.
   * - 3U1
     - README section 5 did not say how a design's SDC treats the phases, what an open phase output gives, at which corner the flow repairs timing or how wide a core the grid's straps need, and it said that CTS_ARGS served ph4bank alone while section 6 said that the default tree would buffer the phases.
     - low
     - README section 5 gives one create_clock on the root, propagated through the cell's arcs, an open phase reported under min_capacitance, repair at the typical corner unless CORNERS is set, a core of at least about 54 um, and ph4bank's own settings, none of which concern the clock.
     - README sections 5 and 6.
   * - 3G4
     - jd_ph4gen_1 missed its duty limit at sf (PH2 46.3%), its overlap limit at slow and 150 C with 10 fF on PH1 and 80 fF on PH2 (85.3 ps), and its duty limit at typical with 0.33 ns CLK edges (46.6%). PH1 rose 15.5 ps later than it fell at sf before the chain of d added 13 ps more, and the chain slowed by 1.58 at slow, past 1.57.
     - high
     - Resized to Section 5: the chain of d is a stack of three (nmos 0.30 um, pmos 0.74 um, l 0.195 um) and an inverter like the input one, which slows by 1.53 at slow and 0.669 at fast. Each stage of a phase path is sized so that its rising and falling delays move alike at the skewed corners and over temperature (input 0.93 / 1.24 um, drivers of three inv_1 fingers, splitters 0.38 / 0.75 um in two fingers, jd_tgate nmos 0.84 um, PH3 and PH4 stages nmos 0.93 um in four fingers). The phase edges stay within 10% of sg13g2_buf_4. The cell is 53 sites, clear of the rail band. The bench ph4gen_range and max_transition 0.15 ns on CLK state the input range. Candidate chains were laid out and extracted in a scratch copy of the project and simulated at all five corners, which is not part of the repository: single inverters of l 0.6 and 1.0 um and a stack of four at the least length slowed by 1.58 for the first edge from rest, and a stack of two at l 0.34 um by 1.53 but moved the duty of PH2 by 2% between -55 C and 150 C.
     - ``signoff run`` at commit 38fc7b5: least overlap 214.0 ps over the sweep, duty 47.7% to 51.7%, the range bench 171.1 ps and 47.5% to 51.8%, mismatch 220.2 ps (typical) and 199.8 ps (slow). ``make corners`` at commit 38fc7b5: every ph4 row met at ff, sf and fs, least overlap 131.2 ps (range, ff, -55 C), duty 47.97% to 51.82%. tests/test_ph4gen.py holds d, the slow ratio and the phase edges from the committed Liberty.
   * - 3G4b
     - The stack of d keeps part of the charge of its inner nodes from one edge to the next, so d depends on how long CLK has run: 239.8 ps at a 1.2 ns period and 247.1 ps for an edge from rest at typical, 360.0 ps and 378.2 ps at slow. The Liberty takes each edge from rest.
     - low
     - None. A timing tool sees the longest d, which is the one that is hardest on hold, and the overlap is judged on the running clock by the benches. README section 3 states both figures.
     - The ph4gen bench and the Liberty at commit 38fc7b5.
   * - 3G4c
     - Over 30 mismatch samples at the slow corner and 125 C the phase duty cycles spread from 45.6% to 53.7%, and the standard deviation of d is 4.5 ps at typical.
     - medium
     - None in this issue. No specification row samples the duty at slow; the hold fix of the four-group block is sized against the larger spread.
     - ``signoff run`` at commit 38fc7b5; pending (project:case:ph4_duty_mismatch_slow, project:case:fix_window_in_block).
   * - 3F1
     - The slow budget of Section 5 had no load term, and with the load range and the 3% duty allowance d could be at most 241 to 247 ps, under the band's 250 ps.
     - high
     - The band of d is derived again from the measured figures: at least 234 ps, so a fixed path of ph4bank keeps at most 35% of its fix where it binds, and at most 267 ps, so the slow overlap keeps 100 ps past the budget's 91 ps of losses at the measured slow ratio of 1.53. d is 247.1 ps at typical in the Liberty.
     - tests/test_ph4gen.py, the band and its derivation.
   * - H35
     - The hold study held every fixed direct path to 35% of its fix at every corner, where Section 10 states the corner that binds. With d now slowing by 1.53 and the fix by 1.60, ph4bank's paths left 32% to 48% of the fix at slow while they bind at typical with 15% to 32%.
     - medium
     - The study takes each path's share of its fix at the corner where that path's slack is least.
     - tests/test_hold_study.py: a path over 35% at the corner that binds fails and one over 35% elsewhere passes, with the corners in both orders; the hold study at commit d173f1d passes, and holdfix_halved is still caught in ``signoff run``.
   * - S2b
     - The hand figure of benches/ph4gen_second.py took one d for both clock edges, and the resized chain passes the falling edge of CLK 13 ps slower than the rising one at slow, so the hand figure missed the bench by 12.8 ps.
     - low
     - The pairs after PH3 take d from the rise of PH3 to the rise of PH4.
     - tests/test_ph4gen_bench.py, a case where only that d binds; benches/ph4gen_second.py at commit 7b8d05f: within 3.87 ps at typical and 0.02 ps at slow, against 5 ps.


12. The four-group block
========================

ph4bank was built again with 32 flip-flops in four groups on PH1 to PH4, and its hold study took the margin of mismatch from samples of its own, the duty of the clock at jd_ph4gen_1 and setup. Q1 to Q5 came up on the way, and a fresh review of the change then ran the study on about 40 damaged copies of its inputs and found R1 to R8. Q1 stands in signoff/pending, Q4 needs no fix, Q5 is stated, and the rest are fixed or, where a row says so, left with their reason.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - Q1
     - The step from PH3 to PH4 differs from the step from PH1 to PH2, in the cell's Liberty (227.6 against 247.1 ps at typical, 149.2 against 165.4 ps at fast, 383.9 against 378.2 ps at slow) and in the block, because the chain of d passes the two edges of CLK at different speeds. One jd_holdfix cell sized for the PH1 to PH2 paths leaves the PH3 to PH4 paths 63% to 65% of their fix where they bind, and no size keeps both pairs within the margin and the cap.
     - medium
     - None in this issue. The chain of d needs its rising and falling delays matched at every corner, which means a new size of jd_ph4gen_1 and its specification runs. The fix is sized for the pair that needs the most, so every path holds by its margin.
     - Pending (project:case:ph4_step_asymmetry and the rows project:hold:ph4bank:cap); the study at commit 7f73573.
   * - Q2
     - The study's own mismatch samples give three standard deviations of d less the fix of 15.8 ps at typical, 29.3 ps at slow and 10.3 ps at fast, and with the fix of 60 ps the block held by 3.5 ps at typical and missed hold by 1.8 ps at fast.
     - high
     - The first stage of jd_holdfix_1 is narrower and longer (nmos 0.15 um, pmos 0.45 um, l 0.19 um), which brings the fix in the block to 84 to 95 ps at typical and 55 to 62 ps at fast, under 2 fF of input, with a spread of 5% over temperature. The sizes came from a sweep of 254 stand-ins of the extracted cell in a path bench between two extracted sg13g2_dfrbpq_1, outside the repository.
     - The study at commit 7f73573: fixed holds by 30.7, 62.2 and 16.4 ps at typical, slow and fast against margins of 20.2, 36.6 and 13.3 ps. The slower first stage takes the output slew 19% past the kit's _1 gate (project:case:holdfix_output_slew, a listed miss in tests/test_liberty_figures.py).
   * - Q3
     - The study split the flip-flops into two groups at the middle of their clock arrivals, which cannot tell four groups apart, since PH3 and PH4 arrive half a period later.
     - medium
     - The study groups flip-flops by the pin that drives their clock net, and a direct path runs between two such groups.
     - tests/test_hold_study.py: flip-flops on one clock leave no direct path; the study reports the steps per pair of groups.
   * - Q4
     - The hand figure of a direct path from the Liberty tables at the loads that OpenSTA reports lies up to 0.97 ps under OpenSTA on the SPEF, because OpenSTA drives each phase net at its effective capacitance.
     - low
     - None. The hand figure stays within the 1 ps of the check, and on pin loads the two agree within 0.001 ps.
     - tests/test_hand_path.py at both CI corners in both variants.
   * - Q5
     - The study cannot see where a path binds when the corner that binds is not run: CI runs typ and slow, while every direct path binds at fast.
     - low
     - ``make corners`` runs the study at fast, and the open rows of the cap name the figures at fast; CI judges the cap at the corners that it runs.
     - ``make corners``; the rows project:hold:ph4bank:cap in signoff/pending.
   * - R1
     - A row of an open cap break hid a break of any size: with every delay of jd_holdfix_1 doubled the paths kept 68% to 84% of their fix and the study stayed open, so an oversized fix passed.
     - high
     - Each row gives the share that it allows ("up to N% of the fix"), and a share past it fails.
     - tests/test_hold_study.py: 50% under rows of 50% and 49.9%.
   * - R2
     - A short or broad row (project:hold:ph4bank:*) hid breaks of the mismatch margin, and a row too short to name a corner was never found unused.
     - high
     - A row of the study must read project:hold:TOP:cap:CORNER:ENDPOINT with its ceiling, or the study fails; the margin is never listed; a row is unused when it covers a path where that path binds and nothing breaks.
     - tests/test_hold_study.py: broad, short, margin, ceiling-less and doubled rows refused; a margin break under a listed cap row fails; a row of a corner where no path binds is not judged.
   * - R3
     - A flip-flop whose CLK was left open in the netlist passed, since the study counted clock pins, not clocked pins.
     - high
     - A flip-flop whose clock pin reaches no net fails the study.
     - tests/test_hold_study.py: a clock pin with no source.
   * - R4
     - The study's inputs from the flow (6_final.v, .spef, .sdc) were not digested, so a SPEF with a phase net's capacitance cut to 1%, another design name or an SDC with an added clock latency passed.
     - medium
     - ``make block`` writes the digests of the copied results, and the study refuses any that changed or went away.
     - tests/test_hold_study.py: one byte added to a SPEF; tests/test_block.py: a changed, a missing and an unlisted result.
   * - R5
     - The list of inputs took a name listed twice, left out the fast Liberty that the flow reads where it exists, and leaves out the layouts, the platform's files and the tool versions.
     - medium
     - A name listed twice is refused, and the fast Liberty of ``make corners`` is listed where it exists. The layouts are rebuilt by every ``make cells`` and the include holds them to the committed LEF, and the platform and tools change with the machine, so they are not listed (README section 6).
     - tests/test_block.py: a name listed twice.
   * - R6
     - The mismatch cache was trusted: a kept sigma of zero or a negative one was taken, a garbled file stopped the study with a traceback, and the key left out the kit's models.
     - medium
     - Kept samples are reduced again from their values with the sampler's own checks, a garbled file is a failure line, and the key holds the kit's models and start-up file.
     - tests/test_hold_study.py: a garbled, a short and a zero kept file.
   * - R7
     - The study's samples and ``--liberty build/lib`` are not tied to the committed views: an extracted netlist of the old fix was sampled without a word.
     - low
     - None. ``make`` and CI extract and characterise before the study, and doc/hold_study.rst says that the study trusts them.
     - doc/hold_study.rst, section 2.
   * - R8
     - The duty was taken from the late rise to the late fall alone, and a Liberty of the wrong corner was caught only when ``bare`` stopped violating. In ph4bank the duty is 50.0% by construction.
     - low
     - The duty is taken from the late rise to the early fall and from the early rise to the late fall, and each Liberty must be the library of its corner by name. README section 6 says that the duty check cannot fail in ph4bank.
     - tests/test_hold_study.py: both duty extremes just past 49% and 51%, and a slow Liberty given for typical.


13. The high end of the CLK duty range
======================================

The ph4gen benches were run with CLK high for 51% of T as well as 49%, and the chain of d and the splitters were resized.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - At 51%, PH4 fell to 45.1% and PH2 reached 54.0% at slow and 150 C.
     - medium
     - Two inverters after the stack of d, weaker driver pmos, wider gate pmos: 47.0% to 51.8% at every corner.
     - The clk51 rows of signoff/jigdelay.toml.

14. Statements of the README
============================

Two statements of the README claimed more than holds.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D2
     - Setup was claimed at every endpoint, but dout[15:8] miss it, and no load range of the phases was stated.
     - low
     - Sections 3, 5 and 6 narrowed.
     - OpenSTA on the SPEF of both variants.

15. Unequal CLK edges
=====================

The CLK port allows a rise and a fall of different length, which the ph4gen benches did not drive.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D3
     - A rise and a fall of unequal length at CLK move every phase's duty, to 45.9% at slow and 150 C.
     - medium
     - None: faster input stages leave the chain's swing over corners, and paired stacks break d's slow ratio.
     - The ph4_edges rows of signoff/jigdelay.toml.
