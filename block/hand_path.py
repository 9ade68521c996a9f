#!/usr/bin/env python3
# ==============================================================================
# hand_path.py           hand figure of one hold path's slack
# ==============================================================================

import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "block"))

import hold_study  # noqa: E402
from jigdelay.views import liberty  # noqa: E402

SCRIPT = ROOT / "block/hand_path.tcl"
SECTIONS = ("launch", "capture")
EDGES = ("rise", "fall")
CELL_ARCS = {"combinational", "rising_edge", "falling_edge"}
DATA_SLEW = "constrained_pin_transition"
CLOCK_SLEW = "related_pin_transition"

# Liberty is in ns and pF, the report in ps and fF
SCALE = 1000.0

# Allowance for the rounding of the report
REPORT_TOLERANCE_PS = 0.001


class HandError(Exception):
    pass


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def _checked(table):
    for name, index in (("index_1", table.index_1), ("index_2", table.index_2)):
        if len(index) < 2 or any(later <= earlier for earlier, later in zip(index, index[1:])):
            raise ValueError(f"{table.where}: {name} must hold two or more rising numbers")
    if len(table.values) != len(table.index_1) or any(len(row) != len(table.index_2) for row in table.values):
        raise ValueError(f"{table.where}: values are not {len(table.index_1)} rows of {len(table.index_2)}")


def _segment(index, value):
    """Lower end of the segment that holds value, or of the end segment beyond the range."""
    position = 0
    while position < len(index) - 2 and value > index[position + 1]:
        position += 1
    return position, (value - index[position]) / (index[position + 1] - index[position])


def lookup(table, first, second):
    """Bilinear value of a table at (first, second), extrapolated from the end segments as OpenSTA does."""
    _checked(table)
    for name, value in (("index_1", first), ("index_2", second)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{table.where}: {name} value {value!r} is not a number")
    row, across = _segment(table.index_1, first)
    column, along = _segment(table.index_2, second)
    values = table.values
    low = values[row][column] * (1 - along) + values[row][column + 1] * along
    high = values[row + 1][column] * (1 - along) + values[row + 1][column + 1] * along
    return low * (1 - across) + high * across


def constraint_table(group, templates):
    """A data-slew-by-clock-slew Table from a rise_constraint or fall_constraint group."""
    template = templates.get(group.name)
    if template is None:
        raise ValueError(f"{group.where}: {group.kind} uses template '{group.name}', "
                         "which the library does not define")
    variables = (template.value("variable_1"), template.value("variable_2"))
    if variables not in ((DATA_SLEW, CLOCK_SLEW), (CLOCK_SLEW, DATA_SLEW)):
        raise ValueError(f"{group.where}: template {template.name} is not a table of data and clock slew")

    indexes = []
    for key in ("index_1", "index_2"):
        owner = group if key in group.complex else template
        arguments = owner.arguments(key)
        if len(arguments) != 1:
            raise ValueError(f"{owner.where}: {key} must be one string of numbers")
        indexes.append(liberty.floats(arguments[0], owner.where))
    rows = [liberty.floats(text, group.where) for text in group.arguments("values")]
    table = liberty.Table(indexes[0], indexes[1], rows, group.where)
    _checked(table)
    if variables[0] == CLOCK_SLEW:
        table = liberty.Table(indexes[1], indexes[0], [list(column) for column in zip(*rows)], group.where)
    return table


# ------------------------------------------------------------------------------
# Libraries
# ------------------------------------------------------------------------------

class Libraries:
    """The kit's and the project's Liberty of one corner, in ns and pF."""

    def __init__(self, *paths):
        self.libraries = []
        for path in paths:
            library = liberty.read(path)
            if library.value("time_unit") != "1ns":
                raise ValueError(f"{library.where}: time_unit is {library.value('time_unit')}, expected 1ns")
            unit = library.arguments("capacitive_load_unit")
            if len(unit) != 2 or float(unit[0]) != 1 or unit[1].lower() != "pf":
                raise ValueError(f"{library.where}: capacitive_load_unit is {unit}, expected (1, pf)")
            self.libraries.append(library)

    def cell(self, name):
        found = [(library, group) for library in self.libraries for group in library.subgroups("cell", name)]
        if len(found) != 1:
            raise HandError(f"{len(found)} cells named {name} in {', '.join(lib.source for lib in self.libraries)}")
        return found[0]

    def arc(self, cell_name, related, pin, in_edge, out_edge):
        """Delay and transition Tables of one arc, after the edges are checked against its sense."""
        library, cell = self.cell(cell_name)
        arcs = [arc for arc in liberty.timing_arcs(library, cell, pin)
                if arc.related_pin == related and arc.timing_type in CELL_ARCS]
        label = f"{cell_name} {related} {in_edge} -> {pin} {out_edge}"
        if len(arcs) != 1:
            raise HandError(f"{label}: {len(arcs)} timing arcs in {library.source}")
        arc = arcs[0]
        expected = {"positive_unate": in_edge, "negative_unate": EDGES[1 - EDGES.index(in_edge)]}.get(arc.sense)
        if expected is not None and out_edge != expected:
            raise HandError(f"{label}: the arc is {arc.sense}, so {pin} must {expected}")
        trigger = {"rising_edge": "rise", "falling_edge": "fall"}.get(arc.timing_type)
        if trigger is not None and in_edge != trigger:
            raise HandError(f"{label}: the arc is {arc.timing_type}")
        for key in (f"cell_{out_edge}", f"{out_edge}_transition"):
            if key not in arc.tables:
                raise HandError(f"{label}: {arc.where} has no {key} table")
        return arc.tables[f"cell_{out_edge}"], arc.tables[f"{out_edge}_transition"]

    def hold(self, cell_name, data, clock, data_edge, clock_edge):
        """Hold constraint Table of the data pin against its clock pin."""
        library, cell = self.cell(cell_name)
        label = f"{cell_name} hold of {data} {data_edge} at {clock} {clock_edge}"
        kind = f"hold_{'rising' if clock_edge == 'rise' else 'falling'}"
        pins = cell.subgroups("pin", data)
        timings = [timing for pin in pins for timing in pin.subgroups("timing")
                   if timing.value("timing_type") == kind and clock in (timing.value("related_pin") or "").split()]
        if len(timings) != 1:
            raise HandError(f"{label}: {len(timings)} {kind} groups in {library.source}")
        groups = timings[0].subgroups(f"{data_edge}_constraint")
        if len(groups) != 1:
            raise HandError(f"{label}: {timings[0].where} has {len(groups)} {data_edge}_constraint tables")
        return constraint_table(groups[0], liberty.templates(library))


# ------------------------------------------------------------------------------
# Report of one sta run
# ------------------------------------------------------------------------------

_NAME = r"\S+"
_NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
_SECTION = "(launch|capture)"
LINES = {
    "begin": re.compile(r"begin"),
    "endpoint": re.compile(rf"endpoint ({_NAME})"),
    "spef": re.compile(rf"spef ({_NAME})"),
    "clock": re.compile(rf"clock section {_SECTION} name ({_NAME}) edge (rise|fall) arrival ({_NUMBER})"),
    "source_latency": re.compile(rf"source_latency section {_SECTION} delay ({_NUMBER}) arrival ({_NUMBER})"),
    "point": re.compile(rf"point section {_SECTION} pin ({_NAME}) cell ({_NAME}) edge (rise|fall) "
                        rf"slew ({_NUMBER}) load (-|{_NUMBER}) delay ({_NUMBER}) arrival ({_NUMBER})"),
    "crpr": re.compile(rf"crpr section capture delay ({_NUMBER}) arrival ({_NUMBER})"),
    "hold_time": re.compile(rf"hold_time section capture delay ({_NUMBER}) arrival ({_NUMBER})"),
    "arrival": re.compile(rf"arrival ({_NUMBER})"),
    "required": re.compile(rf"required ({_NUMBER})"),
    "slack": re.compile(rf"slack ({_NUMBER})"),
    "end": re.compile(r"end"),
}
SINGLE = ("begin", "endpoint", "spef", "hold_time", "arrival", "required", "slack", "end")


def parse(text):
    """Points and figures of one hand_path.tcl report; refuses any line or count that does not fit."""
    try:
        found = hold_study.report_lines(text, "hand", LINES, SINGLE)
    except ValueError as error:
        raise HandError(str(error)) from None
    if len(found["crpr"]) > 1:
        raise HandError(f"report has {len(found['crpr'])} 'crpr' lines")

    report = {"endpoint": found["endpoint"][0][0], "spef": found["spef"][0][0]}
    for section in SECTIONS:
        clocks = [row for row in found["clock"] if row[0] == section]
        latencies = [row for row in found["source_latency"] if row[0] == section]
        if len(clocks) != 1 or len(latencies) > 1:
            raise HandError(f"report has {len(clocks)} {section} clock edges and {len(latencies)} source latencies")
        points = [{"pin": pin, "cell": cell, "edge": edge, "slew_ps": float(slew),
                   "load_ff": None if load == "-" else float(load), "arrival_ps": float(arrival)}
                  for where, pin, cell, edge, slew, load, _, arrival in found["point"] if where == section]
        if len(points) < 2:
            raise HandError(f"report has {len(points)} {section} points")
        report[section] = {"clock": clocks[0][1], "edge": clocks[0][2], "edge_ps": float(clocks[0][3]),
                           "source_latency_ps": float(latencies[0][1]) if latencies else 0.0, "points": points}

    report["crpr_ps"] = float(found["crpr"][0][0]) if found["crpr"] else 0.0
    report["hold_time_ps"] = float(found["hold_time"][0][0])
    report["arrival_ps"] = float(found["arrival"][0][0])
    report["required_ps"] = float(found["required"][0][0])
    report["slack_ps"] = float(found["slack"][0][0])

    # Sums of the report itself
    capture_clock = report["capture"]["points"][-1]["arrival_ps"]
    sums = {"arrival": (report["launch"]["points"][-1]["arrival_ps"], report["arrival_ps"]),
            "required": (capture_clock + report["crpr_ps"] + report["hold_time_ps"], report["required_ps"]),
            "slack": (report["arrival_ps"] - report["required_ps"], report["slack_ps"])}
    for name, (summed, given) in sums.items():
        if abs(summed - given) > 3 * REPORT_TOLERANCE_PS:
            raise HandError(f"report gives {name} {given} ps and its points sum to {summed:.6f} ps")
    last = report["launch"]["points"][-1]["pin"]
    if report["endpoint"] != last:
        raise HandError(f"report is of {report['endpoint']} and its path ends at {last}")
    return report


# ------------------------------------------------------------------------------
# Hand figure
# ------------------------------------------------------------------------------

def instance(pin):
    return pin.rpartition("/")[0]


def chain(points, start_ps, libraries):
    """Steps and hand arrivals of one path: cell arcs from the tables, wires as OpenSTA reports them."""
    steps, arrivals = [], [start_ps]
    for before, after in zip(points, points[1:]):
        sta_ps = after["arrival_ps"] - before["arrival_ps"]
        step = {"from": before["pin"], "to": after["pin"], "edge": f"{before['edge']} -> {after['edge']}",
                "sta_ps": sta_ps}
        cell = bool(instance(after["pin"])) and instance(after["pin"]) == instance(before["pin"])
        if (before["load_ff"] is None, after["load_ff"] is None) != (cell, not cell):
            raise HandError(f"{before['pin']} to {after['pin']} is neither a cell arc from a load pin "
                            "nor a wire from a driver")
        if cell:
            delay, transition = libraries.arc(after["cell"], before["pin"].rpartition("/")[2],
                                              after["pin"].rpartition("/")[2], before["edge"], after["edge"])
            slew, load = before["slew_ps"] / SCALE, after["load_ff"] / SCALE
            step.update(kind="cell", cell=after["cell"], slew_ps=before["slew_ps"], load_ff=after["load_ff"],
                        hand_ps=SCALE * lookup(delay, slew, load),
                        driver_slew_ps=after["slew_ps"], hand_driver_slew_ps=SCALE * lookup(transition, slew, load))
        else:
            step.update(kind="wire", hand_ps=sta_ps)
        steps.append(step)
        arrivals.append(arrivals[-1] + step["hand_ps"])
    return steps, arrivals


def recompute(report, libraries):
    """Hand slack of the report's path, step by step, beside OpenSTA's."""
    launch, capture = report["launch"], report["capture"]
    if (launch["clock"], launch["edge"]) != (capture["clock"], capture["edge"]):
        raise HandError(f"launch on {launch['clock']} {launch['edge']} and capture on "
                        f"{capture['clock']} {capture['edge']} is no same-edge hold check")

    # Hold is checked at the launch edge itself.
    start = launch["edge_ps"] + launch["source_latency_ps"]
    launch_steps, launch_arrivals = chain(launch["points"], start, libraries)
    capture_steps, capture_arrivals = chain(capture["points"], start, libraries)

    # Pessimism of the shared clock pins, where early and late part only by load
    shared = 0
    while (shared < min(len(launch["points"]), len(capture["points"])) - 1
           and launch["points"][shared]["pin"] == capture["points"][shared]["pin"]):
        shared += 1
    crpr = launch_arrivals[shared - 1] - capture_arrivals[shared - 1] if shared else 0.0

    data, clock = launch["points"][-1], capture["points"][-1]
    if instance(data["pin"]) != instance(clock["pin"]) or not instance(data["pin"]):
        raise HandError(f"{data['pin']} and {clock['pin']} are not pins of one flip-flop")
    table = libraries.hold(data["cell"], data["pin"].rpartition("/")[2], clock["pin"].rpartition("/")[2],
                           data["edge"], clock["edge"])
    hold = SCALE * lookup(table, data["slew_ps"] / SCALE, clock["slew_ps"] / SCALE)

    required = capture_arrivals[-1] + crpr + hold
    slack = launch_arrivals[-1] - required
    return {"endpoint": report["endpoint"], "spef": report["spef"],
            "launch_steps": launch_steps, "capture_steps": capture_steps,
            "arrival_ps": launch_arrivals[-1], "sta_arrival_ps": report["arrival_ps"],
            "capture_clock_ps": capture_arrivals[-1], "sta_capture_clock_ps": clock["arrival_ps"],
            "crpr_ps": crpr, "sta_crpr_ps": report["crpr_ps"],
            "hold_time_ps": hold, "sta_hold_time_ps": report["hold_time_ps"],
            "slack_ps": slack, "sta_slack_ps": report["slack_ps"],
            "difference_ps": slack - report["slack_ps"]}


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def worst_direct(study, variant, corner):
    """Endpoint of the least-slack direct path of one run of the study's JSON."""
    result = study.get("results", {}).get(variant, {}).get(corner)
    if result is None:
        raise HandError(f"the study has no run of {variant} at {corner}")
    if "error" in result:
        raise HandError(f"the study's run of {variant} at {corner} failed: {result['error']}")
    paths = result.get("direct_paths") or []
    if not paths:
        raise HandError(f"the study's run of {variant} at {corner} has no direct path")
    return min(paths, key=lambda path: path["slack_ps"])["endpoint"]


def run_sta(root, files, endpoint, top, pin_loads=False):
    """Text of one hand_path.tcl run in root."""
    env = {**os.environ, **{key: str(value) for key, value in files.items()},
           "HOLD_TOP": top, "HAND_ENDPOINT": endpoint}
    if pin_loads:
        env["HOLD_SPEF"] = ""
    try:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", str(SCRIPT)],
                              cwd=root, env=env, capture_output=True, text=True)
    except FileNotFoundError:
        raise HandError("sta is not on PATH") from None
    if done.returncode != 0:
        stops = [line for line in done.stdout.splitlines() if line.startswith("hand error ")]
        detail = stops[0][len("hand error "):] if stops else f"exit {done.returncode}: {done.stderr.strip()[-300:]}"
        raise HandError(f"sta failed: {detail}")
    return done.stdout


def hand_path(root, variant, corner, endpoint=None, pin_loads=False, block=hold_study.BLOCK,
              report=hold_study.REPORT, liberty_folder=hold_study.LIBERTY, top=hold_study.TOP):
    """Hand and OpenSTA figures of one endpoint, by default the study's worst direct path."""
    root = Path(root)
    where = f"{variant} at {corner}{' on pin loads' if pin_loads else ''}"
    try:
        if endpoint is None:
            path = root / report
            if not path.is_file():
                raise HandError(f"no study report {path}; run block/hold_study.py or name the endpoint")
            endpoint = worst_direct(json.loads(path.read_text()), variant, corner)
        files = hold_study.inputs(root, block, variant, corner, liberty_folder)
        libraries = Libraries(root / files["HOLD_KIT_LIB"], root / files["HOLD_JD_LIB"])
        figures = recompute(parse(run_sta(root, files, endpoint, top, pin_loads)), libraries)
    except (HandError, hold_study.StudyError, ValueError, OSError) as error:
        raise HandError(f"{where}: {error}") from None
    return {"variant": variant, "corner": corner, "pin_loads": pin_loads, **figures}


def printed(figures):
    """Steps and totals of one hand figure, in ps; the slew is the driver's."""
    mode = "pin loads" if figures["pin_loads"] else figures["spef"]
    lines = [f"{figures['variant']} at {figures['corner']}, {figures['endpoint']}, {mode}",
             f"  {'from':<16} {'to':<16} {'edge':<13} {'load fF':>8} {'slew sta':>9} {'slew hand':>9} "
             f"{'delay sta':>10} {'delay hand':>10}"]
    for steps in ("launch_steps", "capture_steps"):
        for step in figures[steps]:
            if step["kind"] == "cell":
                columns = f"{step['load_ff']:8.3f} {step['driver_slew_ps']:9.3f} {step['hand_driver_slew_ps']:9.3f}"
            else:
                columns = f"{'wire':>8} {'':9} {'':9}"
            lines.append(f"  {step['from']:<16} {step['to']:<16} {step['edge']:<13} {columns} "
                         f"{step['sta_ps']:10.3f} {step['hand_ps']:10.3f}")
    for name in ("arrival", "capture_clock", "crpr", "hold_time", "slack"):
        lines.append(f"  {name:<67} {figures[f'sta_{name}_ps']:10.3f} {figures[f'{name}_ps']:10.3f}")
    lines.append(f"  {'hand less sta':<67} {'':10} {figures['difference_ps']:10.3f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Hand figure of one hold path's slack from the Liberty tables.")
    parser.add_argument("--variants", nargs="+", default=list(hold_study.VARIANTS))
    parser.add_argument("--corners", nargs="+", default=list(hold_study.CORNERS))
    parser.add_argument("--endpoint", help="data pin of the path (default the study's worst direct path)")
    parser.add_argument("--pin-loads", action="store_true", help="time pin loads only, without the SPEF")
    parser.add_argument("--block", default=hold_study.BLOCK)
    parser.add_argument("--report", default=hold_study.REPORT, help="the study's JSON report")
    parser.add_argument("--top", default=hold_study.TOP)
    args = parser.parse_args(argv)

    failed = False
    for variant in args.variants:
        for corner in args.corners:
            try:
                figures = hand_path(ROOT, variant, corner, args.endpoint, args.pin_loads, args.block, args.report,
                                    top=args.top)
            except HandError as error:
                print(f"hand path fails: {error}")
                failed = True
                continue
            print("\n".join(printed(figures)))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
