# ==============================================================================
# test_hosts.py          gdsfactory and KLayout hosts draw the same cells
# ==============================================================================

import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from jigdelay import pcells, tech

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases" / "hosts"
PRIMITIVES = json.loads((CASES / "primitives.json").read_text())
LAYERS = tech.lyp_layer_map()


def klayout(script, cases, out):
    """Run a KLayout script in batch mode with the kit and the project on KLAYOUT_PATH."""
    binary = shutil.which("klayout")
    assert binary, "klayout is not on PATH"
    environment = dict(os.environ, KLAYOUT_PATH=f"{tech.kit_root() / 'libs.tech' / 'klayout'}:{ROOT / 'klayout'}")
    return subprocess.run([binary, "-zz", "-rd", f"cases={cases}", "-rd", f"out={out}", "-r", str(script)],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def flattened(path):
    """{(layer, datatype): (merged region, sorted labels)} of the single top cell of a GDS."""
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    assert len(tops) == 1, f"{path.name}: {len(tops)} top cells"
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = db.Region(tops[0].begin_shapes_rec(index)).merged()
        labels = sorted((text.string, text.x, text.y) for text in db.Texts(tops[0].begin_shapes_rec(index)).each())
        if not region.is_empty() or labels:
            found[(info.layer, info.datatype)] = (region, labels)
    return found


# ------------------------------------------------------------------------------
# Ports of the gdsfactory host
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("shapes, centre, width", [
    ([db.Box(1325, 500, 1590, 3280)], (1455, 1890), 260),
    ([db.Box(845, 500, 1075, 3280)], (960, 1890), 230),
    ([db.Box(0, -220, 2400, 220)], (1200, 0), 440),
    ([db.Box(0, 0, 235, 1000), db.Box(0, 0, 605, 200)], (115, 500), 230),
    ([db.Box(0, 0, 605, 200), db.Box(0, 0, 235, 1000), db.Box(200, 0, 435, 1000)], (115, 500), 230),
    ([db.Box(0, 0, 605, 600), db.Box(0, 0, 235, 1000)], (300, 300), 600),
    ([db.Polygon([db.Point(0, 0), db.Point(0, 1000), db.Point(235, 1000), db.Point(235, 200),
                  db.Point(605, 200), db.Point(605, 0)])], (115, 600), 230),
    ([db.Box(3, 0, 178, 1000)], (90, 500), 170),
])
def test_port_is_on_the_grid_inside_the_pin(shapes, centre, width):
    assert pcells._port("A", shapes) == (centre, width)


def test_pin_too_narrow_for_a_port_is_refused():
    with pytest.raises(ValueError, match="^pin EN: no shape is wide enough"):
        pcells._port("EN", [db.Box(0, 0, 5, 1000)])


@pytest.mark.parametrize("case", PRIMITIVES, ids=[case["id"] for case in PRIMITIVES])
def test_gdsfactory_ports_lie_on_their_pins(case):
    component = getattr(pcells, case["cell"])(**case["um"])
    pins = db.Region(component.kdb_cell.begin_shapes_rec(component.kdb_cell.layout().layer(*LAYERS["metal1_pin"])))
    assert len(component.ports) > 0
    for port in component.ports:
        x, y, width = (round(value * 1000) for value in (*port.center, port.width))
        assert x % 5 == 0 and y % 5 == 0 and width % 10 == 0, f"{port.name} at ({x}, {y}) nm, {width} nm wide"
        segment = db.Region(db.Box(x - width // 2, y - 1, x + width // 2, y + 1))
        assert (segment - pins).is_empty(), f"{port.name} runs off its pin"


# ------------------------------------------------------------------------------
# Both hosts, XOR on every layer
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def klayout_gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("klayout_host")
    done = klayout(ROOT / "tests" / "klayout" / "write_cases.py", CASES / "primitives.json", folder)
    return folder, done


@pytest.mark.parametrize("case", PRIMITIVES, ids=[case["id"] for case in PRIMITIVES])
def test_hosts_draw_the_same_cell(case, klayout_gds, tmp_path):
    folder, done = klayout_gds
    klayout_path = folder / f"{case['id']}.gds"
    assert klayout_path.is_file(), f"KLayout wrote no GDS for {case['id']}\n{done.stdout}{done.stderr}"
    gdsfactory_path = tmp_path / "gdsfactory.gds"
    getattr(pcells, case["cell"])(**case["um"]).write_gds(gdsfactory_path)

    drawn = {"klayout": flattened(klayout_path), "gdsfactory": flattened(gdsfactory_path)}
    for host, layers in drawn.items():
        for key in ("boundary", "metal1", "activ"):
            assert LAYERS[key] in layers, f"{host} host drew nothing on {key}"

    klayout_layers, gdsfactory_layers = drawn["klayout"], drawn["gdsfactory"]
    for layer in sorted(set(klayout_layers) | set(gdsfactory_layers)):
        empty = (db.Region(), [])
        (ours, our_labels), (theirs, their_labels) = klayout_layers.get(layer, empty), gdsfactory_layers.get(layer, empty)
        difference = ours ^ theirs
        assert difference.is_empty(), f"layer {layer[0]}/{layer[1]} differs by {difference.area()} nm2"
        assert our_labels == their_labels, f"labels on {layer[0]}/{layer[1]} differ"
    assert done.returncode == 0, done.stdout + done.stderr


# ------------------------------------------------------------------------------
# Checked placement in KLayout
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def placed(tmp_path_factory):
    out = tmp_path_factory.mktemp("place") / "results.json"
    done = klayout(ROOT / "tests" / "klayout" / "place_cases.py", CASES / "place.json", out)
    assert done.returncode == 0, done.stdout + done.stderr
    assert out.is_file(), done.stdout + done.stderr
    return json.loads(out.read_text())


@pytest.mark.parametrize("case, error, message", [
    ("unknown_name", "ValueError", "^jd_invstk: unknown parameter 'depth'; the parameters are stack, wn, wp, l, nf$"),
    ("misspelt_name", "ValueError", "^jd_invstk: unknown parameter 'lenght'; the parameters are stack, wn, wp, l, nf$"),
    ("misspelt_tgate_name", "ValueError", "^jd_tgate: unknown parameter 'WP'; the parameters are wn, wp, l$"),
    ("unknown_primitive", "ValueError", "^jd_buffer: no such primitive in jigdelay; the primitives are jd_invstk"),
    ("short_length", "ValueError", "^l: 0.1 um is outside 0.13 to 10 um$"),
    ("tall_stack", "ValueError", "^stack: 5 is outside 1 to 4$"),
    ("garbled_width", "ValueError", "^wn: cannot read 'garbled'$"),
    ("tgate_off_grid", "ValueError", "^l: 0.132 um is off the 0.005 um grid$"),
    ("wide_tap", "ValueError", "^sites: 65 is outside 1 to 64$"),
    ("blank_variant", "RuntimeError", r"^jd_tap: the variant for \{'sites': '4'\} is empty"),
])
def test_place_raises_and_places_nothing(placed, case, error, message):
    result = placed[case]
    assert result["raised"] == error, result
    assert re.search(message, result["message"]), result["message"]
    assert result["instances"] == 0


@pytest.mark.parametrize("case, cell, params, x", [
    ("invstk", "jd_invstk", {"stack": "2", "l": "500n", "wn": "0.15u", "wp": "0.5u", "nf": "1"}, 0),
    ("tgate", "jd_tgate", {"wn": "300n", "wp": "0.5u", "l": "0.135u"}, 4800),
    ("tap", "jd_tap", {"sites": "3"}, 960),
])
def test_place_puts_one_instance_in_the_parent(placed, case, cell, params, x):
    result = placed[case]
    assert result["raised"] is None, result
    assert (result["instances"], result["cell"], result["params"], result["x"]) == (1, cell, params, x)
    left, bottom, right, top = result["box"]
    assert left < x < right and bottom < top
