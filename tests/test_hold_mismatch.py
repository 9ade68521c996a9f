# ==============================================================================
# test_hold_mismatch.py  mismatch samples of the phase step and hold fix
# ==============================================================================

import math
import os
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "block"))

import hold_mismatch  # noqa: E402
from hold_mismatch import MismatchError  # noqa: E402

TYPICAL = "typ_1p20V_25C"
SEED = hold_mismatch.FIRST_SEED
NETLISTS = ROOT / hold_mismatch.NETLISTS

# measure         seconds
GOOD = {
    "step_ph1_ph2": 2.422684e-10,
    "step_ph3_ph4": 2.282851e-10,
    "fix_rise":     1.068517e-10,
    "fix_fall":     1.071893e-10,
}


def log(values=GOOD, failed=(), extra=()):
    """Text as ngspice prints the measures of one sample."""
    lines = ["Circuit: * hold_mismatch: phase steps", "", "  Measurements for Transient Analysis", ""]
    for name, value in values.items():
        if name in failed:
            lines += [f"Error: measure  {name}  trig(TRIG) : out of interval",
                      f" .meas tran {name} trig v(a) val= 6.0e-01 rise=1 targ v(x) val= 6.0e-01 rise=1 failed!"]
        else:
            lines.append(f"{name:<20}=  {value} targ=  3.736111e-09 trig=  3.493843e-09")
    return "\n".join(lines + list(extra)) + "\n"


def draw(seed, step_ph1_ph2, step_ph3_ph4, fix_rise, fix_fall):
    return {"seed": seed, "step_ph1_ph2": step_ph1_ph2, "step_ph3_ph4": step_ph3_ph4,
            "fix_rise": fix_rise, "fix_fall": fix_fall}


def draws(step_ph1_ph2, step_ph3_ph4, fix_rise, fix_fall):
    columns = zip(step_ph1_ph2, step_ph3_ph4, fix_rise, fix_fall)
    return [draw(SEED + index, *values) for index, values in enumerate(columns)]


def refused(call, *arguments, **options):
    with pytest.raises(MismatchError) as caught:
        call(*arguments, **options)
    return str(caught.value)


def kit_copy(tmp_path):
    """Root with the deck template and the extracted netlists, nothing else."""
    for part in (hold_mismatch.DECK, f"{hold_mismatch.NETLISTS}/jd_ph4gen_1.spice",
                 f"{hold_mismatch.NETLISTS}/jd_holdfix_1.spice"):
        (tmp_path / part).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / part, tmp_path / part)
    return tmp_path


# ------------------------------------------------------------------------------
# Reduction
# ------------------------------------------------------------------------------

def test_sigma_is_the_sample_deviation():
    assert hold_mismatch.sigma([1.0, 2.0, 3.0, 4.0], TYPICAL, "fix_rise") == pytest.approx(math.sqrt(5 / 3))


def test_reduce_gives_known_means_and_sigmas():
    figures = hold_mismatch.reduce(TYPICAL, draws([240, 242, 244, 246], [230, 230, 231, 231],
                                                  [100, 101, 100, 101], [108, 107, 107, 108]), count=4)
    assert figures["samples"] == 4
    assert figures["seeds"] == {"first": SEED, "last": SEED + 3}
    assert figures["step_ph1_ph2"]["mean_ps"] == pytest.approx(243)
    assert figures["step_ph1_ph2"]["sigma_ps"] == pytest.approx(math.sqrt(20 / 3))
    assert figures["less_sigma_ps"]["step_ph1_ph2_less_fix_rise"] == pytest.approx(math.sqrt(17 / 3))
    assert figures["less_sigma_ps"]["step_ph3_ph4_less_fix_fall"] == pytest.approx(math.sqrt(2 / 3))
    assert figures["d_less_fix_worst"] == "step_ph1_ph2_less_fix_fall"
    assert figures["d_less_fix_sigma_ps"] == pytest.approx(math.sqrt(7))


@pytest.mark.parametrize("wide, narrow", [("step_ph1_ph2", "step_ph3_ph4"), ("step_ph3_ph4", "step_ph1_ph2")])
def test_reduce_picks_the_wider_step_in_both_orders(wide, narrow):
    columns = {wide: [240, 250, 260, 270], narrow: [230, 231, 232, 233],
               "fix_rise": [100, 101, 100, 101], "fix_fall": [107, 108, 107, 108]}
    figures = hold_mismatch.reduce(TYPICAL, draws(**columns), count=4)
    assert figures["d_less_fix_worst"].startswith(wide)
    assert figures["d_less_fix_sigma_ps"] == max(figures["less_sigma_ps"].values())


@pytest.mark.parametrize("wide, narrow", [("fix_rise", "fix_fall"), ("fix_fall", "fix_rise")])
def test_reduce_picks_the_wider_fix_edge_in_both_orders(wide, narrow):
    columns = {"step_ph1_ph2": [240, 241, 240, 241], "step_ph3_ph4": [230, 231, 230, 231],
               wide: [100, 90, 110, 95], narrow: [107, 108, 108, 107]}
    figures = hold_mismatch.reduce(TYPICAL, draws(**columns), count=4)
    assert figures["d_less_fix_worst"].endswith(wide)


@pytest.mark.parametrize("sigmas", [{"first": 1.0, "second": 2.0}, {"second": 2.0, "first": 1.0}])
def test_worst_is_the_largest_in_both_orders(sigmas):
    assert hold_mismatch.worst(sigmas) == ("second", 2.0)


def test_reduce_takes_exactly_count_samples():
    samples = draws([240, 242, 244], [230, 231, 233], [100, 102, 101], [107, 109, 108])
    assert hold_mismatch.reduce(TYPICAL, samples, count=3)["samples"] == 3


def test_reduce_refuses_one_sample_fewer_than_count():
    samples = draws([240, 242, 244], [230, 231, 233], [100, 102, 101], [107, 109, 108])
    assert "3 good samples of 4" in refused(hold_mismatch.reduce, TYPICAL, samples, count=4)


def test_reduce_refuses_a_single_sample():
    assert "two samples" in refused(hold_mismatch.reduce, TYPICAL, draws([240], [230], [100], [107]), count=1)


def test_reduce_refuses_equal_samples_as_mismatch_off():
    samples = draws([240, 240, 240], [230, 231, 233], [100, 102, 101], [107, 109, 108])
    error = refused(hold_mismatch.reduce, TYPICAL, samples, count=3)
    assert "step_ph1_ph2" in error and "mismatch is not on" in error


def test_reduce_refuses_a_draw_without_a_measure():
    samples = draws([240, 242, 244], [230, 231, 233], [100, 102, 101], [107, 109, 108])
    del samples[1]["fix_fall"]
    assert f"seed {SEED + 1}, measure fix_fall" in refused(hold_mismatch.reduce, TYPICAL, samples, count=3)


# ------------------------------------------------------------------------------
# ngspice log
# ------------------------------------------------------------------------------

def test_measures_reads_each_in_ps():
    found = hold_mismatch.measures(log(), TYPICAL, SEED)
    assert found == {name: pytest.approx(value * 1e12) for name, value in GOOD.items()}


def test_measures_refuses_a_missing_measure():
    values = {name: value for name, value in GOOD.items() if name != "step_ph3_ph4"}
    error = refused(hold_mismatch.measures, log(values), TYPICAL, SEED)
    assert f"corner {TYPICAL}, seed {SEED}, measure step_ph3_ph4: not measured" in error


def test_measures_refuses_a_failed_measure():
    error = refused(hold_mismatch.measures, log(failed=("fix_fall",)), TYPICAL, SEED)
    assert f"seed {SEED}, measure fix_fall: failed" in error and "out of interval" in error


@pytest.mark.parametrize("value", ["2.4x-10", "failed", "nan", "inf", "-1.0e-10", "0"])
def test_measures_refuses_a_garbled_or_impossible_value(value):
    error = refused(hold_mismatch.measures, log({**GOOD, "fix_rise": value}), TYPICAL, SEED)
    assert "measure fix_rise" in error and value in error


def test_measures_refuses_a_measure_given_twice():
    error = refused(hold_mismatch.measures, log(extra=["fix_rise = 1.1e-10"]), TYPICAL, SEED)
    assert "measure fix_rise: given twice" in error


def test_measures_refuses_an_ngspice_error():
    error = refused(hold_mismatch.measures, log(extra=["Error: unknown subckt: xgen"]), TYPICAL, SEED)
    assert "unknown subckt" in error


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def test_unknown_corner_is_refused_before_a_run(tmp_path):
    error = refused(hold_mismatch.sample, ROOT, [TYPICAL, "nokit"], tmp_path / "runs", count=2)
    assert "corner nokit: unknown corner" in error
    assert not (tmp_path / "runs").exists()


def test_missing_netlist_is_refused(tmp_path):
    root = kit_copy(tmp_path)
    (root / hold_mismatch.NETLISTS / "jd_holdfix_1.spice").unlink()
    assert "no netlist" in refused(hold_mismatch.sample, root, [TYPICAL], "runs", count=2)


def test_netlist_with_other_ports_is_refused(tmp_path):
    root = kit_copy(tmp_path)
    netlist = root / hold_mismatch.NETLISTS / "jd_holdfix_1.spice"
    swapped = netlist.read_text().replace(".subckt jd_holdfix_1 A X VDD VSS", ".subckt jd_holdfix_1 X A VDD VSS")
    netlist.write_text(swapped)
    assert "ports of jd_holdfix_1" in refused(hold_mismatch.sample, root, [TYPICAL], "runs", count=2)


def test_missing_kit_is_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert "no ihp-sg13g2 kit" in refused(hold_mismatch.sample, ROOT, [TYPICAL], tmp_path / "runs", count=2)


def test_missing_ngspice_is_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "nobin"))
    assert "ngspice is not on the PATH" in refused(hold_mismatch.sample, ROOT, [TYPICAL], tmp_path / "runs", count=2)


def test_command_line_fails_on_an_unknown_corner(tmp_path, capsys):
    out = tmp_path / "hold_mismatch.json"
    assert hold_mismatch.main(["--corners", "nokit", "--out", str(out)]) == 1
    assert "corner nokit" in capsys.readouterr().err
    assert not out.exists()


# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------

def test_two_samples_at_typical_differ_and_a_seed_repeats(tmp_path):
    figures = hold_mismatch.sample(ROOT, [TYPICAL], tmp_path / "runs", count=2, workers=2)[TYPICAL]
    assert figures["seeds"] == {"first": SEED, "last": SEED + 1}
    first, second = (figures["step_ph1_ph2"]["values_ps"][index] for index in (0, 1))
    assert first != second
    assert 150 < first < 350

    kit = Path(os.environ["PDK_ROOT"])
    text = hold_mismatch.deck((ROOT / hold_mismatch.DECK).read_text(), TYPICAL, SEED, kit,
                              hold_mismatch.netlists(ROOT))
    place = tmp_path / "runs/worker_1"
    environment = {**os.environ, "PDK": hold_mismatch.KIT, "OMP_NUM_THREADS": "1"}
    again = hold_mismatch.run_one(place, text, "again", SEED, environment)
    assert again["step_ph1_ph2"] == first
    assert again["fix_rise"] == figures["fix_rise"]["values_ps"][0]


def test_failed_measure_in_a_run_names_corner_seed_and_measure(tmp_path):
    root = kit_copy(tmp_path)
    deck = root / hold_mismatch.DECK
    deck.write_text(deck.read_text().replace("fix_fall trig v(a) val={vdd / 2}", "fix_fall trig v(a) val={2 * vdd}"))
    error = refused(hold_mismatch.sample, root, [TYPICAL], "runs", count=2, workers=2)
    assert f"corner {TYPICAL}, seed " in error and "measure fix_fall: failed" in error
