# ==============================================================================
# test_ph4gen_range.py   worst phases over the cases of the ph4gen_range bench
# ==============================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from jigdelay.phases import PHASES, PhaseError, read_cases, worst
from test_ph4gen_bench import OUTPUT_DELAY, START, generator, ideal_cell, log, measures, printed_figures
from test_ph4gen_bench import post as bench_post, simulate as bench_simulate

ROOT = Path(__file__).parent.parent
POST = ROOT / "benches/ph4gen_range.py"
DECK = ROOT / "benches/ph4gen_range.sp"
NETLIST = ROOT / "build/extracted/jd_ph4gen_1.spice"
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2"
CASES = ("odd_light", "even_light", "slow_edge")
PERIOD_NS = 1.2
AGREEMENT_PS = 1.0

FIRST = START + OUTPUT_DELAY


def wave(d, highs):
    """{phase: (first rise, high time)} with PH2 d after PH1 and PH3, PH4 at the falls of PH1, PH2."""
    rises = (FIRST, FIRST + d, FIRST + highs[0], FIRST + d + highs[1])
    return dict(zip(PHASES, zip(rises, highs)))


# The least overlap falls in the first, the highest duty in the second and
# the lowest in the third
UNEQUAL = (wave(470.0, (600.0, 600.0, 610.0, 600.0)),
           wave(256.0, (588.0, 588.0, 612.0, 636.0)),
           wave(250.0, (588.0, 570.0, 612.0, 630.0)))


# ------------------------------------------------------------------------------
# Synthetic logs
# ------------------------------------------------------------------------------

def case_measures(waves, cases=CASES):
    """{measure: text} of every case, each name led by its case."""
    return {f"{case}_{name}": value for case, wave in zip(cases, waves) for name, value in measures(wave).items()}


def post(folder, text):
    return bench_post(folder, text, POST)


def refused(done):
    assert done.returncode == 1
    assert done.stdout == ""
    return done.stderr


# ------------------------------------------------------------------------------
# Worst over the cases
# ------------------------------------------------------------------------------

def test_synthetic_cases_read_back():
    results = read_cases("jd_ph4gen_1", log(case_measures(UNEQUAL)), CASES)
    overlaps = {case: [round(value, 6) for value in result.overlaps.values()] for case, result in results.items()}
    assert overlaps == {"odd_light": [130.0, 470.0, 140.0, 470.0], "even_light": [332.0, 256.0, 356.0, 280.0],
                        "slow_edge": [338.0, 232.0, 380.0, 250.0]}
    assert [round(value, 6) for value in results["slow_edge"].duties.values()] == [49.0, 47.5, 51.0, 52.5]


def test_worst_in_both_orders_of_cases():
    forward = worst(read_cases("jd_ph4gen_1", log(case_measures(UNEQUAL)), CASES))
    backward = worst(read_cases("jd_ph4gen_1", log(case_measures(UNEQUAL[::-1])), CASES))
    assert forward == (("odd_light", ("PH1", "PH2"), pytest.approx(130.0)),
                       ("slow_edge", "PH2", pytest.approx(47.5)),
                       ("even_light", "PH4", pytest.approx(53.0)))
    assert backward == (("slow_edge", ("PH1", "PH2"), pytest.approx(130.0)),
                        ("odd_light", "PH2", pytest.approx(47.5)),
                        ("even_light", "PH4", pytest.approx(53.0)))


def test_post_prints_the_worst_and_each_case(tmp_path):
    done = post(tmp_path, log(case_measures(UNEQUAL)))
    figures = printed_figures(done)
    assert figures == {"overlap_min_ps": "130.000", "duty_min_pct": "47.500", "duty_max_pct": "53.000",
                       "odd_light_overlap_min_ps": "130.000", "odd_light_duty_min_pct": "50.000",
                       "odd_light_duty_max_pct": "50.834", "odd_light_d_ps": "470.000",
                       "even_light_overlap_min_ps": "256.000", "even_light_duty_min_pct": "49.000",
                       "even_light_duty_max_pct": "53.000", "even_light_d_ps": "256.000",
                       "slow_edge_overlap_min_ps": "232.000", "slow_edge_duty_min_pct": "47.500",
                       "slow_edge_duty_max_pct": "52.500", "slow_edge_d_ps": "250.000"}
    assert "least overlap PH1 to PH2 in odd_light, lowest duty PH2 in slow_edge, highest PH4 in even_light" \
        in done.stderr


def test_post_gives_the_same_worst_in_both_orders_of_cases(tmp_path):
    forward = printed_figures(post(tmp_path, log(case_measures(UNEQUAL))))
    backward = printed_figures(post(tmp_path, log(case_measures(UNEQUAL[::-1]))))
    for name in ("overlap_min_ps", "duty_min_pct", "duty_max_pct"):
        assert forward[name] == backward[name], name
    assert forward["odd_light_overlap_min_ps"] == backward["slow_edge_overlap_min_ps"] == "130.000"
    assert forward["slow_edge_duty_min_pct"] == backward["odd_light_duty_min_pct"] == "47.500"


def test_post_gives_the_same_worst_whatever_the_order_of_lines(tmp_path):
    found = case_measures(UNEQUAL)
    shuffled = dict(reversed(list(found.items())))
    assert printed_figures(post(tmp_path, log(shuffled))) == printed_figures(post(tmp_path, log(found)))


def test_post_leaves_the_limits_to_signoff(tmp_path):
    past = wave(488.1, (588.0, 562.8, 612.0, 637.2))
    figures = printed_figures(post(tmp_path, log(case_measures((UNEQUAL[1], past, UNEQUAL[2])))))
    assert figures["overlap_min_ps"] == figures["even_light_overlap_min_ps"] == "99.900"
    assert figures["duty_min_pct"] == "46.900"
    assert figures["duty_max_pct"] == "53.100"


# ------------------------------------------------------------------------------
# Refused logs
# ------------------------------------------------------------------------------

def test_post_fails_on_a_missing_case(tmp_path):
    found = case_measures(UNEQUAL[:2], CASES[:2])
    assert "case slow_edge, slow_edge_clk_rise3: not measured" in refused(post(tmp_path, log(found)))


def test_post_fails_on_a_missing_measurement(tmp_path):
    found = case_measures(UNEQUAL)
    del found["even_light_ph3_fall2"]
    assert "case even_light, even_light_ph3_fall2: not measured" in refused(post(tmp_path, log(found)))


def test_post_fails_on_a_garbled_measurement(tmp_path):
    found = case_measures(UNEQUAL)
    found["odd_light_ph2_fall1"] = "3.7e-09x"
    error = refused(post(tmp_path, log(found)))
    assert "case odd_light, odd_light_ph2_fall1: cannot read the time '3.7e-09x'" in error


@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
def test_post_fails_on_a_non_finite_measurement(tmp_path, value):
    found = case_measures(UNEQUAL)
    found["slow_edge_ph4_rise1"] = value
    error = refused(post(tmp_path, log(found)))
    assert f"case slow_edge, slow_edge_ph4_rise1: the time is '{value}', not a finite number" in error


def test_post_fails_on_a_case_without_an_edge(tmp_path):
    found = {name: value for name, value in case_measures(UNEQUAL).items() if not name.startswith("slow_edge_ph3_")}
    error = refused(post(tmp_path, log(found, failed=("slow_edge_ph3_rise1",))))
    assert "case slow_edge, slow_edge_ph3_rise1: no edge in the window" in error


@pytest.mark.parametrize("name", ["fast_edge_ph1_rise1", "odd_light_ph5_rise1", "odd_light_clk_rise5", "ph1_rise1"])
def test_post_fails_on_a_measure_not_asked_for(tmp_path, name):
    found = {**case_measures(UNEQUAL), name: "3e-09"}
    assert f"{name} were not asked for" in refused(post(tmp_path, log(found)))


def test_post_fails_on_a_measure_twice(tmp_path):
    text = log(case_measures(UNEQUAL)) + "even_light_ph1_fall1=  3.0e-09\n"
    assert "even_light_ph1_fall1 is measured twice" in refused(post(tmp_path, text))


def test_post_fails_without_a_log(tmp_path):
    done = subprocess.run([sys.executable, str(POST)], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert "no run.log" in refused(done)


def test_no_case_is_refused():
    with pytest.raises(PhaseError, match="no bench case"):
        read_cases("jd_ph4gen_1", log(case_measures(UNEQUAL)), ())
    with pytest.raises(PhaseError, match="no bench case"):
        worst({})


# ------------------------------------------------------------------------------
# The deck
# ------------------------------------------------------------------------------

def deck_lines(pattern):
    return re.findall(pattern, DECK.read_text(), re.M)


def test_deck_gives_each_case_its_instance_clock_and_loads():
    loads = {(case, phase): farad for case, phase, farad in deck_lines(r"^cload_(\w+?)_(ph\d) \1_\2 0 (\w+)$")}
    assert loads == {**{(CASES[0], phase): farad for phase, farad in zip(("ph1", "ph2", "ph3", "ph4"),
                                                                          ("20f", "60f", "20f", "60f"))},
                     **{(CASES[1], phase): farad for phase, farad in zip(("ph1", "ph2", "ph3", "ph4"),
                                                                          ("60f", "20f", "60f", "20f"))},
                     **{(CASES[2], phase): "42f" for phase in ("ph1", "ph2", "ph3", "ph4")}}
    instances = deck_lines(r"^x(\w+) clk_\1 \1_ph1 \1_ph2 \1_ph3 \1_ph4 vdd vss jd_ph4gen_1$")
    clocks = dict(deck_lines(r"^vclk_(\w+) clk_\1 0 pulse\(0 \{vdd\} \{first\} \{(\w+)\} \{\2\} "
                             r"\{duty \* period - \2\} \{period\}\)$"))
    assert instances == list(CASES)
    assert clocks == {CASES[0]: "ramp", CASES[1]: "ramp", CASES[2]: "slow_ramp"}
    assert deck_lines(r"^\.param ramp=\{0\.1n / 0\.6\} slow_ramp=\{0\.15n / 0\.6\}$")
    assert deck_lines(r"^\.param period=1\.2n first=0\.2n duty=0\.49$")


def simulate(folder, waves):
    return bench_simulate(folder, waves, deck=DECK, script=POST)


def test_deck_measures_every_case_on_ideal_phases(tmp_path):
    figures = {name: float(value) for name, value in printed_figures(simulate(tmp_path, generator())).items()}
    for case in ("",) + tuple(f"{case}_" for case in CASES):
        assert figures[f"{case}overlap_min_ps"] == pytest.approx(256.0, abs=0.05), case
        assert figures[f"{case}duty_min_pct"] == pytest.approx(49.0, abs=0.01), case
        assert figures[f"{case}duty_max_pct"] == pytest.approx(51.0, abs=0.01), case


# ------------------------------------------------------------------------------
# Second simulation on the extracted netlist, typical corner
# ------------------------------------------------------------------------------

# even_light, one instance with a PWL clock at 49% duty and 0.1 ns edges, and
# each overlap taken by trig and targ on the third and fourth rises
PLAIN_LOADS = {"ph1": "60f", "ph2": "20f", "ph3": "60f", "ph4": "20f"}
PLAIN_OVERLAPS = {"12": ("ph2", 3, "ph1", 3), "23": ("ph3", 3, "ph2", 3),
                  "34": ("ph4", 3, "ph3", 4), "41": ("ph1", 4, "ph4", 4)}


def start(folder, name, text):
    """ngspice on `text` in its own folder with the kit's set-up, one thread."""
    place = folder / name
    place.mkdir()
    shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", place)
    (place / "deck.sp").write_text(text)
    return subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=place, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True,
                            env={**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"})


def bench_deck():
    title, *body = DECK.read_text().splitlines()
    header = [title, ".lib cornerMOSlv.lib mos_tt", ".temp 25", ".param vdd=1.2", f".include {NETLIST}"]
    return "\n".join(header + body) + "\n"


def plain_deck():
    ramp, first = 0.1 / 0.6, 0.2
    points = ["0 0"]
    for number in range(4):
        rise = first + number * PERIOD_NS
        fall = rise + 0.49 * PERIOD_NS
        points += [f"{rise:.6f}n 0", f"{rise + ramp:.6f}n 1.2", f"{fall:.6f}n 1.2", f"{fall + ramp:.6f}n 0"]
    lines = ["* jd_ph4gen_1 with PH1 and PH3 at 60 fF, PH2 and PH4 at 20 fF, typical corner",
             ".lib cornerMOSlv.lib mos_tt", f".include {NETLIST}", ".temp 25", ".options num_threads=1",
             "vsupply vdd 0 1.2", "vground vss 0 0", f"vclock clk 0 pwl({' '.join(points)})",
             "xgen clk ph1 ph2 ph3 ph4 vdd vss jd_ph4gen_1"]
    lines += [f"c{phase} {phase} 0 {farad}" for phase, farad in PLAIN_LOADS.items()]
    lines.append(f".tran 1p {first + 3 * PERIOD_NS + 0.6:.3f}n 0 2p")
    lines.append(".meas tran period trig v(clk) val=0.6 rise=3 targ v(clk) val=0.6 rise=4")
    for pair, (rising, rise, falling, fall) in PLAIN_OVERLAPS.items():
        lines.append(f".meas tran overlap{pair} trig v({rising}) val=0.6 rise={rise} "
                     f"targ v({falling}) val=0.6 fall={fall}")
    return "\n".join(lines + [".end"]) + "\n"


def test_even_light_overlap_agrees_with_a_plain_deck(tmp_path):
    assert NETLIST.is_file(), f"run make first: no extracted netlist {NETLIST.name}"
    assert (KIT / "libs.tech/ngspice/.spiceinit").is_file(), f"no ihp-sg13g2 kit under PDK_ROOT ({KIT})"
    bench, plain = start(tmp_path, "bench", bench_deck()), start(tmp_path, "plain", plain_deck())
    bench_log, plain_log = bench.communicate()[0], plain.communicate()[0]
    assert bench.returncode == 0 and plain.returncode == 0, bench_log[-2000:] + plain_log[-2000:]

    (tmp_path / "bench/run.log").write_text(bench_log)
    figures = printed_figures(subprocess.run([sys.executable, str(POST)], capture_output=True, text=True,
                                             env={"SIGNOFF_DIR": str(tmp_path / "bench"), "PATH": "/usr/bin:/bin"}))
    found = {name: float(value) * 1e12 for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", plain_log, re.M)
             if name == "period" or name.startswith("overlap")}
    assert set(found) == {"period"} | {f"overlap{pair}" for pair in PLAIN_OVERLAPS}, plain_log[-2000:]
    assert found["period"] == pytest.approx(PERIOD_NS * 1000, abs=0.01)
    least = min(value for name, value in found.items() if name.startswith("overlap"))
    bench_figure = float(figures["even_light_overlap_min_ps"])
    assert bench_figure == pytest.approx(least, abs=AGREEMENT_PS), f"bench {bench_figure} ps, plain deck {least:.3f} ps"
