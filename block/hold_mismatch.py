#!/usr/bin/env python3
# ==============================================================================
# hold_mismatch.py       mismatch sigmas of the phase step and hold fix
# ==============================================================================

import argparse
import json
import os
import shutil
import statistics
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from string import Template

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "block"))

import kit_spice  # noqa: E402
from kit_spice import KIT, MODELS, NETLISTS, SPICEINIT  # noqa: E402,F401

DECK = "block/hold_mismatch.sp"
REPORT = "build/block/hold_mismatch.json"

COUNT = 30
WORKERS = 2
FIRST_SEED = 20261201
CI_CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")

# corner                 process  VDD (V)  temperature (C)
CORNERS = {
    "typ_1p20V_25C":   ("tt",     1.20,     25),
    "slow_1p08V_125C": ("ss",     1.08,    125),
    "fast_1p32V_m40C": ("ff",     1.32,    -40),
    "sf_1p20V_25C":    ("sf",     1.20,     25),
    "fs_1p20V_25C":    ("fs",     1.20,     25),
}

# cell            ports in the order of the deck's instance
CELLS = {
    "jd_ph4gen_1":  ("CLK", "PH1", "PH2", "PH3", "PH4", "VDD", "VSS"),
    "jd_holdfix_1": ("A", "X", "VDD", "VSS"),
}

STEPS = ("step_ph1_ph2", "step_ph3_ph4")
FIXES = ("fix_rise", "fix_fall")
MEASURES = STEPS + FIXES
PAIRS = tuple((step, fix) for step in STEPS for fix in FIXES)



class MismatchError(Exception):
    pass


def pair_name(step, fix):
    return f"{step}_less_{fix}"


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def corner_setting(corner):
    """(process, VDD, temperature) of a corner; an unknown name is refused."""
    if corner not in CORNERS:
        raise MismatchError(f"corner {corner}: unknown corner (known: {', '.join(CORNERS)})")
    return CORNERS[corner]


def kit_root():
    return kit_spice.kit_root(MismatchError)


def netlists(root):
    """{cell: path} of the extracted netlists, each holding its cell with the deck's ports."""
    return kit_spice.netlists(root, CELLS, MismatchError)


def deck(template, corner, seed, kit, cells):
    """Text of one sample's deck."""
    process, vdd, temperature = corner_setting(corner)
    try:
        return Template(template).substitute(
            models=kit / MODELS, section=f"mos_{process}_mismatch", seed=seed, temperature=temperature,
            vdd=f"{vdd:.2f}", ph4gen=cells["jd_ph4gen_1"], holdfix=cells["jd_holdfix_1"])
    except (KeyError, ValueError) as error:
        raise MismatchError(f"corner {corner}, seed {seed}: deck template does not fit: {error}") from None


# ------------------------------------------------------------------------------
# ngspice log
# ------------------------------------------------------------------------------

def measures(text, corner, seed, log="log"):
    """{measure: ps} of one sample's log; a missing, failed, repeated or garbled measure is refused."""
    where = f"corner {corner}, seed {seed}"
    found = kit_spice.measures(text, MEASURES, where, log, MismatchError, positive=True)
    return {name: seconds * 1e12 for name, seconds in found.items()}


# ------------------------------------------------------------------------------
# Reduction
# ------------------------------------------------------------------------------

def sigma(values, corner, measure):
    """Sample standard deviation (n - 1); zero spread means mismatch was off and is refused."""
    if len(values) < 2:
        raise MismatchError(f"corner {corner}, measure {measure}: a sigma needs two samples, not {len(values)}")
    spread = statistics.stdev(values)
    if spread <= 0:
        raise MismatchError(f"corner {corner}, measure {measure}: every sample is equal, so mismatch is not on")
    return spread


def worst(sigmas):
    """(name, sigma) of the largest sigma."""
    if not sigmas:
        raise MismatchError("no sigma to pick the worst of")
    return max(sigmas.items(), key=lambda item: item[1])


def reduce(corner, draws, count=COUNT):
    """Figures of one corner from its draws, a list of {"seed", and each measure in ps}."""
    if len(draws) < count:
        raise MismatchError(f"corner {corner}, every measure: {len(draws)} good samples of {count}")
    for draw in draws:
        for name in MEASURES:
            if name not in draw:
                raise MismatchError(f"corner {corner}, seed {draw.get('seed')}, measure {name}: missing")

    figures = {"samples": len(draws), "seeds": {"first": draws[0]["seed"], "last": draws[-1]["seed"]}}
    for name in MEASURES:
        values = [draw[name] for draw in draws]
        figures[name] = {"mean_ps": statistics.fmean(values), "sigma_ps": sigma(values, corner, name),
                         "values_ps": values}

    pairs = {}
    for step, fix in PAIRS:
        name = pair_name(step, fix)
        pairs[name] = sigma([draw[step] - draw[fix] for draw in draws], corner, name)
    figures["less_sigma_ps"] = pairs
    figures["d_less_fix_worst"], figures["d_less_fix_sigma_ps"] = worst(pairs)
    return figures


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_one(place, text, corner, seed, environment):
    """Measures of one deck run in place, one ngspice thread."""
    name = f"{corner}_{seed}"
    (place / f"{name}.sp").write_text(text)
    log = place / f"{name}.log"
    try:
        with open(log, "w") as output:
            done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=place, env=environment,
                                  stdout=output, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise MismatchError(f"corner {corner}, seed {seed}, every measure: ngspice is not on the PATH") from None
    if done.returncode != 0:
        raise MismatchError(f"corner {corner}, seed {seed}, every measure: ngspice exited with {done.returncode}, "
                            f"see {log}")
    return measures(log.read_text(), corner, seed, log)


def sample(root, corners, folder, count=COUNT, workers=WORKERS):
    """{corner: figures} of `count` mismatch samples at each corner, seeds FIRST_SEED on, on `workers` folders."""
    root = Path(root)
    for corner in corners:
        corner_setting(corner)
    if count < 2:
        raise MismatchError(f"a sigma needs two samples, not {count}")
    if workers < 1:
        raise MismatchError(f"at least one worker is needed, not {workers}")
    kit = kit_root()
    cells = netlists(root)
    template = root / DECK
    if not template.is_file():
        raise MismatchError(f"no deck template {template}")
    text = template.read_text()
    if shutil.which("ngspice") is None:
        raise MismatchError("ngspice is not on the PATH")

    # worker folders
    folder = root / folder
    places = [folder / f"worker_{number + 1}" for number in range(workers)]
    for place in places:
        shutil.rmtree(place, ignore_errors=True)
        place.mkdir(parents=True)
        shutil.copy(kit / SPICEINIT, place / ".spiceinit")
    environment = {**os.environ, "PDK_ROOT": str(kit), "PDK": KIT, "OMP_NUM_THREADS": "1"}

    # The same seeds at every corner, so a corner differs from another only by its models.
    seeds = [FIRST_SEED + index for index in range(count)]
    jobs = [(corner, seed) for corner in corners for seed in seeds]
    draws = {}
    seconds = {corner: [] for corner in corners}
    stop = threading.Event()

    def work(number):
        for corner, seed in jobs[number::workers]:
            if stop.is_set():
                return
            started = time.monotonic()
            try:
                found = run_one(places[number], deck(text, corner, seed, kit, cells), corner, seed, environment)
            except Exception:
                stop.set()
                raise
            seconds[corner].append(time.monotonic() - started)
            draws[(corner, seed)] = {"seed": seed, **found}

    with ThreadPoolExecutor(max_workers=workers) as pool:
        running = [pool.submit(work, number) for number in range(workers)]
    for future in running:
        future.result()

    results = {}
    for corner in corners:
        good = [draws[(corner, seed)] for seed in seeds if (corner, seed) in draws]
        results[corner] = reduce(corner, good, count)
        results[corner]["seconds_per_sample"] = statistics.fmean(seconds[corner])
    return results


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def printed(results):
    """Table of mean and sigma of each measure and the worst sigma of step less fix, per corner."""
    heads = {"step_ph1_ph2": "PH1-PH2", "step_ph3_ph4": "PH3-PH4", "fix_rise": "fix rise", "fix_fall": "fix fall"}
    lines = [f"{'corner':<18} {'samples':>7} " + " ".join(f"{heads[name] + ' (ps)':>19}" for name in MEASURES)
             + f" {'d less fix sigma (ps)':>22} {'s/sample':>9}"]
    for corner, figures in results.items():
        cells = " ".join(f"{figures[name]['mean_ps']:>10.1f} +-{figures[name]['sigma_ps']:>6.2f}" for name in MEASURES)
        lines.append(f"{corner:<18} {figures['samples']:>7d} {cells} {figures['d_less_fix_sigma_ps']:>22.2f} "
                     f"{figures['seconds_per_sample']:>9.2f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Mismatch samples of the PH1-PH2 and PH3-PH4 steps of "
                                     "jd_ph4gen_1 and of the delay of jd_holdfix_1, from the extracted netlists.")
    parser.add_argument("--corners", nargs="+", default=list(CI_CORNERS), help="corners (default the CI corners)")
    parser.add_argument("--out", default=REPORT, help=f"JSON report (default {REPORT})")
    parser.add_argument("--count", type=int, default=COUNT, help=f"samples per corner (default {COUNT})")
    parser.add_argument("--workers", type=int, default=WORKERS, help=f"ngspice runs at once (default {WORKERS})")
    args = parser.parse_args(argv)

    out = ROOT / args.out
    out.unlink(missing_ok=True)
    started = time.monotonic()
    try:
        results = sample(ROOT, args.corners, out.with_suffix(""), args.count, args.workers)
    except MismatchError as error:
        print(f"hold_mismatch: {error}", file=sys.stderr)
        return 1
    elapsed = time.monotonic() - started

    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps({"count": args.count, "first_seed": FIRST_SEED, "workers": args.workers,
                               "corners": args.corners, "results": results}, indent=2) + "\n")
    print("\n".join(printed(results)))
    print(f"{args.count * len(args.corners)} samples on {args.workers} workers in {elapsed:.1f} s")
    print(f"report {out.relative_to(ROOT) if out.is_relative_to(ROOT) else out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
