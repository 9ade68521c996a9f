# ==============================================================================
# delay.py               fixed delay gates built from jd_invstk chains
# ==============================================================================

from .. import units
from .assembly import Row, label_point

# ------------------------------------------------------------------------------
# Stage sizes, um
# ------------------------------------------------------------------------------

STAGES = {
    "jd_dly2_1": [
        {"stack": 2, "wn": 0.60, "wp": 1.10, "l": 0.13, "nf": 1},
        {"stack": 1, "wn": 0.74, "wp": 1.12, "l": 0.13, "nf": 1},
    ],
    "jd_holdfix_1": [
        {"stack": 1, "wn": 0.15, "wp": 0.45, "l": 0.19, "nf": 1},
        {"stack": 1, "wn": 0.74, "wp": 1.12, "l": 0.13, "nf": 1},
    ],
}


def chain(cell, layers, name):
    """An even chain of jd_invstk stages: X = A."""
    stages = [units.invstk(**stage) for stage in STAGES[name]]
    if len(stages) % 2:
        raise ValueError(f"{name}: an odd chain inverts")
    row = Row(cell, layers)
    ends = {0: ("A",), len(stages) - 1: ("Y",)}
    drawn = [row.add("invstk", access=ends.get(index, ()), joined=index > 0, **stage) for index, stage in enumerate(stages)]
    for source, target in zip(drawn, drawn[1:]):
        row.chain_input(source, target)
    first, last = drawn[0].pins["A"], drawn[-1].pins["Y"]
    return row.finish(name, {
        "A": (first, label_point(first), "INPUT"),
        "X": (last, label_point(last), "OUTPUT"),
    })


CELLS = {name: chain for name in STAGES}
