# ==============================================================================
# picture_dump.py        cells, nets and routed wires as JSON
# ==============================================================================
# openroad -python -exit block/picture_dump.py DATABASE OUTPUT

import json
import sys
from pathlib import Path

import odb

database_path, output_path = sys.argv[1:3]
if not Path(database_path).is_file():
    sys.exit(f"picture_dump: no database {database_path}")

# read_db aborts on a file that is no database, which the caller sees as a failed run
database = odb.dbDatabase.create()
odb.read_db(database, database_path)
if database.getChip() is None or database.getChip().getBlock() is None:
    sys.exit(f"picture_dump: {database_path} holds no block")
block = database.getChip().getBlock()
micron = block.getDbUnitsPerMicron()


def um(box):
    return [box.xMin() / micron, box.yMin() / micron, box.xMax() / micron, box.yMax() / micron]


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

instances = {}
for instance in sorted(block.getInsts(), key=lambda instance: instance.getName()):
    master = instance.getMaster()
    instances[instance.getName()] = {
        "master": master.getName(),
        "type":   master.getType(),
        "box":    um(instance.getBBox()),
        "pins":   {term.getMTerm().getName(): term.getNet().getName()
                   for term in instance.getITerms() if term.getNet() is not None},
    }

# ------------------------------------------------------------------------------
# Nets and wires
# ------------------------------------------------------------------------------

nets = {}
for net in sorted(block.getNets(), key=lambda net: net.getName()):
    if net.getSigType() in ("POWER", "GROUND"):
        continue
    terms = [(f"{term.getInst().getName()}/{term.getMTerm().getName()}", term.isOutputSignal())
             for term in net.getITerms()]

    # Vias are left out, as the picture draws only the segments.
    wires = []
    if net.getWire() is not None:
        paths = odb.dbWirePathItr()
        paths.begin(net.getWire())
        path = odb.dbWirePath()
        shape = odb.dbWirePathShape()
        while paths.getNextPath(path):
            while paths.getNextShape(shape):
                if not shape.shape.isVia():
                    wires.append([shape.layer.getName(), *um(shape.shape)])

    nets[net.getName()] = {
        "type":    net.getSigType(),
        "drivers": sorted(name for name, output in terms if output),
        "loads":   sorted(name for name, output in terms if not output),
        "wires":   wires,
    }

Path(output_path).write_text(json.dumps({
    "design":    block.getName(),
    "die":       um(block.getDieArea()),
    "core":      um(block.getCoreArea()),
    "instances": instances,
    "nets":      nets,
}, indent=1))
