# jigdelay

jigdelay is a library of delay cells for IHP SG13G2 that abut sg13g2_stdcell. Every cell is assembled from three row-aware primitive PCells: jd_invstk (a series-stacked inverter), jd_tgate (a transmission gate) and jd_tap (a strip of well ties). The primitives share one geometry kernel written against klayout.db alone, so they are placed from gdsfactory and from KLayout with the same result. The library holds delay gates, hold-fix buffers, tap-select programmable delays, a clock delay and jd_ph4gen_1, a generator of four overlapping 50% phases after Jung and Sobelman's paper on time borrowing.

## 1. Set-up

Two commands are needed, from the project's root:

    make        # Python environment, cells, views and the routed block
    make test   # the same, then a user's small block, unit tests, the hold study and signoff run

The tools below must be on the machine. `.ci/run` installs the rest and then calls `make test`.

| Tool | Use |
|---|---|
| `signoff` | the library's sign-off; only a last line of SIGNOFF PASS is signed off |
| Python 3.12 | the environment .venv, made with uv from requirements.txt |
| KLayout 0.30 | the KLayout host and the kit's DRC deck |
| Magic, Netgen, ngspice | extraction, LVS and simulation inside `signoff run` |
| OpenROAD-flow-scripts in FLOW_HOME, with OpenROAD, Yosys and OpenSTA | the routed block and its hold study |
| ihp-sg13g2 under PDK_ROOT | layers, rules, models and the standard cells |

The environment holds gdsfactory 9.51.0 and ihp-gdsfactory 2.0.1. Every named package is served at its pinned version. ihp-gdsfactory is installed with --no-deps after the packages that it imports (sax, scikit-rf, pdk-schema), so gplugins and gdsfactoryplus, which it declares but never imports, are left out. All versions are pinned in requirements.txt.

`signoff run signoff/jigdelay.toml` ends in SIGNOFF OPEN while signoff/pending holds rows. The release bar is SIGNOFF PASS with an empty list.

## 2. Primitives

The table below lists the primitives, the range of each parameter and the pins. Widths and lengths are in um on the 5 nm grid, and a bare number is read as um. The KLayout host takes every parameter as a string, with the suffix `u` or `n` on a width or length (`0.135u`, `135n`).

| PCell | Parameters | Pins |
|---|---|---|
| jd_invstk | stack 1 to 4, wn 0.15 to 0.93, wp 0.15 to 1.24, l 0.13 to 10, nf 1 to 16 | A, Y, VDD, VSS |
| jd_tgate | wn 0.15 to 0.93, wp 0.15 to 1.24, l 0.13 to 10 | A, Y, EN, EN_N, VDD, VSS |
| jd_tap | sites 1 to 64 | VDD, VSS |

From gdsfactory, in the environment:

    .venv/bin/python -c "from jigdelay import pcells; pcells.jd_invstk(stack=2, l=0.13).write_gds('inv.gds')"

From KLayout, with the kit's klayout folder and the project's klayout folder on KLAYOUT_PATH:

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout:$PWD/klayout klayout -zz -r place.py

where place.py holds

    import pya
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    top = layout.create_cell("top")
    variant = layout.create_cell("jd_invstk", "jigdelay", {"stack": "2", "l": "500n", "wn": "0.15u", "wp": "0.5u"})
    top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    layout.write("inv.gds")

The variant must be placed in a cell of the layout, because KLayout writes no library cell that has no parent. A layout that holds only the variant is written as an empty file.

KLayout does not stop a script on a bad parameter. A refused value is printed on standard error and left as text on the layout's error layer, the variant is empty, and the script goes on to exit with 0. A layout in which such a variant is placed is written with a cell of empty name, which KLayout cannot read back. A parameter name that the PCell does not declare, a misspelt one included, is ignored and its default used.

A script that must stop on a refused value or an unknown name places the primitive with `place(layout, parent, name, params, trans)` from jigdelay.klayout_library. It raises a ValueError that gives the known names for an unknown primitive or parameter name, the ValueError of jigdelay.units that names the parameter for a refused value, and a RuntimeError if the variant is empty. It returns the new instance, and on an error leaves the parent as it was. The project's autorun macro (klayout/pymacros/jigdelay.lym) puts the project's root on sys.path, so a script run with the project's klayout folder on KLAYOUT_PATH imports it directly. The same command runs place.py when it holds

    import pya
    from jigdelay.klayout_library import place
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    top = layout.create_cell("top")
    place(layout, top, "jd_invstk", {"stack": "2", "l": "500n", "wn": "0.15u", "wp": "0.5u"}, pya.Trans(0, 0))
    layout.write("inv.gds")

A jd_tap of one site is, like sg13g2_fill_1, too narrow for the pSD area rule (pSD.k) on its own and is meant to sit in a row.

Each primitive is drawn at the kit's spacing rules in the fewest whole sites that hold it. The input of jd_invstk is contacted over its first source column, between that column's straps to the rails, as on sg13g2_inv_1, and each drain column carries a strip of Y. jd_tgate has A and Y on its two contact columns and the contacts of EN and EN_N one above the other in one column right of Y. Every signal pin holds at least one point of the routing grid (x a multiple of 0.48 um, y a multiple of 0.42 um, from y = 0.84 to 2.94 um) where the kit's Via1_XX or Via1_YX lands wholly on the pin. A strip that holds no such point is widened in the input pad band alone, because that band holds no strap to a rail.

In a cell the primitives are packed left to right at the kit's spaces between their outer shapes (Activ 0.21 um, GatPoly 0.18 um, GatPoly to Activ 0.07 um, Metal1 0.22 um), so neighbours share the side clearance that each keeps alone. The rails, ties and wells are drawn once over the cell, and only the cell's own pins are placed on the routing grid. A cell is therefore never wider than its primitives placed side by side, which tests/test_widths.py checks for every cell.

The platform's power grid follows each rail with a Metal1 strip 0.44 um wide, and wherever a TopMetal1 stripe crosses a row it drops a via stack on the strip, with a Via1 array and a Metal2 landing inside it. A placer may put any cell under a stripe, so the row template of the jigdelay architecture (Section 2) keeps a rail band along the top and bottom edge of every primitive and cell that no Metal2 or Via1 enters. The band is 0.43 um deep: the strip's 0.22 um inside the cell and the Metal2 space M2.b of 0.21 um, which equals the Via1 space V1.b of 0.22 um from a grid Via1 enclosed by V1.c (0.01 um) in the strip. The grid rows at y = 0.42 and 3.36 um lie in the band, so access points are kept on the rows between. A cell that enters the band passes its own DRC and fails the kit's DRC of a routed block where a stripe lands on it. tests/test_rail_band.py reads every cell and the primitives at the corners of their ranges against the band, and tests/test_userblock.py holds the grid's stack within the strip in a routed block.

The table below gives each width beside the kit cell or set of kit cells that does the same job, and the architecture's target. The primitive widths are those of the gdsfactory host and the cell widths those that `make cells` printed, both at commit 01ca4f4, and jd_ph4gen_1's at commit 2f357d1.

| Primitive or cell | Parameters | Width | Kit reference | Kit width | Target |
|---|---|---|---|---|---|
| jd_invstk | stack 1, nmos 0.74 um, pmos 1.12 um | 3 sites, 1.44 um | sg13g2_inv_1 | 3 sites | 3 sites, at most 4 |
| jd_invstk | stack 2, nmos 0.60 um, pmos 1.10 um | 3 sites, 1.44 um | | | |
| jd_tgate | nmos 0.60 um, pmos 1.00 um | 4 sites, 1.92 um | half of sg13g2_mux2_1 | 5 sites | at most 4 sites |
| jd_tgate | nmos 0.15 um, pmos 0.15 um | 4 sites, 1.92 um | | | |
| jd_dly2_1 | two stages | 5 sites, 2.40 um | sg13g2_buf_1 | 4 sites | at most 6 sites |
| jd_holdfix_1 | two stages | 5 sites, 2.40 um | sg13g2_buf_1 | 4 sites | at most 6 sites |
| jd_pdly2b_1 | 19 primitives | 47 sites, 22.56 um | sg13g2_mux4_1 and three sg13g2_buf_1 | 33 sites | at most 50 sites |
| jd_ph4gen_1 | 15 primitives and two tap sites | 57 sites, 27.36 um | four sg13g2_buf_4, four sg13g2_inv_4 and a delay chain | 56 sites and the chain | at most 58 sites |

All primitives are l 0.13 um except the stack of three in the chain of d of jd_ph4gen_1, at 0.195 um. The two-stage cells stay one site wider than sg13g2_buf_1, whose two inverters share a source column, because each jd stage is a primitive of its own.

## 3. Cells

The cells and their state are listed in signoff/pending and in the design review (doc/design_review.rst). Layouts are written to build/gds and are never committed. The CDL schematics in cells/ are written from the circuit, and the LEF in lef/ comes from the LEF writer.

The table below compares each built cell with the kit's nearest delay gate and its smallest buffer, as a timing tool sees them. Every figure is read from the typical Liberty of each library (lib/jigdelay_typ_1p20V_25C.lib and the kit's sg13g2_stdcell_typ_1p20V_25C.lib) at an input slew of 0.1 ns. Delay and energy (rise plus fall) are taken at a load of 6 fF, and the output slew at the inputs of four sg13g2_inv_1 (11.5 fF). The jigdelay figures come from the Liberty that `make` writes at commit b7fea8c, those of jd_holdfix_1 at commit 7f73573, and the spreads from `signoff run` at commit f954324 (jd_holdfix_1 at commit 7f73573).

| Figure | jd_dly2_1 | jd_holdfix_1 | sg13g2_dlygate4sd1_1 | sg13g2_buf_1 |
|---|---|---|---|---|
| Width, area | 5 sites, 9.072 um2 | 5 sites, 9.072 um2 | 8 sites, 14.515 um2 | 4 sites, 7.258 um2 |
| Delay rise / fall | 122 / 122 ps | 126 / 133 ps | 165 / 188 ps | 99 / 99 ps |
| Output slew rise / fall | 58 / 48 ps | 62 / 53 ps | 58 / 44 ps | 59 / 47 ps |
| Input capacitance | 4.5 fF | 1.7 fF | 1.5 fF | 2.3 fF |
| Energy per cycle | 11.4 fJ | 9.6 fJ | 24.3 fJ | 11.0 fJ |
| Leakage, mean of states | 103 pW | 76 pW | 187 pW | 110 pW |
| Delay spread, -40 C to 125 C | 1.3% | 5.1% | | |

The drive suffix follows the kit, so the output stage of a cell named _1 has the devices of sg13g2_inv_1 (nmos 0.74 um, pmos 1.12 um). In jd_dly2_1 this stage is driven by a stack of two with nmos 0.60 um and pmos 1.10 um, all at l 0.13 um. A weaker first stage would slow the edge at the output stage's gate and take the output slew more than 10% past the kit gate's, so jd_dly2_1 is a buffer whose delay hardly moves with temperature, 23 ps slower than sg13g2_buf_1, rather than a long delay gate. Its delay is below the 150 ps target, and its input capacitance is three times the kit gate's. The LEF gives each signal pin the gate area (ANTENNAGATEAREA) and the diffusion area (ANTENNADIFFAREA) that its net reaches in the layout, as the kit's LEF does.

benches/delay_corners.sh measures a cell on the netlist that `signoff extract` writes, hooked up by the port names of its subcircuit, so kit cells (ports X A VDD VSS) and jd cells (A X VDD VSS) need no wrapper. The input edge is a ramp of 0.1 ns from 20% to 80%, and the load is a capacitance or a number of sg13g2_inv_1 inputs (`--load 6f`, `--load 4inv`). It prints the delays at 50%, the output slews from 10% to 90% and the energy drawn from VDD over one rising and one falling edge, the load's C V2 included. The table below is one run of it at the typical corner (1.20 V, 25 C) on the netlists that `signoff extract` wrote at commit 01ca4f4, and for jd_holdfix_1 at commit 7f73573.

| Cell | Delay at 6 fF, rise / fall | Energy per cycle at 6 fF | Delay into four sg13g2_inv_1 | Output slew into four sg13g2_inv_1, 10% to 90% |
|---|---|---|---|---|
| jd_dly2_1 | 122.5 / 123.2 ps | 20.1 fJ | 136.8 / 134.9 ps | 113.9 / 91.3 ps |
| jd_holdfix_1 | 127.1 / 134.0 ps | 18.2 fJ | 142.2 / 146.7 ps | 119.6 / 98.6 ps |
| sg13g2_dlygate4sd1_1 | 163.3 / 184.3 ps | 33.7 fJ | 177.2 / 194.7 ps | 112.4 / 85.0 ps |
| sg13g2_buf_1 | 94.6 / 95.9 ps | 19.8 fJ | 108.2 / 106.5 ps | 111.1 / 86.7 ps |

jd_holdfix_1 is the hold-fix buffer of the routed block. Its delay is set by the hold need of a path between flip-flops clocked a phase step apart, with three standard deviations of mismatch, at the fast corner where those paths bind (section 6 and doc/hold_study.rst): 84 to 94 ps at typical and 55 to 62 ps at fast in ph4bank, under 2 fF of input capacitance. Its first stage is a single narrow inverter of longer gate (nmos 0.15 um, pmos 0.45 um, l 0.19 um), not a stack, because no stacked first stage under 2 fF reaches that delay with the drive of _1 (finding H1). The slow edge of that stage slows the edge of the output stage as well, so into four sg13g2_inv_1 the output falls in 53 ps against the 44 ps of sg13g2_dlygate4sd1_1, past the 10% of the drive rule (project:case:holdfix_output_slew).

jd_pdly2b_1 passes A to X through one of four taps of a delay line, chosen by S1 and S0 (code = 2 S1 + S0), and the delay rises with the code. Eight inverters of nmos 0.93 um and pmos 1.24 um make the line, with tap k at the output of inverter 2k + 1 and the eighth loading tap 3 as the others are loaded. Two levels of jd_tgate select the tap, each select input is buffered by two small inverters that drive EN and EN_N, and the output stage has the devices of sg13g2_inv_1. Each first-level leg follows its tap, and the line hops over it on Metal2. Seven Metal2 tracks run along the cell, which its LEF gives as obstructions, and the pad of S1 reaches down to a grid row that the tracks above it leave clear. The cell is 47 sites wide (85.28 um2). S0 and S1 may change only while A is steady (project:case:select_change). The table below gives its figures from the typical Liberty that `make` writes at commit b7fea8c, at an input slew of 0.1 ns and a load of 6 fF. The input capacitance is 3.6 fF on A, 1.2 fF on S0 and 1.4 fF on S1, and the leakage 711 pW.

| Code | Delay rise / fall | Output slew into four sg13g2_inv_1, rise / fall |
|---|---|---|
| 0 | 217 / 245 ps | 71 / 69 ps |
| 1 | 276 / 302 ps | 73 / 71 ps |
| 2 | 343 / 374 ps | 74 / 72 ps |
| 3 | 391 / 433 ps | 73 / 73 ps |

The steps are about 60 ps rather than the 40 ps target, because one inverter stage loaded by the next takes about 30 ps at any size (finding P1). The bench pdly2b measures the least step between adjacent codes on the extracted netlist at -55, 25 and 150 C, against a limit of 5 ps. `signoff run` runs it at the typical and slow corners, and at commit f954324 the least step there was 46.2 ps (typical, -55 C) and 42.1 ps over 30 mismatch samples at the typical corner. `make corners` runs the same bench at the other three corners through `signoff sim` (signoff/jigdelay-corners.toml) and writes build/corners. The table below gives its run at commit b7fea8c, with the mismatch samples at each corner's own temperature. The least step falls at the fast corner and the cold end, where one inverter stage is quickest.

| Corner | Least step, -55 to 150 C | Least step over 30 mismatch samples |
|---|---|---|
| fast_1p32V_m40C (ff, 1.32 V) | 28.0 ps at -55 C | 25.3 ps at -40 C |
| sf_1p20V_25C | 46.6 ps at -55 C | 42.6 ps at 25 C |
| fs_1p20V_25C | 45.9 ps at -55 C | 42.2 ps at 25 C |

jd_ph4gen_1 derives four overlapping phases from one clock, for latches that borrow time as in Jung and Sobelman's paper. PH1 follows CLK, PH2 follows it after the phase step d, and PH3 and PH4 are the complements of PH1 and PH2, so the rising edges come at 0, d, T/2 and T/2 + d. The ports are listed below.

| Port | Direction | Use |
|---|---|---|
| CLK | input | clock, period 1.2 to 4.0 ns, duty cycle 49% to 51% and edges up to 0.15 ns (20% to 80%) at the pin |
| PH1 | output | follows CLK |
| PH2 | output | follows CLK after d |
| PH3 | output | complement of PH1 |
| PH4 | output | complement of PH2 |

Each phase is specified for a load of 20 fF to 60 fF (42 fF reference), or may be left open. The overlap and duty figures hold only there, although the Liberty tables reach 0.3 pF.

An input inverter (nmos 0.93 um, pmos 1.24 um) drives two splitters, the first at once through a driver of three fingers (nmos 0.74 um, pmos 0.87 um each), the second through the chain of d and a driver like the first. The chain is a stack of three (nmos 0.45 um, pmos 0.89 um, l 0.195 um), two inverters (nmos 0.79 um and pmos 0.75 um, then nmos 0.53 um and pmos 1.07 um) and an inverter like the input one, so it has an even count and both drivers see the same edge. The stack carries most of d, because its delay slows less from typical to slow than that of a single device, but it passes the rising CLK edge through its pmos and the falling one through its nmos, which slow apart over process, supply and temperature. The two inverters after it are sized so that each edge also passes the other kind of device, which brings the rising and falling delays of the chain closer at every corner. Each splitter drives its phase through two inverters and the complement through an always-on jd_tgate (nmos 0.84 um, pmos 1.24 um) and one inverter, so both edges of a pair leave together. The drivers' pmos is weaker than sg13g2_inv_1's, so PH1 and PH2 rise and PH3 and PH4 fall a little later, which centres the duty of both pairs over the CLK duty range, and the wide pmos of the jd_tgate keeps the fall edge of PH3 and PH4 within 10% of sg13g2_buf_4's with the weaker driver. The phase stages of PH1 and PH2 have the devices of sg13g2_inv_4 and those of PH3 and PH4 nmos 3.72 um and pmos 4.96 um, because the jd_tgate gives their input a slower edge. The first inverter of each splitter (nmos 0.76 um and pmos 1.50 um in two fingers) is sized with the jd_tgate so that the rising and falling delays of every phase path move alike at the skewed corners and over temperature. Each always-on jd_tgate lies at one end of the cell, with its EN tied to VDD on the left and its EN_N to VSS on the right, so no track crosses the ties. Each tie leaves Metal2 through a Via1 just inside the rail band of section 2 and reaches its rail on Metal1. The cell is 57 sites wide (27.36 um, 103.42 um2).

The table below gives the phase timing at T = 1.2 ns from the ph4gen bench on the extracted netlist: an ideal CLK at 49% duty with 0.1 ns edges, 42 fF on each phase, measured on the third period at 50% of VDD. The overlap of PHk and PHk+1 is the fall of PHk less the first rise of PHk+1 after the rise of PHk, so a phase that is inverted or out of order reads negative. The figures are those of `signoff sim` on the cell of commit 1c01919, at each corner's own temperature, and the worst over the temperature sweep and the mismatch samples.

| Figure | Limit | typ_1p20V_25C at 25 C | slow_1p08V_125C at 125 C | Worst over -55 C to 150 C | Worst over the mismatch samples |
|---|---|---|---|---|---|
| d, PH2 rise less PH1 rise | | 242.9 ps | 376.5 ps | | |
| Overlap of PH1 and PH2 | | 341.7 ps | 200.6 ps | | |
| Overlap of PH2 and PH3 | | 242.1 ps | 396.1 ps | | |
| Overlap of PH3 and PH4 | | 373.1 ps | 220.8 ps | | |
| Overlap of PH4 and PH1 | | 232.1 ps | 356.0 ps | | |
| Least overlap | at least 100 ps | 232.1 ps | 200.6 ps | 199.1 ps (slow, 150 C) | 222.4 ps (typical), 183.1 ps (slow, 125 C) |
| Lowest duty cycle | at least 47% | 48.2% | 48.1% | 47.9% (slow, 150 C) | 47.4% (typical), 47.4% (slow, 125 C) |
| Highest duty cycle | at most 53% | 51.4% | 50.8% | 51.8% (typical, -55 C) | 52.0% (typical), 51.6% (slow, 125 C) |

d in the bench, with CLK running at 1.2 ns, is shorter than in the Liberty, which takes each edge from rest (242.9 ps against 250.2 ps at typical, 376.5 ps against 388.1 ps at slow). The stack's inner nodes keep part of their charge from one edge to the next, so d grows with the period and is longest for the first edge after CLK has stopped. A timing tool thus sees the longest d, the one that is hardest on hold. Over the mismatch samples at typical the standard deviation of d is 5.9 ps, and at the slow corner the phase duty cycles spread from 47.4% to 51.6% at 125 C but fall to 46.8% at -55 C. No specification row samples the duty over mismatch (project:case:ph4_duty_mismatch_slow).

`make corners` runs the same bench at the other three corners (on the cell of commit 1c01919). The least overlap is 151.8 ps at the fast corner (-55 C), 212.7 ps at sf and 224.9 ps at fs, and over 30 mismatch samples at each of them 148.0 ps, 214.6 ps and 226.9 ps. The duty cycle stays within 48.1% to 51.5% at the fast corner, 47.5% to 51.9% at sf and 48.3% to 51.4% at fs.

With CLK high for 51% of T, the high end of its range, the ph4gen bench keeps every phase within 47.2% to 51.5% over the five corners and -55 C to 150 C, and the ph4gen_range cases within 47.0% to 51.8%, the least at fs and 150 C with 0.15 ns CLK edges (the rows with clk51 in signoff/jigdelay.toml, `signoff sim` and `make corners` on the cell of commit 1c01919). Over 30 mismatch samples at 51% the duty stays within 47.5% to 51.7% at typical but spreads from 46.3% to 52.8% at the slow corner and 125 C (project:case:ph4_duty_mismatch_slow). At 51%, with 0.15 ns edges and 60 fF on PH4, PH4 falls to 46.8% at fs and 150 C, a combination that ph4gen_range does not run (project:case:ph4_clk_edge_shape).

The ph4gen_range bench holds the cell to the same limits at the ends of its stated input range. Each of its three cases has its own instance and CLK at T = 1.2 ns and 49% duty in one transient: odd_light puts 20 fF on PH1 and PH3 and 60 fF on PH2 and PH4, even_light the reverse, and slow_edge drives CLK with 0.15 ns edges and puts 42 fF on every phase. The bench prints the least overlap and the extreme duty cycles over the cases, and each case's own. The table below gives them at the CI corners from `signoff sim` on the cell of commit 1c01919, with the case that sets the least overlap.

| Corner | Temperature | Least overlap | Lowest duty cycle | Highest duty cycle |
|---|---|---|---|---|
| typ_1p20V_25C | -55 C | 194.0 ps (even_light, PH4 and PH1) | 47.8% | 51.8% |
| typ_1p20V_25C | 25 C | 203.5 ps (even_light, PH4 and PH1) | 48.0% | 51.4% |
| typ_1p20V_25C | 150 C | 211.5 ps (even_light, PH4 and PH1) | 48.2% | 50.8% |
| slow_1p08V_125C | -55 C | 184.7 ps (odd_light, PH1 and PH2) | 48.1% | 51.4% |
| slow_1p08V_125C | 25 C | 170.1 ps (odd_light, PH1 and PH2) | 48.1% | 51.2% |
| slow_1p08V_125C | 150 C | 155.3 ps (odd_light, PH1 and PH2) | 47.8% | 50.9% |

A light phase ahead of a heavy one shortens the overlap of the pair, so the d side binds in even_light at typical and the T/2 - d side in odd_light at slow. At the other three corners, run by `make corners` on the cell of commit 1c01919, the least overlap is 133.3 ps at the fast corner (-55 C), 186.7 ps at sf and 197.1 ps at fs, and the duty cycles stay within 47.3% to 52.2%. tests/test_ph4gen_range.py runs the bench deck at typical and a plain deck of even_light with a PWL clock, and their least overlaps must agree within 1 ps (203.55 ps against 203.55 ps on the cell of commit 1c01919).

The CLK port does not promise equal rise and fall times, and a kit buffer with its wire gives unequal ones. The ph4gen_edges bench drives six instances in one transient at T = 1.2 ns with 42 fF on each phase: straight ramps of 150 ps and 110 ps (20% to 80%) in both orders at 49% and at 51%, and CLK from sg13g2_buf_1 through a wire capacitor at 49% and at 51% at the pin. At each corner and temperature the wire is searched so that the slower pin edge is 150 ps, and the buffer's input pulse so that the pin's duty is 49% or 51% within 0.05 point. The table below gives the extreme duty cycles and the least overlap over its cases and the seven temperatures of the duty rows, from `signoff sim` on the extracted netlist of the cell of commit 1c01919 (the other three corners through signoff/jigdelay-corners.toml, as `make corners` runs them). A case is named by its rise, fall and duty.

| Corner | Lowest duty cycle | Highest duty cycle | Least overlap |
|---|---|---|---|
| typ_1p20V_25C | 46.514% (-55 C, r150_f110_d49) | 53.222% (-55 C, r150_f110_d49) | 219.3 ps |
| slow_1p08V_125C | 45.900% (150 C, r110_f150_d51) | 53.352% (-55 C, buf1_d49) | 175.0 ps |
| fast_1p32V_m40C | 47.073% (-55 C, r150_f110_d49) | 52.515% (-55 C, r150_f110_d49) | 151.1 ps |
| sf_1p20V_25C | 46.156% (-55 C, r150_f110_d49) | 53.439% (-55 C, r150_f110_d49) | 211.3 ps |
| fs_1p20V_25C | 46.074% (150 C, r110_f150_d51) | 52.997% (-55 C, buf1_d49) | 222.9 ps |

The phases overlap in every case, but their duty leaves 47% to 53% at every corner except the fast one (jigdelay:spec:ph4_edges_duty_low and ph4_edges_duty_high in signoff/pending). The input stage's delay grows by about 0.4 ps at typical and 0.45 ps at slow for each ps of the CLK edge that it receives, so a rise 40 ps longer than the fall shortens PH1 and PH2 and lengthens PH3 and PH4 by about 1.4 to 1.5 points, and the reverse order does the opposite. This adds to the clock's own 1% when the longer edge is the one that widens the clock's error (the rise at 49%, the fall at 51%). Equal ramps of 100 ps and 150 ps give the same duty within 0.12 point, so the input's switching point is not the cause (both on the schematic, at typical and at the slow corner from -55 C to 150 C).

The step d slows by 1.55 from typical to slow (388.1 ps against 250.2 ps in the Liberty at 0.1 ns and 42 fF), inside the 1.49 to 1.57 of the specification. At the fast corner it is 0.663 of typical in the Liberty of `make corners` (165.8 ps), under the 0.70 of the specification. The least overlap of the bench agrees with eight extracted sg13g2_dfrbpq_1 clock pins and 20 fF in place of 42 fF on each phase within 0.53 ps at typical and 0.55 ps at slow, and with the hand figure min(d, T/2 - d), each less its duty error and with d taken from the rise of PH3 to the rise of PH4 on the pairs after PH3, within 4.39 ps and 0.00 ps (benches/ph4gen_second.py on the cell of commit 1c01919).

The table below compares the cell with the kit cells it replaces, one sg13g2_buf_4 and one sg13g2_inv_4 for each phase and a delay chain, from the typical Liberty of each library at 0.1 ns and 42 fF on each phase (lib/jigdelay_typ_1p20V_25C.lib at commit 1c01919).

| Figure | jd_ph4gen_1 | Four sg13g2_buf_4 and four sg13g2_inv_4 |
|---|---|---|
| Width | 57 sites, 103.42 um2 | 56 sites, 101.61 um2, and a delay chain |
| CLK input capacitance | 3.6 fF | 3.7 fF for each sg13g2_buf_4 on CLK |
| Phase edge rise / fall, PH1 and PH2 | 56.0 / 45.5 ps | 60.4 / 48.2 ps (sg13g2_buf_4) |
| Phase edge rise / fall, PH3 and PH4 | 55.3 / 52.9 ps | 62.2 / 51.3 ps (sg13g2_inv_4) |
| Internal energy per CLK cycle | 239.8 fJ | 190.8 fJ, and the delay chain's |
| Leakage, mean of states | 1.83 nW | 2.36 nW |

Each phase pin of the Liberty carries the whole internal energy of one CLK cycle, less leakage and the C V2 of all four loads (168 fF, 241.9 fJ), as signoff's arcs check measures it, so a power report that sums the four phases counts that energy four times.

The delay spread over temperature is measured by benches/spread.py, which `signoff run` calls as the bench spread_jd_dly2_1 on the extracted netlist. The figure is the delay at 125 C less the delay at -40 C, over the delay at 25 C, for the worse edge. The same script runs on any netlist, for example on the kit's delay gate:

    signoff extract signoff/jigdelay.toml sg13g2_dlygate4sd3_1
    python3 benches/spread.py --netlist build/extracted/sg13g2_dlygate4sd3_1.spice sg13g2_dlygate4sd3_1

The ports are read from the .subckt line, and `--ports` gives their order where the names are not A, X, VDD and VSS. The spreads below were printed by that script at the typical corner (1.20 V), for the jd cells through `signoff run` at commit f954324 (jd_holdfix_1 at commit 7f73573) and for the kit's gate on the netlist that `signoff extract` wrote at commit 5131fd4.

| Cell | Rising edge | Falling edge | Figure (worse edge) |
|---|---|---|---|
| jd_dly2_1 | 0.2% | -1.3% | 1.3% |
| jd_holdfix_1 | 5.1% | 3.2% | 5.1% |
| sg13g2_dlygate4sd3_1 | 23.8% | 22.6% | 23.8% |

## 4. Views and characterisation

The table below lists the views of each cell and what makes them. Every generated file names its generator in its first line, and `signoff run` compares the committed LEF, Liberty and Verilog with the ones that `make` rebuilds.

| View | Path | Made by |
|---|---|---|
| Layout | build/gds/CELL.gds | `make cells`, never committed |
| LEF | lef/CELL.lef | jigdelay.views.lef, from the layout |
| Extracted netlist | build/extracted/CELL.spice | `signoff extract` |
| Liberty | lib/jigdelay_CORNER.lib | jigdelay.characterise, from ngspice runs on the extracted netlist |
| Verilog | verilog/CELL.v | jigdelay.views.verilog, with specify delays from the typical Liberty at 0.1 ns and 6 fF |

The characteriser runs one ngspice process for each cell, transient and corner, with one thread, in its own folder under build/characterise. Arcs from the same input with the same held inputs share one transient, so the four phase arcs of jd_ph4gen_1 come from one run at each corner, with every phase loaded by the point's load. Its control block loops over the 25 points of a 5 by 5 table of input slew and load. The slews are the kit's own index points (0.0186 to 2.5074 ns). The loads span the kit's range of 0.001 to 0.3 pF, and the three points between its ends follow the drive of the cell's output stage: 4, 12 and 40 fF for the devices of sg13g2_inv_1, and that times N for N such stages. With the kit's own points, which go from 1 fF straight to 23.4 fF, the Liberty read a _1 cell's delay too low at the loads it mostly drives (review case A5). tests/test_liberty_figures.py holds jd_pdly2b_1 at 0.1 ns and at 6 fF and 15 fF within 2% of a second simulation of its extracted netlist. Each point is one transient in which the input rises and then falls, so both output edges, their slews, the energy drawn from VDD and the charge into the input come from one run. The window of each point lets the output settle, which is checked, and its largest time step resolves the faster of the input ramp and the output edge. A pool of workers takes the cores that the process may use. A missing, non-finite or unparsed measurement stops the run with the cell, arc, corner and point named.

A tap-select cell gets an arc for each select code, with its `when` and `sdf_cond`, and a default arc whose tables take the slowest code at every point. A select input switches in no arc, so it has runs of its own: it rises and falls at each table slew with the other inputs held in every state, which gives its capacitance and its energy (a passive power table), and the output must not move. The Verilog `if` of each code carries the same text as its `sdf_cond`, so SDF annotation finds the path.

The Liberty keeps the kit's conventions: ns, pF, delay at 50%, slew from 20% to 80%, a straight input ramp and slew_derate_from_library 1. Internal energy is the energy drawn from VDD less leakage, and less the load's C V2 on the rising output edge. Each output edge carries the whole energy of the input edge that causes it, less the C V2 of every load that rises with it, so each phase of jd_ph4gen_1 carries the whole internal energy of one clock cycle in its rise plus fall, as the kit writes its flip-flops with two outputs. A power report that sums the four phases counts that energy four times. Leakage is taken in every input state from all sources, and input capacitance is the charge over the swing, averaged over the table with its range. The max_transition of an input is the longest slew of the table, 2.5074 ns, unless the cell is stated for shorter edges, as CLK of jd_ph4gen_1 is for 0.15 ns.

`make` characterises the two corners that CI runs. Any corner of the specification can be given:

    make characterise CORNERS="fast_1p32V_m40C sf_1p20V_25C"
    make corners                # all five

`make corners` writes the Liberty of all five corners to build/lib, runs the pdly2b, ph4gen, ph4gen_range and ph4gen_edges benches at ff, sf and fs, the hold study of the routed block at fast_1p32V_m40C and the hold path bench at sf and fs, into build/corners. Every part runs, and a missed row or a failed run fails the target at the end. The hold study refuses a routed block older than the fast Liberty that it reads, so the block must be built with that Liberty in build/lib: on a fresh checkout `make corners` runs once, then `make block`, then `make corners` again.

## 5. Using the cells in a block

A design built by OpenROAD-flow-scripts on its ihp-sg13g2 platform takes the library with one line of its config.mk, after its own settings:

    export JIGDELAY_HOME = /path/to/jigdelay
    include $(JIGDELAY_HOME)/flow/jigdelay.mk

JIGDELAY_HOME is an absolute path, or one relative to FLOW_HOME, because the flow reads config.mk from there. Run `make cells` in the checkout first, and again after every update of it, because layouts are never committed. The include stops with the name of a layout that is missing or that does not match the committed LEF, because an old layout would be placed in the outline of a new LEF. LEF and the typical and slow Liberty are committed. The fast corner's Liberty is written to build/lib by `make corners`, and the include adds it only once it is there. The table below lists what the include sets and why.

| Setting | Value | Why |
|---|---|---|
| ADDITIONAL_LEFS, ADDITIONAL_GDS | lef/jd_*.lef, build/gds/jd_*.gds | the cells' abstracts and layouts |
| ADDITIONAL_LIBS, ADDITIONAL_TYP_LIBS | lib/jigdelay_typ_1p20V_25C.lib in both | synthesis reads the first, while the platform builds LIB_FILES from the second alone, so with ADDITIONAL_LIBS alone synthesis stops (`Module \jd_dly2_1 ... is not part of the design`) |
| ADDITIONAL_SLOW_LIBS, ADDITIONAL_FAST_LIBS | lib/jigdelay_slow_1p08V_125C.lib; build/lib/jigdelay_fast_1p32V_m40C.lib where it exists | the platform's lists of the other corners |
| CDL_FILE | the platform's CDL and cells/jd_*.cdl | the final CDL netlist names the jd cells' masters |
| DONT_USE_CELLS | every jd cell, added to the platform's list | the resizer would otherwise take a jd cell as a buffer of its own |
| PRE_FLOORPLAN_TCL | flow/pre_floorplan.tcl: VDD and VSS connected, then every jd instance and every net driven by jd_ph4gen_1 dont_touch | floorplan and timing-driven global placement (GPL_TIMING_DRIVEN is 1 by default) remove buffers, and without dont_touch they delete every jd_dly2_1 and jd_holdfix_1 with no warning, which DONT_USE_CELLS does not prevent; the supplies come first because global_connect skips a dont_touch instance, so the flow would otherwise end with no router violation and the jd supplies on no net, which only LVS finds; a buffer on a phase net would add to the step d of the phase that follows |
| PRE_GLOBAL_PLACE_TCL | flow/pre_global_place.tcl: on a net of more than four loads that reaches a jd input, the loads that are not jd inputs put behind one sg13g2_buf_1, once the flow has removed its buffers; a net left with more than four jd inputs, such as a select shared by several tap-select cells, dont_touch; clock nets left alone | timing-driven placement buffers a net of more than eight loads and stops (RSZ-3006) when one of the loads it moves is a dont_touch jd input |
| PRE_CTS_TCL | flow/pre_cts.tcl: the jd instances of the synthesised netlist counted, dont_touch lifted for clock_tree_synthesis, and CLK of each jd_ph4gen_1 held off its net while the tree is built and then put back on it | a hook set after the include line removes jd cells without a warning, so the flow stops here with their names; the tree builder moves the input of a jd cell on a clock net onto a leaf buffer and stops (ODB-0370) on a dont_touch one; a tree on a phase net would balance d away, and each tree buffer ahead of CLK shortens its high time by about 13 ps at typical and 22 ps at slow |
| POST_FINAL_REPORT_TCL | flow/post_final_report.tcl: reports/.../jigdelay_phases.rpt, on the final parasitics | the duty cycle of CLK at each jd_ph4gen_1 against its 49% to 51%, and the arrival of each phase at the cell and at its register clock pins, with any other load on the phase net |

A design's own PRE_FLOORPLAN_TCL, PRE_GLOBAL_PLACE_TCL, PRE_CTS_TCL or POST_FINAL_REPORT_TCL must be set with = in config.mk before the include line, and it then runs after the include's hook of that step. Set on the make command line, it stops the flow with a message. Set after the include line, it replaces the include's hook. The include cannot see that assignment, but the clock tree hook then finds the jd instances that floorplan or placement removed and stops the flow with their names. The lists (ADDITIONAL_LEFS, DONT_USE_CELLS and the others) may be set before the include or added to with += after it.

A design with jd_ph4gen_1 needs no clock setting of its own. Its SDC defines one clock on the root (create_clock on the clock port), and the clock propagates through the arcs of the cell, so OpenSTA sees PH2 a step d after PH1 and PH3 and PH4 half a period later, and times and repairs hold between the phase groups once the tree is built and clocks are propagated. No generated clock is needed on a phase. The tree is built on the root clock for the registers that it clocks directly, and CLK of jd_ph4gen_1 is put back on the root net ahead of the tree's buffers, so the duty cycle at the pin is that of the root. Where the design itself drives CLK through logic, CLK stays on that net. The phase nets get no tree and no buffer, so each phase must carry a load within the 20 fF to 60 fF of section 3, such as its reference of eight sg13g2_dfrbpq_1 clock pins and 20 fF of wire (42 fF). A phase that is not used may be left open. OpenSTA then reports that output under the pin's min_capacitance of 1 fF, where the cell's tables begin, and the other phases are timed as usual.

The flow times and repairs at the typical corner, from the platform's LIB_FILES, which the include's typical Liberty joins. A design that sets CORNERS (for example `CORNERS = slow fast`) is timed at those corners too, with the slow Liberty and with the fast one once `make corners` has written it. The platform's power grid puts TopMetal2 straps over the core, and a core narrower than about 54 um leaves no room for them, so a small design fixes its floorplan with DIE_AREA and CORE_AREA, as tests/cases/userblock does (an 80 um core in a 120 um die).

tests/cases/userblock is such a design, with the flow's defaults beyond its floorplan, the include and a placement of its jd instances: 32 flip-flops written as behavioural code and every row cell. Its jd_holdfix_1 and a jd_dly2_1 share a net of eleven loads, one register drives S0 of two jd_pdly2b_1 and four flip-flops, another drives S1 of both and nine jd_dly2_1, a net that the placement hook leaves dont_touch, a jd_dly2_1 on the clock makes a late clock for four flip-flops, and four flip-flops run on PH1 and four on PH2 of jd_ph4gen_1, whose PH3 and PH4 leave on ports. `make userblock`, part of `make test`, runs the whole flow on it into build/userblock. tests/test_userblock.py checks that every jd instance of its RTL is in the final database, dont_touch, with VDD on the net VDD and VSS on the net VSS, that no buffer sits on a phase net, and from the include's phase report that the step at the PH2 registers less that at the PH1 registers is within 5% of d at the cell's own pins (OpenSTA on the final database and its SPEF) and that CLK keeps its duty within 49% to 51%. tests/cases/latehook sets its own floorplan hook after the include line, and `make latehook` runs it to the clock tree, where it must stop. tests/test_flow_include.py reads that stop and reads the include through a stand-in of the flow's makefiles.

The design's own POST_FLOORPLAN_TCL (tests/cases/userblock/placement.tcl) fixes every jd instance across a TopMetal1 stripe of the power grid, in rows of both orientations, so the grid's via stacks land on the cells in every run, as a placer may put them in any design. jd_ph4gen_1 is placed with its former tie via to VDD under the stripe. `make test` then runs `signoff run signoff/userblock.toml --only routed`, the kit's DRC and LVS of the final layout, and fails on SIGNOFF FAIL. With the layout of jd_ph4gen_1 at commit 5187905 the same placement fails with three V1.b errors at (71.34, 71.69) under the stripe, and with the redrawn cell it passes (doc/design_review.rst, section 11).

The block of section 6 reads the same include and adds settings that serve its hold study alone, which a design of one's own does not need: GPL_TIMING_DRIVEN = 0, SKIP_CTS_REPAIR_TIMING = 1 and SKIP_INCREMENTAL_REPAIR = 1 keep the resizer off the hold paths, which it would otherwise fix with kit buffers, DONT_BUFFER_PORTS = 1 keeps port buffers out of its master count, the kit Liberty of PDK_ROOT gives the flow the revision that the study reads, and MAKE_TRACKS and FASTROUTE_TCL set its routing grid and layer adjustment. Its clock and phase nets are left to the include.

## 6. Routed block

ph4bank is a bank of 32 sg13g2_dfrbpq_1 flip-flops in four groups of eight, placed and routed by OpenROAD-flow-scripts on its ihp-sg13g2 platform with the jigdelay LEF, typical Liberty and GDS added. The port clk drives CLK of phase_gen, a jd_ph4gen_1, with no clock tree between them. Group A is clocked by PH1 on the net clk_a, group B by PH2 on clk_b, group C by PH3 on clk_c and group D by PH4 on clk_d, so group B follows group A and group D follows group C by the phase step d. Four direct paths run from group A to group B and four from group C to group D. The variant `bare` has a plain wire on each and `fixed` one jd_holdfix_1. Longer paths run through a jd_pdly2b_1 in each pair, whose select inputs come from the launching group, and through jd_dly2_1 between and within the groups, so `fixed` uses every row cell of the library. Both variants are built from block/ph4bank.v, where the macro PH4BANK_FIXED adds the hold fixes, and block/config.mk, which takes the variant in BLOCK_VARIANT.

    make block      # both variants, part of make; FLOW_HOME must hold the flow of OpenROAD-flow-scripts
    make study      # the hold study of both variants at the CI corners, part of make test
    make picture    # doc/ph4bank.png from the fixed variant

The flow's own results lie under build/block/VARIANT/results/ihp-sg13g2/ph4bank/base, and its logs and reports beside them. `make block` builds each variant from scratch, writes the SHA-256 digests of its inputs to build/block/VARIANT/inputs.sha256 (block/digests.py), copies 6_final.odb, 6_final.gds, 6_final.v, 6_final.sdc and 6_final.spef (OpenRCX with the platform's rules) into build/block/VARIANT and writes their digests to outputs.sha256. The inputs are the RTL, block/config.mk and the block's Tcl and SDC, the include and its hooks, the jd CDL, LEF and Liberty (the fast corner of `make corners` where it exists), and the kit Liberty of the three Liberty corners. The layouts in build/gds, the platform's files and the tool versions are not listed. The hold study and tests/test_block.py refuse a variant whose inputs changed, appeared or went away since it was built, and the study one whose copied results changed since. `signoff run` takes the routed check from the `fixed` variant.

The picture below shows the placed `fixed` variant (block/picture.py on the database built from the cell of commit 1c01919). Each group's flip-flops and the routed wires of its phase net share a colour, phase_gen is black and the other jd cells grey.

![ph4bank, placed and routed](doc/ph4bank.png)

The table below lists the ports. The clock and the delays are set in block/constraint.sdc.

| Port | Direction | Use |
|---|---|---|
| clk | input | clock, period 1.5 ns |
| rst_a_n to rst_d_n | input | resets of groups A to D, active low, false paths; release them only while clk is stopped, because the removal checks against the late phases fail at slow when a reset follows clk by its 0.3 ns input delay |
| din[7:0] | input | D of bank_a_0 to bank_a_7, 0.3 ns input delay |
| din[15:8] | input | D of bank_c_0 to bank_c_7, 0.3 ns input delay |
| dout[7:0] | output | Q of bank_b_0 to bank_b_7, 0.3 ns output delay |
| dout[15:8] | output | Q of bank_d_0 to bank_d_7, 0.3 ns output delay |

The direct paths are listed below with the names that they keep in the final databases. In `bare` the net direct_N runs on to the D pin, so held_N does not exist. Each launching Q drives nothing else.

| Paths | Launch | Launch nets | Hold fixes in `fixed` | Nets to D | Capture |
|---|---|---|---|---|---|
| 0 to 3 | bank_a_0 to bank_a_3 (PH1) | direct_0 to direct_3 | hold_fix_0 to hold_fix_3 | held_0 to held_3 | bank_b_0 to bank_b_3 (PH2) |
| 4 to 7 | bank_c_0 to bank_c_3 (PH3) | direct_4 to direct_7 | hold_fix_4 to hold_fix_7 | held_4 to held_7 | bank_d_0 to bank_d_3 (PH4) |

The clock and the phase nets are left to the include (section 5). Every flip-flop of the bank runs on a phase, so no register is clocked from clk directly, no clock tree is built, and phase_gen/CLK stays on the net of the port clk, whose duty the study reads at the pin. With no buffer ahead of the pin and an ideal clock in the SDC it reads 50.0% at every corner, so in ph4bank the duty check cannot fail; tests/cases/userblock and the include's report cover a clock that passes tree buffers. The phase nets are dont_touch from floorplan on, so they stay unbuffered. The flow's default tree would buffer the phase nets and balance the latencies, which erases most of the step (review case V2).

The settings below keep the resizer off the hold paths in both variants. tests/test_block.py counts the masters of each final database against the RTL, checks that every jd instance is dont_touch and that the clock pins of every group are driven by their phase of phase_gen, and compares the nets of every instance pin and port with those of the RTL, assigns followed, so a buffer on a net, a D pin wired past its fix or a flip-flop on the wrong phase fails.

| Setting | Value |
|---|---|
| jd instances | dont_touch from floorplan on, after their supplies are connected (flow/jigdelay.mk, section 5) |
| DONT_USE_CELLS | the platform's list and every jd cell |
| GPL_TIMING_DRIVEN, SKIP_CTS_REPAIR_TIMING, SKIP_INCREMENTAL_REPAIR | 0, 1, 1 |
| DONT_BUFFER_PORTS | 1 |
| TYP_LIB_FILES, SLOW_LIB_FILES, FAST_LIB_FILES | the kit Liberty under PDK_ROOT (revision 0.1.4), which the study reads, in place of the platform's older copy (0.1.3) |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 (no decap) |
| MAKE_TRACKS | pitch 0.48 um in x and 0.42 um in y on Metal1 to Metal5 |
| FASTROUTE_TCL | layer adjustment 0.3 |
| IO_CONSTRAINTS | inputs on the left edge, outputs on the right |

The hold study (doc/hold_study.rst) times both variants with OpenSTA on their SPEF and takes three standard deviations of the mismatch of d less the fix from 30 fixed-seed samples of its own. The table below gives the phase step at the flip-flops beside the cell's own d for each pair in its Liberty at 0.1 ns and 42 fF, from `make`, the study at the CI corners and the study at fast_1p32V_m40C with the Liberty of `make corners`, on the cell of commit 1c01919. The step in the block is the late clock arrival at the capture flip-flop less the early one at the launching flip-flop.

| Corner | d of the cell, PH1 to PH2 / PH3 to PH4 | PH1 to PH2 in `bare` | PH1 to PH2 in `fixed` | PH3 to PH4 in `bare` | PH3 to PH4 in `fixed` |
|---|---|---|---|---|---|
| typ_1p20V_25C | 250.2 / 237.4 ps | 262.8 to 264.7 ps | 256.7 to 258.3 ps | 245.9 to 246.8 ps | 242.1 to 242.6 ps |
| slow_1p08V_125C | 388.1 / 391.4 ps | 404.3 to 406.1 ps | 395.8 to 397.4 ps | 402.7 to 403.6 ps | 397.0 to 397.4 ps |
| fast_1p32V_m40C | 165.8 / 155.7 ps | 175.5 to 177.4 ps | 170.9 to 172.6 ps | 162.7 to 163.7 ps | 160.1 to 160.5 ps |

The step from PH3 to PH4 is shorter than the step from PH1 to PH2 by about 15 ps at typical and 12 ps at fast in `fixed`, and about equal at slow, because the chain of d still passes the two edges of CLK at somewhat different speeds, as the cell's own Liberty shows (project:case:ph4_step_asymmetry). jd_holdfix_1 is sized for the PH1 to PH2 paths, which need the most fix, at the fast corner where every path binds. The table below gives the study's worst hold slack of each variant and the margin of three standard deviations.

| Variant | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C |
|---|---|---|---|
| `bare` | -67.0 ps, 8 endpoints violate | -96.9 ps, 8 endpoints violate | -45.5 ps, 8 endpoints violate |
| `fixed` | +32.7 ps | +44.1 ps | +19.6 ps |
| three standard deviations | 18.9 ps | 33.2 ps | 12.5 ps |

Every fixed path holds by its margin at every corner. The PH1 to PH2 paths keep 33% to 38% of their fix at fast, where they bind, so three of four pass the cap of 35%, and the PH3 to PH4 paths keep 53% to 57%, because their step is shorter. Both stand as open bounds of the study (project:hold:ph4bank:cap rows in signoff/pending). The kit has no Liberty at sf and fs, so `make corners` runs a transistor-level bench of one direct path there (benches/hold_path.py, doc/hold_study.rst), whose fixed slack moves by -7.6 ps at sf and -11.4 ps at fs from typical, which the 32.7 ps at typical covers. Setup holds at every flip-flop at the block's period of 1.5 ns by 487 ps or more at every corner. The outputs dout[15:8], launched by group D on PH4 half a period late, fail setup against the 0.3 ns output delay of the SDC, by up to 170 ps at typical and 545 ps at slow in `fixed` (OpenSTA on the routed netlist and its SPEF, on the cell of commit 1c01919).

## 7. Upkeep

Two more targets serve the maintainers. `make install-views` copies the rebuilt LEF, Liberty and Verilog into lef/, lib/ and verilog/ after a change to a cell, and `make lock` writes requirements.txt from requirements.in.
