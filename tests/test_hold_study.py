# ==============================================================================
# test_hold_study.py     hold study: report, verdict, hand check and fault
# ==============================================================================

import json
import os
import statistics
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from jigdelay.views import liberty

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "block"))
sys.path.insert(0, str(ROOT / "tests/faults"))

import hand_path  # noqa: E402
import hold_study  # noqa: E402
import holdfix_halved  # noqa: E402

CASE = ROOT / "tests/cases/hold_study"
HALVING = ROOT / "tests/cases/holdfix_halved"
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
TYPICAL = "typ_1p20V_25C"
SLOW = "slow_1p08V_125C"


def report(variant="bare", corner=TYPICAL, slacks=(-5.0,), spef="build/block/x.spef", unannotated=0,
           cells="-", role="hold", summary=None, setup=900.0, duty=None):
    """Text as hold_study.tcl prints it, one direct path to capture_N for each slack, and one
    setup path to capture_0; `duty` is (early rise, late rise, early fall, late fall) of a phase
    generator's clock in a 1500 ps period."""
    lines = ["Warning: a line of the log", "study begin", f"study variant {variant}", f"study corner {corner}",
             f"study spef {spef}", f"study unannotated_drivers {unannotated} partial 0"]
    for number in range(len(slacks)):
        lines += [f"study clock_pin launch_{number}/CLK instance launch_{number} source clk "
                  "early 1.000000 late 2.000000",
                  f"study clock_pin capture_{number}/CLK instance capture_{number} source late_clock/X "
                  "early 275.000000 late 276.000000"]
    if duty:
        lines.append("study clock_duty gen/CLK period 1500.000000 rise {:.6f} {:.6f} fall {:.6f} {:.6f}".format(*duty))
    for number, slack in enumerate(slacks):
        lines.append(f"study endpoint capture_{number}/D role {role} slack {slack:.6f} launch launch_{number} "
                     f"capture capture_{number} cells {cells}")
    lines.append(f"study endpoint capture_0/D role setup slack {setup:.6f} launch launch_0 capture capture_0 "
                 f"cells {cells}")
    holds = [slack for slack in slacks if role == "hold"]
    worst = min(holds) if holds else ""
    summary = summary or {"endpoints": len(slacks) + 1, "hold_endpoints": len(holds), "worst_hold_slack": worst,
                          "violating_hold_endpoints": sum(slack < 0 for slack in holds), "setup_endpoints": 1}
    lines += [f"study {key} {value}" for key, value in summary.items()]
    lines.append("study end")
    return "\n".join(lines) + "\n"


def result(variant, corner, slacks, **options):
    return hold_study.summarise(hold_study.parse(report(variant, corner, slacks, **options), variant, corner),
                                variant, corner)


FIX = "jd_holdfix_1=60.000"
SIGMAS = {TYPICAL: 1.0, SLOW: 1.0}
PASSED, OPEN, FAILED = hold_study.PASSED, hold_study.OPEN, hold_study.FAILED


def summary(holds, endpoints=None, worst=None, violating=None, setups=1):
    """Summary lines of a report whose endpoints are `holds` hold slacks and `setups` setup paths."""
    return {"endpoints": endpoints if endpoints is not None else len(holds) + setups, "hold_endpoints": len(holds),
            "worst_hold_slack": worst if worst is not None else min(holds),
            "violating_hold_endpoints": violating if violating is not None else sum(s < 0 for s in holds),
            "setup_endpoints": setups}


def results(bare=(-5.0,), fixed=(3.0,), corners=(TYPICAL, SLOW)):
    return {"bare": {corner: result("bare", corner, bare) for corner in corners},
            "fixed": {corner: result("fixed", corner, fixed, cells=FIX) for corner in corners}}


# ------------------------------------------------------------------------------
# Report parsing
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("slacks", [(-5.0, 12.0), (12.0, -5.0)], ids=["worst first", "worst last"])
def test_worst_slack_is_the_least_in_either_order(slacks):
    found = result("bare", TYPICAL, slacks)
    assert found["worst_hold_slack_ps"] == -5.0
    assert found["violating_endpoints"] == 1
    assert sorted(path["slack_ps"] for path in found["direct_paths"]) == [-5.0, 12.0]


def test_summary_that_is_not_the_least_listed_slack_fails():
    text = report(slacks=(-5.0, 12.0), summary=summary((-5.0, 12.0), worst=12.0))
    with pytest.raises(hold_study.StudyError, match="not the least"):
        hold_study.parse(text, "bare", TYPICAL)


def test_violation_count_that_disagrees_with_the_listed_slacks_fails():
    text = report(slacks=(-5.0, -1.0), summary=summary((-5.0, -1.0), violating=1))
    with pytest.raises(hold_study.StudyError, match="violating endpoints"):
        hold_study.parse(text, "bare", TYPICAL)


@pytest.mark.parametrize("text, message", [
    (report().replace("slack -5.000000", "slack -5.0x"), "cannot read report line"),
    (report().replace("study end\n", ""), "not complete"),
    (report().replace("study begin\n", ""), "not complete"),
    (report().replace("study spef build/block/x.spef\n", ""), "0 'spef' lines"),
    (report().replace("study worst_hold_slack", "study worst_hold_slack 1.0\nstudy worst_hold_slack"),
     "2 'worst_hold_slack' lines"),
    (report().replace("study endpoints 2", "study endpoints 3"), "gives 3 endpoints"),
    (report().replace("study setup_endpoints 1", "study setup_endpoints 2"), "gives 2 setup endpoints"),
    (report().replace(" source clk ", " "), "cannot read report line"),
    ("", "not complete"),
    ("study begin\nstudy error HOLD_SDC: no file x.sdc\n", "sta stopped: HOLD_SDC: no file x.sdc"),
], ids=["garbled number", "no end", "no begin", "no spef line", "two summaries", "endpoint count",
        "setup count", "clock source missing", "empty", "error line"])
def test_garbled_or_short_report_fails(text, message):
    with pytest.raises(hold_study.StudyError, match=message):
        hold_study.parse(text, "bare", TYPICAL)


def test_report_of_another_corner_fails():
    with pytest.raises(hold_study.StudyError, match=f"report is of bare at {SLOW}"):
        hold_study.parse(report(corner=SLOW), "bare", TYPICAL)


def test_unannotated_driver_fails_when_parasitics_are_read():
    with pytest.raises(hold_study.StudyError, match="1 drivers without parasitics"):
        result("bare", TYPICAL, (-5.0,), unannotated=1)
    assert result("bare", TYPICAL, (-5.0,), unannotated=1, spef="none")["violating_endpoints"] == 1


def test_path_through_other_cells_is_not_direct():
    with pytest.raises(hold_study.StudyError, match="no direct path"):
        result("bare", TYPICAL, (-5.0,), cells="jd_dly2_1=80.000")


def test_removal_check_is_no_hold_endpoint():
    with pytest.raises(hold_study.StudyError, match="hold endpoints"):
        hold_study.parse(report(role="removal", summary=summary((-5.0,))), "bare", TYPICAL)


def test_removal_and_output_hold_are_listed_apart():
    text = report("fixed", slacks=(3.0,), summary=summary((3.0,), endpoints=4))
    text = text.replace("study endpoints", "study endpoint capture_0/RESET_B role removal slack -9.0 launch - "
                        "capture capture_0 cells -\nstudy endpoint q role output_hold slack 400.0 launch capture_0 "
                        "capture - cells -\nstudy endpoints")
    found = hold_study.summarise(hold_study.parse(text, "fixed", TYPICAL), "fixed", TYPICAL)
    assert (found["worst_hold_slack_ps"], found["violating_endpoints"]) == (3.0, 0)
    assert found["other_checks"] == {"removal": {"endpoints": 1, "violating": 1, "worst_slack_ps": -9.0},
                                     "output_hold": {"endpoints": 1, "violating": 0, "worst_slack_ps": 400.0}}


def test_direct_path_figures():
    found = result("fixed", TYPICAL, (10.0,), cells="jd_holdfix_1=60.000")
    path = found["direct_paths"][0]
    assert path["phase_step_ps"] == 275.0
    assert path["fix_delay_ps"] == 60.0
    assert path["slack_share_of_fix"] == pytest.approx(10 / 60, abs=1e-3)
    assert path["halved_fix_slack_ps"] == -20.0
    assert (path["launch_clock"], path["capture_clock"]) == ("clk", "late_clock/X")
    assert found["clock_arrival_ps"] == {"clk": {"least": 1.0, "greatest": 2.0, "flip_flops": 1},
                                         "late_clock/X": {"least": 275.0, "greatest": 276.0, "flip_flops": 1}}
    assert found["phase_step_ps"] == {"clk to late_clock/X": {"least": 275.0, "greatest": 275.0}}
    assert found["setup"] == {"endpoints": 1, "violating": 0, "worst_slack_ps": 900.0}


def test_path_within_group_b_counts_but_is_not_direct():
    text = report(slacks=(-5.0,), summary=summary((-5.0, -7.0)))
    text = text.replace("study endpoints", "study clock_pin capture_9/CLK instance capture_9 source late_clock/X "
                        "early 270.0 late 271.0\n"
                        "study endpoint capture_9/D role hold slack -7.0 launch capture_0 capture capture_9 cells -\n"
                        "study endpoints")
    found = hold_study.summarise(hold_study.parse(text, "bare", TYPICAL), "bare", TYPICAL)
    assert (found["worst_hold_slack_ps"], found["violating_endpoints"]) == (-7.0, 2)
    assert [path["endpoint"] for path in found["direct_paths"]] == ["capture_0/D"]
    assert found["clock_arrival_ps"]["late_clock/X"]["flip_flops"] == 2


def test_flip_flops_on_one_clock_leave_no_direct_path():
    text = report().replace("source late_clock/X", "source clk")
    with pytest.raises(hold_study.StudyError, match=r"no direct path between flip-flops of two clock groups .*"
                                                    r"\(clock sources clk\)"):
        hold_study.summarise(hold_study.parse(text, "bare", TYPICAL), "bare", TYPICAL)


def test_clock_duty_is_read_from_its_early_and_late_edges():
    found = result("bare", TYPICAL, (-5.0,), duty=(0.2, 3.2, 748.7, 751.7))
    assert found["clock_duty"]["gen/CLK"]["duty_pct"] == [49.7, 50.1]


def test_flip_flop_without_a_clock_net_fails():
    text = report("bare", TYPICAL, (-5.0,)).replace("capture_0 source late_clock/X", "capture_0 source -")
    with pytest.raises(hold_study.StudyError, match="1 flip-flops have no clock net: capture_0"):
        hold_study.summarise(hold_study.parse(text, "bare", TYPICAL), "bare", TYPICAL)


def test_phase_generator_without_a_clock_duty_fails():
    parsed = hold_study.parse(report("bare", TYPICAL, (-5.0,)), "bare", TYPICAL)
    with pytest.raises(hold_study.StudyError, match="0 of the netlist's 1 phase generators have a clock duty"):
        hold_study.summarise(parsed, "bare", TYPICAL, generators=1)


def test_generators_are_counted_in_a_netlist():
    text = "module m (a);\n jd_ph4gen_1 phase_gen (.CLK(a));\n jd_holdfix_1 hold_fix_0 (.A(a));\nendmodule\n"
    assert hold_study.generators(text) == 1


# ------------------------------------------------------------------------------
# Verdict
# ------------------------------------------------------------------------------

def test_bare_violating_and_fixed_holding_passes():
    status, lines = hold_study.verdict(results(), [TYPICAL, SLOW], SIGMAS)
    assert status == PASSED, lines
    assert lines[0].startswith(hold_study.PASSES)


@pytest.mark.parametrize("bare, fixed, failing", [
    ((0.0,), (3.0,), "bare at"),
    ((4.0, 7.0), (3.0, 3.0), "bare at"),
    ((-5.0,), (-0.001,), "fixed at"),
    ((-5.0, -5.0), (3.0, -2.0), "fixed at"),
], ids=["bare at zero", "bare holding", "fixed just below zero", "fixed with one miss"])
def test_bare_without_a_violation_or_fixed_with_one_fails(bare, fixed, failing):
    status, lines = hold_study.verdict(results(bare, fixed), [TYPICAL, SLOW], {})
    assert status == FAILED
    lines = [line for line in lines if "mismatch sample" not in line]
    assert all(line.startswith(f"{hold_study.FAILS}: {failing}") for line in lines), lines
    assert any(TYPICAL in line for line in lines) and any(SLOW in line for line in lines)


def test_bare_just_below_zero_and_fixed_at_zero_pass():
    assert hold_study.verdict(results((-0.001,), (0.0,)), [TYPICAL, SLOW], {TYPICAL: 0.0, SLOW: 0.0})[0] == PASSED


def test_unequal_counts_of_direct_paths_fail():
    status, lines = hold_study.verdict(results((-5.0, -6.0), (3.0,)), [TYPICAL, SLOW], SIGMAS)
    assert status == FAILED
    assert any("unequal counts of direct paths" in line for line in lines), lines


@pytest.mark.parametrize("bare", [(-5.0, 1.0), (1.0, -5.0)])
def test_bare_path_that_holds_fails_in_either_order(bare):
    status, lines = hold_study.verdict(results(bare, (3.0, 3.0)), [TYPICAL, SLOW], SIGMAS)
    assert status == FAILED
    assert any("holds with 1.0 ps, so it is no hold-critical path" in line for line in lines), lines


@pytest.mark.parametrize("fixed, passing", [((20.4, 3.0), True), ((3.0, 20.4), True),
                                            ((21.6, 3.0), False), ((3.0, 21.6), False)])
def test_fixed_slack_over_35_percent_of_the_fix_fails(fixed, passing):
    status, lines = hold_study.verdict(results((-5.0, -5.0), fixed), [TYPICAL, SLOW], SIGMAS)
    assert (status == PASSED) == passing, lines
    if not passing:
        assert any("leaves 21.6 ps where it binds, 36% of its 60.0 ps fix, over 35%" in line for line in lines)


@pytest.mark.parametrize("typical, slow, passing", [(3.0, 21.6, True), (21.6, 30.0, False)])
@pytest.mark.parametrize("order", [(TYPICAL, SLOW), (SLOW, TYPICAL)])
def test_share_of_the_fix_is_taken_where_the_path_binds(typical, slow, passing, order):
    found = results((-5.0,), (typical,))
    found["fixed"][SLOW] = result("fixed", SLOW, (slow,), cells=FIX)
    status, lines = hold_study.verdict(found, list(order), SIGMAS)
    assert (status == PASSED) == passing, lines
    if not passing:
        assert any(f"fixed at {TYPICAL}, capture_0/D leaves 21.6 ps where it binds" in line for line in lines), lines


def test_fixed_path_without_a_fix_fails():
    found = results()
    found["fixed"][SLOW] = result("fixed", SLOW, (3.0,))
    status, lines = hold_study.verdict(found, [TYPICAL, SLOW], SIGMAS)
    assert status == FAILED
    assert any(f"fixed at {SLOW}, capture_0/D has no hold fix" in line for line in lines), lines


def test_register_without_a_clock_fails():
    parsed = hold_study.parse(report("fixed", TYPICAL, (3.0,), cells=FIX), "fixed", TYPICAL)
    assert hold_study.summarise(parsed, "fixed", TYPICAL, registers=2)["direct_paths"]
    with pytest.raises(hold_study.StudyError, match="2 of the netlist's 3 flip-flops have a clock"):
        hold_study.summarise(parsed, "fixed", TYPICAL, registers=3)


def test_registers_are_counted_in_a_netlist():
    text = ("module m (a);\n sg13g2_dfrbpq_1 bank_a_0 (.D(a));\n sg13g2_dfrbpq_1 bank_b_0 (.D(a));\n"
            " jd_holdfix_1 hold_fix_0 (.A(a));\n sg13g2_buf_4 clkbuf (.A(a));\nendmodule\n")
    assert hold_study.registers(text) == 2


def test_missing_corner_fails():
    found = results()
    del found["fixed"][SLOW]
    status, lines = hold_study.verdict(found, [TYPICAL, SLOW], SIGMAS)
    assert status == FAILED
    assert lines == [f"{hold_study.FAILS}: fixed at {SLOW} was not run"]


def test_missing_variant_fails():
    found = results()
    del found["bare"]
    status, lines = hold_study.verdict(found, [TYPICAL, SLOW], SIGMAS)
    assert status == FAILED
    assert lines == [f"{hold_study.FAILS}: variant bare was not run"]


def test_error_of_one_run_fails():
    found = results()
    found["bare"][TYPICAL] = {"error": f"bare at {TYPICAL}: sta failed: exit 1"}
    status, lines = hold_study.verdict(found, [TYPICAL, SLOW], SIGMAS)
    assert status == FAILED
    assert lines == [f"{hold_study.FAILS}: bare at {TYPICAL}: sta failed: exit 1"]


def test_no_corner_fails():
    assert hold_study.verdict(results(), [], SIGMAS)[0] == FAILED


@pytest.mark.parametrize("sigma, status", [(1.0, PASSED), (1.01, FAILED)])
@pytest.mark.parametrize("order", [(TYPICAL, SLOW), (SLOW, TYPICAL)])
def test_fixed_slack_under_three_sigma_fails(sigma, status, order):
    status_found, lines = hold_study.verdict(results((-5.0,), (3.0,)), list(order), {TYPICAL: 0.5, SLOW: sigma})
    assert status_found == status, lines
    if status == FAILED:
        assert lines == [f"{hold_study.FAILS}: fixed at {SLOW}, capture_0/D holds by 3.0 ps, under 3 standard "
                         "deviations of the mismatch of d less the fix, 3.0 ps"]


def test_corner_without_mismatch_samples_fails():
    status, lines = hold_study.verdict(results(), [TYPICAL, SLOW], {TYPICAL: 1.0})
    assert status == FAILED
    assert lines == [f"{hold_study.FAILS}: no mismatch sample of d and the fix at {SLOW}"]


@pytest.mark.parametrize("duty, status", [((0.0, 0.0, 735.0, 735.0), PASSED), ((0.0, 0.0, 765.0, 765.0), PASSED),
                                          ((0.0, 0.0, 733.5, 733.5), FAILED), ((0.0, 0.0, 766.5, 766.5), FAILED),
                                          ((0.0, 1.5, 735.0, 750.0), FAILED), ((0.0, 0.0, 750.0, 766.5), FAILED)],
                         ids=["49%", "51%", "48.9%", "51.1%", "late rise to early fall 48.9%",
                              "early rise to late fall 51.1%"])
def test_clock_duty_outside_49_to_51_percent_fails(duty, status):
    found = results()
    found["fixed"][SLOW] = result("fixed", SLOW, (3.0,), cells=FIX, duty=duty)
    status_found, lines = hold_study.verdict(found, [TYPICAL, SLOW], SIGMAS)
    assert status_found == status, lines
    if status == FAILED:
        assert f"fixed at {SLOW}: the clock at gen/CLK has a duty of" in lines[0]


@pytest.mark.parametrize("setup, status", [(0.0, PASSED), (-0.001, FAILED)])
def test_setup_violation_fails(setup, status):
    found = results()
    found["bare"][TYPICAL] = result("bare", TYPICAL, (-5.0,), setup=setup)
    status_found, lines = hold_study.verdict(found, [TYPICAL, SLOW], SIGMAS)
    assert status_found == status, lines
    if status == FAILED:
        assert lines == [f"{hold_study.FAILS}: bare at {TYPICAL} has 1 violating setup endpoints, worst slack -0.0 ps"]


def test_listed_bound_leaves_the_study_open():
    found = results((-5.0,), (30.0,))
    found["fixed"][SLOW] = result("fixed", SLOW, (40.0,), cells=FIX)
    row = f"project:hold:ph4bank:cap:{TYPICAL}:capture_*"
    status, lines = hold_study.verdict(found, [TYPICAL, SLOW], SIGMAS, listed={row: 100.0})
    assert status == OPEN, lines
    assert lines == [f"{hold_study.OPENS}: fixed at {TYPICAL}, capture_0/D leaves 30.0 ps where it binds, 50% of "
                     f"its 60.0 ps fix, over 35% (listed as {row})"]


def test_listed_bound_does_not_cover_a_violation():
    row = f"project:hold:ph4bank:*:{TYPICAL}:*"
    status, lines = hold_study.verdict(results((-5.0,), (-1.0,)), [TYPICAL, SLOW], SIGMAS, listed={row: 100.0})
    assert status == FAILED
    assert any("violating hold endpoints" in line for line in lines), lines


def test_listed_row_under_which_nothing_breaks_fails():
    row = f"project:hold:ph4bank:cap:{SLOW}:capture_*"
    found = results()
    found["fixed"][SLOW] = result("fixed", SLOW, (2.0,), cells=FIX)
    status, lines = hold_study.verdict(found, [TYPICAL, SLOW], {TYPICAL: 0.5, SLOW: 0.5}, listed={row: 100.0})
    assert status == FAILED
    assert lines == [f"{hold_study.FAILS}: {row} is listed in signoff/pending, but nothing breaks under it"]
    assert hold_study.verdict(results(), [TYPICAL], SIGMAS, listed={row: 100.0})[0] == PASSED
    every = "project:hold:ph4bank:cap:*:capture_*"
    assert hold_study.verdict(results(), [TYPICAL], SIGMAS, listed={every: 100.0})[0] == FAILED


def test_listed_rows_are_read_from_a_pending_list():
    text = ("# rows\nproject:hold:ph4bank:cap:fast_1p32V_m40C:bank_d_*   keeps up to 65% of the fix there\n"
            "project:hold:hold_case:cap:*:capture_*   up to 50.5% of the fix\nproject:case:other   reason\n"
            "jigdelay:spec:x   reason\n")
    assert hold_study.listed_rows(text) == {"project:hold:ph4bank:cap:fast_1p32V_m40C:bank_d_*": 65.0}
    assert hold_study.listed_rows(text, "hold_case") == {"project:hold:hold_case:cap:*:capture_*": 50.5}


@pytest.mark.parametrize("row", [
    "project:hold:ph4bank:*   up to 50% of the fix",
    "project:hold:ph4bank:cap   up to 50% of the fix",
    "project:hold:ph4bank:margin:*:bank_b_*   up to 50% of the fix",
    "project:hold:ph4bank:cap:*:bank_b_*   over the cap",
    "project:hold:ph4bank:cap:*:bank_b_*   up to 50% of the fix\nproject:hold:ph4bank:cap:*:bank_b_*   up to 9% of the fix",
], ids=["broad", "short", "margin", "no ceiling", "twice"])
def test_row_that_is_no_cap_row_with_a_ceiling_is_refused(row):
    with pytest.raises(hold_study.StudyError, match="signoff/pending, line"):
        hold_study.listed_rows(row + "\n")


@pytest.mark.parametrize("ceiling, status", [(50.0, OPEN), (49.9, FAILED)])
def test_break_past_the_ceiling_of_its_row_fails(ceiling, status):
    found = results((-5.0,), (30.0,))
    found["fixed"][SLOW] = result("fixed", SLOW, (40.0,), cells=FIX)
    row = "project:hold:ph4bank:cap:*:capture_*"
    status_found, lines = hold_study.verdict(found, [TYPICAL, SLOW], SIGMAS, listed={row: ceiling})
    assert status_found == status, lines
    if status == FAILED:
        assert lines == [f"{hold_study.FAILS}: fixed at {TYPICAL}, capture_0/D leaves 30.0 ps where it binds, 50% of "
                         f"its 60.0 ps fix, over 35%, past the 49.9% that {row} allows"]


def test_margin_is_never_listed():
    status, lines = hold_study.verdict(results((-5.0,), (3.0,)), [TYPICAL, SLOW], {TYPICAL: 0.5, SLOW: 2.0},
                                       listed={"project:hold:ph4bank:cap:*:*": 100.0})
    assert status == FAILED
    assert any("under 3 standard deviations" in line for line in lines), lines


def test_row_of_a_corner_where_no_path_binds_is_not_judged():
    found = results((-5.0,), (30.0,))
    found["fixed"][SLOW] = result("fixed", SLOW, (40.0,), cells=FIX)
    rows = {f"project:hold:ph4bank:cap:{TYPICAL}:capture_*": 60.0, f"project:hold:ph4bank:cap:{SLOW}:capture_*": 60.0}
    status, lines = hold_study.verdict(found, [TYPICAL, SLOW], SIGMAS, listed=rows)
    assert status == OPEN, lines


def kept(tmp_path, values, first=20261201):
    """A kept file of samples whose measures take `values`, each measure's list turned by its place."""
    figures = {"seeds": {"first": first}}
    for number, name in enumerate(hold_study.hold_mismatch.MEASURES):
        figures[name] = {"values_ps": values[number:] + values[:number]}
    path = tmp_path / "kept.json"
    path.write_text(json.dumps({"key": "x", "figures": figures}))
    return path


@pytest.mark.parametrize("values, message", [
    ([100.0 + (index % 3) for index in range(29)], "29 good samples of 30"),
    ([100.0] * 30, "every sample is equal"),
    ([100.0 + (index % 3) for index in range(29)] + [-5.0], "no positive number"),
    ([100.0 + (index % 3) for index in range(29)] + [float("nan")], "no positive number"),
], ids=["short", "no spread", "negative", "not a number"])
def test_kept_samples_that_a_fresh_run_would_refuse_fail(tmp_path, values, message):
    with pytest.raises(hold_study.hold_mismatch.MismatchError, match=message):
        hold_study.kept_figures(kept(tmp_path, values), TYPICAL)


def test_kept_samples_reduce_like_a_fresh_run(tmp_path):
    values = [100.0 + (index * 7 % 11) for index in range(30)]
    found = hold_study.kept_figures(kept(tmp_path, values), TYPICAL)
    assert found["samples"] == 30 and found["seeds"] == {"first": 20261201, "last": 20261230}
    assert found["step_ph1_ph2"]["mean_ps"] == pytest.approx(sum(values) / 30)
    assert found["step_ph1_ph2"]["sigma_ps"] == pytest.approx(statistics.stdev(values))


def test_garbled_kept_samples_fail(tmp_path):
    path = tmp_path / "kept.json"
    path.write_text('{"key": "x", "figures": {"seeds": ')
    with pytest.raises(hold_study.hold_mismatch.MismatchError, match="cannot read the kept samples"):
        hold_study.kept_figures(path, TYPICAL)


def test_garbled_kept_file_under_the_right_key_is_a_failure_line(tmp_path):
    folder = tmp_path / "kept"
    folder.mkdir()
    key = hold_study.mismatch_key(ROOT, TYPICAL)
    (folder / f"{TYPICAL}.json").write_text(json.dumps({"key": key, "figures": {"seeds": {"first": 1}}}))
    sigmas, samples, reasons = hold_study.mismatch(ROOT, [TYPICAL], folder)
    assert (sigmas, samples) == ({}, {})
    assert len(reasons) == 1 and reasons[0].startswith(f"mismatch samples: corner {TYPICAL}: cannot read the kept")


def test_stale_block_fails():
    status, lines = hold_study.verdict(results(), [TYPICAL, SLOW], SIGMAS,
                                       stale=["fixed is older than its inputs: block/ph4bank.v changed"])
    assert status == FAILED
    assert lines == [f"{hold_study.FAILS}: fixed is older than its inputs: block/ph4bank.v changed"]


# ------------------------------------------------------------------------------
# Runs of the small case
# ------------------------------------------------------------------------------

def study_of(folder, out, *options, root=ROOT):
    return subprocess.run([sys.executable, str(root / "block/hold_study.py"), "--block", str(folder),
                           "--top", "hold_case", "--out", str(out), *options],
                          capture_output=True, text=True)


def case_copy(tmp_path):
    """The small case in tmp_path/block, each variant with the digests of the project's inputs as they are."""
    block = tmp_path / "block"
    shutil.copytree(CASE, block)
    for variant in hold_study.VARIANTS:
        hold_study.digests.write(ROOT, block / variant)
        hold_study.digests.write_outputs(block / variant)
    return block


def test_case_holds_at_both_ci_corners(tmp_path):
    """The case's phase step is a chain of its own, not jd_ph4gen_1's d, for which the fix is sized, so
    its fix holds but breaks the study's bounds, and only those."""
    done = study_of(case_copy(tmp_path), tmp_path / "study.json")
    failing = [line for line in done.stdout.splitlines() if line.startswith(hold_study.FAILS)]
    assert failing and all("(project:hold:hold_case:" in line for line in failing), done.stdout
    found = json.loads((tmp_path / "study.json").read_text())
    assert found["status"] == FAILED
    assert set(found["mismatch"]) == {TYPICAL, SLOW}
    for corner in (TYPICAL, SLOW):
        bare, fixed = found["results"]["bare"][corner], found["results"]["fixed"][corner]
        assert bare["violating_endpoints"] == 1 and fixed["violating_endpoints"] == 0
        assert (tmp_path / "study" / f"fixed_{corner}.log").is_file()
        assert fixed["direct_paths"][0]["fix_cells"] == ["jd_holdfix_1"]
    steps = found["results"]["bare"][TYPICAL]["phase_step_ps"]
    assert list(steps) == ["clk to clkdly_2/X"] and 260 < steps["clk to clkdly_2/X"]["greatest"] < 290


def test_missing_block_fails_naming_variant_and_corner(tmp_path):
    done = study_of(tmp_path / "block", tmp_path / "study.json")
    assert done.returncode == 1
    assert f"{hold_study.FAILS}: bare at {TYPICAL}: no file" in done.stdout
    assert f"{hold_study.FAILS}: fixed at {SLOW}: no file" in done.stdout


def test_case_without_its_digests_fails(tmp_path):
    block = case_copy(tmp_path)
    (block / "bare" / hold_study.digests.LIST).unlink()
    done = study_of(block, tmp_path / "study.json")
    assert done.returncode == 1
    assert f"{hold_study.FAILS}: bare: {block / 'bare' / hold_study.digests.LIST} is missing" in done.stdout


def test_case_whose_parasitics_changed_since_make_block_fails(tmp_path):
    block = case_copy(tmp_path)
    spef = block / "fixed/6_final.spef"
    spef.write_text(spef.read_text() + "\n")
    done = study_of(block, tmp_path / "study.json")
    assert done.returncode == 1
    assert f"{hold_study.FAILS}: fixed: 6_final.spef changed since make block" in done.stdout


def test_liberty_of_another_corner_fails(tmp_path):
    liberty_folder = tmp_path / "lib"
    liberty_folder.mkdir()
    shutil.copy(ROOT / f"lib/jigdelay_{SLOW}.lib", liberty_folder / f"jigdelay_{TYPICAL}.lib")
    shutil.copy(ROOT / f"lib/jigdelay_{SLOW}.lib", liberty_folder / f"jigdelay_{SLOW}.lib")
    done = study_of(case_copy(tmp_path), tmp_path / "study.json", "--liberty", str(liberty_folder))
    assert done.returncode == 1
    assert f"is the library jigdelay_{SLOW}, not one of {TYPICAL}" in done.stdout


def test_missing_spef_fails(tmp_path):
    case_copy(tmp_path)
    (tmp_path / "block/fixed/6_final.spef").unlink()
    done = study_of(tmp_path / "block", tmp_path / "study.json")
    assert done.returncode == 1
    assert f"{hold_study.FAILS}: fixed at {TYPICAL}: no file" in done.stdout


def test_corner_without_kit_liberty_fails(tmp_path):
    done = study_of(case_copy(tmp_path), tmp_path / "study.json", "--corners", TYPICAL, "sf_1p20V_25C")
    assert done.returncode == 1
    assert f"{hold_study.FAILS}: bare at sf_1p20V_25C: no file" in done.stdout


def test_cell_without_liberty_fails_in_sta(tmp_path):
    case_copy(tmp_path)
    netlist = tmp_path / "block/bare/6_final.v"
    netlist.write_text(netlist.read_text().replace("jd_dly2_1       long_dly", "jd_nocell_1     long_dly"))
    done = study_of(tmp_path / "block", tmp_path / "study.json")
    assert done.returncode == 1
    assert f"{hold_study.FAILS}: bare at {TYPICAL}: sta failed: no Liberty cell for 1 instances" in done.stdout


# ------------------------------------------------------------------------------
# Hand calculation of one slack
# ------------------------------------------------------------------------------

def capacitance(library, cell, pin, edge, bound):
    """Pin capacitance of one edge; OpenSTA takes the low end of a range early and the high end late."""
    group = [found for found in liberty.pins(liberty.cell(library, cell)) if found.name == pin][0]
    ranged = group.complex.get(f"{edge}_capacitance_range")
    if ranged:
        low, high = (float(value) for value in ranged[0].value)
        return low if bound == "early" else high
    return float(group.value(f"{edge}_capacitance") or group.value("capacitance"))


def stage(library, cell, edge, slew, load, related="A", output="X"):
    """Delay and output slew in ns of one arc."""
    arcs = [arc for arc in liberty.timing_arcs(library, liberty.cell(library, cell), output)
            if arc.related_pin == related]
    return (hand_path.lookup(arcs[0].tables[f"cell_{edge}"], slew, load),
            hand_path.lookup(arcs[0].tables[f"{edge}_transition"], slew, load))


def hold_time(library, edge, data_slew, clock_slew):
    flop = liberty.cell(library, "sg13g2_dfrbpq_1")
    timing = [group for group in flop.subgroups("pin", "D")[0].subgroups("timing")
              if group.value("timing_type") == "hold_rising"][0]
    group = timing.subgroups(f"{edge}_constraint")[0]
    template = liberty.templates(library)[group.name]
    assert template.value("variable_1") == "constrained_pin_transition"
    indexes = [liberty.floats((group if key in group.complex else template).arguments(key)[0], group.where)
               for key in ("index_1", "index_2")]
    rows = [liberty.floats(text, group.where) for text in group.arguments("values")]
    return hand_path.lookup(liberty.Table(indexes[0], indexes[1], rows, group.where), data_slew, clock_slew)


def hand_slack(variant, corner):
    """Least hold slack in ps of launch_0 to capture_0 of the case, on pin loads, and the phase step."""
    kit = liberty.read(KIT / f"sg13g2_stdcell_{corner}.lib")
    own = liberty.read(ROOT / f"lib/jigdelay_{corner}.lib")
    port_slew = 0.1

    # Capture clock, rising and late: jd_dly2_1, jd_dly2_1, sg13g2_buf_1
    delay_0, slew_0 = stage(own, "jd_dly2_1", "rise", port_slew, capacitance(own, "jd_dly2_1", "A", "rise", "late"))
    delay_1, slew_1 = stage(own, "jd_dly2_1", "rise", slew_0, capacitance(kit, "sg13g2_buf_1", "A", "rise", "late"))
    delay_2, clock_slew = stage(kit, "sg13g2_buf_1", "rise", slew_1,
                                2 * capacitance(kit, "sg13g2_dfrbpq_1", "CLK", "rise", "late"))
    phase_step = delay_0 + delay_1 + delay_2

    # Launch at zero, early, through the fix in fixed
    slacks = []
    for edge in ("rise", "fall"):
        capture_load = capacitance(kit, "sg13g2_dfrbpq_1", "D", edge, "early")
        if variant == "bare":
            arrival, data_slew = stage(kit, "sg13g2_dfrbpq_1", edge, port_slew, capture_load, "CLK", "Q")
        else:
            launch, launch_slew = stage(kit, "sg13g2_dfrbpq_1", edge, port_slew,
                                        capacitance(own, "jd_holdfix_1", "A", edge, "early"), "CLK", "Q")
            fix, data_slew = stage(own, "jd_holdfix_1", edge, launch_slew, capture_load)
            arrival = launch + fix
        slacks.append(arrival - phase_step - hold_time(kit, edge, data_slew, clock_slew))
    return 1000 * min(slacks), 1000 * phase_step


@pytest.mark.parametrize("corner", [TYPICAL, SLOW])
@pytest.mark.parametrize("variant", ["bare", "fixed"])
def test_slack_of_the_direct_path_agrees_with_a_hand_calculation(tmp_path, variant, corner):
    files = {"HOLD_KIT_LIB": KIT / f"sg13g2_stdcell_{corner}.lib",
             "HOLD_JD_LIB": ROOT / f"lib/jigdelay_{corner}.lib",
             "HOLD_NETLIST": CASE / variant / "6_final.v",
             "HOLD_SDC": CASE / variant / "6_final.sdc",
             "HOLD_SPEF": ""}
    text = hold_study.run_sta(ROOT, files, variant, corner, "hold_case", tmp_path / "sta.log")
    found = hold_study.summarise(hold_study.parse(text, variant, corner), variant, corner)
    path = found["direct_paths"][0]
    slack, phase_step = hand_slack(variant, corner)
    assert path["phase_step_ps"] == pytest.approx(phase_step, abs=0.1)
    assert path["slack_ps"] == pytest.approx(slack, abs=0.1)


# ------------------------------------------------------------------------------
# Fault holdfix_halved
# ------------------------------------------------------------------------------

def arcs_of(path):
    library = liberty.read(path)
    return {cell.name: liberty.timing_arcs(library, cell, "X")[0].tables for cell in liberty.cells(library)}


def test_fault_halves_every_delay_of_the_holdfix_cell_only(tmp_path):
    text, tables = holdfix_halved.halve((HALVING / "holdfix.lib").read_text())
    assert tables == 2
    (tmp_path / "halved.lib").write_text(text)
    before, after = arcs_of(HALVING / "holdfix.lib"), arcs_of(tmp_path / "halved.lib")
    assert set(before) == set(after) == {"jd_dly2_1", "jd_holdfix_1", "sg13g2_buf_1"}
    for cell in before:
        for kind, table in before[cell].items():
            halved = cell == "jd_holdfix_1" and kind in ("cell_rise", "cell_fall")
            expected = [value / 2 if halved else value for row in table.values for value in row]
            found = [value for row in after[cell][kind].values for value in row]
            assert found == pytest.approx(expected, rel=1e-5), (cell, kind)
            assert (after[cell][kind].index_1, after[cell][kind].index_2) == (table.index_1, table.index_2)


def test_fault_refuses_a_liberty_without_the_holdfix_cell():
    with pytest.raises(ValueError, match="no cell jd_holdfix_1"):
        holdfix_halved.halve((HALVING / "no_holdfix.lib").read_text(), "no_holdfix.lib")


def copy_of_project(folder):
    """The parts of the project that the fault and the study read."""
    for part in ("block", "lib"):
        shutil.copytree(ROOT / part, folder / part)
    shutil.copytree(CASE, folder / "tests/cases/hold_study")
    (folder / "tests/faults").mkdir(parents=True)
    shutil.copy(ROOT / "tests/faults/holdfix_halved.py", folder / "tests/faults")
    return folder


def test_fault_fails_the_study_of_the_case(tmp_path):
    copy = copy_of_project(tmp_path / "copy")
    built = subprocess.run([sys.executable, "tests/faults/holdfix_halved.py"], cwd=copy,
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stdout
    assert built.stdout.count("2 delay tables halved") == 2

    done = study_of("tests/cases/hold_study", "build/study.json", root=copy)
    assert done.returncode == 1
    assert f"{hold_study.FAILS}: fixed at {TYPICAL} has 1 violating hold endpoints" in done.stdout
    assert f"{hold_study.FAILS}: fixed at {SLOW} has 1 violating hold endpoints" in done.stdout
    assert (ROOT / "lib/jigdelay_typ_1p20V_25C.lib").read_text() != (copy / "lib/jigdelay_typ_1p20V_25C.lib").read_text()


def test_fault_without_liberty_fails(tmp_path):
    copy = copy_of_project(tmp_path / "copy")
    for path in (copy / "lib").glob("*.lib"):
        path.unlink()
    built = subprocess.run([sys.executable, "tests/faults/holdfix_halved.py"], cwd=copy,
                           capture_output=True, text=True)
    assert built.returncode == 1
    assert "no Liberty matches" in built.stdout
