# ==============================================================================
# place_primitives.py    primitives placed through KLayout's own host
# ==============================================================================
# Run as: klayout -zz -r tests/klayout/place_primitives.py, with KLAYOUT_PATH
# holding the kit's klayout folder and the project's klayout folder.

import os
import sys

import pya

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.dirname(HERE))
sys.path.insert(0, ROOT)

import rowcheck  # noqa: E402
from jigdelay import tech  # noqa: E402

LENGTHS_NM = {"500n": 500, "0.13u": 130, "1u": 1000}
CASES = [("jd_invstk", {"stack": stack, "l": length, "wn": "0.3u", "wp": "0.5u", "nf": "1"}, ["A", "Y", "VDD", "VSS"])
         for length in LENGTHS_NM for stack in ("1", "4")]
CASES += [
    ("jd_invstk", {"stack": "2", "l": "0.13u", "wn": "0.15u", "wp": "0.15u", "nf": "2"}, ["A", "Y", "VDD", "VSS"]),
    ("jd_invstk", {"stack": "1", "l": "130n", "wn": "0.93u", "wp": "1.24u", "nf": "3"}, ["A", "Y", "VDD", "VSS"]),
    ("jd_tgate", {"wn": "0.3u", "wp": "0.5u", "l": "0.13u"}, ["A", "Y", "EN", "EN_N", "VDD", "VSS"]),
    ("jd_tgate", {"wn": "150n", "wp": "0.15u", "l": "500n"}, ["A", "Y", "EN", "EN_N", "VDD", "VSS"]),
    ("jd_tap", {"sites": "1"}, ["VDD", "VSS"]),
    ("jd_tap", {"sites": "3"}, ["VDD", "VSS"]),
]


def expected_gates(params):
    """[(kind, length, width)] in nm, from the parameter strings alone."""
    length = {"500n": 500, "0.13u": 130, "130n": 130, "1u": 1000}[params["l"]]
    width = {"0.15u": 150, "150n": 150, "0.3u": 300, "0.5u": 500, "0.93u": 930, "1.24u": 1240}
    count = int(params.get("stack", "1")) * int(params.get("nf", "1"))
    return sorted([("n", length, width[params["wn"]])] * count + [("p", length, width[params["wp"]])] * count)


def main():
    layers = tech.lyp_layer_map()
    if pya.Library.library_by_name("jigdelay", "sg13g2") is None:
        print("FAIL library jigdelay is not registered for sg13g2; check KLAYOUT_PATH")
        return 1
    failures = 0
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    for name, params, pins in CASES:
        where = f"{name} " + " ".join(f"{key}={value}" for key, value in params.items())
        cell = layout.create_cell(name, "jigdelay", params)
        if cell is None:
            print(f"FAIL {where}: not placed")
            failures += 1
            continue
        problems = rowcheck.row_problems(cell, layers, pins)
        if name != "jd_tap":
            drawn, asked = rowcheck.gates(cell, layers), expected_gates(params)
            if [gate[1] for gate in drawn] != [gate[1] for gate in asked]:
                lengths = sorted({gate[1] for gate in drawn})
                problems.append(f"drawn gate length differs from l: {lengths} nm drawn, {asked[0][1]} nm asked")
            elif drawn != asked:
                problems.append(f"drawn gates {drawn} differ from {asked}")
        width = rowcheck.outline(cell, layers).width()
        for problem in problems:
            print(f"FAIL {where}: {problem}")
        if not problems:
            print(f"pass {where}: {width / 1000:g} um wide")
        failures += bool(problems)
    print(f"klayout host: {len(CASES)} cells placed, {failures} failed")
    return 1 if failures else 0


sys.exit(main())
