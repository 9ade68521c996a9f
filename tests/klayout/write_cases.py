# ==============================================================================
# write_cases.py         one GDS per case from KLayout's host
# ==============================================================================
# Run as: klayout -zz -rd cases=CASES.json -rd out=FOLDER -r tests/klayout/write_cases.py,
# with KLAYOUT_PATH holding the kit's klayout folder and the project's klayout folder.

import json
import os
import sys

import pya


def write_case(case, folder):
    """FOLDER/ID.gds with the case's variant placed in a top cell; a problem as text, else None."""
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    top = layout.create_cell("top")
    variant = layout.create_cell(case["cell"], "jigdelay", case["klayout"])
    if variant is None:
        return "not placed"
    if all(pya.Region(variant.begin_shapes_rec(index)).is_empty() for index in layout.layer_indexes()):
        return "placed cell is empty"
    top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    layout.write(os.path.join(folder, case["id"] + ".gds"))
    return None


def main():
    if pya.Library.library_by_name("jigdelay", "sg13g2") is None:
        print("FAIL library jigdelay is not registered for sg13g2; check KLAYOUT_PATH")
        return 1
    with open(cases) as file:
        listed = json.load(file)
    failures = 0
    for case in listed:
        problem = write_case(case, out)
        print(f"FAIL {case['id']}: {problem}" if problem else f"wrote {case['id']}")
        failures += problem is not None
    print(f"klayout host: {len(listed)} cases, {failures} failed")
    return 1 if failures else 0


sys.exit(main())
