# ==============================================================================
# test_picture.py        picture of the block from a geometry dump
# ==============================================================================

import json
import subprocess
import sys
from pathlib import Path

import pytest
from PIL import Image

ROOT = Path(__file__).parent.parent
SCRIPT = ROOT / "block/picture.py"
sys.path.insert(0, str(ROOT / "block"))

import picture  # noqa: E402

LIMIT_BYTES = 80_000


def cell(master, x, y, pins, width=4.0, kind="CORE"):
    return {"master": master, "type": kind, "box": [x, y, x + width, y + 2.0], "pins": pins}


def net(drivers, loads, wires):
    return {"type": "CLOCK", "drivers": drivers, "loads": loads, "wires": wires}


def small_dump():
    """Four phases on one flip-flop each, PH4 through a clock buffer.

    The flip-flop names do not match their phases, so a grouping by name fails.
    """
    instances = {
        "phase_gen":  cell("jd_ph4gen_1", 4.0, 2.0, {"CLK": "clk", "PH1": "p1", "PH2": "p2", "PH3": "p3",
                                                     "PH4": "p4"}, width=8.0),
        "bank_b_0":   cell("sg13g2_dfrbpq_1", 2.0, 6.0, {"CLK": "p1"}),
        "bank_a_0":   cell("sg13g2_dfrbpq_1", 8.0, 6.0, {"CLK": "p2"}),
        "bank_c_0":   cell("sg13g2_dfrbpq_1", 2.0, 10.0, {"CLK": "p3"}),
        "bank_d_0":   cell("sg13g2_dfrbpq_1", 8.0, 10.0, {"CLK": "p4_tree"}),
        "clock_tree": cell("sg13g2_buf_1", 13.0, 10.0, {"A": "p4", "X": "p4_tree"}, width=1.5),
        "delay":      cell("jd_dly2_1", 13.0, 6.0, {}),
        "filler":     cell("sg13g2_fill_1", 13.0, 2.0, {}, width=0.5, kind="CORE_SPACER"),
    }
    nets = {
        "clk":     net([], ["phase_gen/CLK"], [["Metal2", 0.0, 2.9, 4.0, 3.1]]),
        "p1":      net(["phase_gen/PH1"], ["bank_b_0/CLK"], [["Metal2", 4.9, 3.0, 5.1, 7.0]]),
        "p2":      net(["phase_gen/PH2"], ["bank_a_0/CLK"], [["Metal2", 8.9, 3.0, 9.1, 7.0]]),
        "p3":      net(["phase_gen/PH3"], ["bank_c_0/CLK"], [["Metal3", 2.9, 3.0, 3.1, 11.0]]),
        "p4":      net(["phase_gen/PH4"], ["clock_tree/A"], [["Metal3", 11.0, 3.9, 14.0, 4.1]]),
        "p4_tree": net(["clock_tree/X"], ["bank_d_0/CLK"], [["Metal2", 10.0, 10.9, 14.0, 11.1]]),
    }
    return {"design": "small", "die": [0.0, 0.0, 16.0, 14.0], "core": [1.0, 1.0, 15.0, 13.0],
            "instances": instances, "nets": nets}


def fails(arguments):
    with pytest.raises(SystemExit) as stop:
        picture.main(arguments)
    return str(stop.value.code)


def test_missing_database_fails(tmp_path):
    absent = tmp_path / "absent.odb"
    message = fails(["--database", str(absent), "--output", str(tmp_path / "block.png")])
    assert f"no database {absent}" in message
    assert not (tmp_path / "block.png").exists()


def test_groups_follow_the_driving_phase_pin():
    _, groups = picture.phase_groups(small_dump(), "small")
    assert {phase: group["flops"] for phase, group in groups.items()} == {
        "PH1": ["bank_b_0"], "PH2": ["bank_a_0"], "PH3": ["bank_c_0"], "PH4": ["bank_d_0"]}
    assert groups["PH4"]["nets"] == ["p4", "p4_tree"]


def test_small_dump_draws_and_rebuilds_identically(tmp_path):
    dump = tmp_path / "small.json"
    dump.write_text(json.dumps(small_dump()))

    # Two processes, so nothing cached in one run can hide a difference
    pictures = []
    for name in ("first.png", "second.png"):
        output = tmp_path / name
        subprocess.run([sys.executable, str(SCRIPT), "--dump", str(dump), "--output", str(output)],
                       check=True, capture_output=True)
        pictures.append(output.read_bytes())
    assert pictures[0] == pictures[1]
    assert len(pictures[0]) < LIMIT_BYTES
    with Image.open(tmp_path / "first.png") as image:
        assert image.width == picture.WIDTH_PX
        assert not image.info


@pytest.mark.parametrize("change, named", [
    (lambda dump: [dump["instances"]["phase_gen"]["pins"].pop(phase) for phase in picture.PHASES],
     "no phase net on phase_gen/PH1"),
    (lambda dump: dump["nets"]["p3"].update(wires=[]), "phase net p3 of phase_gen/PH3 has no routed wire"),
    (lambda dump: dump["instances"].pop("phase_gen"), "no phase generator jd_ph4gen_1"),
], ids=["no phase nets", "unrouted phase net", "no generator"])
def test_dump_without_phase_nets_fails(tmp_path, change, named):
    dump = small_dump()
    change(dump)
    path = tmp_path / "broken.json"
    path.write_text(json.dumps(dump))
    message = fails(["--dump", str(path), "--output", str(tmp_path / "block.png")])
    assert named in message
    assert str(path) in message
