# ==============================================================================
# test_ph4gen_edges.py   ph4gen_edges bench: pin search, limits and refusals
# ==============================================================================

import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from jigdelay.command import SPICEINIT
from jigdelay.phases import PhaseError
from test_ph4gen_bench import log
from test_ph4gen_range import UNEQUAL, case_measures, wave

ROOT = Path(__file__).parent.parent
BENCH = ROOT / "benches/ph4gen_edges.py"
NETLIST = ROOT / "build/extracted/jd_ph4gen_1.spice"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/nonexistent"))
AGREEMENT_PS = 0.2

specification = importlib.util.spec_from_file_location("ph4gen_edges", BENCH)
bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(bench)

ORDERS = {bench.CELL: list(bench.CELL_PINS), bench.BUFFER: list(bench.BUFFER_PINS)}

# The least overlap falls in r110_f150_d49, the lowest duty in r110_f150_d51
# and the highest in buf1_d49; reversed, in buf1_d49, r150_f110_d51 and
# r110_f150_d49
PLAIN = wave(256.0, (588.0, 588.0, 612.0, 612.0))
WAVES = (PLAIN, UNEQUAL[0], PLAIN, UNEQUAL[2], UNEQUAL[1], PLAIN)


# ------------------------------------------------------------------------------
# Synthetic pins and logs
# ------------------------------------------------------------------------------

def pin_measures(case, rise, fall, high, period=1200.0):
    values = {"rise": rise, "fall": fall, "high": high, "period": period}
    return {f"{case}_pin_{name}": f"{value * 1e-12:.6e}" for name, value in values.items()}


def pin(rise, fall, high, period=1200.0, case="buf1_d49"):
    """A Pin as read back from a log, with the float noise of its text."""
    return bench.read_pins(log(pin_measures(case, rise, fall, high, period)), [case])[case]


class Buffer:
    """A stand-in for sg13g2_buf_1 and its wire, with a slower rise or fall as asked."""

    def __init__(self, slower="rise", shift=0.0):
        self.slower, self.shift, self.asked = slower, shift, []

    def pin(self, drive, main=False):
        slow = 4.1 * (drive.wire + 4.8) + (self.shift if main else 0.0)
        fast = 0.76 * slow
        rise, fall = (slow, fast) if self.slower == "rise" else (fast, slow)
        high = drive.width + bench.INPUT_RAMP_PS - 6.0 + 0.12 * drive.wire + 0.002 * drive.wire ** 2
        return rise, fall, high

    def simulate(self, step, drives):
        self.asked.append(sorted(drives))
        return {case: bench.Pin(*self.pin(drive), 1200.0) for case, drive in drives.items()}


def drives_of(text):
    """{case: Drive} of the buffered cases in a deck."""
    wires = dict(re.findall(r"^cwire_(\w+) clk_\1 0 (\S+)f$", text, re.M))
    widths = dict(re.findall(r"^vin_(\w+) in_\1 0 pulse\(0 \S+ \S+ \S+ \S+ (\S+)p \S+\)$", text, re.M))
    return {case: bench.Drive(float(wires[case]), float(widths[case])) for case in wires}


def fake_ngspice(buffer, waves=WAVES, broken=None):
    """A stand-in for bench.run that answers each deck with a synthetic log."""

    def run(folder, name, text, temperature):
        found = {}
        for case, drive in drives_of(text).items():
            found |= pin_measures(case, *buffer.pin(drive, main=name == "main"))
        if name == "main":
            found |= case_measures(waves, bench.CASES)
        if broken:
            return broken(name, found)
        return log(found)

    return run


@pytest.fixture
def netlist(tmp_path, monkeypatch):
    """The cell's netlist, beside a kit of the two files that the bench reads, in a clean environment."""
    root = tmp_path / "kit"
    (root / SPICEINIT).parent.mkdir(parents=True)
    (root / SPICEINIT).write_text("* kit start-up\n")
    (root / bench.STDCELL).parent.mkdir(parents=True)
    (root / bench.STDCELL).write_text(".subckt sg13g2_buf_1 X A VDD VSS\n.ends\n")
    netlist = tmp_path / "jd_ph4gen_1.spice"
    netlist.write_text(".subckt jd_ph4gen_1 CLK PH1 PH2 PH3 PH4 VDD VSS\n.ends\n")
    for name in [name for name in os.environ if name.startswith("SIGNOFF_")]:
        monkeypatch.delenv(name)
    monkeypatch.setenv("PDK_ROOT", str(root))
    return netlist


def main(monkeypatch, capsys, netlist, folder, run, *more):
    """bench.main() with ngspice replaced by run: (exit code, stdout, stderr)."""
    monkeypatch.setattr(bench, "run", run)
    monkeypatch.setattr(sys, "argv", ["ph4gen_edges.py", "--netlist", str(netlist), "--dir", str(folder), *more])
    code = 0
    try:
        bench.main()
    except SystemExit as exit:
        code = exit.code
    out, err = capsys.readouterr()
    return code, out, err


def figures(text):
    return dict(re.findall(r"^(\w+) = (\S+)$", text, re.M))


# ------------------------------------------------------------------------------
# The pin at the limits of the main run
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("slow, passes", [(148.0, True), (147.9, False), (152.0, True), (152.1, False)])
@pytest.mark.parametrize("slower", ["rise", "fall"])
def test_slower_pin_edge_at_its_limits(slow, passes, slower):
    edges = (slow, 100.0) if slower == "rise" else (100.0, slow)
    measured = pin(*edges, 588.0)
    assert measured.slower_edge == slower
    if passes:
        bench.check_pin("buf1_d49", measured, 0.49)
    else:
        with pytest.raises(PhaseError, match=rf"buf1_d49: the slower pin edge \({slower}\) is {slow:.3f} ps"):
            bench.check_pin("buf1_d49", measured, 0.49)


def test_faster_edge_is_not_held_to_the_target():
    bench.check_pin("buf1_d49", pin(150.0, 60.0, 588.0), 0.49)
    bench.check_pin("buf1_d49", pin(60.0, 150.0, 588.0), 0.49)


# A period of 1198 ps leaves float noise over 0.05 in the duty read back
@pytest.mark.parametrize("case, duty, off, period, passes", [
    ("buf1_d49", 0.49, 0.05, 1200.0, True), ("buf1_d49", 0.49, -0.05, 1200.0, True),
    ("buf1_d49", 0.49, 0.051, 1200.0, False), ("buf1_d49", 0.49, -0.051, 1200.0, False),
    ("buf1_d49", 0.49, 0.05, 1198.0, True), ("buf1_d49", 0.49, 0.051, 1198.0, False),
    ("buf1_d51", 0.51, 0.05, 1200.0, True), ("buf1_d51", 0.51, -0.051, 1200.0, False),
])
def test_pin_duty_at_its_limits(case, duty, off, period, passes):
    measured = pin(150.0, 112.0, period * (duty + off / 100), period, case=case)
    if passes:
        bench.check_pin(case, measured, duty)
    else:
        with pytest.raises(PhaseError, match=rf"{case}: the pin is high for {100 * duty + off:.3f}% of T"):
            bench.check_pin(case, measured, duty)


def test_pin_duty_takes_the_measured_period():
    assert pin(150.0, 112.0, 588.0, period=1201.0).duty == pytest.approx(100 * 588.0 / 1201.0)


# ------------------------------------------------------------------------------
# Search of the wire and the input pulse
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("slower", ["rise", "fall"])
def test_search_tunes_either_slower_edge(slower):
    buffer = Buffer(slower)
    tuned = bench.tune(buffer.simulate, bench.BUFFERED)
    assert list(tuned) == list(bench.BUFFERED)
    for case, (drive, runs) in tuned.items():
        rise, fall, high = buffer.pin(drive)
        assert max(rise, fall) == pytest.approx(150.0, abs=bench.SEARCH_EDGE_PS)
        assert 100 * high / 1200.0 == pytest.approx(100 * bench.BUFFERED[case], abs=bench.SEARCH_DUTY_PCT)
        assert runs <= bench.SEARCH_STEPS
        assert drive.wire == pytest.approx(150.0 / 4.1 - 4.8, abs=0.2)


def test_search_drops_a_tuned_case_from_the_deck():
    buffer = Buffer()
    duties = {"buf1_d49": 0.49, "buf1_d51": 0.51}
    start = bench.Drive(bench.WIRE_START_FF, 0.51 * 1200.0 - bench.INPUT_RAMP_PS)
    original = buffer.pin

    def pin(drive, main=False):
        if drive == start:
            return 150.0, 114.0, 612.0
        return original(drive, main)

    buffer.pin = pin
    tuned = bench.tune(buffer.simulate, duties)
    assert tuned["buf1_d51"] == (start, 1)
    assert buffer.asked[0] == ["buf1_d49", "buf1_d51"]
    assert all(asked == ["buf1_d49"] for asked in buffer.asked[1:])


def test_search_that_does_not_converge_in_its_count_fails():
    runs = []

    def simulate(step, drives):
        runs.append(step)
        # A cube root throws the secant further out at every step.
        return {case: bench.Pin(150.0 + 20.0 * math.copysign(abs(drive.wire - 33.0) ** (1 / 3), drive.wire - 33.0),
                                100.0, 588.0, 1200.0) for case, drive in drives.items()}

    with pytest.raises(PhaseError, match=rf"buf1_d49: the search did not converge in {bench.SEARCH_STEPS} runs"):
        bench.tune(simulate, {"buf1_d49": 0.49})
    assert runs == list(range(1, bench.SEARCH_STEPS + 1))


def test_search_with_a_duty_that_never_settles_fails():
    def simulate(step, drives):
        return {case: bench.Pin(150.0, 110.0, 588.0 + 0.5 * (-1) ** step, 1200.0) for case in drives}

    with pytest.raises(PhaseError, match="did not converge"):
        bench.tune(simulate, {"buf1_d49": 0.49})


def test_search_with_an_edge_that_ignores_the_wire_fails():
    def simulate(step, drives):
        return {case: bench.Pin(160.0, 110.0, 588.0, 1200.0) for case in drives}

    with pytest.raises(PhaseError, match=r"buf1_d49: the slower pin edge stays at 160\.000 ps"):
        bench.tune(simulate, {"buf1_d49": 0.49})


def test_search_that_asks_for_a_negative_wire_fails():
    def simulate(step, drives):
        return {case: bench.Pin(3000.0, 110.0, 588.0, 1200.0) for case in drives}

    with pytest.raises(PhaseError, match=r"buf1_d49: the search asks for a wire of -"):
        bench.tune(simulate, {"buf1_d49": 0.49})


# ------------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------------

def test_pins_read_back():
    found = {**pin_measures("buf1_d49", 150.0, 112.0, 588.0), **pin_measures("buf1_d51", 110.0, 150.0, 612.0)}
    pins = bench.read_pins(log(found), bench.BUFFERED)
    assert pins["buf1_d49"].slower_edge == "rise" and pins["buf1_d51"].slower_edge == "fall"
    assert pins["buf1_d49"].slower == pytest.approx(150.0) and pins["buf1_d51"].slower == pytest.approx(150.0)
    assert pins["buf1_d51"].duty == pytest.approx(51.0)


def test_pins_with_a_missing_measure_fail():
    found = pin_measures("buf1_d49", 150.0, 112.0, 588.0)
    del found["buf1_d49_pin_high"]
    with pytest.raises(PhaseError, match=r"case buf1_d49, buf1_d49_pin_high: not measured"):
        bench.read_pins(log(found), ["buf1_d49"])


def test_pins_of_a_missing_case_fail():
    with pytest.raises(PhaseError, match=r"case buf1_d51, buf1_d51_pin_rise: not measured"):
        bench.read_pins(log(pin_measures("buf1_d49", 150.0, 112.0, 588.0)), bench.BUFFERED)


@pytest.mark.parametrize("value, message", [("1.5e-10x", "cannot read the time '1.5e-10x'"),
                                            ("nan", "the time is 'nan', not a finite number"),
                                            ("-1.5e-10", "the pin's rise, fall, high, period read -150.000")])
def test_pins_with_a_garbled_measure_fail(value, message):
    found = {**pin_measures("buf1_d49", 150.0, 112.0, 588.0), "buf1_d49_pin_rise": value}
    with pytest.raises(PhaseError, match=re.escape(message)):
        bench.read_pins(log(found), ["buf1_d49"])


def test_pins_with_a_failed_measure_fail():
    found = pin_measures("buf1_d49", 150.0, 112.0, 588.0)
    del found["buf1_d49_pin_fall"]
    with pytest.raises(PhaseError, match=r"buf1_d49_pin_fall: no edge in the window \(ngspice: when"):
        bench.read_pins(log(found, failed=("buf1_d49_pin_fall",)), ["buf1_d49"])


def test_pins_measured_twice_fail():
    text = log(pin_measures("buf1_d49", 150.0, 112.0, 588.0)) + "buf1_d49_pin_rise   =  1.5e-10\n"
    with pytest.raises(PhaseError, match="buf1_d49_pin_rise is measured twice"):
        bench.read_pins(text, ["buf1_d49"])


def test_log_at_its_temperature_passes_with_failed_measures():
    bench.check_log(log({}, failed=("buf1_d49_pin_rise",)), 25.0)


@pytest.mark.parametrize("line", ["Error: unknown subckt: xbuffer_buf1_d49 clk in vdd vss sg13g2_buf_1",
                                  "doAnalyses: TRAN:  Timestep too small; time = 1e-09",
                                  "Fatal error: instance xr150_f110_d49 has no model"])
def test_log_with_an_ngspice_error_fails(line):
    with pytest.raises(PhaseError, match="ngspice says"):
        bench.check_log(log({}) + line + "\n", 25.0)


@pytest.mark.parametrize("text, message", [
    ("Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n", "analysis at 25.000000, not -55 C"),
    ("Doing analysis at TEMP = garbled and TNOM = 27.000000\n", "analysis at garbled, not -55 C"),
    ("no analysis\n", "analysis at no temperature, not -55 C"),
])
def test_log_at_another_temperature_fails(text, message):
    with pytest.raises(PhaseError, match=message):
        bench.check_log(text, -55.0)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def deck(orders=ORDERS):
    drives = {"buf1_d49": bench.Drive(31.5, 430.0), "buf1_d51": bench.Drive(31.5, 454.0)}
    return bench.main_deck(drives, Path("header.spice"), Path("cells.spice"), Path("stdcell.spice"), 1.2, orders)


def test_straight_ramps_hold_their_edges_and_duty():
    found = re.findall(r"^vclk_(\w+) clk_\1 0 pulse\(0 1\.2 200p (\S+)p (\S+)p (\S+)p 1200p\)$", deck(), re.M)
    assert [case for case, *_ in found] == list(bench.RAMPS)
    for case, rise, fall, width in found:
        rise, fall, width = float(rise), float(fall), float(width)
        assert (0.6 * rise, 0.6 * fall) == pytest.approx(bench.RAMPS[case][:2], abs=1e-5), case
        assert rise / 2 + width + fall / 2 == pytest.approx(bench.RAMPS[case][2] * 1200.0, abs=1e-5), case


def test_every_case_has_its_instance_and_loads():
    text = deck()
    assert re.findall(r"^x(\w+) clk_\1 \1_ph1 \1_ph2 \1_ph3 \1_ph4 vdd vss jd_ph4gen_1$", text, re.M) == \
        list(bench.CASES)
    loads = re.findall(r"^cload_(\w+)_(ph\d) \1_\2 0 42f$", text, re.M)
    assert sorted(loads) == sorted((case, f"ph{number}") for case in bench.CASES for number in range(1, 5))
    assert drives_of(text) == {"buf1_d49": bench.Drive(31.5, 430.0), "buf1_d51": bench.Drive(31.5, 454.0)}
    assert ".options num_threads=1" in text.splitlines()
    assert not re.search(r"^\.temp", text, re.M)


def test_buffer_follows_its_port_order():
    text = deck({**ORDERS, bench.BUFFER: ["A", "X", "VDD", "VSS"]})
    assert "xbuffer_buf1_d49 in_buf1_d49 clk_buf1_d49 vdd vss sg13g2_buf_1" in text.splitlines()


def test_tuning_deck_measures_only_the_pins_it_asks():
    text = bench.tuning_deck({"buf1_d51": bench.Drive(30.0, 444.0)}, Path("h"), Path("c"), Path("s"), 1.2, ORDERS)
    assert re.findall(r"^\.meas tran (\w+)", text, re.M) == \
        [f"buf1_d51_pin_{name}" for name in ("rise", "fall", "high", "period")]
    assert "rise=2" in text and "rise=3" in text and "buf1_d49" not in text


# ------------------------------------------------------------------------------
# Whole runs on synthetic logs
# ------------------------------------------------------------------------------

def test_run_prints_the_worst_each_case_and_each_pin(netlist, tmp_path, monkeypatch, capsys):
    code, out, err = main(monkeypatch, capsys, netlist, tmp_path / "run", fake_ngspice(Buffer()))
    assert code == 0, err
    found = figures(out)
    assert list(found)[:3] == ["overlap_min_ps", "duty_min_pct", "duty_max_pct"]
    assert (found["overlap_min_ps"], found["duty_min_pct"], found["duty_max_pct"]) == ("130.000", "47.500", "53.000")
    assert found["r110_f150_d49_overlap_min_ps"] == "130.000"
    assert found["r110_f150_d51_duty_min_pct"] == "47.500"
    assert found["buf1_d49_duty_max_pct"] == "53.000"
    assert len(found) == 3 + 3 * len(bench.CASES) + 4 * len(bench.BUFFERED)
    for case, duty in bench.BUFFERED.items():
        assert float(found[f"{case}_clk_rise_ps"]) == pytest.approx(150.0, abs=bench.SEARCH_EDGE_PS)
        assert float(found[f"{case}_clk_fall_ps"]) == pytest.approx(0.76 * 150.0, abs=1.0)
        assert float(found[f"{case}_clk_duty_pct"]) == pytest.approx(100 * duty, abs=bench.SEARCH_DUTY_PCT)
        assert float(found[f"{case}_wire_ff"]) == pytest.approx(150.0 / 4.1 - 4.8, abs=0.2)
    assert "least overlap PH1 to PH2 in r110_f150_d49, lowest duty PH2 in r110_f150_d51, highest PH4 in buf1_d49" \
        in err


def test_run_gives_the_same_worst_in_both_orders_of_cases(netlist, tmp_path, monkeypatch, capsys):
    forward = figures(main(monkeypatch, capsys, netlist, tmp_path / "a", fake_ngspice(Buffer()))[1])
    code, out, err = main(monkeypatch, capsys, netlist, tmp_path / "b", fake_ngspice(Buffer("fall"), WAVES[::-1]))
    backward = figures(out)
    assert code == 0, err
    for name in ("overlap_min_ps", "duty_min_pct", "duty_max_pct"):
        assert forward[name] == backward[name], name
    assert backward["buf1_d49_overlap_min_ps"] == "130.000"
    assert backward["r150_f110_d51_duty_min_pct"] == "47.500"
    assert backward["r110_f150_d49_duty_max_pct"] == "53.000"
    assert "least overlap PH1 to PH2 in buf1_d49, lowest duty PH2 in r150_f110_d51, highest PH4 in r110_f150_d49" \
        in err


@pytest.mark.parametrize("shift, passes", [(1.9, True), (2.6, False), (-2.6, False)])
def test_run_fails_on_a_pin_that_moved_since_the_search(netlist, tmp_path, monkeypatch, capsys, shift, passes):
    code, out, err = main(monkeypatch, capsys, netlist, tmp_path, fake_ngspice(Buffer(shift=shift)))
    assert (code == 0) == passes, err
    if not passes:
        assert "the slower pin edge (rise) is" in err and "not 150 ps +- 2 ps" in err
        assert out == ""


def broken_main(change):
    """A fake run that spoils the measures of the main deck only."""
    def broken(name, found):
        return change(found) if name == "main" else log(found)
    return broken


@pytest.mark.parametrize("change, message", [
    (lambda found: log({name: value for name, value in found.items() if name != "buf1_d51_pin_high"}),
     "case buf1_d51, buf1_d51_pin_high: not measured"),
    (lambda found: log({**found, "r110_f150_d51_ph2_fall1": "2.9e-09x"}),
     "r110_f150_d51_ph2_fall1: cannot read the time '2.9e-09x'"),
    (lambda found: log({name: value for name, value in found.items() if not name.startswith("buf1_d49_ph3_")}),
     "case buf1_d49, buf1_d49_ph3_rise1: not measured"),
    (lambda found: log(found) + "Error: unknown subckt: xbuffer_buf1_d51 clk in vdd vss sg13g2_buf_1\n",
     "ngspice says Error: unknown subckt"),
    (lambda found: log(found).replace("TEMP = 25.000000", "TEMP = 27.000000"), "analysis at 27.000000, not 25 C"),
])
def test_run_fails_on_a_spoiled_main_log(netlist, tmp_path, monkeypatch, capsys, change, message):
    real_run = fake_ngspice(Buffer(), broken=broken_main(change))

    def run(folder, name, text, temperature):
        logged = real_run(folder, name, text, temperature)
        bench.check_log(logged, temperature)
        return logged

    code, out, err = main(monkeypatch, capsys, netlist, tmp_path, run)
    assert code == 1
    assert message in err
    assert out == ""


def test_run_fails_on_a_search_that_does_not_converge(netlist, tmp_path, monkeypatch, capsys):
    buffer = Buffer()
    buffer.pin = lambda drive, main=False: (150.0 + 20.0 * math.copysign(abs(drive.wire - 33.0) ** (1 / 3),
                                                                         drive.wire - 33.0), 100.0, 588.0)
    code, out, err = main(monkeypatch, capsys, netlist, tmp_path, fake_ngspice(buffer))
    assert code == 1
    assert f"the search did not converge in {bench.SEARCH_STEPS} runs" in err
    assert out == ""


def test_run_refuses_ports_other_than_the_bench_instance(netlist, tmp_path, monkeypatch, capsys):
    netlist.write_text(".subckt jd_ph4gen_1 CLK PH1 PH2 PH3 VDD VSS\n.ends\n")
    code, _, err = main(monkeypatch, capsys, netlist, tmp_path, fake_ngspice(Buffer()))
    assert code == 1 and "jd_ph4gen_1: the ports CLK PH1 PH2 PH3 VDD VSS" in err


def test_run_refuses_a_kit_without_the_buffer(netlist, tmp_path, monkeypatch, capsys):
    (Path(os.environ["PDK_ROOT"]) / bench.STDCELL).write_text(".subckt sg13g2_buf_2 X A VDD VSS\n.ends\n")
    code, _, err = main(monkeypatch, capsys, netlist, tmp_path, fake_ngspice(Buffer()))
    assert code == 1 and "holds no subcircuit sg13g2_buf_1" in err


# ------------------------------------------------------------------------------
# The script with a stand-in ngspice
# ------------------------------------------------------------------------------

def script(folder, *args, ngspice="", **environment):
    """The bench as a process, with an ngspice that runs the shell text given."""
    tools = folder / "bin"
    tools.mkdir(exist_ok=True)
    (tools / "ngspice").write_text(f"#!/bin/sh\n{ngspice}\n")
    (tools / "ngspice").chmod(0o755)
    clean = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    return subprocess.run([sys.executable, str(BENCH), *map(str, args)], cwd=ROOT, capture_output=True, text=True,
                          env={**clean, "PATH": f"{tools}:/usr/bin:/bin", **environment})


def test_script_without_a_netlist_fails(netlist, tmp_path):
    done = script(tmp_path, "--netlist", tmp_path / "absent.spice", "--dir", tmp_path / "run")
    assert done.returncode == 1
    assert "jd_ph4gen_1: no netlist" in done.stderr and done.stdout == ""


def test_script_without_signoff_netlist_fails(netlist, tmp_path):
    done = script(tmp_path, SIGNOFF_DIR=str(tmp_path / "run"))
    assert done.returncode == 1 and "no netlist" in done.stderr


def test_script_fails_when_ngspice_exits_with_an_error(netlist, tmp_path):
    done = script(tmp_path, "--netlist", netlist, "--dir", tmp_path / "run", ngspice="echo 'Error: boom'; exit 1")
    assert done.returncode == 1
    assert "ngspice exited with 1; see" in done.stderr and "tuning_1.log" in done.stderr
    assert done.stdout == ""


def test_script_fails_on_an_ngspice_error_with_exit_0(netlist, tmp_path):
    done = script(tmp_path, "--netlist", netlist, "--dir", tmp_path / "run",
                  ngspice="echo 'Doing analysis at TEMP = 25.000000 and TNOM = 27.000000'; "
                          "echo 'Error: unknown subckt: xbuffer_buf1_d49 clk in vdd vss sg13g2_buf_1'")
    assert done.returncode == 1 and "ngspice says Error: unknown subckt" in done.stderr


def test_script_fails_on_a_log_without_measures(netlist, tmp_path):
    done = script(tmp_path, "--netlist", netlist, "--dir", tmp_path / "run",
                  ngspice="echo 'Doing analysis at TEMP = 25.000000 and TNOM = 27.000000'")
    assert done.returncode == 1 and "buf1_d49_pin_rise: not measured" in done.stderr


def test_script_checks_the_temperature_that_signoff_asks(netlist, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* typ_1p20V_25C temp=-55\n.temp -55\n.param vdd=1.2\n")
    done = script(tmp_path, ngspice="echo 'Doing analysis at TEMP = 25.000000 and TNOM = 27.000000'",
                  SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(tmp_path / "run"),
                  SIGNOFF_VDD="1.2", SIGNOFF_TEMP="-55")
    assert done.returncode == 1 and "analysis at 25.000000, not -55 C" in done.stderr


def test_script_refuses_a_temperature_beside_the_header(netlist, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* typ_1p20V_25C\n")
    done = script(tmp_path, "--temp", "125", SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                  SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_TEMP="25")
    assert done.returncode == 1 and "--process and --temp cannot be given" in done.stderr


# ------------------------------------------------------------------------------
# Extracted netlist, typical corner, against a plain deck
# ------------------------------------------------------------------------------

def plain_deck(wire):
    """sg13g2_buf_1 from 0.1 ns ramps into the wire and jd_ph4gen_1, its pin edges in the third period."""
    ramp, first, period = 0.1 / 0.6, 0.2, 1.2
    points = ["0 0"]
    for number in range(4):
        rise = first + number * period
        fall = rise + 0.49 * period
        points += [f"{rise:.6f}n 0", f"{rise + ramp:.6f}n 1.2", f"{fall:.6f}n 1.2", f"{fall + ramp:.6f}n 0"]
    lines = [f"* sg13g2_buf_1 and {wire} fF into jd_ph4gen_1, typical corner",
             ".lib cornerMOSlv.lib mos_tt", f".include {NETLIST}", f".include {PDK_ROOT / bench.STDCELL}", ".temp 25",
             ".options num_threads=1", "vsupply vdd 0 1.2", "vground vss 0 0",
             f"vinput a 0 pwl({' '.join(points)})", "xbuffer clk a vdd vss sg13g2_buf_1", f"cwire clk 0 {wire}f",
             "xgen clk ph1 ph2 ph3 ph4 vdd vss jd_ph4gen_1"]
    lines += [f"c{phase} {phase} 0 42f" for phase in ("ph1", "ph2", "ph3", "ph4")]
    lines += [f".tran 1p {first + 2 * period + 0.9:.3f}n 0 2p",
              ".meas tran rise trig v(clk) val=0.24 rise=3 targ v(clk) val=0.96 rise=3",
              ".meas tran fall trig v(clk) val=0.96 fall=3 targ v(clk) val=0.24 fall=3"]
    return "\n".join(lines + [".end"]) + "\n"


def test_tuned_pin_agrees_with_a_plain_deck(tmp_path):
    assert NETLIST.is_file(), f"run make first: no extracted netlist {NETLIST.name}"
    assert (PDK_ROOT / SPICEINIT).is_file(), f"no ihp-sg13g2 kit under PDK_ROOT ({PDK_ROOT})"
    clean = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(BENCH), "--netlist", str(NETLIST), "--dir", str(tmp_path / "bench")],
                          cwd=ROOT, capture_output=True, text=True, env=clean)
    assert done.returncode == 0, done.stderr
    found = {name: float(value) for name, value in figures(done.stdout).items()}

    place = tmp_path / "plain"
    place.mkdir()
    shutil.copy(PDK_ROOT / SPICEINIT, place)
    (place / "deck.sp").write_text(plain_deck(found["buf1_d49_wire_ff"]))
    plain = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=place, capture_output=True, text=True,
                           env={**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"})
    edges = {name: float(value) * 1e12 for name, value in
             re.findall(r"^(rise|fall)\s*=\s*(\S+)", plain.stdout, re.M)}
    assert set(edges) == {"rise", "fall"}, plain.stdout[-2000:] + plain.stderr[-2000:]
    assert max(edges.values()) == pytest.approx(150.0, abs=bench.EDGE_LIMIT_PS)
    for edge in ("rise", "fall"):
        for case in bench.BUFFERED:
            assert found[f"{case}_clk_{edge}_ps"] == pytest.approx(edges[edge], abs=AGREEMENT_PS), (case, edge)
    for case, duty in bench.BUFFERED.items():
        assert found[f"{case}_clk_duty_pct"] == pytest.approx(100 * duty, abs=bench.DUTY_LIMIT_PCT)
