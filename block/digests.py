#!/usr/bin/env python3
# ==============================================================================
# digests.py             digests of the files a routed block was built from
# ==============================================================================

import argparse
import hashlib
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIST = "inputs.sha256"
OUTPUT_LIST = "outputs.sha256"

# Results of the flow that a variant's folder keeps; the study reads the first three.
OUTPUTS = ("6_final.v", "6_final.spef", "6_final.sdc", "6_final.odb", "6_final.gds")
READ = OUTPUTS[:3]

# Files of the project, by pattern relative to its root
PROJECT = (
    "block/ph4bank.v",
    "block/config.mk",
    "block/constraint.sdc",
    "block/io.tcl",
    "block/make_tracks.tcl",
    "block/fastroute.tcl",
    "flow/jigdelay.mk",
    "flow/*.tcl",
    "cells/jd_*.cdl",
    "lef/jd_*.lef",
    "lib/jigdelay_*.lib",
)

# Inputs that the flow reads only where they exist, such as the fast corner of make corners
OPTIONAL = (
    "build/lib/jigdelay_fast_1p32V_m40C.lib",
)

# The kit Liberty that block/config.mk gives the flow, relative to PDK_ROOT
KIT = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"
KIT_CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C")


class StaleError(Exception):
    pass


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def files(root):
    """{name: path} of every input, the kit's under $PDK_ROOT; a pattern that finds nothing is named."""
    found = {}
    for pattern in PROJECT:
        matched = sorted(path for path in root.glob(pattern) if path.is_file())
        if not matched:
            raise StaleError(f"no input file matches {pattern}")
        found.update({str(path.relative_to(root)): path for path in matched})
    for name in OPTIONAL:
        if (root / name).is_file():
            found[name] = root / name
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise StaleError("PDK_ROOT is not set")
    for corner in KIT_CORNERS:
        path = Path(kit) / KIT.format(corner=corner)
        if not path.is_file():
            raise StaleError(f"no kit Liberty {path}")
        found["$PDK_ROOT/" + KIT.format(corner=corner)] = path
    return found


def write(root, folder):
    """The list of digests in folder, one 'digest  name' line per input."""
    lines = [f"{digest(path)}  {name}" for name, path in sorted(files(root).items())]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / LIST).write_text("\n".join(lines) + "\n")


def write_outputs(folder):
    """The list of digests of the flow's results that folder holds."""
    missing = [name for name in READ if not (folder / name).is_file()]
    if missing:
        raise StaleError(f"{folder} holds no {missing[0]}")
    lines = [f"{digest(folder / name)}  {name}" for name in OUTPUTS if (folder / name).is_file()]
    (folder / OUTPUT_LIST).write_text("\n".join(lines) + "\n")


def read(folder, name=LIST):
    """{name: digest} of a list; a missing list, an unreadable line or a name listed twice is refused."""
    path = folder / name
    if not path.is_file():
        raise StaleError(f"{path} is missing; build the block with make block")
    listed = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("  ", 1)
        if len(words) != 2 or len(words[0]) != 64 or any(char not in "0123456789abcdef" for char in words[0]):
            raise StaleError(f"{path}, line {number}: cannot read '{line}'")
        if words[1] in listed:
            raise StaleError(f"{path}, line {number}: {words[1]} is listed twice")
        listed[words[1]] = words[0]
    if not listed:
        raise StaleError(f"{path} lists no input")
    return listed


def stale(root, folder):
    """Inputs that changed, appeared or went away since the block in folder was built."""
    listed = read(folder)
    now = files(root)
    changes = []
    for name in sorted(set(listed) | set(now)):
        if name not in now:
            changes.append(f"{name} is gone")
        elif name not in listed:
            changes.append(f"{name} is new")
        elif digest(now[name]) != listed[name]:
            changes.append(f"{name} changed")
    return changes


def changed_outputs(folder):
    """Results of the flow in folder that changed or went away since make block copied them."""
    listed = read(folder, OUTPUT_LIST)
    changes = [f"{name} is not listed" for name in READ if name not in listed]
    for name, value in sorted(listed.items()):
        if name not in OUTPUTS:
            changes.append(f"{name} is no result of the flow")
        elif not (folder / name).is_file():
            changes.append(f"{name} is gone")
        elif digest(folder / name) != value:
            changes.append(f"{name} changed")
    return changes


def main(argv=None):
    parser = argparse.ArgumentParser(description="Digests of the inputs of a routed block.")
    parser.add_argument("action", choices=("write", "outputs", "check"))
    parser.add_argument("folder", type=Path, help="folder of one routed variant, such as build/block/fixed")
    args = parser.parse_args(argv)
    try:
        if args.action == "write":
            write(ROOT, args.folder)
            return 0
        if args.action == "outputs":
            write_outputs(args.folder)
            return 0
        changes = stale(ROOT, args.folder) + changed_outputs(args.folder)
    except StaleError as error:
        print(f"digests: {error}")
        return 1
    for change in changes:
        print(f"digests: {args.folder} is older than its inputs: {change}")
    return 1 if changes else 0


if __name__ == "__main__":
    sys.exit(main())
