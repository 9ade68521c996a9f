# ==============================================================================
# test_readme.py         README primitives table and KLayout example
# ==============================================================================

import inspect
import os
import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from jigdelay import tech, units

ROOT = Path(__file__).parent.parent
LAYERS = tech.lyp_layer_map()

RANGES = {
    ("jd_invstk", "stack"): tech.STACK_RANGE,
    ("jd_invstk", "wn"): tech.WIDTH_RANGE,
    ("jd_invstk", "wp"): tech.PMOS_WIDTH_RANGE,
    ("jd_invstk", "l"): tech.LENGTH_RANGE,
    ("jd_invstk", "nf"): tech.FINGER_RANGE,
    ("jd_tgate", "wn"): tech.WIDTH_RANGE,
    ("jd_tgate", "wp"): tech.PMOS_WIDTH_RANGE,
    ("jd_tgate", "l"): tech.LENGTH_RANGE,
    ("jd_tap", "sites"): tech.SITE_RANGE,
}
PARSERS = {"jd_invstk": units.invstk, "jd_tgate": units.tgate, "jd_tap": units.tap}
COUNTS = {"stack", "nf", "sites"}


def section(number):
    text = (ROOT / "README.md").read_text()
    match = re.search(rf"^## {number}\. .*?(?=^## )", text, re.M | re.S)
    assert match, f"README has no section {number}"
    return match.group(0)


def readme_ranges():
    """{(primitive, parameter): (low, high)} from the primitives table of section 2, the one headed PCell."""
    table = re.search(r"^\| PCell \| Parameters \| Pins \|\n(?:^\|.*\n)+", section(2), re.M)
    assert table, "README section 2 has no table headed PCell, Parameters, Pins"
    found = {}
    for row in re.findall(r"^\| (jd_\w+) \| ([^|]*) \|", table.group(0), re.M):
        primitive, parameters = row
        for entry in parameters.split(","):
            match = re.fullmatch(r"\s*(\w+) ([0-9.]+) to ([0-9.]+)\s*", entry)
            assert match, f"{primitive}: cannot read '{entry.strip()}' as NAME LOW to HIGH"
            name, low, high = match.groups()
            found[(primitive, name)] = (float(low), float(high))
    return found


def code_blocks(text):
    """[(paragraph before, code)] of every indented block."""
    blocks, before = [], ""
    for chunk in re.split(r"\n[ \t]*\n", text):
        lines = chunk.strip("\n").split("\n")
        if all(line.startswith("    ") for line in lines):
            blocks.append((before, "\n".join(line[4:] for line in lines) + "\n"))
        else:
            before = chunk.strip()
    return blocks


def gates(path):
    """Sorted [(kind, length nm, width nm)] of GatPoly over Activ in the single top cell of a GDS."""
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    assert len(tops) == 1, f"{len(tops)} top cells in {path.name}"

    def region(key):
        return db.Region(tops[0].begin_shapes_rec(layout.layer(*LAYERS[key]))).merged()

    psd, nwell = region("psd"), region("nwell")
    found = []
    for gate in (region("poly") & region("activ")).each():
        box = gate.bbox()
        in_psd, in_nwell = not (db.Region(gate) - psd).is_empty(), not (db.Region(gate) - nwell).is_empty()
        assert in_psd == in_nwell, f"gate at {box} is under one of pSD and NWell only"
        found.append(("n" if in_psd else "p", box.width(), box.height()))
    return sorted(found)


# ------------------------------------------------------------------------------
# Primitives table
# ------------------------------------------------------------------------------

def test_readme_ranges_are_the_enforced_ones():
    assert readme_ranges() == {key: tuple(map(float, value)) for key, value in RANGES.items()}


@pytest.mark.parametrize("primitive", PARSERS)
def test_readme_lists_every_parameter(primitive):
    listed = [name for owner, name in readme_ranges() if owner == primitive]
    assert listed == list(inspect.signature(PARSERS[primitive]).parameters)


@pytest.mark.parametrize("key", RANGES, ids=["_".join(key) for key in RANGES])
def test_units_accept_the_readme_range_and_refuse_past_it(key):
    primitive, name = key
    low, high = readme_ranges()[key]
    step = 1 if name in COUNTS else tech.GRID
    value = (lambda number: int(number)) if name in COUNTS else (lambda number: f"{round(number * 1000)}n")
    for inside in (low, high):
        PARSERS[primitive](**{name: value(inside)})
    for outside in (low - step, high + step):
        with pytest.raises(ValueError, match=f"^{name}: "):
            PARSERS[primitive](**{name: value(outside)})


def test_bare_number_is_read_as_microns():
    assert units.tgate(l="0.5")["l"] == units.tgate(l="0.5u")["l"] == units.tgate(l="500n")["l"] == 0.5


# ------------------------------------------------------------------------------
# KLayout example, run as written
# ------------------------------------------------------------------------------

def example():
    """The command line and the place.py scripts of section 2."""
    blocks = code_blocks(section(2))
    commands = [code.strip() for _, code in blocks if "klayout -zz -r place.py" in code]
    scripts = [code for before, code in blocks if re.search(r"place\.py (when it )?holds$", before)]
    assert len(commands) == 1, f"{len(commands)} KLayout command lines in section 2"
    assert len(scripts) == 2, f"{len(scripts)} place.py scripts in section 2"
    return commands[0], scripts


@pytest.mark.parametrize("which", [0, 1], ids=["create_cell", "place"])
def test_readme_klayout_example_writes_the_inverter(which, tmp_path):
    command, scripts = example()
    (tmp_path / "place.py").write_text(scripts[which])

    # the command names $PWD/klayout, so the run folder gets a link to it
    (tmp_path / "klayout").symlink_to(ROOT / "klayout")
    done = subprocess.run(["bash", "-c", command], cwd=tmp_path, env=dict(os.environ), capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "ERROR" not in done.stderr, done.stderr

    written = tmp_path / "inv.gds"
    assert written.is_file(), "the example wrote no inv.gds"
    assert gates(written) == [("n", 500, 150)] * 2 + [("p", 500, 500)] * 2
