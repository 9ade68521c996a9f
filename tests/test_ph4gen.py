# ==============================================================================
# test_ph4gen.py         jd_ph4gen_1 read from its views
# ==============================================================================

import os
import re
from pathlib import Path

import pytest

from jigdelay.views import liberty

ROOT = Path(__file__).parent.parent
KIT_LIB = Path(os.environ.get("PDK_ROOT", "/nokit")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
TYPICAL = ROOT / "lib/jigdelay_typ_1p20V_25C.lib"
SLOW = ROOT / "lib/jigdelay_slow_1p08V_125C.lib"
CDL = ROOT / "cells/jd_ph4gen_1.cdl"
CELL = "jd_ph4gen_1"
PHASES = ("PH1", "PH2", "PH3", "PH4")

# The bench's edge and load: 0.1 ns and 42 fF on each phase
SLEW_NS, LOAD_PF = 0.1, 0.042

# The band of d at typical, from two bounds of the architecture's Section 5 with
# the measured figures. With the least clock-to-Q less hold of a direct path of
# ph4bank, 195.0 ps, and the fix of 60.3 ps that jd_holdfix_1 gave before its
# resize (hold study at commit 81b2204), a fixed path keeps at most 35% of the
# fix as slack where it binds for d of 234 ps and more. The slow overlap keeps
# 100 ps past the budget's 91 ps of losses while d at slow is at most 409 ps,
# which is 267 ps at typical at the measured slow ratio of 1.53. The third
# bound, the mismatch margin, and the cap with today's fix are judged by the
# hold study on the routed block.
D_BAND_PS = (234.0, 267.0)
SLOW_RATIO = (1.49, 1.57)


def arc(path, cell, output):
    library = liberty.read(path)
    found = liberty.timing_arcs(library, liberty.cell(library, cell), output)
    assert len(found) == 1, f"{cell}: {len(found)} arcs to {output}"
    return found[0]


def delay_ps(path, output, kind):
    return liberty.interpolate(arc(path, CELL, output).tables[kind], SLEW_NS, LOAD_PF) * 1000


def step_ps(path):
    """d, the rise of PH2 less the rise of PH1, from a Liberty file."""
    return delay_ps(path, "PH2", "cell_rise") - delay_ps(path, "PH1", "cell_rise")


def within(value, band):
    return band[0] <= value <= band[1]


# ------------------------------------------------------------------------------
# Phase step
# ------------------------------------------------------------------------------

def test_typical_step_lies_in_its_band():
    assert within(step_ps(TYPICAL), D_BAND_PS)


def test_slow_ratio_of_the_step():
    assert within(step_ps(SLOW) / step_ps(TYPICAL), SLOW_RATIO)


@pytest.mark.parametrize("value, inside", [(1.489, False), (1.49, True), (1.57, True), (1.571, False)])
def test_ratio_band_ends(value, inside):
    assert within(value, SLOW_RATIO) is inside


def test_senses_follow_the_phases():
    senses = {output: arc(TYPICAL, CELL, output).sense for output in PHASES}
    assert senses == {"PH1": "positive_unate", "PH2": "positive_unate",
                      "PH3": "negative_unate", "PH4": "negative_unate"}


# ------------------------------------------------------------------------------
# Phase stages
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("output", PHASES)
def test_phase_edge_within_10_percent_of_the_kits_buffer(output):
    kit = arc(KIT_LIB, "sg13g2_buf_4", "X")
    for kind in ("rise_transition", "fall_transition"):
        theirs = liberty.interpolate(kit.tables[kind], SLEW_NS, LOAD_PF) * 1000
        assert delay_ps(TYPICAL, output, kind) == pytest.approx(theirs, rel=0.10), kind


def stage_widths(cdl, output):
    """Total NMOS and PMOS width in um of the devices whose drain is output."""
    widths = {"nmos": 0.0, "pmos": 0.0}
    for line in Path(cdl).read_text().splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].upper().startswith("M") or words[1] != output:
            continue
        kind = "nmos" if "nmos" in words[5] else "pmos"
        widths[kind] += float(re.search(r"\bw=([\d.]+)u", line).group(1))
    return widths


@pytest.mark.parametrize("output", PHASES)
def test_phase_stage_has_at_least_the_kits_inv_4(output):
    widths = stage_widths(CDL, output)
    assert widths["nmos"] >= 2.96 and widths["pmos"] >= 4.48, widths


def test_stage_widths_read_a_made_up_stage(tmp_path):
    cdl = tmp_path / "stage.cdl"
    cdl.write_text("MN1 Y A VSS VSS sg13_lv_nmos w=2.95u l=0.13u ng=4 m=1\n"
                   "MP1 Y A VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=4 m=1\n")
    assert stage_widths(cdl, "Y") == {"nmos": 2.95, "pmos": 4.48}
