# ==============================================================================
# phase.py               four-phase clock generator
# ==============================================================================

from .. import units
from ..draw import primitives
from .. import tech
from ..draw.canvas import nm
from .assembly import METAL2, METAL2_END, VIA, Row, label_point
from .select import centre

# ------------------------------------------------------------------------------
# Stage sizes, um
# ------------------------------------------------------------------------------

INPUT = {"stack": 1, "wn": 0.74, "wp": 1.12, "l": 0.13, "nf": 1}
DRIVER = {"stack": 1, "wn": 0.74, "wp": 1.12, "l": 0.13, "nf": 4}
SPLIT = {"stack": 1, "wn": 0.37, "wp": 0.84, "l": 0.13, "nf": 2}
PASS = {"wn": 0.74, "wp": 1.12, "l": 0.13}
PHASE = {"stack": 1, "wn": 0.74, "wp": 1.12, "l": 0.13, "nf": 4}
PHASE_PASS = {"stack": 1, "wn": 0.83, "wp": 1.24, "l": 0.13, "nf": 4}

# The chain of d: long-channel stages, whose delay grows less at the slow
# corner than that of short ones, and a last stage with the devices of the
# input stage, so that both splitter drivers see the same edge.
CHAIN = [{"stack": 1, "wn": 0.35, "wp": 0.80, "l": 0.265, "nf": 1}] * 3 + [INPUT]

# ------------------------------------------------------------------------------
# Wiring, nm
# ------------------------------------------------------------------------------

# Every track passes over the pads of the phase stages' inputs at the pad row,
# or over the top of the full-height strips, clear of the enable ties.
PAD_ROW = primitives.PAD_GRID_Y
TOP_ROW = 3105

# Enable ties of an always-on jd_tgate: EN climbs on Metal2 over EN_N to a
# Metal1 stub on VDD, and EN_N steps right on Metal1 down to VSS.
STUB_BOTTOM = 2490
JOG_BOTTOM = 1915
JOG_TOP = 2075
JOG = 160
METAL1_SPACE = nm(tech.RULES["M1.b"])
ROW_TOP = nm(tech.ROW_HEIGHT)


def always_on(row, gate):
    """EN of a jd_tgate to VDD and EN_N to VSS, beside its enable column."""
    enable = centre(gate.pins["EN"][0])
    half = primitives.PIN_HALF

    # EN up to VDD, on Metal2 over EN_N to a Metal1 stub on the rail
    low, high = primitives.EN_CONTACT, STUB_BOTTOM + primitives.VIA_LONG
    row.wire(enable - half, enable + half, STUB_BOTTOM, ROW_TOP)
    row.via(enable, low)
    row.via(enable, high)
    reach = VIA // 2 + METAL2_END
    row.canvas.box("metal2", enable - METAL2 // 2, low - reach, enable + METAL2 // 2, high + reach)

    # EN_N down to VSS on Metal1, right of the EN pin
    post = enable + half + METAL1_SPACE
    row.wire(enable - half, post + JOG, JOG_BOTTOM, JOG_TOP)
    row.wire(post, post + JOG, 0, JOG_TOP)
    row.reserve("metal1", post + JOG)


def ph4gen(cell, layers, name):
    """PH1 = CLK and PH3 = !CLK from one splitter, PH2 and PH4 from a second one after the chain of d.

    Each splitter drives one phase through two inverters and its complement
    through an always-on jd_tgate and one inverter. The jd_tgates pass from
    Y to A, so each one's enable ties face away from the track that feeds it.
    """
    row = Row(cell, layers)
    phase, phase_pass = units.invstk(**PHASE), units.invstk(**PHASE_PASS)
    passing = units.tgate(**PASS)

    # PH3 and its gate, then the input and the PH1 half of the first splitter.
    # A tap site on the left keeps the pad track of PH3 off the cell side.
    row.add("tap", **units.tap(sites=1))
    ph3 = row.add("invstk", access=("Y",), **phase_pass)
    early_pass = row.add("tgate", **passing)
    always_on(row, early_pass)
    clock = row.add("invstk", access=("A",), **units.invstk(**INPUT))
    early = row.add("invstk", joined=True, **units.invstk(**DRIVER))
    early_split = row.add("invstk", joined=True, **units.invstk(**SPLIT))
    ph1 = row.add("invstk", access=("Y",), joined=True, **phase)

    # chain of d and the second splitter
    chain = [row.add("invstk", joined=index > 0, **units.invstk(**stage)) for index, stage in enumerate(CHAIN)]
    late = row.add("invstk", joined=True, **units.invstk(**DRIVER))
    late_split = row.add("invstk", joined=True, **units.invstk(**SPLIT))
    ph2 = row.add("invstk", access=("Y",), joined=True, **phase)
    ph4 = row.add("invstk", access=("Y",), **phase_pass)
    late_pass = row.add("tgate", **passing)
    always_on(row, late_pass)

    # neighbours joined in the pad band
    for source, target in [(clock, early), (early, early_split), (early_split, ph1),
                           *zip(chain, chain[1:]), (chain[-1], late), (late, late_split), (late_split, ph2)]:
        row.chain_input(source, target)

    # tracks
    strip = lambda drawn, pin: centre(max(drawn.pins[pin], key=lambda shape: shape.top - shape.bottom))
    row.track(PAD_ROW, [centre(ph3.pins["A"][0]), strip(early_pass, "A")])
    row.track(TOP_ROW, [strip(early_pass, "Y"), strip(early, "Y")])
    row.track(PAD_ROW, [strip(clock, "Y"), centre(chain[0].pins["A"][0])])
    row.track(TOP_ROW, [strip(late, "Y"), strip(late_pass, "Y")])
    row.track(PAD_ROW, [centre(ph4.pins["A"][0]), strip(late_pass, "A")])

    ports = {"CLK": (clock.pins["A"], "INPUT"), "PH1": (ph1.pins["Y"], "OUTPUT"),
             "PH2": (ph2.pins["Y"], "OUTPUT"), "PH3": (ph3.pins["Y"], "OUTPUT"),
             "PH4": (ph4.pins["Y"], "OUTPUT")}
    return row.finish(name, {port: (shapes, label_point(shapes), direction)
                             for port, (shapes, direction) in ports.items()})


CELLS = {"jd_ph4gen_1": ph4gen}
