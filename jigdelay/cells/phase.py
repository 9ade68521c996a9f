# ==============================================================================
# phase.py               four-phase clock generator
# ==============================================================================

from .. import units
from ..draw import primitives
from .. import tech
from ..draw.canvas import nm
from .assembly import METAL2, METAL2_END, METAL2_SIDE, VIA, Row, label_point
from .select import centre, land

# ------------------------------------------------------------------------------
# Stage sizes, um
# ------------------------------------------------------------------------------

# The drivers' pmos is weaker than sg13g2_inv_1's, so that both pairs of
# phases keep their duty cycle at either end of the CLK duty range, and the
# always-on gates' wide pmos keeps the fall edge of PH3 and PH4 sharp.
INPUT = {"stack": 1, "wn": 0.93, "wp": 1.24, "l": 0.13, "nf": 1}
DRIVER = {"stack": 1, "wn": 0.74, "wp": 0.87, "l": 0.13, "nf": 3}
SPLIT = {"stack": 1, "wn": 0.38, "wp": 0.75, "l": 0.13, "nf": 2}
PASS = {"wn": 0.84, "wp": 1.24, "l": 0.13}
PHASE = {"stack": 1, "wn": 0.74, "wp": 1.12, "l": 0.13, "nf": 4}
PHASE_PASS = {"stack": 1, "wn": 0.93, "wp": 1.24, "l": 0.13, "nf": 4}

# The stack of three at a little over the least length holds the slow ratio
# of d down, but passes the two CLK edges through devices that slow apart over
# process, supply and temperature. The two inverters after it are sized so
# that each edge also passes the other edge's kind of device, which brings the
# rising and falling delays of the chain closer at every corner. The last
# stage has the devices of the input stage, so both splitter drivers see the
# same edge.
CHAIN = [{"stack": 3, "wn": 0.45, "wp": 0.89, "l": 0.195, "nf": 1},
         {"stack": 1, "wn": 0.79, "wp": 0.75, "l": 0.13, "nf": 1},
         {"stack": 1, "wn": 0.53, "wp": 1.07, "l": 0.13, "nf": 1},
         INPUT]

# ------------------------------------------------------------------------------
# Wiring, nm
# ------------------------------------------------------------------------------

# Tracks on the input pad row feed the phase stages that follow the always-on
# gates; the others keep off that row above the phase stages, where their
# outputs are reached.
PAD_ROW = primitives.PAD_GRID_Y
CHAIN_ROW = PAD_ROW + primitives.PITCH_Y
TOP_ROW = 3105
LOW_ROW = 645

# Enable ties of an always-on jd_tgate. EN leaves at the foot of its pin and
# climbs to VDD left of the gate, EN_N leaves at the head of its pin and drops
# to VSS right of it, so the pad row passes between them.
EN_VIA = primitives.EN_PIN[0] + primitives.VIA_LONG
EN_N_VIA = primitives.EN_N_PIN[1] - primitives.VIA_LONG
ROW_TOP = nm(tech.ROW_HEIGHT)
PATCH = VIA // 2 + nm(tech.RULES["V1.c"])
TAP_TIE = 480                       # x of the EN tie over the two tap sites

# The tie vias sit just inside the rail band, where the power grid drops its
# via stacks, and Metal1 carries each tie on to its rail.
TIE_VIA = nm(tech.RAIL_BAND) + VIA // 2 + METAL2_END
VDD_PATCH = (ROW_TOP - TIE_VIA - primitives.VIA_LONG, ROW_TOP)
VSS_PATCH = (0, TIE_VIA + primitives.VIA_LONG)


def last_source(stage):
    """x of the rightmost source column of a jd_invstk of two or more fingers."""
    strips = sorted({centre(shape) for shape in stage.pins["Y"] if shape.top - shape.bottom > 1000})
    if len(strips) < 2:
        raise ValueError("a stage of two or more fingers is needed beside an always-on jd_tgate")
    return strips[-1] + (strips[-1] - strips[-2]) // 2


def tie_via(row, x, y, bottom, top):
    """Via1 at (x, y) on Metal1 that encloses it and runs on to a rail."""
    row.wire(x - PATCH, x + PATCH, bottom, top)
    row.via(x, y)


def always_on(row, gate, up, down):
    """EN of a jd_tgate to VDD at x = up, left of it, and EN_N to VSS at x = down, right of it."""
    enable = centre(gate.pins["EN"][0])
    half, reach = METAL2 // 2, VIA // 2 + METAL2_END

    # EN along its foot and up to VDD
    row.via(enable, EN_VIA)
    row.canvas.box("metal2", up - half, EN_VIA - half, enable + reach, EN_VIA + half)
    row.canvas.box("metal2", up - half, EN_VIA - half, up + half, ROW_TOP - TIE_VIA + reach)
    tie_via(row, up, ROW_TOP - TIE_VIA, *VDD_PATCH)

    # EN_N along its head and down to VSS
    row.via(enable, EN_N_VIA)
    row.canvas.box("metal2", enable - reach, EN_N_VIA - half, down + half, EN_N_VIA + half)
    row.canvas.box("metal2", down - half, TIE_VIA - reach, down + half, EN_N_VIA + half)
    tie_via(row, down, TIE_VIA, *VSS_PATCH)
    row.reserve("metal2", down + half + METAL2_SIDE - primitives.SIDE)


def ph4gen(cell, layers, name):
    """PH1 = CLK and PH3 = !CLK from one splitter, PH2 and PH4 from a second one after the chain of d.

    Each splitter drives one phase through two inverters and its complement
    through an always-on jd_tgate and one inverter. The first splitter's
    jd_tgate and its phase stage lie at the left end, fed back over the input,
    and the second splitter's at the right end, so no track crosses an
    always-on gate's enable ties.
    """
    row = Row(cell, layers)
    phase, phase_pass = units.invstk(**PHASE), units.invstk(**PHASE_PASS)
    passing = units.tgate(**PASS)

    # PH3 with its gate at the left end, then the input and the PH1 half of the
    # first splitter. Two tap sites leave room for the EN tie to VDD.
    row.add("tap", **units.tap(sites=2))
    early_pass = row.add("tgate", **passing)
    ph3 = row.add("invstk", access=("Y",), **phase_pass)
    clock = row.add("invstk", access=("A",), **units.invstk(**INPUT))
    early = row.add("invstk", joined=True, **units.invstk(**DRIVER))
    early_split = row.add("invstk", joined=True, **units.invstk(**SPLIT))
    ph1 = row.add("invstk", access=("Y",), joined=True, **phase)

    # chain of d and the second splitter, with PH4 and its gate at the right end
    chain = [row.add("invstk", joined=index > 0, **units.invstk(**stage)) for index, stage in enumerate(CHAIN)]
    late = row.add("invstk", joined=True, **units.invstk(**DRIVER))
    late_split = row.add("invstk", joined=True, **units.invstk(**SPLIT))
    ph2 = row.add("invstk", access=("Y",), joined=True, **phase)
    late_pass = row.add("tgate", **passing)
    ph4 = row.add("invstk", access=("Y",), **phase_pass)

    # enable ties
    always_on(row, early_pass, TAP_TIE, last_source(ph3))
    always_on(row, late_pass, last_source(ph2), last_source(ph4))

    # neighbours joined in the pad band
    for source, target in [(clock, early), (early, early_split), (early_split, ph1),
                           *zip(chain, chain[1:]), (chain[-1], late), (late, late_split), (late_split, ph2)]:
        row.chain_input(source, target)

    # tracks
    def strip(drawn, pin):
        return centre(max(drawn.pins[pin], key=lambda shape: shape.top - shape.bottom))

    row.track(TOP_ROW, [strip(early_pass, "A"), strip(early, "Y")])
    row.track(PAD_ROW, [strip(early_pass, "Y"), centre(ph3.pins["A"][0])])
    row.track(CHAIN_ROW, [strip(clock, "Y"), land(row, chain[0].pins["A"][0], CHAIN_ROW)])
    row.track(LOW_ROW, [strip(late, "Y"), strip(late_pass, "A")])
    row.track(PAD_ROW, [strip(late_pass, "Y"), centre(ph4.pins["A"][0])])

    ports = {"CLK": (clock.pins["A"], "INPUT"), "PH1": (ph1.pins["Y"], "OUTPUT"),
             "PH2": (ph2.pins["Y"], "OUTPUT"), "PH3": (ph3.pins["Y"], "OUTPUT"),
             "PH4": (ph4.pins["Y"], "OUTPUT")}
    return row.finish(name, {port: (shapes, label_point(shapes), direction)
                             for port, (shapes, direction) in ports.items()})


CELLS = {"jd_ph4gen_1": ph4gen}
