# ==============================================================================
# test_hand_path.py      hand figure of the worst direct hold path
# ==============================================================================

import json
import math
import os
import sys
from pathlib import Path

import pytest

from jigdelay.views import liberty

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "block"))

import hand_path  # noqa: E402

CASE = "tests/cases/hold_study"
CASE_TOP = "hold_case"
CASE_ENDPOINT = "capture_0/D"
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
TYPICAL = "typ_1p20V_25C"
SLOW = "slow_1p08V_125C"

# Pin loads time every arc at the load a table is indexed by, so only the
# report's six decimals part the two figures.
PIN_LOAD_TOLERANCE_PS = 0.01
SPEF_TOLERANCE_PS = 1.0

HOLD_LIBRARY = """library (hold_only) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (hold_2x3) {
    variable_1 : VARIABLE_1;
    variable_2 : VARIABLE_2;
    index_1 ("INDEX_1");
    index_2 ("INDEX_2");
  }
  cell (tc_dff_1) {
    pin (D) {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        rise_constraint (hold_2x3) {
          values (VALUES);
        }
      }
    }
  }
}
"""


def made_up(index_1, index_2, values):
    return liberty.Table(index_1, index_2, values, "made_up.lib:1")


TABLE = made_up([0.0, 1.0, 3.0], [0.0, 2.0], [[1.0, 3.0], [2.0, 6.0], [4.0, 8.0]])


def hold_table(variables=("constrained_pin_transition", "related_pin_transition"),
               values='"1.0, 2.0, 3.0", "5.0, 6.0, 7.0"', indexes=("0.0, 1.0", "0.0, 1.0, 2.0")):
    text = HOLD_LIBRARY.replace("VARIABLE_1", variables[0]).replace("VARIABLE_2", variables[1])
    text = text.replace("INDEX_1", indexes[0]).replace("INDEX_2", indexes[1])
    library = liberty.parse(text.replace("VALUES", values), "hold_only.lib")
    group = liberty.cell(library, "tc_dff_1").subgroups("pin", "D")[0].subgroups("timing")[0]
    return hand_path.constraint_table(group.subgroups("rise_constraint")[0], liberty.templates(library))


# ------------------------------------------------------------------------------
# Table lookup
# ------------------------------------------------------------------------------

# values 1 3 / 2 6 / 4 8 on index_1 0 1 3 and index_2 0 2
@pytest.mark.parametrize("first, second, value", [
    (0.0, 0.0, 1.0), (3.0, 2.0, 8.0), (0.5, 1.0, 3.0), (1.5, 1.5, 5.5), (2.0, 0.5, 4.0),
])
def test_lookup_inside(first, second, value):
    assert hand_path.lookup(TABLE, first, second) == pytest.approx(value, abs=1e-12)


@pytest.mark.parametrize("first, second, value", [
    (4.0, 2.0, 9.0), (3.0, 3.0, 10.0), (4.0, 3.0, 11.0), (-1.0, 0.0, 0.0), (0.0, -2.0, -1.0),
])
def test_lookup_extrapolates_past_the_ends(first, second, value):
    assert hand_path.lookup(TABLE, first, second) == pytest.approx(value, abs=1e-12)


@pytest.mark.parametrize("table, words", [
    (made_up([0.0, 1.0, 3.0], [0.0, 2.0], [[1.0, 3.0], [2.0, 6.0]]), "values are not 3 rows of 2"),
    (made_up([0.0, 1.0, 3.0], [0.0, 2.0], [[1.0, 3.0], [2.0], [4.0, 8.0]]), "values are not 3 rows of 2"),
    (made_up([0.0, 3.0, 1.0], [0.0, 2.0], TABLE.values), "index_1 must hold"),
    (made_up([0.0, 1.0, 3.0], [2.0], [[1.0], [2.0], [4.0]]), "index_2 must hold"),
])
def test_lookup_refuses_a_garbled_table(table, words):
    with pytest.raises(ValueError, match=f"^made_up.lib:1: {words}"):
        hand_path.lookup(table, 1.0, 1.0)


@pytest.mark.parametrize("first, second", [(None, 1.0), (1.0, math.nan), ("0.1", 1.0)])
def test_lookup_refuses_a_missing_point(first, second):
    with pytest.raises(ValueError, match="is not a number"):
        hand_path.lookup(TABLE, first, second)


# ------------------------------------------------------------------------------
# Hold constraint tables
# ------------------------------------------------------------------------------

def test_constraint_table_in_either_order():
    table = hold_table()
    swapped = hold_table(("related_pin_transition", "constrained_pin_transition"),
                         '"1.0, 5.0", "2.0, 6.0", "3.0, 7.0"', ("0.0, 1.0, 2.0", "0.0, 1.0"))
    assert (table.index_1, table.index_2) == ([0.0, 1.0], [0.0, 1.0, 2.0])
    assert (swapped.index_1, swapped.index_2) == (table.index_1, table.index_2)
    assert swapped.values == table.values
    assert hand_path.lookup(table, 0.5, 1.5) == pytest.approx(4.5)


@pytest.mark.parametrize("change, words", [
    ({"values": '"1.0, 2.0, 3.0"'}, "values are not 2 rows of 3"),
    ({"values": '"1.0, 2.0, 3.0", "5.0, six, 7.0"'}, "cannot read numbers"),
    ({"variables": ("input_net_transition", "total_output_net_capacitance")}, "not a table of data and clock slew"),
])
def test_constraint_table_refuses_a_garbled_table(change, words):
    with pytest.raises(ValueError, match=rf"^hold_only.lib:\d+: .*{words}"):
        hold_table(**change)


def test_kit_hold_table_at_its_corners():
    libraries = hand_path.Libraries(KIT / f"sg13g2_stdcell_{TYPICAL}.lib")
    table = libraries.hold("sg13g2_dfrbpq_1", "D", "CLK", "rise", "rise")
    assert hand_path.lookup(table, 0.0186, 0.0186) == pytest.approx(-0.0586846)
    assert hand_path.lookup(table, 0.0186, 2.5074) == pytest.approx(0.0612343)
    assert hand_path.lookup(table, 2.5074, 0.0186) == pytest.approx(-0.355356)
    falling = libraries.hold("sg13g2_dfrbpq_1", "D", "CLK", "fall", "rise")
    assert hand_path.lookup(falling, 0.0186, 0.0186) == pytest.approx(-0.0342327)


def test_arc_edges_follow_its_sense():
    libraries = hand_path.Libraries(KIT / f"sg13g2_stdcell_{TYPICAL}.lib", ROOT / f"lib/jigdelay_{TYPICAL}.lib")
    libraries.arc("jd_ph4gen_1", "CLK", "PH1", "rise", "rise")
    libraries.arc("jd_ph4gen_1", "CLK", "PH3", "fall", "rise")
    libraries.arc("sg13g2_dfrbpq_1", "CLK", "Q", "rise", "fall")
    with pytest.raises(hand_path.HandError, match="positive_unate, so PH1 must rise"):
        libraries.arc("jd_ph4gen_1", "CLK", "PH1", "rise", "fall")
    with pytest.raises(hand_path.HandError, match="negative_unate, so PH4 must fall"):
        libraries.arc("jd_ph4gen_1", "CLK", "PH4", "rise", "rise")
    with pytest.raises(hand_path.HandError, match="the arc is rising_edge"):
        libraries.arc("sg13g2_dfrbpq_1", "CLK", "Q", "fall", "rise")


# ------------------------------------------------------------------------------
# Report of hand_path.tcl
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def case_text():
    files = {"HOLD_KIT_LIB": KIT / f"sg13g2_stdcell_{TYPICAL}.lib",
             "HOLD_JD_LIB": ROOT / f"lib/jigdelay_{TYPICAL}.lib",
             "HOLD_NETLIST": ROOT / CASE / "fixed/6_final.v",
             "HOLD_SDC": ROOT / CASE / "fixed/6_final.sdc",
             "HOLD_SPEF": ""}
    return hand_path.run_sta(ROOT, files, CASE_ENDPOINT, CASE_TOP)


def case_libraries():
    return hand_path.Libraries(KIT / f"sg13g2_stdcell_{TYPICAL}.lib", ROOT / f"lib/jigdelay_{TYPICAL}.lib")


def test_case_report_is_read(case_text):
    report = hand_path.parse(case_text)
    assert report["endpoint"] == CASE_ENDPOINT
    assert [point["pin"] for point in report["launch"]["points"]] == [
        "clk", "launch_0/CLK", "launch_0/Q", "fix_0/A", "fix_0/X", "capture_0/D"]
    assert [point["pin"] for point in report["capture"]["points"]][-1] == "capture_0/CLK"
    assert report["launch"]["points"][0]["load_ff"] > 0
    assert report["launch"]["points"][1]["load_ff"] is None


def test_case_hand_slack_on_pin_loads(case_text):
    figures = hand_path.recompute(hand_path.parse(case_text), case_libraries())
    assert figures["difference_ps"] == pytest.approx(0, abs=PIN_LOAD_TOLERANCE_PS)


@pytest.mark.parametrize("old, new, words", [
    ("\nhand hold_time ", "\nhand_hold_time ", "0 'hold_time' lines"),
    ("\nhand end", "", "not complete"),
    (" edge fall slew", " edge falls slew", "cannot read report line"),
    (" pin fix_0/X ", " pin fix_0/X extra ", "cannot read report line"),
    ("\nhand slack ", "\nhand slack 1", "points sum to"),
    ("hand begin", "hand error no pin capture_9/D\nhand begin", "sta stopped: no pin capture_9/D"),
])
def test_garbled_report_fails(case_text, old, new, words):
    assert old in case_text
    with pytest.raises(hand_path.HandError, match=words):
        hand_path.parse(case_text.replace(old, new, 1))


def test_dropped_point_fails(case_text):
    lines = [line for line in case_text.splitlines() if "pin fix_0/A " not in line]
    with pytest.raises(hand_path.HandError, match="launch_0/Q to fix_0/X is neither a cell arc"):
        hand_path.recompute(hand_path.parse("\n".join(lines)), case_libraries())


def test_swapped_edge_fails(case_text):
    text = case_text.replace("pin fix_0/X cell jd_holdfix_1 edge fall", "pin fix_0/X cell jd_holdfix_1 edge rise")
    with pytest.raises(hand_path.HandError, match="positive_unate, so X must fall"):
        hand_path.recompute(hand_path.parse(text), case_libraries())


def test_unknown_endpoint_fails_in_sta():
    with pytest.raises(hand_path.HandError, match="fixed at .*: sta failed: no pin capture_9/D"):
        hand_path.hand_path(ROOT, "fixed", TYPICAL, "capture_9/D", block=CASE, top=CASE_TOP)


def test_missing_netlist_fails(tmp_path):
    (tmp_path / "lib").mkdir()
    with pytest.raises(hand_path.HandError, match="fixed at .*: no file"):
        hand_path.hand_path(tmp_path, "fixed", TYPICAL, CASE_ENDPOINT, block=CASE, top=CASE_TOP)


def test_missing_study_report_fails(tmp_path):
    with pytest.raises(hand_path.HandError, match="no study report"):
        hand_path.hand_path(ROOT, "fixed", TYPICAL, block=CASE, report=str(tmp_path / "none.json"), top=CASE_TOP)


# ------------------------------------------------------------------------------
# Worst direct path of the study
# ------------------------------------------------------------------------------

def study(*slacks, error=None):
    paths = [{"endpoint": f"bank_b_{number}/D", "slack_ps": slack} for number, slack in enumerate(slacks)]
    run = {"error": error} if error else {"direct_paths": paths}
    return {"results": {"fixed": {TYPICAL: run}}}


@pytest.mark.parametrize("slacks, worst", [((3.0, 9.0), "bank_b_0/D"), ((9.0, 3.0), "bank_b_1/D"),
                                           ((-2.0, -7.5), "bank_b_1/D"), ((-7.5, -2.0), "bank_b_0/D")])
def test_worst_direct_path(slacks, worst):
    assert hand_path.worst_direct(study(*slacks), "fixed", TYPICAL) == worst


@pytest.mark.parametrize("report, corner, words", [
    (study(3.0), SLOW, "no run of fixed at slow"),
    (study(error="sta stopped"), TYPICAL, "failed: sta stopped"),
    (study(), TYPICAL, "no direct path"),
])
def test_worst_direct_path_refuses(report, corner, words):
    with pytest.raises(hand_path.HandError, match=words):
        hand_path.worst_direct(report, "fixed", corner)


# ------------------------------------------------------------------------------
# Routed block against OpenSTA
# ------------------------------------------------------------------------------

def study_slack(variant, corner, endpoint):
    report = json.loads((ROOT / hand_path.hold_study.REPORT).read_text())
    paths = report["results"][variant][corner]["direct_paths"]
    return [path["slack_ps"] for path in paths if path["endpoint"] == endpoint][0]


# The hand figure takes each phase net at its whole load, OpenSTA at its
# effective capacitance, and in bare the two lie further apart than the bound.
EFFECTIVE_LOAD = pytest.mark.xfail(strict=True, reason="project:case:hand_path_effective_load on signoff/pending")


@pytest.mark.parametrize("corner", [TYPICAL, SLOW])
@pytest.mark.parametrize("variant", [pytest.param("bare", marks=EFFECTIVE_LOAD), "fixed"])
def test_block_hand_slack_on_spef(variant, corner):
    figures = hand_path.hand_path(ROOT, variant, corner)
    assert figures["spef"].endswith(f"{variant}/6_final.spef")
    assert figures["sta_slack_ps"] == pytest.approx(study_slack(variant, corner, figures["endpoint"]), abs=0.01)
    assert abs(figures["difference_ps"]) <= SPEF_TOLERANCE_PS


@pytest.mark.parametrize("corner", [TYPICAL, SLOW])
@pytest.mark.parametrize("variant", ["bare", "fixed"])
def test_block_hand_slack_on_pin_loads(variant, corner):
    figures = hand_path.hand_path(ROOT, variant, corner, pin_loads=True)
    assert figures["spef"] == "none"
    assert figures["difference_ps"] == pytest.approx(0, abs=PIN_LOAD_TOLERANCE_PS)
    for step in figures["launch_steps"] + figures["capture_steps"]:
        if step["kind"] == "cell":
            assert step["hand_ps"] == pytest.approx(step["sta_ps"], abs=PIN_LOAD_TOLERANCE_PS), step
            assert step["hand_driver_slew_ps"] == pytest.approx(step["driver_slew_ps"], abs=PIN_LOAD_TOLERANCE_PS)
        else:
            assert step["sta_ps"] == 0


def test_block_named_endpoint():
    report = json.loads((ROOT / hand_path.hold_study.REPORT).read_text())
    paths = sorted(report["results"]["fixed"][TYPICAL]["direct_paths"], key=lambda path: path["slack_ps"])
    figures = hand_path.hand_path(ROOT, "fixed", TYPICAL, paths[-1]["endpoint"])
    assert figures["endpoint"] == paths[-1]["endpoint"]
    assert figures["sta_slack_ps"] == pytest.approx(paths[-1]["slack_ps"], abs=0.01)
    assert abs(figures["difference_ps"]) <= SPEF_TOLERANCE_PS
