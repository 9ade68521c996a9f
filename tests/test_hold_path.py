# ==============================================================================
# test_hold_path.py      hold path bench, reduction and search
# ==============================================================================

import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import hold_path  # noqa: E402
from hold_path import HoldPathError  # noqa: E402

SEARCHES = hold_path.SEARCHES

# path run in ps: PH1 and PH2 on cycles 1 and 2, launch Q, D and slews
PATH = {
    "ph1_cycle_1": 2000.0, "ph2_cycle_1": 2240.0, "ph1_cycle_2": 3500.0, "ph2_cycle_2": 3740.0,
    "fixed_q_rise": 2160.0, "fixed_q_fall": 3670.0,
    "bare_d_rise": 2158.0, "bare_d_fall": 3669.0, "fixed_d_rise": 2242.0, "fixed_d_fall": 3753.0,
    "bare_slew_rise": 20.0, "bare_slew_fall": 18.0, "fixed_slew_rise": 27.0, "fixed_slew_fall": 26.0,
}
HOLDS = {"bare_rise": -76.0, "bare_fall": -66.0, "fixed_rise": -78.0, "fixed_fall": -69.0}


def found(holds=HOLDS):
    return {name: {"hold_ps": value, "new_at_ps": value - 0.3, "runs": 13} for name, value in holds.items()}


def refused(call, *arguments, **options):
    with pytest.raises(HoldPathError) as caught:
        call(*arguments, **options)
    return str(caught.value)


def threshold_probe(thresholds, calls):
    """Made-up flip-flop: Q keeps the old value when the data changes at or after its threshold."""
    def probe(offsets):
        calls.append(dict(offsets))
        return {name: offset >= thresholds[name] for name, offset in offsets.items()}
    return probe


# ------------------------------------------------------------------------------
# Reduction
# ------------------------------------------------------------------------------

def test_path_figures_give_arrival_step_clock_to_q_and_fix():
    figures = hold_path.path_figures(PATH)
    assert figures["bare"]["rise"] == {"arrival_ps": 158.0, "phase_step_ps": 240.0, "slew_ps": 20.0,
                                       "clock_to_q_ps": 158.0}
    assert figures["fixed"]["fall"]["arrival_ps"] == 253.0
    assert figures["fixed"]["fall"]["clock_to_q_ps"] == 170.0
    assert figures["fixed"]["fall"]["fix_ps"] == 83.0


def test_slack_is_arrival_less_step_less_hold():
    result = hold_path.reduce("tt", PATH, found())
    assert result["bare"]["edges"]["rise"]["slack_ps"] == pytest.approx(158 - 240 + 76)
    assert result["bare"]["edges"]["fall"]["slack_ps"] == pytest.approx(169 - 240 + 66)
    assert result["fixed"]["edges"]["rise"]["slack_ps"] == pytest.approx(242 - 240 + 78)
    assert result["bare"]["worst_edge"] == "rise"
    assert result["bare"]["worst_slack_ps"] == pytest.approx(-6)


@pytest.mark.parametrize("slacks", [{"rise": -3.0, "fall": -5.0}, {"fall": -5.0, "rise": -3.0}])
def test_worst_is_the_least_slack_in_both_orders(slacks):
    assert hold_path.worst(slacks) == ("fall", -5.0)


@pytest.mark.parametrize("slacks", [{"rise": 2.0, "fall": 2.0}, {"fall": 2.0, "rise": 2.0}])
def test_worst_of_a_tie_is_the_same_in_both_orders(slacks):
    assert hold_path.worst(slacks) == ("fall", 2.0)


@pytest.mark.parametrize("late, early", [("rise", "fall"), ("fall", "rise")])
def test_reduce_picks_the_worse_edge_in_both_orders(late, early):
    holds = {**HOLDS, f"fixed_{late}": -50.0, f"fixed_{early}": -90.0}
    ordered = found({name: holds[name] for name in reversed(list(holds))})
    for figures in (found(holds), ordered):
        result = hold_path.reduce("tt", PATH, figures)
        assert result["fixed"]["worst_edge"] == late
        assert result["fixed"]["worst_slack_ps"] == result["fixed"]["edges"][late]["slack_ps"]


def test_worst_of_nothing_is_refused():
    assert "no slack" in refused(hold_path.worst, {})


def test_reduce_refuses_a_missing_hold_time():
    figures = found()
    del figures["fixed_fall"]
    assert "search fixed_fall: no hold time" in refused(hold_path.reduce, "sf", PATH, figures)


def test_path_with_ph2_not_after_ph1_is_refused():
    assert "PH2" in refused(hold_path.path_figures, {**PATH, "ph2_cycle_1": 2000.0})


def test_path_with_data_not_after_ph1_is_refused():
    assert "data at D" in refused(hold_path.path_figures, {**PATH, "bare_d_fall": 3500.0})


def test_shifts_are_taken_from_tt():
    results = {"tt": hold_path.reduce("tt", PATH, found()),
               "sf": hold_path.reduce("sf", PATH, found({**HOLDS, "fixed_rise": -65.0}))}
    moved = hold_path.shifts(results)
    assert moved["tt"]["fixed"] == {"rise": 0, "fall": 0, "worst": 0}
    assert moved["sf"]["fixed"]["rise"] == pytest.approx(-13)
    assert moved["sf"]["bare"]["worst"] == 0


def test_shifts_need_tt():
    assert hold_path.shifts({"sf": hold_path.reduce("sf", PATH, found())}) == {}


@pytest.mark.parametrize("hold, missed", [(2.0, False), (2.01, True)])
def test_fixed_slack_of_zero_holds_and_just_below_misses(hold, missed):
    # fixed rise: arrival 242 less step 240 leaves 2 ps
    result = hold_path.reduce("fs", PATH, found({**HOLDS, "fixed_rise": hold}))
    lines = hold_path.misses({"fs": result})
    assert bool(lines) == missed
    assert not missed or "corner fs: fixed path misses hold on the rise edge" in lines[0]


def test_negative_bare_slack_is_no_miss():
    result = hold_path.reduce("tt", PATH, found({**HOLDS, "bare_rise": 50.0}))
    assert result["bare"]["worst_slack_ps"] < 0
    assert hold_path.misses({"tt": result}) == []


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

THRESHOLDS = {"bare_rise": -75.9, "bare_fall": -65.62, "fixed_rise": 12.3, "fixed_fall": -299.7}


def test_search_finds_each_threshold_within_tolerance():
    calls = []
    result = hold_path.search(threshold_probe(THRESHOLDS, calls), SEARCHES)
    for name, threshold in THRESHOLDS.items():
        assert 0 <= result[name]["hold_ps"] - threshold <= hold_path.TOLERANCE_PS
        assert result[name]["new_at_ps"] < threshold
    assert result["bare_rise"]["runs"] == len(calls) == 13


def test_search_starts_at_both_ends():
    calls = []
    hold_path.search(threshold_probe(THRESHOLDS, calls), SEARCHES)
    assert calls[0] == dict.fromkeys(SEARCHES, hold_path.LOW_PS)
    assert calls[1] == dict.fromkeys(SEARCHES, hold_path.HIGH_PS)


def test_search_within_exactly_its_count_converges():
    result = hold_path.search(threshold_probe(THRESHOLDS, []), SEARCHES, count=13)
    assert result["fixed_rise"]["runs"] == 13


def test_search_one_run_short_of_converging_is_refused():
    error = refused(hold_path.search, threshold_probe(THRESHOLDS, []), SEARCHES, count=12)
    assert "does not converge within 12 runs" in error


def test_search_with_a_count_below_its_ends_is_refused():
    assert "does not converge within 1 runs" in refused(hold_path.search, threshold_probe(THRESHOLDS, []),
                                                        SEARCHES, count=1)


@pytest.mark.parametrize("threshold, state", [(-300.01, "keeps the old value"), (300.01, "takes the new value")])
def test_search_with_the_hold_time_just_outside_its_ends_is_refused(threshold, state):
    error = refused(hold_path.search, threshold_probe({**THRESHOLDS, "fixed_fall": threshold}, []), SEARCHES)
    assert f"search fixed_fall: Q {state}" in error and "outside" in error


def test_search_with_the_hold_time_at_its_high_end_converges_there():
    result = hold_path.search(threshold_probe({**THRESHOLDS, "fixed_fall": 300.0}, []), SEARCHES)
    assert result["fixed_fall"]["hold_ps"] == 300.0


@pytest.mark.parametrize("options", [{"low": 10.0, "high": 10.0}, {"tolerance": 0.0}])
def test_search_with_impossible_settings_is_refused(options):
    with pytest.raises(HoldPathError):
        hold_path.search(threshold_probe(THRESHOLDS, []), SEARCHES, **options)


# ------------------------------------------------------------------------------
# ngspice log
# ------------------------------------------------------------------------------

def log(values, failed=(), extra=()):
    """Text as ngspice prints the measures of one run, values in seconds or volts."""
    lines = ["Circuit: * hold_path: direct hold path", "", "  Measurements for Transient Analysis", ""]
    for name, value in values.items():
        if name in failed:
            lines += [f"Error: measure  {name}  when : out of interval",
                      f" .meas tran {name} when v(ph2)= 6.0e-01 rise=1 failed!"]
        else:
            lines.append(f"{name:<20}=  {value}")
    return "\n".join(lines + list(extra)) + "\n"


SECONDS = {name: f"{value * 1e-12:.6e}" for name, value in PATH.items()}


def test_measures_reads_each_value():
    values = hold_path.measures(log(SECONDS), hold_path.PATH_MEASURES, "corner tt, path run")
    assert hold_path.times_ps(values, "path") == {name: pytest.approx(value) for name, value in PATH.items()}


def test_measures_refuses_a_missing_measure():
    values = {name: value for name, value in SECONDS.items() if name != "fixed_d_fall"}
    error = refused(hold_path.measures, log(values), hold_path.PATH_MEASURES, "corner tt, path run")
    assert "corner tt, path run, measure fixed_d_fall: not measured" in error


def test_measures_refuses_a_failed_measure():
    error = refused(hold_path.measures, log(SECONDS, failed=("ph2_cycle_1",)), hold_path.PATH_MEASURES, "run 0")
    assert "measure ph2_cycle_1: failed" in error and "out of interval" in error


@pytest.mark.parametrize("value", ["2.2x-09", "failed", "nan", "inf"])
def test_measures_refuses_a_garbled_value(value):
    error = refused(hold_path.measures, log({**SECONDS, "bare_d_rise": value}), hold_path.PATH_MEASURES, "run 0")
    assert "measure bare_d_rise" in error and value in error


def test_measures_refuses_a_measure_given_twice():
    error = refused(hold_path.measures, log(SECONDS, extra=["ph1_cycle_1 = 2.0e-09"]), hold_path.PATH_MEASURES,
                    "run 0")
    assert "measure ph1_cycle_1: given twice" in error


def test_measures_refuses_an_ngspice_error():
    error = refused(hold_path.measures, log(SECONDS, extra=["Error: unknown subckt: xfix"]),
                    hold_path.PATH_MEASURES, "run 0")
    assert "unknown subckt" in error


@pytest.mark.parametrize("value", [0.0, -1e-12])
def test_times_refuse_a_time_that_is_not_positive(value):
    assert "not a positive time" in refused(hold_path.times_ps, {"bare_slew_rise": value}, "path")


@pytest.mark.parametrize("volts, old_high, state", [
    (0.12, False, "old"), (0.1201, False, "unsettled"), (1.08, False, "new"), (1.0799, False, "unsettled"),
    (1.08, True, "old"), (1.0799, True, "unsettled"), (0.12, True, "new"), (0.1201, True, "unsettled")])
def test_q_state_takes_a_rail_within_a_tenth_of_vdd(volts, old_high, state):
    assert hold_path.q_state(volts, 1.2, old_high) == state


def search_values(edge_ps=2240.0, before=None, after=None):
    """Search run measures: every Q new before the edge, and after it as given, else old."""
    levels = {"rise": (1.2, 0.0), "fall": (0.0, 1.2)}
    values = {"ph2_cycle_1": edge_ps * 1e-12}
    for search in SEARCHES:
        new, old = levels[search.split("_")[1]]
        values[f"{search}_before"] = (before or {}).get(search, new)
        values[f"{search}_after"] = (after or {}).get(search, old)
    return values


def test_holds_reads_old_and_new_of_both_polarities():
    after = {"bare_rise": 1.2, "fixed_fall": 0.0}
    assert hold_path.holds(search_values(after=after), 1.2, 2240.0, "run 3") == {
        "bare_rise": False, "bare_fall": True, "fixed_rise": True, "fixed_fall": False}


def test_holds_counts_an_unsettled_q_as_no_hold():
    assert not hold_path.holds(search_values(after={"bare_fall": 0.6}), 1.2, 2240.0, "run 3")["bare_fall"]


@pytest.mark.parametrize("moved, good", [(0.49, True), (-0.49, True), (0.51, False), (-0.51, False)])
def test_holds_takes_a_ph2_edge_within_its_agreement(moved, good):
    values = search_values(edge_ps=2240.0 + moved)
    if good:
        hold_path.holds(values, 1.2, 2240.0, "run 3")
    else:
        assert "off the edge of the path run" in refused(hold_path.holds, values, 1.2, 2240.0, "run 3")


def test_holds_refuses_a_q_that_was_not_primed():
    error = refused(hold_path.holds, search_values(before={"fixed_rise": 0.0}), 1.2, 2240.0, "run 3")
    assert "search fixed_rise: Q is old before the edge" in error and "not primed" in error


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def kit_copy(tmp_path):
    """Root with the deck template and made-up netlists of the three cells, nothing else."""
    (tmp_path / hold_path.DECK).parent.mkdir(parents=True)
    shutil.copy(ROOT / hold_path.DECK, tmp_path / hold_path.DECK)
    (tmp_path / hold_path.NETLISTS).mkdir(parents=True)
    for cell, ports in hold_path.CELLS.items():
        (tmp_path / hold_path.NETLISTS / f"{cell}.spice").write_text(
            f"* {cell}, made up\n.subckt {cell} {' '.join(ports)}\n.ends {cell}\n")
    return tmp_path


def fake_kit(tmp_path):
    kit = tmp_path / "kit"
    for part in (hold_path.MODELS, hold_path.SPICEINIT):
        (kit / part).parent.mkdir(parents=True, exist_ok=True)
        (kit / part).write_text("* made-up kit\n")
    return kit


def test_unknown_corner_is_refused():
    assert "corner nokit: unknown corner (known: tt, sf, fs)" in refused(hold_path.corner_setting, "nokit")


def test_unknown_corner_is_refused_before_a_run(tmp_path):
    error = refused(hold_path.measure, ROOT, ["tt", "nokit"], tmp_path / "runs")
    assert "corner nokit" in error
    assert not (tmp_path / "runs").exists()


def test_corner_given_twice_is_refused_before_a_run(tmp_path):
    assert "corner sf: given twice" in refused(hold_path.measure, ROOT, ["sf", "tt", "sf"], tmp_path / "runs")
    assert not (tmp_path / "runs").exists()


def test_command_line_fails_on_an_unknown_corner(tmp_path, capsys):
    out = tmp_path / "result.json"
    assert hold_path.main(["--corners", "nokit", "--out", str(out)]) == 1
    assert "corner nokit: unknown corner" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("cell", list(hold_path.CELLS))
def test_missing_netlist_is_refused(tmp_path, cell):
    root = kit_copy(tmp_path)
    (root / hold_path.NETLISTS / f"{cell}.spice").unlink()
    assert f"no netlist {root / hold_path.NETLISTS / cell}.spice" in refused(hold_path.netlists, root)


def test_netlist_with_other_ports_is_refused(tmp_path):
    root = kit_copy(tmp_path)
    netlist = root / hold_path.NETLISTS / "sg13g2_dfrbpq_1.spice"
    netlist.write_text(netlist.read_text().replace("sg13g2_dfrbpq_1 Q CLK D", "sg13g2_dfrbpq_1 Q D CLK"))
    assert "ports of sg13g2_dfrbpq_1 are Q D CLK RESET_B VDD VSS" in refused(hold_path.netlists, root)


def test_netlist_without_its_cell_is_refused(tmp_path):
    root = kit_copy(tmp_path)
    (root / hold_path.NETLISTS / "jd_holdfix_1.spice").write_text("* garbled\n.subckt other A X\n.ends\n")
    assert "holds no subcircuit jd_holdfix_1" in refused(hold_path.netlists, root)


def test_missing_kit_is_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert "no ihp-sg13g2 kit" in refused(hold_path.measure, ROOT, ["tt"], tmp_path / "runs")


def test_deck_fills_every_field_at_its_corner(tmp_path):
    kit = fake_kit(tmp_path)
    cells = hold_path.netlists(kit_copy(tmp_path))
    text = hold_path.deck((ROOT / hold_path.DECK).read_text(), "sf", kit, cells, 2240.0,
                          dict.fromkeys(SEARCHES, -12.5), dict.fromkeys(SEARCHES, 40.0))
    assert text.startswith("* hold_path: ")
    assert "$" not in text
    assert f".lib {kit / hold_path.MODELS} mos_sf" in text
    assert ".param edge=2.240000e-09" in text
    assert "fixed_fall_at=-1.250000e-11" in text
    assert ".options num_threads=1" in text


def test_deck_template_with_an_unknown_field_is_refused(tmp_path):
    cells = hold_path.netlists(kit_copy(tmp_path))
    error = refused(hold_path.deck, "* title\n.param x=$nofield\n", "tt", fake_kit(tmp_path), cells, 2240.0,
                    dict.fromkeys(SEARCHES, 0.0), dict.fromkeys(SEARCHES, 40.0))
    assert "deck template does not fit" in error and "nofield" in error


# ------------------------------------------------------------------------------
# Runs, on a made-up ngspice
# ------------------------------------------------------------------------------

# Stands in for ngspice: prints the path measures of PATH and a flip-flop
# that holds when the data changes at or after HOLD_AT ps, or fails as told.
FAKE = """#!/usr/bin/env python3
import os, re, sys
text = open(sys.argv[-1]).read()
if os.environ.get("FAKE_EXIT"):
    sys.exit(int(os.environ["FAKE_EXIT"]))
params = dict(re.findall(r"(\\w+)=(-?[0-9.]+e[-+][0-9]+)", text))
path = {path}
hold_at = float(os.environ["HOLD_AT"])
for name, value in path.items():
    if name == os.environ.get("FAKE_FAILED"):
        print(f"Error: measure  {{name}}  when : out of interval")
    else:
        print(f"{{name}} = {{value * 1e-12:.6e}}")
for search in ("bare_rise", "bare_fall", "fixed_rise", "fixed_fall"):
    new, old = (1.2, 0.0) if search.endswith("rise") else (0.0, 1.2)
    at = float(params[search + "_at"]) * 1e12
    print(f"{{search}}_before = {{new}}")
    print(f"{{search}}_after = {{old if at >= hold_at else new}}")
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(FAKE.format(path=repr(PATH)))
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{Path(sys.executable).parent}:/usr/bin:/bin")
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path)))
    monkeypatch.setenv("HOLD_AT", "-70.2")
    for name in ("FAKE_EXIT", "FAKE_FAILED"):
        monkeypatch.delenv(name, raising=False)
    return monkeypatch


def test_bench_runs_the_path_and_every_search(tmp_path, fake_ngspice):
    result = hold_path.measure(kit_copy(tmp_path / "root"), ["tt"], tmp_path / "runs")["tt"]
    assert result["runs"] == 14
    assert result["ph2_edge_ps"] == 2240.0
    hold = result["fixed"]["edges"]["rise"]["hold_ps"]
    assert -70.2 <= hold <= -70.2 + hold_path.TOLERANCE_PS
    assert result["fixed"]["edges"]["rise"]["slack_ps"] == pytest.approx(242 - 240 - hold)
    assert (tmp_path / "runs/worker_1/tt_13.log").is_file()
    assert (tmp_path / "runs/worker_1/.spiceinit").is_file()


def test_bench_places_each_search_edge_with_its_path_slew(tmp_path, fake_ngspice):
    hold_path.measure(kit_copy(tmp_path / "root"), ["tt"], tmp_path / "runs")
    text = (tmp_path / "runs/worker_1/tt_01.sp").read_text()
    assert f"fixed_fall_ramp={26e-12 / 0.6:.6e}" in text
    assert f"bare_rise_at={hold_path.LOW_PS * 1e-12:.6e}" in text
    assert f".param stop={hold_path.SEARCH_STOP}" in text
    assert f".param stop={hold_path.PATH_STOP}" in (tmp_path / "runs/worker_1/tt_00.sp").read_text()


def test_failed_ngspice_run_fails_the_bench(tmp_path, fake_ngspice):
    fake_ngspice.setenv("FAKE_EXIT", "1")
    error = refused(hold_path.measure, kit_copy(tmp_path / "root"), ["tt"], tmp_path / "runs")
    assert "corner tt, run 0: ngspice exited with 1" in error


def test_failed_path_measure_fails_the_bench(tmp_path, fake_ngspice):
    fake_ngspice.setenv("FAKE_FAILED", "fixed_d_fall")
    error = refused(hold_path.measure, kit_copy(tmp_path / "root"), ["tt"], tmp_path / "runs")
    assert "corner tt, run 0, measure fixed_d_fall: failed" in error


def test_hold_outside_the_search_fails_the_bench(tmp_path, fake_ngspice):
    fake_ngspice.setenv("HOLD_AT", "-400")
    error = refused(hold_path.measure, kit_copy(tmp_path / "root"), ["tt"], tmp_path / "runs")
    assert "lies outside" in error


@pytest.mark.parametrize("hold_at, code, status", [("-70.2", 0, "pass"), ("10", 1, "fail")])
def test_command_line_fails_on_a_negative_fixed_slack(tmp_path, fake_ngspice, capsys, hold_at, code, status):
    fake_ngspice.setenv("HOLD_AT", hold_at)
    fake_ngspice.setattr(hold_path, "ROOT", kit_copy(tmp_path / "root"))
    out = tmp_path / "result.json"
    assert hold_path.main(["--corners", "tt", "sf", "--out", str(out)]) == code
    report = json.loads(out.read_text())
    assert report["status"] == status
    assert report["shift_from_reference_ps"]["sf"]["fixed"]["worst"] == 0
    printed = capsys.readouterr()
    assert "worst fixed" in printed.out
    assert (status == "fail") == ("fixed path misses hold" in printed.err)
