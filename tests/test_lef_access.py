# ==============================================================================
# test_lef_access.py     every committed LEF pin reachable on the routing grid
# ==============================================================================

import re
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).parent.parent
LEFS = sorted((ROOT / "lef").glob("*.lef"))
RECT = re.compile(r"^RECT\s+(-?[0-9.]+)\s+(-?[0-9.]+)\s+(-?[0-9.]+)\s+(-?[0-9.]+)\s*;$")
PITCH_X, PITCH_Y, HEIGHT = 480, 420, 3780
METAL2_SPACE = 210
METAL1_WIDTH = 160

# Half sizes on Metal1 and on Metal2 of the kit's Via1_XX, _XY, _YX and _YY
VIAS = [((145, 105), (145, 100)), ((145, 105), (100, 145)),
        ((105, 145), (145, 100)), ((105, 145), (100, 145))]


def nanometres(text):
    return round(float(text) * 1000)


def abstract(text):
    """(width nm, {pin: Metal1 region} of signal pins, Metal2 region of OBS) of the one MACRO of a LEF text."""
    size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", text, re.M)
    if not size:
        raise ValueError("no SIZE statement")
    pins, blocked = {}, db.Region()
    name, use, layer, in_obs = None, None, None, False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "PIN":
            name, use, layer, in_obs = words[1], None, None, False
        elif words[0] == "OBS":
            name, layer, in_obs = None, None, True
        elif words[0] == "USE" and name:
            use = words[1]
        elif words[0] == "LAYER" and (name or in_obs):
            layer = words[1]
        elif words[0] == "END" and len(words) > 1 and words[1] == name:
            name = None
        elif words[0] == "END" and in_obs and len(words) == 1:
            in_obs = False
        elif words[0] == "RECT" and (name or in_obs):
            found = RECT.match(line.strip())
            if not found:
                raise ValueError(f"line {number}: cannot read '{line.strip()}'")
            box = db.Box(*(nanometres(value) for value in found.groups()))
            if in_obs and layer == "Metal2":
                blocked.insert(box)
            elif name and layer == "Metal1" and use == "SIGNAL":
                pins.setdefault(name, db.Region()).insert(box)
    if not pins:
        raise ValueError("no signal pin on Metal1")
    return nanometres(size[1]), {pin: region.merged() for pin, region in pins.items()}, blocked.merged()


def reachable(region, width, blocked):
    """Whether a Via1 on a routing-grid point lands wholly on the pin, its Metal2 at M2.b from every obstruction."""
    box = region.bbox()
    for x in range(max(PITCH_X, -(-box.left // PITCH_X) * PITCH_X), min(box.right, width - 1) + 1, PITCH_X):
        for y in range(max(PITCH_Y, -(-box.bottom // PITCH_Y) * PITCH_Y), min(box.top, HEIGHT - 1) + 1, PITCH_Y):
            for (m1x, m1y), (m2x, m2y) in VIAS:
                landing = db.Region(db.Box(x - m1x, y - m1y, x + m1x, y + m1y))
                if not (landing - region).is_empty():
                    continue
                keep = METAL2_SPACE - 1
                clearance = db.Region(db.Box(x - m2x - keep, y - m2y - keep, x + m2x + keep, y + m2y + keep))
                if (clearance & blocked).is_empty():
                    return True
    return False


def unreachable(text):
    width, pins, blocked = abstract(text)
    return sorted(pin for pin, region in pins.items() if not reachable(region, width, blocked))


def moved(text, pin, dx):
    """The LEF text with every RECT of one pin moved dx um."""
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            inside = words[1] == pin
        found = RECT.match(line.strip())
        if inside and found:
            left, bottom, right, top = (float(value) for value in found.groups())
            line = f"        RECT {left + dx:.3f} {bottom:.3f} {right + dx:.3f} {top:.3f} ;"
        lines.append(line)
    return "\n".join(lines)


def narrow_rectangles(text):
    """RECT lines of PIN blocks narrower than M1.a in either direction."""
    found, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            inside = True
        elif words[:1] == ["OBS"]:
            inside = False
        match = RECT.match(line.strip())
        if inside and match:
            left, bottom, right, top = (nanometres(value) for value in match.groups())
            if min(right - left, top - bottom) < METAL1_WIDTH:
                found.append(line.strip())
    return found


def test_every_library_lef_is_read():
    assert {path.stem for path in LEFS} >= {"jd_dly2_1", "jd_holdfix_1", "jd_pdly2b_1"}


@pytest.mark.parametrize("path", LEFS, ids=[path.stem for path in LEFS])
def test_every_signal_pin_has_an_access_point(path):
    assert unreachable(path.read_text()) == []


def first_input(text):
    """Name of the first pin whose DIRECTION is INPUT."""
    pin = None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            pin = words[1]
        elif words[:2] == ["DIRECTION", "INPUT"] and pin is not None:
            return pin
    raise ValueError("no input pin")


@pytest.mark.parametrize("path", LEFS, ids=[path.stem for path in LEFS])
def test_input_moved_half_a_pitch_is_caught(path):
    pin = first_input(path.read_text())
    assert unreachable(moved(path.read_text(), pin, 0.24)) == [pin]


def test_first_input_of_a_lef_without_one_fails():
    with pytest.raises(ValueError, match="no input pin"):
        first_input("MACRO jd_nokit_1\n  PIN X\n    DIRECTION OUTPUT ;\n  END X\nEND jd_nokit_1\n")


def test_refuses_a_lef_without_size():
    text = (ROOT / "lef/jd_dly2_1.lef").read_text()
    with pytest.raises(ValueError, match="no SIZE"):
        abstract(re.sub(r"SIZE .*;", "", text))


def test_refuses_a_garbled_rectangle():
    text = (ROOT / "lef/jd_dly2_1.lef").read_text().replace("RECT ", "RECT x ", 1)
    with pytest.raises(ValueError, match="cannot read"):
        abstract(text)


def test_refuses_a_lef_without_signal_pins():
    with pytest.raises(ValueError, match="no signal pin"):
        abstract("MACRO jd_nokit_1\n  SIZE 1.44 BY 3.78 ;\nEND jd_nokit_1\n")


def pin_with_obstruction(gap):
    """A one-pin LEF whose pad holds one via at (0.48, 1.68), with Metal2 above it gap nm past M2.b."""
    top = (1680 + 100 + METAL2_SPACE + gap) / 1000
    return (f"MACRO jd_nokit_1\n  SIZE 1.44 BY 3.78 ;\n  PIN A\n    USE SIGNAL ;\n    PORT\n"
            f"      LAYER Metal1 ;\n        RECT 0.34 1.52 0.62 1.85 ;\n    END\n  END A\n"
            f"  OBS\n    LAYER Metal2 ;\n      RECT 0.2 {top:.3f} 1.24 {top + 0.2:.3f} ;\n  END\nEND jd_nokit_1\n")


def test_obstruction_at_the_metal2_space():
    assert unreachable(pin_with_obstruction(0)) == []


def test_obstruction_just_inside_the_metal2_space():
    assert unreachable(pin_with_obstruction(-5)) == ["A"]


@pytest.mark.parametrize("path", LEFS, ids=[path.stem for path in LEFS])
def test_no_pin_rectangle_narrower_than_metal1(path):
    assert narrow_rectangles(path.read_text()) == []


def test_sliver_just_under_metal1_width_is_caught():
    text = pin_with_obstruction(0).replace("RECT 0.34 1.52 0.62 1.85 ;", "RECT 0.34 1.52 0.62 1.85 ;\n        RECT 0.62 1.52 0.775 1.85 ;")
    assert narrow_rectangles(text) == ["RECT 0.62 1.52 0.775 1.85 ;"]
    assert narrow_rectangles(text.replace("0.775", "0.78")) == []
