# ==============================================================================
# odb_dump.py            instances and nets of a database as JSON
# ==============================================================================
# openroad -python -exit tests/odb_dump.py DATABASE OUTPUT

import json
import sys
from pathlib import Path

import odb

database_path, output_path = sys.argv[1:3]
if not Path(database_path).is_file():
    sys.exit(f"odb_dump: no database {database_path}")

# read_db aborts on a file that is no database, which the caller sees as a failed run
database = odb.dbDatabase.create()
odb.read_db(database, database_path)
if database.getChip() is None or database.getChip().getBlock() is None:
    sys.exit(f"odb_dump: {database_path} holds no block")
block = database.getChip().getBlock()
micron = block.getDbUnitsPerMicron()


def um(box, dx=0, dy=0):
    return [(box.xMin() + dx) / micron, (box.yMin() + dy) / micron,
            (box.xMax() + dx) / micron, (box.yMax() + dy) / micron]


instances = {}
for instance in block.getInsts():
    master = instance.getMaster()
    instances[instance.getName()] = {
        "master":     master.getName(),
        "type":       master.getType(),
        "dont_touch": bool(instance.isDoNotTouch()),
        "box":        um(instance.getBBox()),
        "status":     instance.getPlacementStatus(),
        "pins":       {term.getMTerm().getName(): term.getNet().getName()
                       for term in instance.getITerms() if term.getNet() is not None},
    }

nets = {}
for net in block.getNets():
    nets[net.getName()] = {
        "type":    net.getSigType(),
        "drivers": [f"{term.getInst().getName()}/{term.getMTerm().getName()}"
                    for term in net.getITerms() if term.isOutputSignal()],
        "ports":   sorted(port.getName() for port in net.getBTerms()),
    }

# via stacks of the power grid that start on a Metal1 rail, with their Via1 and
# Metal2 shapes placed
grid = []
for net in block.getNets():
    if net.getSigType() not in ("POWER", "GROUND"):
        continue
    for wire in net.getSWires():
        for box in wire.getWires():
            if not box.isVia():
                continue
            via = box.getBlockVia() or box.getTechVia()
            if via.getBottomLayer().getName() != "Metal1":
                continue
            x, y = box.getViaXY()
            grid.append({"net": net.getName(), "centre": [x / micron, y / micron],
                         "shapes": [[shape.getTechLayer().getName(), *um(shape, x, y)]
                                    for shape in via.getBoxes()]})

Path(output_path).write_text(json.dumps({"instances": instances, "nets": nets, "grid": grid}, indent=1))
