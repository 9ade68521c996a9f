#!/usr/bin/env python3
# ==============================================================================
# picture.py             placed block with its phase groups
# ==============================================================================

import argparse
import io
import json
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

from matplotlib import pyplot  # noqa: E402
from matplotlib.collections import LineCollection, PatchCollection  # noqa: E402
from matplotlib.patches import Patch, Rectangle  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DUMP = ROOT / "block/picture_dump.py"
DATABASE = "build/block/fixed/6_final.odb"
OUTPUT = "doc/ph4bank.png"

GENERATOR = "jd_ph4gen_1"
PHASES = ("PH1", "PH2", "PH3", "PH4")
CLOCK_PIN = "CLK"
JD_PREFIX = "jd_"
FILL_TYPE = "CORE_SPACER"

WIDTH_PX = 800
HEIGHT_PX = 540
DPI = 100
COLOURS = 48

PHASE_COLOURS = {"PH1": "#1f77b4", "PH2": "#e6740b", "PH3": "#2ca02c", "PH4": "#b8339d"}
CELL_EDGE = "#b4b4b4"
CORE_EDGE = "#404040"
GENERATOR_FILL = "#202020"
JD_FILL = "#8c8c8c"


class PictureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Database to dump
# ------------------------------------------------------------------------------

def reason(log):
    """Error line of a failed openroad run, past its stack trace."""
    lines = [line.strip() for line in log.splitlines()
             if line.strip() and not re.match(r"\d+# |Stack trace|Signal \d+", line.strip())]
    errors = [line for line in lines if re.search(r"what\(\)|ERROR|Error|picture_dump:", line)]
    return (errors or lines or ["no output"])[0]


def read_database(database):
    """Cells, nets and wires of a routed database, through openroad -python."""
    database = Path(database)
    if not database.is_file():
        raise PictureError(f"no database {database}")
    tool = shutil.which("openroad")
    if tool is None:
        raise PictureError(f"openroad is not on PATH, so {database} cannot be read")
    with tempfile.TemporaryDirectory() as folder:
        output = Path(folder) / "dump.json"
        ran = subprocess.run([tool, "-python", "-exit", str(DUMP), str(database), str(output)],
                             capture_output=True, text=True)
        if ran.returncode != 0 or not output.is_file():
            raise PictureError(f"openroad could not read {database}: {reason(ran.stdout + ran.stderr)}")
        return json.loads(output.read_text())


def read_dump(path):
    path = Path(path)
    if not path.is_file():
        raise PictureError(f"no dump {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise PictureError(f"{path} is no JSON dump: {error}") from None


# ------------------------------------------------------------------------------
# Phase groups
# ------------------------------------------------------------------------------

def phase_groups(dump, source):
    """Nets and flip-flops of each phase, traced from the generator's PH pins."""
    for key in ("die", "core", "instances", "nets"):
        if key not in dump:
            raise PictureError(f"{source} has no '{key}' in its dump")
    instances, nets = dump["instances"], dump["nets"]

    generators = sorted(name for name, entry in instances.items() if entry["master"] == GENERATOR)
    if not generators:
        raise PictureError(f"{source} holds no phase generator {GENERATOR}")
    if len(generators) > 1:
        raise PictureError(f"{source} holds {len(generators)} phase generators: {', '.join(generators)}")
    generator = generators[0]

    # Pin directions
    outputs = {}
    inputs = {}
    for net, entry in nets.items():
        for term in entry["drivers"]:
            instance, pin = term.rsplit("/", 1)
            outputs.setdefault(instance, []).append((pin, net))
        for term in entry["loads"]:
            instance, pin = term.rsplit("/", 1)
            inputs.setdefault(instance, []).append((pin, net))

    groups = {}
    for phase in PHASES:
        root = instances[generator]["pins"].get(phase)
        if root is None or root not in nets:
            raise PictureError(f"{source} has no phase net on {generator}/{phase}")
        if f"{generator}/{phase}" not in nets[root]["drivers"]:
            raise PictureError(f"{source}: phase net {root} is not driven by {generator}/{phase}")
        if not nets[root]["wires"]:
            raise PictureError(f"{source}: phase net {root} of {generator}/{phase} has no routed wire")

        # A clock buffer that the flow may insert is followed, since a one-input,
        # one-output cell on the net passes the phase on unchanged.
        tree, flops, pending = [], [], [root]
        while pending:
            net = pending.pop(0)
            if net in tree:
                continue
            tree.append(net)
            for term in nets[net]["loads"]:
                instance, pin = term.rsplit("/", 1)
                if instance == generator:
                    continue
                if pin == CLOCK_PIN:
                    flops.append(instance)
                elif len(inputs.get(instance, [])) == 1 and len(outputs.get(instance, [])) == 1:
                    pending.append(outputs[instance][0][1])
        groups[phase] = {"root": root, "nets": tree, "flops": sorted(flops)}

    claimed = {}
    for phase, group in groups.items():
        for flop in group["flops"]:
            if flop in claimed:
                raise PictureError(f"{source}: {flop} is clocked by both {claimed[flop]} and {phase}")
            claimed[flop] = phase
    return generator, groups


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def rectangle(box, **style):
    return Rectangle((box[0], box[1]), box[2] - box[0], box[3] - box[1], **style)


def centre_line(wire):
    """Centre line of a wire segment, along its longer side."""
    _, x0, y0, x1, y1 = wire
    if x1 - x0 >= y1 - y0:
        middle = (y0 + y1) / 2
        return [(x0, middle), (x1, middle)]
    middle = (x0 + x1) / 2
    return [(middle, y0), (middle, y1)]


def draw(dump, generator, groups):
    """PNG bytes of the block, held to a fixed palette and no metadata."""
    instances, nets = dump["instances"], dump["nets"]
    phase_of = {flop: phase for phase, group in groups.items() for flop in group["flops"]}

    figure = pyplot.figure(figsize=(WIDTH_PX / DPI, HEIGHT_PX / DPI), dpi=DPI)
    axes = figure.add_axes((0.06, 0.08, 0.62, 0.85))
    axes.set_aspect("equal")
    die = dump["die"]
    axes.set_xlim(die[0], die[2])
    axes.set_ylim(die[1], die[3])
    axes.tick_params(labelsize=7)
    axes.set_xlabel("x (µm)", fontsize=7)
    axes.set_ylabel("y (µm)", fontsize=7)
    axes.set_title(f"{dump.get('design', 'block')}: flip-flops and routed phase nets", fontsize=9)

    # Standard cells
    cells = [rectangle(entry["box"]) for name, entry in instances.items()
             if entry["type"] != FILL_TYPE and name not in phase_of and not entry["master"].startswith(JD_PREFIX)]
    axes.add_collection(PatchCollection(cells, facecolor="none", edgecolor=CELL_EDGE, linewidth=0.5))
    axes.add_patch(rectangle(dump["core"], facecolor="none", edgecolor=CORE_EDGE, linewidth=0.8,
                             linestyle="--"))

    # Library cells
    for name, entry in instances.items():
        if name == generator:
            axes.add_patch(rectangle(entry["box"], facecolor=GENERATOR_FILL, edgecolor=GENERATOR_FILL))
        elif entry["master"].startswith(JD_PREFIX):
            axes.add_patch(rectangle(entry["box"], facecolor=JD_FILL, edgecolor="black", linewidth=0.5))

    # Flip-flops and phase nets
    for phase, group in groups.items():
        colour = PHASE_COLOURS[phase]
        boxes = [rectangle(instances[flop]["box"]) for flop in group["flops"]]
        axes.add_collection(PatchCollection(boxes, facecolor=colour, edgecolor="black", linewidth=0.4,
                                            alpha=0.55))
        segments = [centre_line(wire) for net in group["nets"] for wire in nets[net]["wires"]]
        axes.add_collection(LineCollection(segments, colors=colour, linewidths=1.3))

    # Legend
    handles = []
    for phase, group in groups.items():
        count = len(group["flops"])
        handles.append(Patch(facecolor=PHASE_COLOURS[phase], edgecolor="black", linewidth=0.4,
                             label=f"{phase} ({group['root']}), {count} flip-flop{'s' * (count != 1)}"))
    handles += [
        Patch(facecolor=GENERATOR_FILL, edgecolor=GENERATOR_FILL, label=f"{GENERATOR} ({generator})"),
        Patch(facecolor=JD_FILL, edgecolor="black", linewidth=0.5, label="other jigdelay cells"),
        Patch(facecolor="none", edgecolor=CELL_EDGE, linewidth=0.5, label="other cells, fill left out"),
        Patch(facecolor="none", edgecolor=CORE_EDGE, linestyle="--", linewidth=0.8, label="core"),
    ]
    figure.legend(handles=handles, loc="upper left", bbox_to_anchor=(0.70, 0.93), fontsize=7,
                  frameon=False, handlelength=1.4)

    # Fixed palette and no text chunks, so a rebuild is byte-identical.
    figure.canvas.draw()
    image = Image.frombuffer("RGBA", figure.canvas.get_width_height(), figure.canvas.buffer_rgba())
    pyplot.close(figure)
    image = image.convert("RGB").quantize(colors=COLOURS, method=Image.Quantize.MEDIANCUT,
                                          dither=Image.Dither.NONE)
    output = io.BytesIO()
    image.save(output, format="PNG", optimize=True)
    return output.getvalue()


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(description="PNG of the routed block with its phase groups")
    source = parser.add_mutually_exclusive_group()
    source.add_argument("--database", default=DATABASE, help=f"routed OpenDB database (default {DATABASE})")
    source.add_argument("--dump", help="JSON from picture_dump.py, read instead of a database")
    parser.add_argument("--output", default=OUTPUT, help=f"PNG to write (default {OUTPUT})")
    options = parser.parse_args(arguments)

    try:
        if options.dump:
            name = options.dump
            dump = read_dump(options.dump)
        else:
            name = options.database
            dump = read_database(options.database)
        generator, groups = phase_groups(dump, name)
        picture = draw(dump, generator, groups)
    except PictureError as error:
        sys.exit(f"picture: {error}")

    output = Path(options.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_bytes(picture)
    flops = ", ".join(f"{phase} {len(group['flops'])}" for phase, group in groups.items())
    print(f"picture: {output}, {len(picture)} bytes, flip-flops {flops}")


if __name__ == "__main__":
    main()
