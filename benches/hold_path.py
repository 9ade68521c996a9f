#!/usr/bin/env python3
# ==============================================================================
# hold_path.py           hold slack of a ph4bank direct path, simulated
# ==============================================================================

import argparse
import json
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path
from string import Template

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "block"))

import kit_spice  # noqa: E402
from kit_spice import KIT, MODELS, NETLISTS, SPICEINIT  # noqa: E402,F401

DECK = "benches/hold_path.sp"
REPORT = "build/hold_path/result.json"

# corner  process  VDD (V)  temperature (C)
CORNERS = {
    "tt":  ("tt",    1.20,    25),
    "sf":  ("sf",    1.20,    25),
    "fs":  ("fs",    1.20,    25),
}
REFERENCE = "tt"

# cell               ports in the order of the deck's instances
CELLS = {
    "jd_ph4gen_1":     ("CLK", "PH1", "PH2", "PH3", "PH4", "VDD", "VSS"),
    "jd_holdfix_1":    ("A", "X", "VDD", "VSS"),
    "sg13g2_dfrbpq_1": ("Q", "CLK", "D", "RESET_B", "VDD", "VSS"),
}
INCLUDES = {"ph4gen": "jd_ph4gen_1", "holdfix": "jd_holdfix_1", "flipflop": "sg13g2_dfrbpq_1"}

VARIANTS = ("bare", "fixed")
EDGES = ("rise", "fall")
SEARCHES = tuple(f"{variant}_{edge}" for variant in VARIANTS for edge in EDGES)

# Each edge of new data is launched on its own cycle and judged against PH2
# of the same cycle. Every search runs on cycle 1.
CYCLES = {"rise": 1, "fall": 2}
PATH_MEASURES = (("ph1_cycle_1", "ph2_cycle_1", "ph1_cycle_2", "ph2_cycle_2")
                 + tuple(f"fixed_q_{edge}" for edge in EDGES)
                 + tuple(f"{variant}_d_{edge}" for variant in VARIANTS for edge in EDGES)
                 + tuple(f"{variant}_slew_{edge}" for variant in VARIANTS for edge in EDGES))
SEARCH_MEASURES = tuple(f"{search}_{moment}" for search in SEARCHES for moment in ("before", "after"))

# search settings
LOW_PS = -300.0
HIGH_PS = 300.0
TOLERANCE_PS = 0.5
COUNT = 16
EDGE_AGREEMENT_PS = 0.5
SETTLED = 0.1
PATH_AT_PS = 400.0

# CLK edge from 0 to 100%, as in the deck
RAMP_PS = 100 / 0.6

# end of a run, as an expression of the deck
PATH_STOP = "{cycle_2 + 1n}"
SEARCH_STOP = "{edge + 750p}"



class HoldPathError(Exception):
    pass


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def corner_setting(corner):
    """(process, VDD, temperature) of a corner; an unknown name is refused."""
    if corner not in CORNERS:
        raise HoldPathError(f"corner {corner}: unknown corner (known: {', '.join(CORNERS)})")
    return CORNERS[corner]


def kit_root():
    return kit_spice.kit_root(HoldPathError)


def netlists(root):
    """{cell: path} of the extracted netlists, each holding its cell with the deck's ports."""
    return kit_spice.netlists(root, CELLS, HoldPathError)


def seconds(ps):
    return f"{ps * 1e-12:.6e}"


def deck(template, corner, kit, cells, edge_ps, offsets_ps, ramps_ps, stop=PATH_STOP):
    """Text of one run's deck, with each search's data edge at its offset from the PH2 edge."""
    process, vdd, temperature = corner_setting(corner)
    values = {"models": kit / MODELS, "section": f"mos_{process}", "temperature": temperature,
              "vdd": f"{vdd:.2f}", "edge": seconds(edge_ps), "stop": stop,
              **{key: cells[cell] for key, cell in INCLUDES.items()}}
    for search in SEARCHES:
        values[f"{search}_at"] = seconds(offsets_ps[search])
        values[f"{search}_ramp"] = seconds(ramps_ps[search])
    try:
        return Template(template).substitute(values)
    except (KeyError, ValueError) as error:
        raise HoldPathError(f"corner {corner}: deck template does not fit: {error}") from None


# ------------------------------------------------------------------------------
# ngspice log
# ------------------------------------------------------------------------------

def measures(text, names, where, log="log"):
    """{measure: value} of the named measures in a log; a missing, failed, repeated or garbled one is refused."""
    return kit_spice.measures(text, names, where, log, HoldPathError)


def times_ps(values, where):
    """The measures in ps; a time or slew must be positive."""
    found = {}
    for name, value in values.items():
        if value <= 0:
            raise HoldPathError(f"{where}, measure {name}: {value} is not a positive time")
        found[name] = value * 1e12
    return found


def q_state(volts, vdd, old_high):
    """'old', 'new' or 'unsettled' for a search Q, within SETTLED of VDD of a rail."""
    old, new = (vdd, 0.0) if old_high else (0.0, vdd)
    if abs(volts - old) <= SETTLED * vdd:
        return "old"
    if abs(volts - new) <= SETTLED * vdd:
        return "new"
    return "unsettled"


def holds(values, vdd, edge_ps, where):
    """{search: True when Q keeps the old value} of one search run.

    Each search Q must show the new value before the edge, or the run proves
    nothing, and the run's PH2 edge must lie within EDGE_AGREEMENT_PS of the
    edge that the offsets were placed from.
    """
    moved = values["ph2_cycle_1"] * 1e12 - edge_ps
    if not abs(moved) <= EDGE_AGREEMENT_PS:
        raise HoldPathError(f"{where}: PH2 at {values['ph2_cycle_1'] * 1e12:.2f} ps is {moved:+.2f} ps off the "
                            f"edge of the path run, over {EDGE_AGREEMENT_PS} ps")
    found = {}
    for search in SEARCHES:
        old_high = search.endswith("_fall")
        before = q_state(values[f"{search}_before"], vdd, old_high)
        if before != "new":
            raise HoldPathError(f"{where}, search {search}: Q is {before} before the edge "
                                f"({values[f'{search}_before']:.3f} V), so the flip-flop was not primed")
        found[search] = q_state(values[f"{search}_after"], vdd, old_high) == "old"
    return found


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

def search(probe, names, low=LOW_PS, high=HIGH_PS, tolerance=TOLERANCE_PS, count=COUNT):
    """{name: figures} of bisections run in step, each on the offset of a data change from the clock edge.

    probe takes {name: offset in ps} and gives {name: True when Q keeps the old
    value}. Q must take the new value at `low` and keep the old one at `high`.
    The hold time is the earliest offset seen to keep the old value, so it is
    late by at most `tolerance`. Both ends and every step count as runs, and a
    search still wider than `tolerance` after `count` runs is refused.
    """
    if not low < high:
        raise HoldPathError(f"search from {low} to {high} ps: the low end must lie below the high end")
    if not tolerance > 0:
        raise HoldPathError(f"search tolerance {tolerance} ps: must be positive")
    runs = 0
    lows = dict.fromkeys(names, low)
    highs = dict.fromkeys(names, high)

    # ends
    for end, expected in ((low, False), (high, True)):
        if runs >= count:
            raise HoldPathError(f"search does not converge within {count} runs: the ends take two")
        found = probe(dict.fromkeys(names, end))
        runs += 1
        for name in names:
            if found[name] != expected:
                state = "keeps the old value" if found[name] else "takes the new value"
                raise HoldPathError(f"search {name}: Q {state} with data at {end:+.1f} ps, so the hold time "
                                    f"lies outside {low:+.1f} to {high:+.1f} ps")

    # bisection
    while max(highs[name] - lows[name] for name in names) > tolerance:
        if runs >= count:
            widest = max(names, key=lambda name: (highs[name] - lows[name], name))
            raise HoldPathError(f"search {widest}: does not converge within {count} runs, "
                                f"still {highs[widest] - lows[widest]:.3f} ps wide against {tolerance} ps")
        middles = {name: (lows[name] + highs[name]) / 2 for name in names}
        found = probe(middles)
        runs += 1
        for name in names:
            if found[name]:
                highs[name] = middles[name]
            else:
                lows[name] = middles[name]

    return {name: {"hold_ps": highs[name], "new_at_ps": lows[name], "runs": runs} for name in names}


# ------------------------------------------------------------------------------
# Reduction
# ------------------------------------------------------------------------------

def path_figures(path):
    """{variant: {edge: figures}} in ps from the path run's measures in ps."""
    figures = {}
    for variant in VARIANTS:
        figures[variant] = {}
        for edge in EDGES:
            cycle = CYCLES[edge]
            launch = path[f"ph1_cycle_{cycle}"]
            capture = path[f"ph2_cycle_{cycle}"]
            arrival = path[f"{variant}_d_{edge}"] - launch
            step = capture - launch
            if not step > 0:
                raise HoldPathError(f"{variant} {edge}: PH2 at {capture:.2f} ps is not after PH1 at {launch:.2f} ps")
            if not arrival > 0:
                raise HoldPathError(f"{variant} {edge}: data at D at {path[f'{variant}_d_{edge}']:.2f} ps is not "
                                    f"after PH1 at {launch:.2f} ps")
            figure = {"arrival_ps": arrival, "phase_step_ps": step, "slew_ps": path[f"{variant}_slew_{edge}"]}
            if variant == "fixed":
                figure["clock_to_q_ps"] = path[f"fixed_q_{edge}"] - launch
                figure["fix_ps"] = path[f"fixed_d_{edge}"] - path[f"fixed_q_{edge}"]
            else:
                figure["clock_to_q_ps"] = arrival
            figures[variant][edge] = figure
    return figures


def worst(slacks):
    """(edge, slack) of the least slack; a tie goes to the first name in sorted order."""
    if not slacks:
        raise HoldPathError("no slack to pick the worst of")
    return min(slacks.items(), key=lambda item: (item[1], item[0]))


def reduce(corner, path, found):
    """Figures of one corner from the path run's measures in ps and the searches' hold times."""
    figures = path_figures(path)
    result = {}
    for variant in VARIANTS:
        for edge in EDGES:
            name = f"{variant}_{edge}"
            if name not in found:
                raise HoldPathError(f"corner {corner}, search {name}: no hold time")
            figure = figures[variant][edge]
            figure["hold_ps"] = found[name]["hold_ps"]
            figure["slack_ps"] = figure["arrival_ps"] - figure["phase_step_ps"] - figure["hold_ps"]
        slacks = {edge: figures[variant][edge]["slack_ps"] for edge in EDGES}
        edge, slack = worst(slacks)
        result[variant] = {"edges": figures[variant], "worst_edge": edge, "worst_slack_ps": slack}
    return result


def shifts(results, reference=REFERENCE):
    """{corner: {variant: {edge or "worst": slack less that of the reference}}}; empty without the reference."""
    if reference not in results:
        return {}
    base = results[reference]
    found = {}
    for corner, result in results.items():
        found[corner] = {}
        for variant in VARIANTS:
            moved = {edge: result[variant]["edges"][edge]["slack_ps"] - base[variant]["edges"][edge]["slack_ps"]
                     for edge in EDGES}
            moved["worst"] = result[variant]["worst_slack_ps"] - base[variant]["worst_slack_ps"]
            found[corner][variant] = moved
    return found


def misses(results):
    """Lines naming each fixed edge with a negative slack."""
    lines = []
    for corner, result in results.items():
        for edge in EDGES:
            slack = result["fixed"]["edges"][edge]["slack_ps"]
            if slack < 0:
                lines.append(f"corner {corner}: fixed path misses hold on the {edge} edge by {-slack:.1f} ps")
    return lines


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

class Bench:
    """One corner's runs of the deck, one after another in one worker folder."""

    def __init__(self, root, corner, place, kit, cells):
        self.corner = corner
        self.vdd = corner_setting(corner)[1]
        self.place = place
        self.kit = kit
        self.cells = cells
        self.template = (Path(root) / DECK).read_text()
        self.environment = {**os.environ, "PDK_ROOT": str(kit), "PDK": KIT, "OMP_NUM_THREADS": "1"}
        self.runs = 0
        self.edge_ps = None
        self.ramps_ps = None

    def run(self, edge_ps, offsets_ps, ramps_ps, stop, names):
        """Measures of one deck run."""
        name = f"{self.corner}_{self.runs:02d}"
        where = f"corner {self.corner}, run {self.runs}"
        self.runs += 1
        (self.place / f"{name}.sp").write_text(deck(self.template, self.corner, self.kit, self.cells,
                                                   edge_ps, offsets_ps, ramps_ps, stop))
        log = self.place / f"{name}.log"
        try:
            with open(log, "w") as output:
                done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.place, env=self.environment,
                                      stdout=output, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise HoldPathError(f"{where}: ngspice is not on the PATH") from None
        if done.returncode != 0:
            raise HoldPathError(f"{where}: ngspice exited with {done.returncode}, see {log}")
        return measures(log.read_text(), names, where, log)

    def path(self):
        """Path measures in ps; the searches sit well after the edge and are not read."""
        rough_edge = 200 + 1500 + RAMP_PS / 2 + 450.0
        where = f"corner {self.corner}, path run"
        values = self.run(rough_edge, dict.fromkeys(SEARCHES, PATH_AT_PS), dict.fromkeys(SEARCHES, RAMP_PS),
                          PATH_STOP, PATH_MEASURES)
        path = times_ps(values, where)
        self.edge_ps = path["ph2_cycle_1"]
        self.ramps_ps = {f"{variant}_{edge}": path[f"{variant}_slew_{edge}"] / 0.6
                         for variant in VARIANTS for edge in EDGES}
        return path

    def probe(self, offsets_ps):
        where = f"corner {self.corner}, run {self.runs}"
        values = self.run(self.edge_ps, offsets_ps, self.ramps_ps, SEARCH_STOP, ("ph2_cycle_1",) + SEARCH_MEASURES)
        return holds(values, self.vdd, self.edge_ps, where)


def measure(root, corners, folder):
    """{corner: figures} of the path and hold searches at each corner, one ngspice run at a time."""
    root = Path(root)
    for corner in corners:
        corner_setting(corner)
        if corners.count(corner) > 1:
            raise HoldPathError(f"corner {corner}: given twice")
    if not corners:
        raise HoldPathError("no corner to run")
    kit = kit_root()
    cells = netlists(root)
    if not (root / DECK).is_file():
        raise HoldPathError(f"no deck template {root / DECK}")
    if shutil.which("ngspice") is None:
        raise HoldPathError("ngspice is not on the PATH")

    place = Path(folder) / "worker_1"
    shutil.rmtree(place, ignore_errors=True)
    place.mkdir(parents=True)
    shutil.copy(kit / SPICEINIT, place / ".spiceinit")

    results = {}
    for corner in corners:
        started = time.monotonic()
        bench = Bench(root, corner, place, kit, cells)
        path = bench.path()
        found = search(bench.probe, SEARCHES)
        results[corner] = reduce(corner, path, found)
        results[corner]["runs"] = bench.runs
        results[corner]["seconds"] = time.monotonic() - started
        results[corner]["ph2_edge_ps"] = bench.edge_ps
    return results


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def printed(results, moved):
    """Table of each corner's path figures, hold times and slacks, and their shift from the reference."""
    lines = [f"{'corner':<7}{'variant':<8}{'edge':<6}{'step':>8}{'arrival':>9}{'slew':>7}{'hold':>8}"
             f"{'slack':>8}{'shift':>8}   (ps)"]
    for corner, result in results.items():
        for variant in VARIANTS:
            for edge in EDGES:
                figure = result[variant]["edges"][edge]
                shift = moved.get(corner, {}).get(variant, {}).get(edge)
                lines.append(f"{corner:<7}{variant:<8}{edge:<6}{figure['phase_step_ps']:>8.1f}"
                             f"{figure['arrival_ps']:>9.1f}{figure['slew_ps']:>7.1f}{figure['hold_ps']:>8.1f}"
                             f"{figure['slack_ps']:>8.1f}{'-' if shift is None else f'{shift:+.1f}':>8}")
    lines.append("")
    lines.append(f"{'corner':<7}{'worst bare':>16}{'worst fixed':>17}{'runs':>6}{'seconds':>9}")
    for corner, result in results.items():
        cells = ""
        for variant in VARIANTS:
            cells += f"{result[variant]['worst_slack_ps']:>10.1f} {result[variant]['worst_edge']:<5}"
        lines.append(f"{corner:<7} {cells}{result['runs']:>6d}{result['seconds']:>9.1f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Hold slack of a direct path of ph4bank, PH1 flip-flop to PH2 "
                                     "flip-flop bare and through jd_holdfix_1, on the extracted netlists.")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), help="corners (default tt sf fs)")
    parser.add_argument("--out", default=REPORT, help=f"JSON report (default {REPORT})")
    args = parser.parse_args(argv)

    out = Path(args.out)
    out = out if out.is_absolute() else ROOT / out
    out.unlink(missing_ok=True)
    started = time.monotonic()
    try:
        results = measure(ROOT, args.corners, out.parent)
    except HoldPathError as error:
        print(f"hold_path: {error}", file=sys.stderr)
        return 1
    elapsed = time.monotonic() - started

    moved = shifts(results)
    missed = misses(results)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps({"corners": args.corners, "reference": REFERENCE,
                               "search": {"low_ps": LOW_PS, "high_ps": HIGH_PS, "tolerance_ps": TOLERANCE_PS,
                                          "count": COUNT},
                               "status": "fail" if missed else "pass", "misses": missed,
                               "results": results, "shift_from_reference_ps": moved}, indent=2) + "\n")
    print("\n".join(printed(results, moved)))
    print(f"{len(args.corners)} corners in {elapsed:.1f} s")
    print(f"report {out.relative_to(ROOT) if out.is_relative_to(ROOT) else out}")
    for line in missed:
        print(f"hold_path: {line}", file=sys.stderr)
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
