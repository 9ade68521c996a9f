# ==============================================================================
# place_cases.py         checked placement through klayout_library.place
# ==============================================================================
# Run as: klayout -zz -rd cases=CASES.json -rd out=RESULTS.json -r tests/klayout/place_cases.py,
# with KLAYOUT_PATH holding the kit's klayout folder and the project's klayout folder.

import json
import sys

import pya

from jigdelay import klayout_library
from jigdelay.klayout_library import place


def run_case(case):
    """What place() did with the case: the error it raised, or the instance it made."""
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    top = layout.create_cell("top")
    declaration = klayout_library.DECLARATIONS.get(case["cell"])
    kept = declaration and declaration.draw

    # a blank case stands for a kernel that draws nothing for good values
    if case.get("blank"):
        declaration.draw = staticmethod(lambda canvas, **params: None)
    try:
        instance = place(layout, top, case["cell"], case["params"], pya.Trans(case.get("x", 0), 0))
    except Exception as error:
        return {"raised": type(error).__name__, "message": str(error), "instances": top.child_instances()}
    finally:
        if kept:
            declaration.draw = staticmethod(kept)
    box = top.bbox()
    return {
        "raised": None,
        "instances": top.child_instances(),
        "cell": instance.cell.basic_name(),
        "params": instance.cell.pcell_parameters_by_name(),
        "x": instance.trans.disp.x,
        "box": [box.left, box.bottom, box.right, box.top],
    }


def main():
    with open(cases) as file:
        listed = json.load(file)
    results = {case["id"]: run_case(case) for case in listed}
    with open(out, "w") as file:
        json.dump(results, file, indent=1)
    print(f"place: {len(results)} cases run")
    return 0


sys.exit(main())
