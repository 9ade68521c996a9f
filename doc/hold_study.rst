=====================================
ph4bank hold study
=====================================

1. Study
========

The block ph4bank clocks four groups of eight flip-flops from PH1 to PH4 of a jd_ph4gen_1 on the clock input. Group B follows group A and group D follows group C by the phase step d, so a direct path from group A to group B or from group C to group D must hold against d. The block is built in two variants. ``bare`` has direct wires on those paths and must miss hold at every corner that is run. ``fixed`` has a jd_holdfix_1 on each direct path and must hold at every corner that is run, with a slack of at least three standard deviations of the mismatch of d less the fix, and at most 35% of the fix at the corner where the path binds.

The study times both variants with OpenSTA on the routed netlist and its extracted parasitics. Clocks are set to propagated by the study itself, because ideal clocks hide d and both variants would pass. The committed jigdelay Liberty is read, not the one just built, so the fault holdfix_halved (section 5) acts on what the study reads. The flow reads the same revision of the kit Liberty, the one under PDK_ROOT (block/config.mk).

2. Running the study
====================

``python3 block/hold_study.py`` runs one OpenSTA process (block/hold_study.tcl) for each variant and corner, two at a time, and reads every path relative to the project root. The corners are the CI corners, typ_1p20V_25C and slow_1p08V_125C, unless ``--corners`` names others. A corner needs Liberty from both the kit and the project, so sf and fs cannot be run. ``--liberty build/lib`` takes the jigdelay Liberty that ``make corners`` writes, and ``make corners`` runs the study so at fast_1p32V_m40C. The inputs of one run are listed below.

.. list-table::
   :header-rows: 1

   * - Input
     - Path
   * - Routed netlist of module ph4bank
     - build/block/VARIANT/6_final.v
   * - Extracted parasitics
     - build/block/VARIANT/6_final.spef
   * - Constraints
     - build/block/VARIANT/6_final.sdc
   * - Digests of the block's inputs
     - build/block/VARIANT/inputs.sha256
   * - Kit Liberty
     - $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_CORNER.lib
   * - jigdelay Liberty
     - lib/jigdelay_CORNER.lib
   * - Extracted netlists of jd_ph4gen_1 and jd_holdfix_1, for the mismatch samples
     - build/extracted/CELL.spice

Each run writes its log to build/block/hold_study/VARIANT_CORNER.log, and the study writes the figures below to build/block/hold_study.json for each variant and corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - worst_hold_slack_ps
     - least slack of the flip-flop hold checks
   * - violating_endpoints
     - flip-flop hold checks with a negative slack
   * - setup
     - count, violations and worst slack of the flip-flop setup checks at the block's period
   * - phase_step_ps
     - for each pair of clock groups, late clock arrival at the capture flip-flop less the early arrival at the launch flip-flop, least and greatest over the direct paths
   * - clock_arrival_ps
     - least and greatest clock arrival at the flip-flops of each clock group
   * - clock_duty
     - rise, fall and duty cycle of the clock at the CLK pin of each jd_ph4gen_1
   * - direct_paths
     - for each direct path, its slack, clock groups, phase step, fix cells and fix delay, the slack as a share of the fix delay, and the slack less half the fix delay
   * - other_checks
     - removal, recovery and the checks at ports, which judge nothing

A clock group is the set of flip-flops whose clock nets one pin drives, such as phase_gen/PH2. A direct path is a hold path between flip-flops of two clock groups with no cell on it other than jd_holdfix cells.

The study takes its own 30 mismatch samples at each corner that it runs (block/hold_mismatch.py). One deck holds the extracted jd_ph4gen_1, its phases at 42 fF and its clock at the block's period of 1.5 ns, and one jd_holdfix_1 with a 0.1 ns input edge and 6 fF, on the kit's mismatch models, with seeds 20261201 to 20261230 at every corner and one ngspice thread per run. Each sample gives both steps of the cell (PH1 to PH2 and PH3 to PH4) and both edges of the fix, and the margin is three times the largest standard deviation of a step less a fix edge. The samples of a corner are kept in build/block/hold_mismatch with the digest of the deck, the sampler, the netlists and the kit's models, and run again only when that digest changes. Kept samples are reduced again from their values, so a kept file with too few samples, a value that is no positive number or no spread fails as a fresh run would. The extracted netlists are not compared with the CDL of the cells, so the study trusts ``make extract`` to be current, as ``make`` and CI run it first. Two workers take about 40 s for both CI corners.

The study passes when ``bare`` has at least one violating endpoint and ``fixed`` has none, at every corner that it runs, and when its direct paths keep to these rules: every run times the same number of them, each one violates in ``bare``, each one in ``fixed`` holds by the margin of its corner, and each one in ``fixed`` passes a hold fix that leaves at most 35% of its delay as slack at the corner where its slack is least. The clock at each jd_ph4gen_1 must have a duty cycle of 49% to 51%, from its late rise to its early fall and from its early rise to its late fall, and no flip-flop may miss setup. Every flip-flop of the netlist must have a clock net and a clock arrival, and every jd_ph4gen_1 a clock duty, so that none is left untimed. Each Liberty must be the library of its corner by name. A variant older than its inputs, or whose copied results changed since ``make block``, is refused, as are a missing file, variant or corner, a failed OpenSTA or ngspice run, a report line that cannot be read, a summary that disagrees with the listed endpoints, a driver without parasitics and a run without a direct path. Every failure prints one line starting with "hold study fails", and the study exits with 1. A violation in ``fixed`` is named with the words "violating hold endpoints", which the fault holdfix_halved looks for.

A break of the cap is named by a key such as project:hold:ph4bank:cap:fast_1p32V_m40C:bank_b_1/D. A row of signoff/pending whose key matches it, with * allowed in the corner and the endpoint, lists it as open up to the share of the fix that its reason gives as "up to N% of the fix": the study prints it with "hold study open" and exits with 0, and a share past the row's ceiling fails. A row that covers a path at the corner where that path binds, under which nothing breaks, fails the study, so that a row outlives no miss. A row of this study in any other form is refused, and the margin of mismatch is never listed.

3. Last run
===========

The figures below come from ``make``, ``python3 block/hold_study.py`` and ``python3 block/hold_study.py --liberty build/lib --corners typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C`` on the cell of commit 1c01919 on 2026-12-21, with OpenSTA 3.1.0, the kit's Liberty under PDK_ROOT and the committed lib/ (build/lib for fast_1p32V_m40C). Each variant has eight flip-flops in each group and eight direct paths.

.. list-table::
   :header-rows: 1

   * - Variant
     - Corner
     - Worst hold slack (ps)
     - Violating endpoints
     - Three standard deviations (ps)
     - Fix delay (ps)
     - Worst setup slack (ps)
   * - bare
     - typ_1p20V_25C
     - -67.0
     - 8
     - 18.9
     - -
     - 510.9
   * - bare
     - slow_1p08V_125C
     - -96.9
     - 8
     - 33.2
     - -
     - 535.6
   * - bare
     - fast_1p32V_m40C
     - -45.5
     - 8
     - 12.5
     - -
     - 487.8
   * - fixed
     - typ_1p20V_25C
     - 32.7
     - 0
     - 18.9
     - 86.8 to 95.4
     - 512.8
   * - fixed
     - slow_1p08V_125C
     - 44.1
     - 0
     - 33.2
     - 136.2 to 150.1
     - 538.9
   * - fixed
     - fast_1p32V_m40C
     - 19.6
     - 0
     - 12.5
     - 57.0 to 62.8
     - 488.9

The clock at phase_gen/CLK has a duty of 50.0% at every corner, because no tree buffer stands ahead of it and the SDC clock is ideal, so in this block the duty check cannot fail. The mismatch samples give the figures below, each a mean and a standard deviation over 30 samples.

.. list-table::
   :header-rows: 1

   * - Corner
     - PH1 to PH2 (ps)
     - PH3 to PH4 (ps)
     - Fix, rising output (ps)
     - Fix, falling output (ps)
     - Largest standard deviation of a step less the fix (ps)
   * - typ_1p20V_25C
     - 245.1, 4.53
     - 238.4, 4.62
     - 126.6, 4.00
     - 133.7, 2.27
     - 6.29
   * - slow_1p08V_125C
     - 379.8, 8.19
     - 392.8, 8.54
     - 190.0, 6.89
     - 186.2, 3.86
     - 11.07
   * - fast_1p32V_m40C
     - 163.3, 2.64
     - 156.7, 2.71
     - 89.6, 2.95
     - 100.0, 1.48
     - 4.16

The standard deviation of d at typical, 4.53 ps, lies near the 5.9 ps of the mismatch samples of the ph4gen bench in ``signoff sim`` on the cell of commit 1c01919, a second simulation with other seeds at a 1.2 ns period.

Every direct path binds at fast_1p32V_m40C and holds there by its margin of 12.5 ps. The fix is sized for the PH1 to PH2 paths, which keep 19.6 to 23.5 ps at fast, 33% to 38% of their fix, so three of four pass the cap of 35%. The PH3 to PH4 paths keep 30.0 to 35.8 ps at fast, 53% to 57% of their fix, because their step is 12 ps shorter there. No jd_holdfix cell meets both bounds on both pairs, and the breaks of the cap stand as open rows in signoff/pending (project:hold:ph4bank:cap). CI runs typ and slow alone, where the paths bind at typical with 36% to 58% of their fix, and the same rows cover them.

With holdfix_halved applied to a copy of the committed Liberty, ``fixed`` has four violating endpoints at typ_1p20V_25C, worst -12.4 ps, and eight at slow_1p08V_125C, worst -11.3 ps, and the study fails (the study on the halved Liberty, on the cell of commit 1c01919).

The kit has no Liberty at sf_1p20V_25C and fs_1p20V_25C, so a transistor-level bench of one direct path, benches/hold_path.py, takes those corners (``make corners``). It runs the extracted jd_ph4gen_1 with 42 fF on each phase, two extracted sg13g2_dfrbpq_1 on PH1 and PH2 and the extracted jd_holdfix_1 between them, and finds the capture flip-flop's hold time by bisection to 0.5 ps, as the earliest data change after PH2 that leaves Q with its old value. Its slack is taken without wire and with that pass-or-fail hold time, which is 20 to 38 ps earlier than the kit's Liberty, so its figures stand above the study's and only their shifts from typical carry over. The table below gives the bench's worst slack of each variant (``make corners`` on the cell of commit 1c01919).

.. list-table::
   :header-rows: 1

   * - Corner
     - ``bare`` (ps)
     - ``fixed`` (ps)
     - Shift of ``fixed`` from typical (ps)
   * - typ_1p20V_25C
     - -9.3
     - 76.3
     - 0
   * - sf_1p20V_25C
     - -15.8
     - 68.7
     - -7.6
   * - fs_1p20V_25C
     - -17.2
     - 64.9
     - -11.4

The study's worst fixed slack at typical, 32.7 ps, less these shifts leaves about 25 ps at sf and 21 ps at fs, so the fixed paths hold at every corner of the specification. The margin of mismatch is judged at the corners that the study runs.

4. Hand checks
==============

The study is checked without the block on its own small netlist, module hold_case in tests/cases/hold_study. Each variant has one direct path from launch_0 to capture_0 and one longer path through jd_dly2_1. The capture clock passes two jd_dly2_1 and one sg13g2_buf_1. tests/test_hold_study.py computes the slack of the direct path from the Liberty tables on pin loads only, without OpenSTA, and holds OpenSTA's within 0.1 ps. At typ_1p20V_25C the capture clock arrives after 265.4 ps, and the slack is -41.8 ps in ``bare`` and 43.7 ps in ``fixed`` (commit 7f73573). The case's step is its own, not d, so its fix breaks the study's bounds and the test expects only those breaks.

On the routed block, block/hand_path.py recomputes the worst direct path of each variant from the Liberty tables at the slews and loads that OpenSTA reports for each point (block/hand_path.tcl), with the wire delays as OpenSTA gives them. tests/test_hand_path.py holds the hand figure within 1 ps of OpenSTA on the SPEF at both CI corners. On the SPEF the hand figure lies 1.49 ps under OpenSTA in ``bare`` at typical and 1.39 ps at slow, over the 1 ps of the test, which lists both as strict misses (project:case:hand_path_effective_load), and within 0.14 ps of it in ``fixed``, because OpenSTA drives each phase net at its effective capacitance and the hand figure at the whole load (the run on the cell of commit 1c01919). On pin loads the two agree within 0.001 ps.

5. Fault holdfix_halved
=======================

tests/faults/holdfix_halved.py halves every cell_rise and cell_fall value of each jd_holdfix cell in every committed Liberty, lib/jigdelay_*.lib, of the copy that signoff makes. It fails when no Liberty is found or one lacks jd_holdfix_1. The study of that copy must then fail on ``fixed``.

The clock of a capture group must contain no jd_holdfix cell. The fault would shorten d by as much as the fix, and ``fixed`` would still hold.
