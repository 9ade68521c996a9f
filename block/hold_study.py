#!/usr/bin/env python3
# ==============================================================================
# hold_study.py          hold study of the routed block ph4bank
# ==============================================================================

import argparse
import fnmatch
import hashlib
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "block/hold_study.tcl"
sys.path.insert(0, str(ROOT / "block"))

import digests  # noqa: E402
import hold_mismatch  # noqa: E402

VARIANTS = ("bare", "fixed")
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
TOP = "ph4bank"
BLOCK = "build/block"
REPORT = "build/block/hold_study.json"
KIT_LIB = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"
LIBERTY = "lib"
JD_LIB = "jigdelay_{corner}.lib"
FIX_SHARE = 0.35
MARGIN_SIGMAS = 3
DUTY_RANGE = (49.0, 51.0)
FIX_PREFIX = "jd_holdfix_"
WORKERS = 2

FAILS = "hold study fails"
OPENS = "hold study open"
PASSES = "hold study passes"
PASSED, OPEN, FAILED = "passed", "open", "failed"
OPEN_KEY = "project:hold"
PENDING = "signoff/pending"
MISMATCH = "build/block/hold_mismatch"

_NAME = r"\S+"
_NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
_CELL = rf"[\w$]+={_NUMBER}"
LINES = {
    "begin": re.compile(r"begin"),
    "variant": re.compile(rf"variant ({_NAME})"),
    "corner": re.compile(rf"corner ({_NAME})"),
    "spef": re.compile(rf"spef ({_NAME})"),
    "annotation": re.compile(r"unannotated_drivers (\d+) partial (\d+)"),
    "clock_pin": re.compile(rf"clock_pin ({_NAME}) instance ({_NAME}) source ({_NAME}) early ({_NUMBER}) "
                            rf"late ({_NUMBER})"),
    "clock_duty": re.compile(rf"clock_duty ({_NAME}) period ({_NUMBER}) rise ({_NUMBER}) ({_NUMBER}) "
                             rf"fall ({_NUMBER}) ({_NUMBER})"),
    "endpoint": re.compile(rf"endpoint ({_NAME}) role (\w+) slack ({_NUMBER}) launch ({_NAME}) "
                           rf"capture ({_NAME}) cells (-|{_CELL}(?:,{_CELL})*)"),
    "endpoints": re.compile(r"endpoints (\d+)"),
    "hold_endpoints": re.compile(r"hold_endpoints (\d+)"),
    "worst_hold_slack": re.compile(rf"worst_hold_slack ({_NUMBER})"),
    "violating_hold_endpoints": re.compile(r"violating_hold_endpoints (\d+)"),
    "setup_endpoints": re.compile(r"setup_endpoints (\d+)"),
    "end": re.compile(r"end"),
}
SINGLE = ("begin", "variant", "corner", "spef", "annotation", "endpoints", "hold_endpoints",
          "worst_hold_slack", "violating_hold_endpoints", "setup_endpoints", "end")

# Rounding of the report's six decimals
SLACK_TOLERANCE_PS = 0.01


class StudyError(Exception):
    pass


# ------------------------------------------------------------------------------
# Report of one sta run
# ------------------------------------------------------------------------------

def report_lines(text, prefix, patterns, single):
    """{kind: [groups]} of the lines of an sta report that start with prefix, each matched by one
    of patterns, from 'PREFIX begin' to 'PREFIX end'; a kind in single must come once. Raises
    ValueError on an error line, a short report, an unread line or a count that does not fit."""
    lines = [line.strip()[len(prefix) + 1:] for line in text.splitlines() if line.strip().startswith(prefix + " ")]
    errors = [line[len("error "):] for line in lines if line.startswith("error ")]
    if errors:
        raise ValueError(f"sta stopped: {errors[0]}")
    if not lines or lines[0] != "begin" or lines[-1] != "end":
        raise ValueError(f"report is not complete (no '{prefix} begin' to '{prefix} end')")

    found = {kind: [] for kind in patterns}
    for line in lines:
        for kind, pattern in patterns.items():
            match = pattern.fullmatch(line)
            if match:
                found[kind].append(match.groups())
                break
        else:
            raise ValueError(f"cannot read report line '{prefix} {line}'")
    for kind in single:
        if len(found[kind]) != 1:
            raise ValueError(f"report has {len(found[kind])} '{kind}' lines, not one")
    return found


def parse(text, variant, corner):
    """Fields of one hold_study.tcl report; refuses any line, count or label that does not fit."""
    where = f"{variant} at {corner}"
    try:
        found = report_lines(text, "study", LINES, SINGLE)
    except ValueError as error:
        raise StudyError(f"{where}: {error}") from None

    if found["variant"][0][0] != variant or found["corner"][0][0] != corner:
        raise StudyError(f"{where}: report is of {found['variant'][0][0]} at {found['corner'][0][0]}")

    clocks = {}
    for pin, instance, source, early, late in found["clock_pin"]:
        clocks[instance] = {"pin": pin, "source": source, "early_ps": float(early), "late_ps": float(late)}

    # The high time runs from a rise to the fall after it, early and late.
    duties = {}
    for pin, period, *edges in found["clock_duty"]:
        period = float(period)
        rise_early, rise_late, fall_early, fall_late = (float(edge) for edge in edges)
        if period <= 0:
            raise StudyError(f"{where}: clock at {pin} has a period of {period} ps")
        if fall_early < rise_late:
            fall_early, fall_late = fall_early + period, fall_late + period
        duties[pin] = {"period_ps": period, "rise_ps": [rise_early, rise_late], "fall_ps": [fall_early, fall_late],
                       "duty_pct": [round(100 * (fall_early - rise_late) / period, 3),
                                    round(100 * (fall_late - rise_early) / period, 3)]}

    endpoints = []
    for pin, role, slack, launch, capture, cells in found["endpoint"]:
        listed = [] if cells == "-" else [item.split("=") for item in cells.split(",")]
        endpoints.append({"endpoint": pin, "role": role, "slack_ps": float(slack), "launch": launch,
                          "capture": capture, "cells": [(master, float(delay)) for master, delay in listed]})

    report = {
        "spef": found["spef"][0][0],
        "unannotated_drivers": int(found["annotation"][0][0]),
        "partially_annotated_drivers": int(found["annotation"][0][1]),
        "clocks": clocks,
        "clock_duty": duties,
        "endpoints": endpoints,
        "worst_hold_slack_ps": float(found["worst_hold_slack"][0][0]),
        "violating_endpoints": int(found["violating_hold_endpoints"][0][0]),
    }

    # Summary against the endpoint lines
    holds = [end["slack_ps"] for end in endpoints if end["role"] == "hold"]
    if int(found["endpoints"][0][0]) != len(endpoints):
        raise StudyError(f"{where}: report gives {found['endpoints'][0][0]} endpoints and lists {len(endpoints)}")
    if int(found["hold_endpoints"][0][0]) != len(holds) or not holds:
        raise StudyError(f"{where}: report gives {found['hold_endpoints'][0][0]} hold endpoints "
                         f"and lists {len(holds)}")
    if abs(min(holds) - report["worst_hold_slack_ps"]) > SLACK_TOLERANCE_PS:
        raise StudyError(f"{where}: worst hold slack {report['worst_hold_slack_ps']} ps is not the least "
                         f"listed, {min(holds)} ps")
    if sum(slack < 0 for slack in holds) != report["violating_endpoints"]:
        raise StudyError(f"{where}: report gives {report['violating_endpoints']} violating endpoints "
                         f"and lists {sum(slack < 0 for slack in holds)}")
    setups = [end for end in endpoints if end["role"] == "setup"]
    if int(found["setup_endpoints"][0][0]) != len(setups) or not setups:
        raise StudyError(f"{where}: report gives {found['setup_endpoints'][0][0]} setup endpoints "
                         f"and lists {len(setups)}")
    return report


def groups(clocks):
    """{source: flip-flops} of the flip-flops whose clock nets one pin drives, such as phase_gen/PH2."""
    found = {}
    for name, clock in clocks.items():
        found.setdefault(clock["source"], set()).add(name)
    return found


def is_direct(endpoint, clocks):
    """A hold path between flip-flops of two clock groups with nothing but hold-fix cells on it."""
    launch, capture = clocks.get(endpoint["launch"]), clocks.get(endpoint["capture"])
    return (endpoint["role"] == "hold" and launch is not None and capture is not None
            and launch["source"] != capture["source"]
            and all(master.startswith(FIX_PREFIX) for master, _ in endpoint["cells"]))


REGISTER = re.compile(r"^\s*(sg13g2_df\w+|sg13g2_dl\w+|sg13g2_sdf\w+)\s+\S+\s*\(", re.M)
LIBRARY = re.compile(r'^\s*library\s*\(\s*"?([\w.]+)"?\s*\)', re.M)
GENERATOR = re.compile(r"^\s*jd_ph4gen_\w+\s+\S+\s*\(", re.M)


def registers(netlist_text):
    """Count of kit flip-flops and latches instantiated in a netlist."""
    return len(REGISTER.findall(netlist_text))


def generators(netlist_text):
    """Count of phase generators instantiated in a netlist."""
    return len(GENERATOR.findall(netlist_text))


def summarise(report, variant, corner, registers=None, generators=None):
    """Figures of one variant at one corner: worst slack, violations, direct paths, phase steps,
    the clock duty at each phase generator and setup.

    With `registers`, the netlist's count of flip-flops, every one must have a
    clock arrival, so that a register that lost its clock is not left untimed.
    With `generators`, the netlist's count of jd_ph4gen cells, each must have
    its clock duty reported.
    """
    where = f"{variant} at {corner}"
    unclocked = sorted(name for name, clock in report["clocks"].items() if clock["source"] == "-")
    if unclocked:
        raise StudyError(f"{where}: {len(unclocked)} flip-flops have no clock net: {', '.join(unclocked[:8])}")
    if registers is not None and registers != len(report["clocks"]):
        raise StudyError(f"{where}: {len(report['clocks'])} of the netlist's {registers} flip-flops have a clock")
    if generators is not None and generators != len(report["clock_duty"]):
        raise StudyError(f"{where}: {len(report['clock_duty'])} of the netlist's {generators} phase generators "
                         f"have a clock duty")
    if report["spef"] != "none" and (report["unannotated_drivers"] or report["partially_annotated_drivers"]):
        raise StudyError(f"{where}: {report['unannotated_drivers']} drivers without parasitics and "
                         f"{report['partially_annotated_drivers']} partly without, in {report['spef']}")

    clocks = report["clocks"]
    paths = []
    for endpoint in report["endpoints"]:
        if not is_direct(endpoint, clocks):
            continue
        fix = sum(delay for _, delay in endpoint["cells"])
        launch, capture = clocks[endpoint["launch"]], clocks[endpoint["capture"]]
        path = {
            "endpoint": endpoint["endpoint"],
            "launch": endpoint["launch"],
            "capture": endpoint["capture"],
            "launch_clock": launch["source"],
            "capture_clock": capture["source"],
            "slack_ps": endpoint["slack_ps"],
            "phase_step_ps": round(capture["late_ps"] - launch["early_ps"], 3),
            "fix_cells": [master for master, _ in endpoint["cells"]],
            "fix_delay_ps": round(fix, 3),
        }
        # The halved slack leaves out the change of slew at the capture pin.
        if fix > 0:
            path["slack_share_of_fix"] = round(endpoint["slack_ps"] / fix, 3)
            path["halved_fix_slack_ps"] = round(endpoint["slack_ps"] - fix / 2, 3)
        paths.append(path)
    if not paths:
        sources = ", ".join(sorted(groups(clocks))) or "none"
        raise StudyError(f"{where}: no direct path between flip-flops of two clock groups is timed "
                         f"(clock sources {sources})")

    def span(instances):
        arrivals = [clocks[name][key] for name in instances for key in ("early_ps", "late_ps")]
        return {"least": min(arrivals), "greatest": max(arrivals), "flip_flops": len(instances)}

    # Removal, recovery and the checks at ports are listed apart and judge nothing.
    others = {}
    for endpoint in report["endpoints"]:
        if endpoint["role"] != "hold":
            other = others.setdefault(endpoint["role"], {"endpoints": 0, "violating": 0, "worst_slack_ps": None})
            other["endpoints"] += 1
            other["violating"] += endpoint["slack_ps"] < 0
            if other["worst_slack_ps"] is None or endpoint["slack_ps"] < other["worst_slack_ps"]:
                other["worst_slack_ps"] = endpoint["slack_ps"]
    setup = others.pop("setup")

    steps = {}
    for path in paths:
        pair = f"{path['launch_clock']} to {path['capture_clock']}"
        step = steps.setdefault(pair, {"least": path["phase_step_ps"], "greatest": path["phase_step_ps"]})
        step["least"] = min(step["least"], path["phase_step_ps"])
        step["greatest"] = max(step["greatest"], path["phase_step_ps"])
    return {
        "worst_hold_slack_ps": report["worst_hold_slack_ps"],
        "violating_endpoints": report["violating_endpoints"],
        "hold_endpoints": sum(end["role"] == "hold" for end in report["endpoints"]),
        "setup": setup,
        "phase_step_ps": steps,
        "clock_arrival_ps": {source: span(instances) for source, instances in sorted(groups(clocks).items())},
        "clock_duty": report["clock_duty"],
        "direct_paths": paths,
        "other_checks": others,
        "spef": report["spef"],
    }


# ------------------------------------------------------------------------------
# Verdict
# ------------------------------------------------------------------------------

def direct_reasons(results, corners, sigmas, top=TOP):
    """Direct paths that break the study's rules: the same count in every run, every bare path
    violating, every fixed path through a fix that leaves at most FIX_SHARE of its delay at
    the corner that binds, where the path's slack is least, and every fixed slack at least
    MARGIN_SIGMAS standard deviations of the mismatch of d less the fix at its corner.

    A break of the cap comes as (key, line, share of the fix), with a key such as
    project:hold:ph4bank:cap:CORNER:ENDPOINT, so that a row of signoff/pending can list it
    as open."""
    reasons = []
    counts = {(variant, corner): len(result["direct_paths"])
              for variant, runs in results.items() for corner, result in runs.items()
              if corner in corners and "direct_paths" in result}
    if len(set(counts.values())) > 1:
        listed = ", ".join(f"{variant} at {corner} {count}" for (variant, corner), count in sorted(counts.items()))
        reasons.append(f"the runs time unequal counts of direct paths: {listed}")
    bound = binding(results, [corner for corner in corners if ("fixed", corner) in counts])
    for (variant, corner) in sorted(counts):
        sigma = sigmas.get(corner)
        for path in results[variant][corner]["direct_paths"]:
            name = f"{variant} at {corner}, {path['endpoint']}"
            if variant == "bare" and path["slack_ps"] >= 0:
                reasons.append(f"{name} holds with {path['slack_ps']:.1f} ps, so it is no hold-critical path")
            if variant == "fixed" and path["fix_delay_ps"] <= 0:
                reasons.append(f"{name} has no hold fix")
            elif variant == "fixed":
                if sigma is not None and path["slack_ps"] < MARGIN_SIGMAS * sigma:
                    reasons.append(f"{name} holds by {path['slack_ps']:.1f} ps, under {MARGIN_SIGMAS} standard "
                                   f"deviations of the mismatch of d less the fix, {MARGIN_SIGMAS * sigma:.1f} ps")
                if bound.get(path["endpoint"]) == corner \
                        and path["slack_ps"] > FIX_SHARE * path["fix_delay_ps"]:
                    reasons.append((f"{OPEN_KEY}:{top}:cap:{corner}:{path['endpoint']}",
                                    f"{name} leaves {path['slack_ps']:.1f} ps where it binds, "
                                    f"{path['slack_ps'] / path['fix_delay_ps']:.0%} of its "
                                    f"{path['fix_delay_ps']:.1f} ps fix, over {FIX_SHARE:.0%}",
                                    path["slack_ps"] / path["fix_delay_ps"]))
    return reasons


def clock_reasons(results, corners):
    """Runs whose clock misses the duty range at a phase generator or whose flip-flops miss setup."""
    reasons = []
    for variant, runs in sorted(results.items()):
        for corner in corners:
            result = runs.get(corner, {})
            for pin, duty in sorted(result.get("clock_duty", {}).items()):
                low, high = duty["duty_pct"]
                if low < DUTY_RANGE[0] or high > DUTY_RANGE[1]:
                    reasons.append(f"{variant} at {corner}: the clock at {pin} has a duty of {low:.2f}% to "
                                   f"{high:.2f}%, outside {DUTY_RANGE[0]:g}% to {DUTY_RANGE[1]:g}%")
            setup = result.get("setup")
            if setup and setup["violating"]:
                reasons.append(f"{variant} at {corner} has {setup['violating']} violating setup endpoints, "
                               f"worst slack {setup['worst_slack_ps']:.1f} ps")
    return reasons


def binding(results, corners):
    """{endpoint: corner} where each fixed direct path has its least slack."""
    least = {}
    for corner in corners:
        for path in results.get("fixed", {}).get(corner, {}).get("direct_paths", []):
            if path["endpoint"] not in least or path["slack_ps"] < least[path["endpoint"]][1]:
                least[path["endpoint"]] = (corner, path["slack_ps"])
    return {endpoint: corner for endpoint, (corner, _) in least.items()}


def row_judged(row, bound):
    """Whether a listed row covers a path at the corner where that path binds ({endpoint: corner})."""
    corner_pattern, endpoint_pattern = row.split(":")[4:6]
    return any(fnmatch.fnmatchcase(corner, corner_pattern) and fnmatch.fnmatchcase(endpoint, endpoint_pattern)
               for endpoint, corner in bound.items())


def listed_rows(text, top=TOP):
    """{key: ceiling in %} of the rows of a pending list that list breaks of the cap on the module top.

    A row reads project:hold:TOP:cap:CORNER:ENDPOINT, with * allowed in CORNER and
    ENDPOINT, and its reason gives the share of the fix that it allows as "up to N%
    of the fix". Any other row of this study on top is refused, since the margin
    of mismatch is never listed."""
    rows = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split(maxsplit=1)
        if not words or not words[0].startswith(f"{OPEN_KEY}:{top}:"):
            continue
        key = words[0]
        parts = key.split(":")
        ceiling = re.search(r"\bup to (\d+(?:\.\d+)?)% of the fix\b", words[1] if len(words) > 1 else "")
        if len(parts) != 6 or parts[3] != "cap" or not parts[4] or not parts[5] or ceiling is None:
            raise StudyError(f"{PENDING}, line {number}: cannot read the row {key}; a row of this study reads "
                             f"{OPEN_KEY}:{top}:cap:CORNER:ENDPOINT with 'up to N% of the fix' in its reason")
        if key in rows:
            raise StudyError(f"{PENDING}, line {number}: the row {key} is listed twice")
        rows[key] = float(ceiling.group(1))
    return rows


def verdict(results, corners, sigmas, stale=(), listed=None, top=TOP):
    """(status, lines): bare must violate and fixed must not, at every corner of every variant,
    with the margin of `sigmas` ({corner: ps}) on every fixed direct path, on a block that is
    not older than its inputs (`stale`, one line for each change). A broken bound whose key a
    `listed` row ({key: ceiling in %}) matches, within its ceiling, leaves the study open; a
    listed row that covers a path where it binds, under which nothing breaks, fails it.
    Status is PASSED, OPEN or FAILED."""
    listed = listed or {}
    reasons = list(stale)
    for variant in VARIANTS:
        if variant not in results:
            reasons.append(f"variant {variant} was not run")
            continue
        for corner in corners:
            result = results[variant].get(corner)
            if result is None:
                reasons.append(f"{variant} at {corner} was not run")
            elif "error" in result:
                reasons.append(result["error"])
            elif variant == "bare" and result["violating_endpoints"] == 0:
                reasons.append(f"bare at {corner} has no hold violation, worst slack "
                               f"{result['worst_hold_slack_ps']:.1f} ps")
            elif variant == "fixed" and result["violating_endpoints"] > 0:
                reasons.append(f"fixed at {corner} has {result['violating_endpoints']} violating hold endpoints, "
                               f"worst slack {result['worst_hold_slack_ps']:.1f} ps")
    for corner in corners:
        if corner not in sigmas:
            reasons.append(f"no mismatch sample of d and the fix at {corner}")
    if not corners:
        reasons.append("no corner was run")
    reasons += clock_reasons(results, corners)

    opened, used = [], set()
    for reason in direct_reasons(results, corners, sigmas, top):
        if isinstance(reason, str):
            reasons.append(reason)
            continue
        key, line, share = reason
        rows = [row for row in listed if fnmatch.fnmatchcase(key, row)]
        if not rows:
            reasons.append(f"{line} ({key})")
        elif share > listed[rows[0]] / 100:
            reasons.append(f"{line}, past the {listed[rows[0]]:g}% that {rows[0]} allows")
            used.add(rows[0])
        else:
            opened.append(f"{line} (listed as {rows[0]})")
            used.add(rows[0])
    bound = binding(results, corners)
    for row in listed:
        if row not in used and row_judged(row, bound):
            reasons.append(f"{row} is listed in signoff/pending, but nothing breaks under it")

    if reasons:
        return FAILED, [f"{FAILS}: {reason}" for reason in reasons] + [f"{OPENS}: {line}" for line in opened]
    if opened:
        return OPEN, [f"{OPENS}: {line}" for line in opened]
    return PASSED, [f"{PASSES}: bare violates and fixed holds at {', '.join(corners)}, by {MARGIN_SIGMAS} standard "
                    f"deviations of mismatch"]


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def shown(path, root):
    path = Path(path)
    return path.relative_to(root) if path.is_relative_to(root) else path


def inputs(root, block, variant, corner, liberty=LIBERTY):
    """Files of one run, relative to root where they lie under it; a missing one is named."""
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise StudyError(f"{variant} at {corner}: PDK_ROOT is not set")
    folder = root / block / variant
    files = {
        "HOLD_KIT_LIB": Path(kit) / KIT_LIB.format(corner=corner),
        "HOLD_JD_LIB": root / liberty / JD_LIB.format(corner=corner),
        "HOLD_NETLIST": folder / "6_final.v",
        "HOLD_SPEF": folder / "6_final.spef",
        "HOLD_SDC": folder / "6_final.sdc",
    }
    for path in files.values():
        if not path.is_file():
            raise StudyError(f"{variant} at {corner}: no file {shown(path, root)}")
    for key in ("HOLD_KIT_LIB", "HOLD_JD_LIB"):
        name = LIBRARY.search(files[key].read_text()[:20000])
        if name is None or not name.group(1).endswith(corner):
            raise StudyError(f"{variant} at {corner}: {shown(files[key], root)} is the library "
                             f"{name.group(1) if name else 'of no name'}, not one of {corner}")
    return {key: shown(path, root) for key, path in files.items()}


def run_sta(root, files, variant, corner, top, log):
    """Text of one hold_study.tcl run in root, kept in log; HOLD_SPEF may be empty for pin loads only."""
    env = {**os.environ, "HOLD_VARIANT": variant, "HOLD_CORNER": corner, "HOLD_TOP": top}
    env.update({key: str(value) for key, value in files.items()})
    log.parent.mkdir(parents=True, exist_ok=True)
    try:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", str(SCRIPT)],
                              cwd=root, env=env, capture_output=True, text=True)
    except FileNotFoundError:
        raise StudyError(f"{variant} at {corner}: sta is not on PATH") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        stops = [line for line in done.stdout.splitlines() if line.startswith("study error ")]
        detail = stops[0][len("study error "):] if stops else f"exit {done.returncode}, see {log}"
        raise StudyError(f"{variant} at {corner}: sta failed: {detail}")
    return done.stdout


def one_run(root, block, variant, corner, top, logs, liberty=LIBERTY):
    log = logs / f"{variant}_{corner}.log"
    log.unlink(missing_ok=True)
    try:
        files = inputs(root, block, variant, corner, liberty)
        text = run_sta(root, files, variant, corner, top, log)
        netlist = (root / files["HOLD_NETLIST"]).read_text()
        result = summarise(parse(text, variant, corner), variant, corner, registers(netlist), generators(netlist))
    except StudyError as error:
        result = {"error": str(error)}
    result["log"] = str(shown(log, root)) if log.is_file() else None
    return result


def study(root, block, corners, top, logs, liberty=LIBERTY):
    """Results by variant and corner, one sta process each, WORKERS at a time."""
    jobs = [(variant, corner) for variant in VARIANTS for corner in corners]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        done = list(pool.map(lambda job: one_run(root, block, job[0], job[1], top, logs, liberty), jobs))
    results = {variant: {} for variant in VARIANTS}
    for (variant, corner), result in zip(jobs, done):
        results[variant][corner] = result
    return results


def printed(results, corners, sigmas):
    """Table of the worst slacks, violations, phase steps, clock duty and mismatch margin."""
    lines = [f"{'variant':<8} {'corner':<18} {'worst hold':>10} {'violations':>10} {'step':>13} "
             f"{'3 sigma':>7} {'CLK duty':>8} {'worst setup':>11}",
             f"{'':<8} {'':<18} {'(ps)':>10} {'':>10} {'(ps)':>13} {'(ps)':>7} {'(%)':>8} {'(ps)':>11}"]
    for variant in VARIANTS:
        for corner in corners:
            result = results.get(variant, {}).get(corner, {})
            if "worst_hold_slack_ps" not in result:
                lines.append(f"{variant:<8} {corner:<18} {'-':>10} {'-':>10} {'-':>13} {'-':>7} {'-':>8} {'-':>11}")
                continue
            steps = result["phase_step_ps"].values()
            step = f"{min(s['least'] for s in steps):.1f}-{max(s['greatest'] for s in steps):.1f}"
            margin = f"{MARGIN_SIGMAS * sigmas[corner]:.1f}" if corner in sigmas else "-"
            duties = [value for duty in result["clock_duty"].values() for value in duty["duty_pct"]]
            duty = f"{min(duties):.2f}" if duties else "-"
            lines.append(f"{variant:<8} {corner:<18} {result['worst_hold_slack_ps']:>10.1f} "
                         f"{result['violating_endpoints']:>10d} {step:>13} {margin:>7} {duty:>8} "
                         f"{result['setup']['worst_slack_ps']:>11.1f}")
    return lines


def mismatch_key(root, corner):
    """Digest of what one corner's samples depend on: deck, sampler and its log reader, extracted
    netlists, the kit's models and start-up file, corner and count."""
    digest = hashlib.sha256(f"{corner} {hold_mismatch.COUNT} {hold_mismatch.FIRST_SEED}".encode())
    kit = hold_mismatch.kit_root()
    models = (kit / hold_mismatch.MODELS).parent
    for path in [root / hold_mismatch.DECK, root / "block/hold_mismatch.py", root / "block/kit_spice.py",
                 *sorted(hold_mismatch.netlists(root).values()), kit / hold_mismatch.SPICEINIT,
                 *sorted(models.glob("*moslv*.lib")), kit / hold_mismatch.MODELS]:
        digest.update(path.read_bytes())
    return digest.hexdigest()


def kept_figures(path, corner, entry=None):
    """Figures of a corner's kept samples, reduced again from their values, so that a kept file with
    too few samples, a value that is no positive number or a zero sigma is refused like a fresh run.
    `entry` is the file's content where it was read already."""
    try:
        figures = (entry if entry is not None else json.loads(path.read_text()))["figures"]
        values = {name: figures[name]["values_ps"] for name in hold_mismatch.MEASURES}
        first = int(figures["seeds"]["first"])
    except (ValueError, KeyError, TypeError) as error:
        raise hold_mismatch.MismatchError(f"corner {corner}: cannot read the kept samples {path}: {error}") from None
    draws = []
    for index in range(max(len(found) for found in values.values())):
        draw = {"seed": first + index}
        for name, found in values.items():
            if index < len(found):
                value = found[index]
                if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                    raise hold_mismatch.MismatchError(f"corner {corner}, seed {first + index}, measure {name}: "
                                                      f"kept value {value!r} is no positive number in {path}")
                draw[name] = value
        draws.append(draw)
    return hold_mismatch.reduce(corner, draws)


def mismatch(root, corners, folder=MISMATCH):
    """({corner: sigma of d less the fix in ps}, {corner: figures}, reasons) from the study's own samples.

    The samples are fixed-seed runs, so those of a corner are kept in folder with
    the digest of their inputs and run again only when the digest changes."""
    found, missing = {}, []
    try:
        keys = {corner: mismatch_key(root, corner) for corner in corners}
        for corner in corners:
            kept = root / folder / f"{corner}.json"
            if kept.is_file():
                try:
                    entry = json.loads(kept.read_text())
                    key = entry.get("key")
                except (ValueError, AttributeError):
                    entry, key = None, None
                if key == keys[corner]:
                    found[corner] = kept_figures(kept, corner, entry)
                    continue
            missing.append(corner)
        if missing:
            # One folder of runs for each study, since tests may run several at once
            fresh = hold_mismatch.sample(root, missing, Path(folder) / "runs" / str(os.getpid()))
            for corner, figures in fresh.items():
                kept = root / folder / f"{corner}.json"
                written = kept.with_suffix(f".{os.getpid()}.tmp")
                written.write_text(json.dumps({"key": keys[corner], "figures": figures}, indent=1) + "\n")
                os.replace(written, kept)
                found[corner] = figures
    except (hold_mismatch.MismatchError, OSError) as error:
        return {}, {}, [f"mismatch samples: {error}"]
    return {corner: figures["d_less_fix_sigma_ps"] for corner, figures in found.items()}, found, []


def stale(root, block):
    """One line for each input that changed since a variant was built and each result of the flow
    that changed since, or why that is unknown."""
    lines = []
    for variant in VARIANTS:
        folder = root / block / variant
        try:
            lines += [f"{variant} is older than its inputs: {change}" for change in digests.stale(root, folder)]
        except digests.StaleError as error:
            lines.append(f"{variant}: {error}")
        try:
            lines += [f"{variant}: {change} since make block" for change in digests.changed_outputs(folder)]
        except digests.StaleError as error:
            lines.append(f"{variant}: {error}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Hold study of the routed block, bare and fixed, with OpenSTA.")
    parser.add_argument("--block", default=BLOCK, help=f"folder of the variants' 6_final files (default {BLOCK})")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), help="Liberty corners (default the CI corners)")
    parser.add_argument("--top", default=TOP, help=f"module of the block (default {TOP})")
    parser.add_argument("--out", default=REPORT, help=f"JSON report (default {REPORT})")
    parser.add_argument("--liberty", default=LIBERTY, help=f"folder of the jigdelay Liberty (default {LIBERTY}, "
                        "the committed one; build/lib holds the corners of make corners)")
    args = parser.parse_args(argv)

    out = ROOT / args.out
    changes = stale(ROOT, args.block)
    results = study(ROOT, args.block, args.corners, args.top, out.with_suffix(""), args.liberty)
    sigmas, samples, failures = mismatch(ROOT, args.corners)
    pending = ROOT / PENDING
    try:
        listed = listed_rows(pending.read_text(), args.top) if pending.is_file() else {}
    except StudyError as error:
        listed, failures = {}, failures + [str(error)]
    status, lines = verdict(results, args.corners, sigmas, changes + failures, listed, args.top)

    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps({"block": args.block, "top": args.top, "corners": args.corners,
                               "status": status, "verdict": lines, "mismatch": samples,
                               "results": results}, indent=2) + "\n")

    print("\n".join(printed(results, args.corners, sigmas)))
    print(f"report {shown(out, ROOT)}")
    print("\n".join(lines))
    return 1 if status == FAILED else 0


if __name__ == "__main__":
    sys.exit(main())
