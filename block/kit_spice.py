# ==============================================================================
# kit_spice.py           extracted netlists and ngspice logs on the kit models
# ==============================================================================

import math
import os
import re
from pathlib import Path

NETLISTS = "build/extracted"
KIT = "ihp-sg13g2"
MODELS = "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
SPICEINIT = "ihp-sg13g2/libs.tech/ngspice/.spiceinit"

_VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)", re.M)
_FAILED = re.compile(r"^\s*error:?\s+measure\s+(\w+)\s*(.*)$", re.M | re.I)
_ERROR = re.compile(r"^\s*error\b.*$", re.M | re.I)


def kit_root(error):
    """PDK_ROOT, holding the kit's models and start-up file; raises error otherwise."""
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise error("PDK_ROOT is not set")
    for part in (MODELS, SPICEINIT):
        if not (Path(kit) / part).is_file():
            raise error(f"no {KIT} kit under PDK_ROOT: {Path(kit) / part} is missing")
    return Path(kit)


def netlists(root, cells, error):
    """{cell: path} of the extracted netlists of cells ({cell: ports}), each with those ports."""
    found = {}
    for cell, ports in cells.items():
        path = Path(root) / NETLISTS / f"{cell}.spice"
        if not path.is_file():
            raise error(f"no netlist {path}; run signoff extract first")
        line = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", path.read_text(), re.I | re.M)
        if not line:
            raise error(f"{path} holds no subcircuit {cell}")
        given = tuple(port.upper() for port in line.group(1).split() if "=" not in port)
        if given != ports:
            raise error(f"{path}: ports of {cell} are {' '.join(given)}, not {' '.join(ports)}")
        found[cell] = path.resolve()
    return found


def measures(text, names, where, log, error, positive=False):
    """{measure: value} of the named measures in an ngspice log; a missing, failed, repeated,
    garbled or infinite one, with positive one of zero or less, or any other error line, is
    refused with error."""
    failed = {name.lower(): detail.strip() for name, detail in _FAILED.findall(text)}
    values = {}
    for name, value in _VALUE.findall(text):
        name = name.lower()
        if name not in names:
            continue
        if name in values:
            raise error(f"{where}, measure {name}: given twice in {log}")
        values[name] = value

    found = {}
    for name in names:
        if name in failed:
            raise error(f"{where}, measure {name}: failed ({failed[name]}), see {log}")
        if name not in values:
            raise error(f"{where}, measure {name}: not measured, see {log}")
        try:
            found[name] = float(values[name])
        except ValueError:
            raise error(f"{where}, measure {name}: garbled value '{values[name]}' in {log}") from None
        if not math.isfinite(found[name]):
            raise error(f"{where}, measure {name}: value {values[name]} is not finite in {log}")
        if positive and found[name] <= 0:
            raise error(f"{where}, measure {name}: value {values[name]} is not a positive delay in {log}")

    errors = [line.strip() for line in _ERROR.findall(text) if not _FAILED.match(line)]
    if errors:
        raise error(f"{where}: ngspice reports '{errors[0]}' in {log}")
    return found
