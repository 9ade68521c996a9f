#!/usr/bin/env python3
# ==============================================================================
# ph4gen_edges.py        jd_ph4gen_1 driven by unequal CLK edges
# ==============================================================================

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from jigdelay.characterise.deck import subckt_ports  # noqa: E402
from jigdelay.command import CommandError, corner_inputs, ngspice, other_analysis, run_folder, supply  # noqa: E402
from jigdelay.phases import FAILED, PHASES, PhaseError, case_figures, read_cases, time, worst, worst_figures  # noqa: E402

CELL            = "jd_ph4gen_1"
BUFFER          = "sg13g2_buf_1"
STDCELL         = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
CELL_PINS       = ("CLK", "PH1", "PH2", "PH3", "PH4", "VDD", "VSS")
BUFFER_PINS     = ("X", "A", "VDD", "VSS")
PROCESSES       = ("tt", "ss", "ff", "sf", "fs")

PERIOD_PS       = 1200.0
FIRST_PS        = 200.0
LOAD_FF         = 42
INPUT_RAMP_PS   = 100 / 0.6
MAIN_STOP_PS    = FIRST_PS + 4.5 * PERIOD_PS
TUNING_PERIOD   = 2
TUNING_STOP_PS  = FIRST_PS + TUNING_PERIOD * PERIOD_PS + 400.0

# A step of 4 ps keeps every figure within 0.005 points and 0.06 ps of a run at
# 1 ps, at typical and slow, in half the time of the 2 ps of ph4gen.sp.
STEP_PS         = 4

# Rise and fall of each straight ramp in ps (20% to 80%), and its duty
RAMPS = {
    "r150_f110_d49": (150.0, 110.0, 0.49),
    "r110_f150_d49": (110.0, 150.0, 0.49),
    "r150_f110_d51": (150.0, 110.0, 0.51),
    "r110_f150_d51": (110.0, 150.0, 0.51),
}
BUFFERED = {"buf1_d49": 0.49, "buf1_d51": 0.51}
CASES = (*RAMPS, *BUFFERED)

SLOW_EDGE_PS    = 150.0
EDGE_LIMIT_PS   = 2.0
DUTY_LIMIT_PCT  = 0.05
SEARCH_STEPS    = 5
SEARCH_EDGE_PS  = 0.5
SEARCH_DUTY_PCT = 0.01
WIRE_START_FF   = 30.0

# The first step scales the wire with the whole load of the pin, which holds
# about 5 fF of buffer output and CLK input besides the wire.
PIN_OWN_FF      = 5.0

USAGE = """\
Under signoff, as command = "python3 benches/ph4gen_edges.py", the decks
include $SIGNOFF_HEADER and $SIGNOFF_NETLIST and run in $SIGNOFF_DIR at
$SIGNOFF_VDD, and the analysis must run at $SIGNOFF_TEMP. Elsewhere, give
--netlist, and the decks load the kit's models at --process, --vdd and --temp
in a new folder under build/ph4gen_edges (or --dir).

Six instances of jd_ph4gen_1 run in one transient at T = 1.2 ns with 42 fF on
each phase, and their phases are measured in the third period at 50% of VDD.
Four are driven by straight ramps of 150 ps and 110 ps (20% to 80%) in both
orders, with CLK high for 49% or 51% of T. Two are driven by sg13g2_buf_1 from
an ideal 0.1 ns ramp through a wire capacitor. Before the main run, the wire of
each is searched in a small deck so that the slower edge at the pin is 150 ps,
and the buffer's input pulse so that the pin is high for 49% or 51% of T. The
main run measures the pin again and fails when its slower edge is off 150 ps by
more than 2 ps or its duty off the target by more than 0.05 points.
"""


def fail(message):
    print(f"ph4gen_edges: {message}", file=sys.stderr)
    sys.exit(1)


# ------------------------------------------------------------------------------
# Pin and drive of a buffered case
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Pin:
    """CLK at the pin of jd_ph4gen_1, times in ps."""
    rise: float
    fall: float
    high: float
    period: float

    @property
    def slower(self):
        return max(self.rise, self.fall)

    @property
    def slower_edge(self):
        return "rise" if self.rise >= self.fall else "fall"

    @property
    def duty(self):
        return 100.0 * self.high / self.period


@dataclass(frozen=True)
class Drive:
    """Wire capacitance in fF and the buffer's input pulse width at full level in ps."""
    wire: float
    width: float


def within(value, limit):
    """Whether |value| <= limit once float noise under 1e-6 is rounded off."""
    return round(abs(value), 6) <= limit


# ------------------------------------------------------------------------------
# Search of the wire and the input pulse
# ------------------------------------------------------------------------------

def next_drive(case, history, duty):
    """The drive after the last of history [(Drive, Pin)], by a secant on the slower pin edge.

    The high time at the pin moves one for one with the input pulse width and
    also with the wire, because the buffer's rise and fall delays grow apart
    under load. The wire's share is taken from the last two runs.
    """
    drive, pin = history[-1]
    before, earlier = history[-2] if len(history) > 1 else history[-1]
    change = drive.wire - before.wire
    slope = ((pin.high - earlier.high) - (drive.width - before.width)) / change if change else 0.0

    wire = drive.wire
    if not within(pin.slower - SLOW_EDGE_PS, SEARCH_EDGE_PS):
        if not change:
            wire = (drive.wire + PIN_OWN_FF) * SLOW_EDGE_PS / pin.slower - PIN_OWN_FF
        elif pin.slower == earlier.slower:
            raise PhaseError(f"{CELL}, case {case}: the slower pin edge stays at {pin.slower:.3f} ps "
                             f"from a wire of {before.wire:.3f} fF to {drive.wire:.3f} fF")
        else:
            wire = drive.wire - (pin.slower - SLOW_EDGE_PS) * change / (pin.slower - earlier.slower)
    if not wire > 0:
        raise PhaseError(f"{CELL}, case {case}: the search asks for a wire of {wire:.3f} fF")
    width = drive.width + duty * pin.period - pin.high - slope * (wire - drive.wire)
    if not 0 < width < PERIOD_PS - 2 * INPUT_RAMP_PS:
        raise PhaseError(f"{CELL}, case {case}: the search asks for an input pulse of {width:.3f} ps")
    return Drive(wire, width)


def tune(simulate, duties):
    """{case: (Drive, runs)} that brings each pin within the search's tolerance.

    simulate(step, {case: Drive}) gives {case: Pin}. A case leaves the deck once
    it is tuned, and a case still off after SEARCH_STEPS runs is refused.
    """
    drives = {case: Drive(WIRE_START_FF, duty * PERIOD_PS - INPUT_RAMP_PS) for case, duty in duties.items()}
    history = {case: [] for case in duties}
    tuned = {}
    for step in range(1, SEARCH_STEPS + 1):
        asked = {case: drive for case, drive in drives.items() if case not in tuned}
        pins = simulate(step, asked)
        for case, drive in asked.items():
            pin = pins[case]
            history[case].append((drive, pin))
            if within(pin.slower - SLOW_EDGE_PS, SEARCH_EDGE_PS) and \
                    within(pin.duty - 100 * duties[case], SEARCH_DUTY_PCT):
                tuned[case] = (drive, step)
            elif step < SEARCH_STEPS:
                drives[case] = next_drive(case, history[case], duties[case])
        if len(tuned) == len(duties):
            return {case: tuned[case] for case in duties}

    case = next(case for case in duties if case not in tuned)
    pin = history[case][-1][1]
    raise PhaseError(f"{CELL}, case {case}: the search did not converge in {SEARCH_STEPS} runs; the slower pin "
                     f"edge is {pin.slower:.3f} ps and the duty {pin.duty:.3f}% at a wire of "
                     f"{history[case][-1][0].wire:.3f} fF")


def check_pin(case, pin, duty):
    """Refuse a pin of the main run whose slower edge or duty is off its target."""
    if not within(pin.slower - SLOW_EDGE_PS, EDGE_LIMIT_PS):
        raise PhaseError(f"{CELL}, case {case}: the slower pin edge ({pin.slower_edge}) is {pin.slower:.3f} ps, "
                         f"not {SLOW_EDGE_PS:g} ps +- {EDGE_LIMIT_PS:g} ps")
    if not within(pin.duty - 100 * duty, DUTY_LIMIT_PCT):
        raise PhaseError(f"{CELL}, case {case}: the pin is high for {pin.duty:.3f}% of T, "
                         f"not {100 * duty:g}% +- {DUTY_LIMIT_PCT:g}")


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def seconds(picoseconds):
    return f"{round(picoseconds, 6):.6f}".rstrip("0").rstrip(".") + "p"


def ruled(title):
    return ["", "* " + "-" * 78, f"* {title}", "* " + "-" * 78, ""]


def instance(name, nodes, order, cell):
    return f"{name} {' '.join(nodes[pin] for pin in order)} {cell}"


def generator(case, orders):
    nodes = {"CLK": f"clk_{case}", "VDD": "vdd", "VSS": "vss",
             **{phase: f"{case}_{phase.lower()}" for phase in PHASES}}
    lines = [instance(f"x{case}", nodes, orders[CELL], CELL)]
    return lines + [f"cload_{case}_{phase.lower()} {case}_{phase.lower()} 0 {LOAD_FF}f" for phase in PHASES]


def ramp_case(case, vdd, orders):
    rise, fall, duty = RAMPS[case]
    full_rise, full_fall = rise / 0.6, fall / 0.6
    width = duty * PERIOD_PS - full_rise / 2 - full_fall / 2
    lines = ruled(f"{case}: straight ramps, rise {rise:g} ps, fall {fall:g} ps, CLK high for {duty:.0%} of T")
    lines.append(f"vclk_{case} clk_{case} 0 pulse(0 {vdd:g} {seconds(FIRST_PS)} {seconds(full_rise)} "
                 f"{seconds(full_fall)} {seconds(width)} {seconds(PERIOD_PS)})")
    return lines + generator(case, orders)


def buffered_case(case, drive, vdd, orders):
    nodes = {"X": f"clk_{case}", "A": f"in_{case}", "VDD": "vdd", "VSS": "vss"}
    lines = ruled(f"{case}: {BUFFER} and a wire of {drive.wire:.3f} fF, "
                  f"CLK high for {BUFFERED[case]:.0%} of T at the pin")
    lines += [f"vin_{case} in_{case} 0 pulse(0 {vdd:g} {seconds(FIRST_PS)} {seconds(INPUT_RAMP_PS)} "
              f"{seconds(INPUT_RAMP_PS)} {seconds(drive.width)} {seconds(PERIOD_PS)})",
              instance(f"xbuffer_{case}", nodes, orders[BUFFER], BUFFER),
              f"cwire_{case} clk_{case} 0 {drive.wire:.6f}f"]
    return lines + generator(case, orders)


def pin_measures(case, vdd, period):
    """Edges and high time of CLK at the pin in the given period, and that period."""
    node, low, high, half = f"v(clk_{case})", 0.2 * vdd, 0.8 * vdd, vdd / 2
    return [f".meas tran {case}_pin_rise trig {node} val={low:g} rise={period} targ {node} val={high:g} rise={period}",
            f".meas tran {case}_pin_fall trig {node} val={high:g} fall={period} targ {node} val={low:g} fall={period}",
            f".meas tran {case}_pin_high trig {node} val={half:g} rise={period} targ {node} val={half:g} fall={period}",
            f".meas tran {case}_pin_period trig {node} val={half:g} rise={period} "
            f"targ {node} val={half:g} rise={period + 1}"]


def phase_measures(case, vdd):
    """The measures of ph4gen.sp, from the third rise of the case's own CLK source.

    A buffered case opens its window at the third rise of the buffer's input,
    one buffer delay ahead of the pin, when no phase edge of the period before
    is still due.
    """
    ramp = RAMPS[case][0] / 0.6 if case in RAMPS else INPUT_RAMP_PS
    start, half = seconds(FIRST_PS + 2 * PERIOD_PS + ramp / 2), f"{vdd / 2:g}"
    lines = [f".meas tran {case}_clk_rise{number} when v(clk_{case})={half} rise={number}" for number in (3, 4)]
    for phase in PHASES:
        for edge in ("rise", "fall"):
            for number in (1, 2):
                name = f"{case}_{phase.lower()}_{edge}{number}"
                lines.append(f".meas tran {name} when v({case}_{phase.lower()})={half} {edge}={number} td={start}")
    return lines


def top(title, header, netlist, stdcell, vdd):
    return [f"* {title}", f".include {header}", f".include {netlist}", f".include {stdcell}",
            ".options num_threads=1", "", f"vsupply vdd 0 {vdd:g}", "vground vss 0 0"]


def tuning_deck(drives, header, netlist, stdcell, vdd, orders):
    """Buffered cases measured at the pin in the second period, which matches the third within 0.01 ps."""
    lines = top(f"ph4gen_edges tuning: {', '.join(drives)}", header, netlist, stdcell, vdd)
    for case, drive in drives.items():
        lines += buffered_case(case, drive, vdd, orders)
    lines += ["", f".tran 1p {seconds(TUNING_STOP_PS)} 0 {STEP_PS}p", ""]
    for case in drives:
        lines += pin_measures(case, vdd, TUNING_PERIOD)
    return "\n".join(lines + [".end"]) + "\n"


def main_deck(drives, header, netlist, stdcell, vdd, orders):
    lines = top(f"ph4gen_edges: {CELL} with unequal CLK edges at T = 1.2 ns", header, netlist, stdcell, vdd)
    for case in RAMPS:
        lines += ramp_case(case, vdd, orders)
    for case in BUFFERED:
        lines += buffered_case(case, drives[case], vdd, orders)
    lines += ["", f".tran 1p {seconds(MAIN_STOP_PS)} 0 {STEP_PS}p"]
    lines += ruled("Measures")
    for case in CASES:
        lines += [f"* {case}"] + phase_measures(case, vdd)
    for case in BUFFERED:
        lines += [f"* {case} at the pin, third period"] + pin_measures(case, vdd, 3)
    return "\n".join(lines + [".end"]) + "\n"


# ------------------------------------------------------------------------------
# ngspice logs
# ------------------------------------------------------------------------------

ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small", re.I)
PIN = re.compile(r"^\s*(\w+?)_pin_(rise|fall|high|period)\s*=\s*(\S+)", re.M)
QUANTITIES = ("rise", "fall", "high", "period")


def check_log(text, temperature):
    """Refuse a log with an ngspice error other than a failed measure, or at another temperature."""
    errors = [line.strip() for line in text.splitlines() if ERROR.search(line) and not FAILED.match(line)]
    if errors:
        raise PhaseError(f"{CELL}: ngspice says {errors[0]}")
    shown = other_analysis(text, temperature)
    if shown is not None:
        raise PhaseError(f"{CELL}: the log shows analysis at {shown}, not {temperature:g} C")


def read_pins(text, cases):
    """{case: Pin} from the pin measures of a log."""
    found = {}
    for case, quantity, value in PIN.findall(text):
        if (case, quantity) in found:
            raise PhaseError(f"{CELL}: {case}_pin_{quantity} is measured twice")
        found[case, quantity] = value
    failed = {name: reason.strip(" :") for name, reason in FAILED.findall(text)}
    pins = {}
    for case in cases:
        where = f"{CELL}, case {case}"
        values = [time(where, f"{case}_pin_{quantity}", found.get((case, quantity)), failed)
                  for quantity in QUANTITIES]
        if not all(value > 0 for value in values):
            raise PhaseError(f"{where}: the pin's {', '.join(QUANTITIES)} read "
                             f"{', '.join(f'{value:.3f}' for value in values)} ps")
        pins[case] = Pin(*values)
    return pins


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run(folder, name, text, temperature):
    """Log of one deck, run in folder with one thread."""
    try:
        log = ngspice(folder, name, text, CELL)
    except CommandError as error:
        raise PhaseError(str(error)) from None
    try:
        check_log(log, temperature)
    except PhaseError as error:
        raise PhaseError(f"{error}; see {folder / name}.log") from None
    return log


def port_orders(netlist, stdcell):
    """{cell: its pins in the order of its .subckt line}."""
    orders = {}
    for cell, path, pins in ((CELL, netlist, CELL_PINS), (BUFFER, stdcell, BUFFER_PINS)):
        try:
            ports = [port.upper() for port in subckt_ports(path, cell) if "=" not in port]
        except ValueError as error:
            raise PhaseError(str(error)) from None
        if sorted(ports) != sorted(pins):
            raise PhaseError(f"{cell}: the ports {' '.join(ports)} in {path} are not {' '.join(pins)}")
        orders[cell] = ports
    return orders


def measure(folder, header, netlist, stdcell, vdd, temperature):
    """({case: Phases}, {case: (Drive, runs)}, {case: Pin}) of one corner and temperature."""
    orders = port_orders(netlist, stdcell)

    def simulate(step, drives):
        text = tuning_deck(drives, header, netlist, stdcell, vdd, orders)
        log = run(folder, f"tuning_{step}", text, temperature)
        try:
            return read_pins(log, drives)
        except PhaseError as error:
            raise PhaseError(f"{error}; see {folder}/tuning_{step}.log") from None

    tuned = tune(simulate, BUFFERED)
    log = run(folder, "main", main_deck({case: drive for case, (drive, _) in tuned.items()},
                                        header, netlist, stdcell, vdd, orders), temperature)
    try:
        results = read_cases(CELL, log, CASES)
        pins = read_pins(log, BUFFERED)
        for case, duty in BUFFERED.items():
            check_pin(case, pins[case], duty)
    except PhaseError as error:
        raise PhaseError(f"{error}; see {folder}/main.log") from None
    return results, tuned, pins


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(results, tuned, pins):
    """NAME = NUMBER lines: the worst over the cases, each case's own, then each buffered pin."""
    lines = worst_figures(results)
    for case, result in results.items():
        lines += case_figures(case, result)
    for case, pin in pins.items():
        drive, _ = tuned[case]
        lines += [f"{case}_wire_ff = {drive.wire:.3f}",
                  f"{case}_clk_rise_ps = {pin.rise:.3f}",
                  f"{case}_clk_fall_ps = {pin.fall:.3f}",
                  f"{case}_clk_duty_pct = {pin.duty:.3f}"]
    return lines


def binding(results, tuned):
    least, lowest, highest = worst(results)
    runs = ", ".join(f"{case} in {steps}" for case, (_, steps) in tuned.items())
    return (f"least overlap {least[1][0]} to {least[1][1]} in {least[0]}, lowest duty {lowest[1]} in {lowest[0]}, "
            f"highest {highest[1]} in {highest[0]}; tuning runs {runs}")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def arguments():
    parser = argparse.ArgumentParser(description="Phases of jd_ph4gen_1 with unequal CLK edges.",
                                     epilog=USAGE, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--netlist", help="netlist that holds jd_ph4gen_1 (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--process", choices=PROCESSES, help="model corner without signoff (default: tt)")
    parser.add_argument("--vdd", type=float, help="supply in V (default: $SIGNOFF_VDD, else 1.20)")
    parser.add_argument("--temp", type=float, help="temperature in C without signoff (default: 25)")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR, else a new folder under build/ph4gen_edges)")
    return parser.parse_args()


def main():
    options = arguments()
    own = "--process and --temp" if options.process or options.temp is not None else ""
    try:
        header, netlist, pdk_root = corner_inputs(CELL, options.netlist, own)
        vdd = supply(CELL, options.vdd)
    except CommandError as error:
        fail(str(error))
    asked = os.environ.get("SIGNOFF_TEMP") if header else options.temp if options.temp is not None else 25.0
    try:
        temperature = float(asked)
    except (TypeError, ValueError):
        fail(f"{CELL}: $SIGNOFF_TEMP is {asked!r}, not a temperature")
    if not math.isfinite(temperature):
        fail(f"{CELL}: a temperature of {asked} C cannot be simulated")
    stdcell = Path(pdk_root) / STDCELL
    if not stdcell.is_file():
        fail(f"no kit netlist {stdcell}")
    try:
        folder = run_folder(options.dir, "ph4gen_edges", CELL, pdk_root)
    except CommandError as error:
        fail(str(error))
    if not header:
        header = folder / "header.spice"
        header.write_text(f"* {options.process or 'tt'} {vdd:g} V {temperature:g} C\n"
                          f".lib cornerMOSlv.lib mos_{options.process or 'tt'}\n"
                          f".temp {temperature:g}\n.param vdd={vdd:g}\n")

    try:
        results, tuned, pins = measure(folder, Path(header).resolve(), Path(netlist).resolve(), stdcell,
                                       vdd, temperature)
        lines = figures(results, tuned, pins)
    except PhaseError as error:
        fail(str(error))

    print("\n".join(lines))
    print(f"ph4gen_edges: {binding(results, tuned)}, decks and logs in {folder}", file=sys.stderr)


if __name__ == "__main__":
    main()
