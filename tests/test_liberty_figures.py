# ==============================================================================
# test_liberty_figures.py  Liberty of the cells against independent figures
# ==============================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from jigdelay.views import liberty

ROOT = Path(__file__).parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2"
KIT_LIB = KIT / "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
KIT_CDL = KIT / "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
TYPICAL = ROOT / "lib/jigdelay_typ_1p20V_25C.lib"
SLOW = ROOT / "lib/jigdelay_slow_1p08V_125C.lib"

# A slew on the grid and a load between two load points, where the two edges
# differ by more than the tolerance
SLEW_NS, LOAD_PF = 0.0966, 0.18


def tables(path, cell, output="X"):
    library = liberty.read(path)
    arcs = liberty.timing_arcs(library, liberty.cell(library, cell), output)
    assert len(arcs) == 1, f"{cell}: {len(arcs)} arcs to {output}"
    return arcs[0].tables


def pin_capacitance(path, cell, pin):
    library = liberty.read(path)
    for group in liberty.pins(liberty.cell(library, cell)):
        if group.name == pin:
            return float(group.value("capacitance"))
    raise AssertionError(f"{cell} has no pin {pin} in {path}")


def gate_area(cdl, cell, pin):
    """Sum of W times L in um2 over the devices whose gate is `pin`, from a CDL subcircuit."""
    body = re.search(rf"^\.SUBCKT {cell} .*?^\.ENDS", Path(cdl).read_text(), re.M | re.S | re.I)
    assert body, f"no subcircuit {cell} in {cdl}"
    scale = {"u": 1.0, "n": 1e-3}
    area = 0.0
    for line in body.group(0).splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("M") or words[2] != pin:
            continue
        sizes = {key: float(number) * scale[unit]
                 for key, number, unit in re.findall(r"\b([wl])=([\d.]+)([un])", line)}
        assert set(sizes) == {"w", "l"}, line
        area += sizes["w"] * sizes["l"]
    return area


# ------------------------------------------------------------------------------
# Second simulation
# ------------------------------------------------------------------------------

# Cell, instance nodes in port order, the `when` of the arc compared, and the
# length of each half of the input pulse in ns
SECOND = {
    "jd_dly2_1":   ("a x vdd vss", None, 11.0),
    "jd_pdly2b_1": ("a vss vss x vdd vss", "!S1&!S0", 3.0),
}


def plain_deck(folder, name, title, netlist, body):
    """{measure: value} that ngspice printed for a typical-corner deck of `body` around an extracted netlist."""
    assert netlist.is_file(), f"run make first: no extracted netlist {netlist.name}"
    shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", folder)
    (folder / f"{name}.sp").write_text(f"""* {title}
.lib cornerMOSlv.lib mos_tt
.include {netlist}
.temp 25
.options num_threads=1
vsupply vdd 0 1.2
vground vss 0 0
{body}
.end
""")
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "PDK": "ihp-sg13g2"})
    found = {key: float(value) for key, value in re.findall(r"^(\w+)\s*=\s*([-+.\deE]+)", done.stdout, re.M)}
    return found, done.stdout[-2000:] + done.stderr[-2000:]


def second_simulation(folder, cell, slew_ns, load_pf):
    """Delays and slews in ns of one cell from a plain deck with a PWL ramp and .meas."""
    nodes, _, half = SECOND[cell]
    ramp = slew_ns / 0.6
    found, printed = plain_deck(folder, "second", f"{cell} at {slew_ns} ns and {load_pf} pF, typical corner",
                                ROOT / f"build/extracted/{cell}.spice", f"""vstep a 0 pwl(0 0 1n 0 {1 + ramp:.6f}n 1.2 {1 + half}n 1.2 {1 + half + ramp:.6f}n 0)
xgate {nodes} {cell}
cx x 0 {load_pf}p
.tran 1p {2 + 2 * half}n
.meas tran up trig v(a) val=0.6 rise=1 targ v(x) val=0.6 rise=1
.meas tran down trig v(a) val=0.6 fall=1 targ v(x) val=0.6 fall=1
.meas tran up20 when v(x)=0.24 rise=1
.meas tran up80 when v(x)=0.96 rise=1
.meas tran down80 when v(x)=0.96 fall=1
.meas tran down20 when v(x)=0.24 fall=1""")
    for key in ("up", "down", "up20", "up80", "down20", "down80"):
        assert key in found, f"{key} not measured:\n{printed}"
    found = {key: value * 1e9 for key, value in found.items()}
    return {"cell_rise": found["up"], "cell_fall": found["down"],
            "rise_transition": found["up80"] - found["up20"],
            "fall_transition": found["down20"] - found["down80"]}


def arc_tables(path, cell, when):
    library = liberty.read(path)
    arcs = [arc for arc in liberty.timing_arcs(library, liberty.cell(library, cell), "X") if arc.when == when]
    assert len(arcs) == 1, f"{cell}: {len(arcs)} arcs to X when {when}"
    return arcs[0].tables


def test_typical_liberty_agrees_with_a_second_simulation(tmp_path):
    measured = second_simulation(tmp_path, "jd_dly2_1", SLEW_NS, LOAD_PF)
    library = tables(TYPICAL, "jd_dly2_1")
    for kind, value in measured.items():
        table = liberty.interpolate(library[kind], SLEW_NS, LOAD_PF)
        assert table == pytest.approx(value, rel=0.02), kind
    # The edges differ by more than the tolerance, so a swap would show.
    assert abs(measured["cell_rise"] - measured["cell_fall"]) > 0.05 * measured["cell_rise"]
    assert abs(measured["rise_transition"] - measured["fall_transition"]) > 0.05 * measured["rise_transition"]


@pytest.mark.parametrize("load_pf", [0.006, 0.015])
def test_liberty_interpolates_within_2_percent_between_its_load_points(load_pf, tmp_path):
    """jd_pdly2b_1 at code 0, 0.1 ns and a load that falls between two of its table's points."""
    cell = "jd_pdly2b_1"
    library = arc_tables(TYPICAL, cell, SECOND[cell][1])
    assert load_pf not in library["cell_rise"].index_2
    measured = second_simulation(tmp_path, cell, 0.1, load_pf)
    for kind, value in measured.items():
        table = liberty.interpolate(library[kind], 0.1, load_pf)
        assert table == pytest.approx(value, rel=0.02), kind


# ------------------------------------------------------------------------------
# Phase generator against its own transient
# ------------------------------------------------------------------------------

# A table point of jd_ph4gen_1 near the phase load of 42 fF; each phase's edge
# after the rising clock
PHASE_SLEW_NS, PHASE_LOAD_PF = 0.0966, 0.048
PHASE_FIRST = {"PH1": "rise", "PH2": "rise", "PH3": "fall", "PH4": "fall"}


def phase_simulation(folder, slew_ns, load_pf):
    """Delays and slews in ns of every phase, and the energy in pJ of one clock cycle, from a plain deck."""
    ramp = slew_ns / 0.6
    lines = [f"vclock clk 0 pwl(0 0 1n 0 {1 + ramp:.6f}n 1.2 3n 1.2 {3 + ramp:.6f}n 0)",
             "xgen clk ph1 ph2 ph3 ph4 vdd vss jd_ph4gen_1"]
    lines += [f"c{phase.lower()} {phase.lower()} 0 {load_pf}p" for phase in PHASE_FIRST]
    lines.append(".tran 1p 5.5n")
    for phase, first in PHASE_FIRST.items():
        x = phase.lower()
        second = "fall" if first == "rise" else "rise"
        for clock, edge in (("rise", first), ("fall", second)):
            lines += [f".meas tran {x}_{clock} trig v(clk) val=0.6 {clock}=1 targ v({x}) val=0.6 {edge}=1",
                      f".meas tran {x}_{clock}20 when v({x})=0.24 {edge}=1",
                      f".meas tran {x}_{clock}80 when v({x})=0.96 {edge}=1"]
    lines.append(".meas tran drawn integ i(vsupply) from=0.5n to=5.5n")
    found, printed = plain_deck(folder, "phases", f"jd_ph4gen_1 at {slew_ns} ns and {load_pf} pF on every phase, "
                                "typical corner", ROOT / "build/extracted/jd_ph4gen_1.spice", "\n".join(lines))

    figures = {}
    for phase, first in PHASE_FIRST.items():
        x = phase.lower()
        second = "fall" if first == "rise" else "rise"
        for clock, edge in (("rise", first), ("fall", second)):
            for key in (f"{x}_{clock}", f"{x}_{clock}20", f"{x}_{clock}80"):
                assert key in found, f"{key} not measured:\n{printed}"
            figures[phase, f"cell_{edge}"] = found[f"{x}_{clock}"] * 1e9
            figures[phase, f"{edge}_transition"] = abs(found[f"{x}_{clock}80"] - found[f"{x}_{clock}20"]) * 1e9
    assert "drawn" in found, f"drawn not measured:\n{printed}"
    # Leakage over the 5 ns window is under 0.01% of the cycle and is left in.
    cycle = -found["drawn"] * 1.2 * 1e12 - 4 * load_pf * 1.2 ** 2
    return figures, cycle


def test_phase_liberty_point_agrees_with_its_own_transient(tmp_path):
    figures, cycle = phase_simulation(tmp_path, PHASE_SLEW_NS, PHASE_LOAD_PF)
    library = liberty.read(TYPICAL)
    cell = liberty.cell(library, "jd_ph4gen_1")
    for phase in PHASE_FIRST:
        arcs = liberty.timing_arcs(library, cell, phase)
        assert len(arcs) == 1, f"jd_ph4gen_1: {len(arcs)} arcs to {phase}"
        for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            table = arcs[0].tables[kind]
            assert PHASE_SLEW_NS in table.index_1 and PHASE_LOAD_PF in table.index_2, "not a table point"
            value = liberty.interpolate(table, PHASE_SLEW_NS, PHASE_LOAD_PF)
            assert value == pytest.approx(figures[phase, kind], rel=0.02), (phase, kind)
        energy = internal_energy(library, cell, phase, PHASE_SLEW_NS, PHASE_LOAD_PF)
        assert energy == pytest.approx(cycle, rel=0.02), phase
    # PH2 trails PH1 by d, so a phase swapped in the Liberty would show.
    assert figures["PH2", "cell_rise"] - figures["PH1", "cell_rise"] > 0.2


def internal_energy(library, cell, pin, slew, load):
    """Rise plus fall energy in pJ of an output pin's internal power at a table point."""
    known = liberty.templates(library)
    groups = cell.subgroups("pin", pin)[0].subgroups("internal_power")
    assert len(groups) == 1, f"{cell.name}/{pin}: {len(groups)} internal_power groups"
    total = 0.0
    for group in groups[0].groups:
        if group.kind in ("rise_power", "fall_power"):
            total += liberty.interpolate(liberty.table(group, known), slew, load)
    return total


# ------------------------------------------------------------------------------
# Hand calculations
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cell", ["jd_dly2_1", "jd_holdfix_1"])
def test_input_capacitance_against_the_kits_gate_capacitance(cell):
    """Gate area on A times the capacitance per gate area of sg13g2_inv_1 in the kit's Liberty."""
    per_um2 = pin_capacitance(KIT_LIB, "sg13g2_inv_1", "A") / gate_area(KIT_CDL, "sg13g2_inv_1", "A")
    hand = per_um2 * gate_area(ROOT / f"cells/{cell}.cdl", cell, "A")
    characterised = pin_capacitance(TYPICAL, cell, "A")
    assert characterised == pytest.approx(hand, rel=0.3)


@pytest.mark.parametrize("path", [TYPICAL, SLOW], ids=["typical", "slow"])
def test_holdfix_input_capacitance_is_under_2ff(path):
    assert pin_capacitance(path, "jd_holdfix_1", "A") < 0.002


def test_gate_area_of_the_kits_inverter():
    assert gate_area(KIT_CDL, "sg13g2_inv_1", "A") == pytest.approx((0.74 + 1.12) * 0.13)


# Listed miss: the slow edge of the first stage of jd_holdfix_1, which gives the
# fix its delay, slows the edge of its output stage too.
SLEW_MISS = pytest.mark.xfail(strict=True, reason="project:case:holdfix_output_slew on signoff/pending")


@pytest.mark.parametrize("cell", ["jd_dly2_1", pytest.param("jd_holdfix_1", marks=SLEW_MISS)])
def test_output_slew_into_four_inverters_matches_the_kit_gate_of_the_same_drive(cell):
    """Both edges within 10% of sg13g2_dlygate4sd1_1, from the two Liberty files, at a 0.1 ns input edge."""
    load = 4 * pin_capacitance(KIT_LIB, "sg13g2_inv_1", "A")
    own, kit = tables(TYPICAL, cell), tables(KIT_LIB, "sg13g2_dlygate4sd1_1")
    for kind in ("rise_transition", "fall_transition"):
        ours, theirs = (liberty.interpolate(table[kind], 0.1, load) for table in (own, kit))
        assert ours == pytest.approx(theirs, rel=0.10), kind


# ------------------------------------------------------------------------------
# Hold-fix window of the block
# ------------------------------------------------------------------------------

# The study of the routed block judges the cap of 35% of the fix where each path
# binds, the mismatch margin and the halved fix; this holds the Liberty figures
# alone at the cell's own d, with a clock edge of 0.1 ns and 5 fF on Q.

KIT_LIBS = {"typ_1p20V_25C": KIT_LIB, "slow_1p08V_125C": KIT.joinpath(
    "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib")}


def flop_margin(path):
    """Least clock-to-Q less hold of sg13g2_dfrbpq_1 in ns, at a 0.1 ns clock, 5 fF on Q and a 30 ps D edge."""
    library = liberty.read(path)
    flop = liberty.cell(library, "sg13g2_dfrbpq_1")
    clock = [arc for arc in liberty.timing_arcs(library, flop, "Q") if arc.related_pin == "CLK"][0]
    known = liberty.templates(library)
    margins = []
    for timing in flop.subgroups("pin", "D")[0].subgroups("timing"):
        if timing.value("timing_type") != "hold_rising":
            continue
        for group in timing.groups:
            edge = {"rise_constraint": "cell_rise", "fall_constraint": "cell_fall"}.get(group.kind)
            if not edge:
                continue
            template = known[group.name]
            indexes = [liberty.floats((group if key in group.complex else template).arguments(key)[0], group.where)
                       for key in ("index_1", "index_2")]
            rows = [liberty.floats(text, group.where) for text in group.arguments("values")]
            hold = liberty.interpolate(liberty.Table(indexes[0], indexes[1], rows, group.where), 0.03, 0.1)
            margins.append((liberty.interpolate(clock.tables[edge], 0.1, 0.005) - hold, edge))
    assert len(margins) == 2, f"{path}: hold tables of sg13g2_dfrbpq_1/D not found"
    return margins


def fix_delay(path, edge):
    return liberty.interpolate(tables(path, "jd_holdfix_1")[edge], 0.03, 0.005)


def phase_step(path):
    """d of jd_ph4gen_1 in ns, the rise of PH2 less the rise of PH1, at 42 fF on each phase."""
    delays = {}
    for phase in ("PH1", "PH2"):
        arcs = tables(path, "jd_ph4gen_1", phase)
        delays[phase] = liberty.interpolate(arcs["cell_rise"], 0.1, 0.042)
    return delays["PH2"] - delays["PH1"]


@pytest.mark.parametrize("path", [TYPICAL, SLOW], ids=["typical", "slow"])
def test_hold_fix_holds_at_the_phase_step(path):
    corner = path.stem.removeprefix("jigdelay_")
    step = phase_step(path)
    assert min(margin + fix_delay(path, edge) - step for margin, edge in flop_margin(KIT_LIBS[corner])) >= 0


def test_phase_step_leaves_a_hold_path_to_fix():
    """Without the fix, the direct path misses hold at the cell's own d, at both corners."""
    for path in (TYPICAL, SLOW):
        corner = path.stem.removeprefix("jigdelay_")
        assert min(margin for margin, _ in flop_margin(KIT_LIBS[corner])) < phase_step(path)
