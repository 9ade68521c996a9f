# ==============================================================================
# primitives.py          jd_invstk, jd_tgate and jd_tap geometry
# ==============================================================================

from dataclasses import dataclass, field

from .. import tech
from .canvas import nm
from .row import SITE, frame, outline, sites

# ------------------------------------------------------------------------------
# Rule values in nm
# ------------------------------------------------------------------------------

CONTACT = nm(tech.RULES["Cnt.a"])
HALF = CONTACT // 2
CONTACT_PITCH = CONTACT + nm(tech.RULES["Cnt.b"])
ACTIV_OVER_CONTACT = nm(tech.RULES["Cnt.c"])
POLY_OVER_CONTACT = nm(tech.RULES["Cnt.d"])
CONTACT_TO_GATE = nm(tech.RULES["Cnt.f"])
GATE_SPACE = nm(tech.RULES["Gat.b"])
END_CAP = nm(tech.RULES["Gat.c"])
POLY_TO_ACTIV = nm(tech.RULES["Gat.d"])
METAL_SPACE = nm(tech.RULES["M1.b"])
METAL_END = nm(tech.RULES["M1.c1"])
SIDE = nm(tech.SIDE_CLEARANCE)
PIN_HALF = nm(tech.PIN_WIDTH) // 2
DOGBONE = nm(tech.DOGBONE_WIDTH)
DOGBONE_GAP = nm(tech.DOGBONE_GAP)
PITCH_X = nm(tech.PIN_PITCH_X)
PITCH_Y = nm(tech.PIN_PITCH_Y)

NMOS_BOTTOM = nm(tech.NMOS_BOTTOM)
PMOS_TOP = nm(tech.PMOS_TOP)
NMOS_CONTACT_TOP = nm(tech.NMOS_CONTACT_TOP)
PAD_BOTTOM, PAD_TOP = map(nm, tech.PAD_BAND)
PAD_CONTACT = nm(tech.PAD_CONTACT_Y)
STRAP_BOTTOM, STRAP_TOP = map(nm, tech.STRAP_BAND)
FIRST_DRAIN = 3 * PITCH_X            # leaves the input pad two access columns
PAD_GRID_Y = 4 * PITCH_Y             # the one access row inside the pad band

# Gate bars of jd_tgate: EN below, EN_N above, GatPoly space between them
EN_BAR = (1480, 1630)
EN_N_BAR = (1810, 1960)
EN_CONTACT = 1550
EN_N_CONTACT = 1760
SIDE_PIN = (1115, 2245)          # three pin rows, Via1 end caps included


def ceil_to(value, step):
    return -(-value // step) * step


@dataclass
class Drawn:
    """What a primitive drew: its width and its pin metal, in nm in the coordinates of the cell drawn into."""
    name: str
    width: int
    pins: dict = field(default_factory=dict)
    gates: list = field(default_factory=list)


# ------------------------------------------------------------------------------
# Diffusion rows
# ------------------------------------------------------------------------------

def diffusion(canvas, kind, columns, width):
    """One Activ row through the contact columns; returns (lowest contact bottom, highest contact top)."""
    tall = max(width, DOGBONE)
    if kind == "n":
        channel, pads = (NMOS_BOTTOM, NMOS_BOTTOM + width), (NMOS_BOTTOM, NMOS_BOTTOM + tall)
        first = NMOS_BOTTOM + ACTIV_OVER_CONTACT
        last = min(pads[1] - ACTIV_OVER_CONTACT, NMOS_CONTACT_TOP) - CONTACT
        bottoms = list(range(first, last + 1, CONTACT_PITCH))
    else:
        channel, pads = (PMOS_TOP - width, PMOS_TOP), (PMOS_TOP - tall, PMOS_TOP)
        first = PMOS_TOP - ACTIV_OVER_CONTACT - CONTACT
        last = pads[0] + ACTIV_OVER_CONTACT
        bottoms = list(range(first, last - 1, -CONTACT_PITCH))
    if not bottoms:
        raise ValueError(f"no contact fits a {kind}-type column {width} nm wide")

    reach = HALF + ACTIV_OVER_CONTACT
    canvas.box("activ", columns[0] - reach, channel[0], columns[-1] + reach, channel[1])
    for column in columns:
        if tall > width:
            canvas.box("activ", column - reach, pads[0], column + reach, pads[1])
        for bottom in bottoms:
            canvas.box("cont", column - HALF, bottom, column + HALF, bottom + CONTACT)
    return min(bottoms), max(bottoms) + CONTACT


def access_rows(bottom, top):
    """Pin rows (y = 0.42 um * j) strictly inside a strip."""
    return [y for y in range(ceil_to(bottom + 1, PITCH_Y), top, PITCH_Y)]


# ------------------------------------------------------------------------------
# jd_invstk
# ------------------------------------------------------------------------------

def invstk(canvas, stack, wn, wp, l, nf, standalone=True):
    """stack PMOS in series from VDD to Y and stack NMOS from Y to VSS, nf fingers, all gates on A."""
    wn, wp, l = nm(wn), nm(wp), nm(l)
    gap = DOGBONE_GAP if min(wn, wp) < DOGBONE else CONTACT_TO_GATE
    run = stack * l + (stack - 1) * GATE_SPACE
    pitch = HALF + gap + run + gap + HALF
    drain = max(FIRST_DRAIN, ceil_to(SIDE + ACTIV_OVER_CONTACT + HALF + pitch, PITCH_X))
    columns = [drain - pitch + finger * pitch for finger in range(nf + 1)]
    drains, sources = columns[1::2], columns[0::2]
    right = max(columns[-1] + HALF + ACTIV_OVER_CONTACT, drains[-1] + PIN_HALF)
    width = sites(right + SIDE) * SITE
    frame(canvas, width)

    # devices
    n_low, n_high = diffusion(canvas, "n", columns, wn)
    p_low, p_high = diffusion(canvas, "p", columns, wp)
    gates = [columns[finger] + HALF + gap + index * (l + GATE_SPACE) for finger in range(nf) for index in range(stack)]
    for gate in gates:
        canvas.box("poly", gate, NMOS_BOTTOM - END_CAP, gate + l, PMOS_TOP + END_CAP)

    # input: strap, contact and pad
    contact = drain - PITCH_X
    canvas.box("poly", min(contact - HALF - POLY_OVER_CONTACT, gates[0]), STRAP_BOTTOM, gates[-1] + l, STRAP_TOP)
    canvas.box("cont", contact - HALF, PAD_CONTACT, contact + HALF, PAD_CONTACT + CONTACT)
    pad_left = max(SIDE, drain - 2 * PITCH_X - PIN_HALF)
    canvas.pin("A", pad_left, PAD_BOTTOM, drain - PIN_HALF - METAL_SPACE, PAD_TOP)
    canvas.label("A", contact, PAD_GRID_Y)

    # sources to the rails
    for column in sources:
        canvas.box("metal1", column - HALF, 0, column + HALF, n_high + METAL_END)
        canvas.box("metal1", column - HALF, p_low - METAL_END, column + HALF, nm(tech.ROW_HEIGHT))

    # drains joined on Y
    for column in drains:
        canvas.pin("Y", column - PIN_HALF, n_low - METAL_END, column + PIN_HALF, p_high + METAL_END)
    if len(drains) > 1:
        canvas.pin("Y", drains[0] - PIN_HALF, PAD_BOTTOM, drains[-1] + PIN_HALF, PAD_TOP)
    canvas.label("Y", drains[0], access_rows(n_low - METAL_END, p_high + METAL_END)[-1])

    if standalone:
        outline(canvas, width)
    return Drawn("jd_invstk", width, canvas.pins, gates)


# ------------------------------------------------------------------------------
# jd_tgate
# ------------------------------------------------------------------------------

def tgate(canvas, wn, wp, l, standalone=True):
    """An NMOS on EN and a PMOS on EN_N in parallel between A and Y."""
    wn, wp, l = nm(wn), nm(wp), nm(l)
    gap = DOGBONE_GAP if min(wn, wp) < DOGBONE else CONTACT_TO_GATE
    enable, a_column = PITCH_X, 2 * PITCH_X
    y_column = a_column + HALF + gap + l + gap + HALF
    gate = a_column + HALF + gap
    y_grid = max(3 * PITCH_X, round(y_column / PITCH_X) * PITCH_X)
    y_left, y_right = min(y_column, y_grid) - PIN_HALF, max(y_column, y_grid) + PIN_HALF
    reach, pad = HALF + ACTIV_OVER_CONTACT, HALF + POLY_OVER_CONTACT
    enable_n = ceil_to(max(y_right + METAL_SPACE + PIN_HALF, y_column + reach + POLY_TO_ACTIV + pad), PITCH_X)
    width = sites(enable_n + PIN_HALF + SIDE) * SITE
    frame(canvas, width)

    # devices
    n_low, n_high = diffusion(canvas, "n", [a_column, y_column], wn)
    p_low, p_high = diffusion(canvas, "p", [a_column, y_column], wp)

    # EN: NMOS gate up to a bar that runs left to its contact
    canvas.box("poly", gate, NMOS_BOTTOM - END_CAP, gate + l, EN_BAR[1])
    canvas.box("poly", enable - pad, EN_BAR[0], gate + l, EN_BAR[1])
    canvas.box("poly", enable - pad, EN_CONTACT - POLY_OVER_CONTACT, enable + pad, EN_CONTACT + CONTACT + POLY_OVER_CONTACT)
    canvas.box("cont", enable - HALF, EN_CONTACT, enable + HALF, EN_CONTACT + CONTACT)

    # EN_N: PMOS gate down to a bar that runs right to its contact
    canvas.box("poly", gate, EN_N_BAR[0], gate + l, PMOS_TOP + END_CAP)
    canvas.box("poly", gate, EN_N_BAR[0], enable_n + pad, EN_N_BAR[1])
    canvas.box("poly", enable_n - pad, EN_N_CONTACT - POLY_OVER_CONTACT, enable_n + pad, EN_N_CONTACT + CONTACT + POLY_OVER_CONTACT)
    canvas.box("cont", enable_n - HALF, EN_N_CONTACT, enable_n + HALF, EN_N_CONTACT + CONTACT)

    # pins
    low, high = n_low - METAL_END, p_high + METAL_END
    canvas.pin("A", a_column - PIN_HALF, low, a_column + PIN_HALF, high)
    canvas.pin("Y", y_left, low, y_right, high)
    canvas.pin("EN", enable - PIN_HALF, SIDE_PIN[0], enable + PIN_HALF, SIDE_PIN[1])
    canvas.pin("EN_N", enable_n - PIN_HALF, SIDE_PIN[0], enable_n + PIN_HALF, SIDE_PIN[1])
    rows = access_rows(low, high)
    canvas.label("A", a_column, rows[len(rows) // 2])
    canvas.label("Y", y_grid, rows[len(rows) // 2])
    canvas.label("EN", enable, PAD_GRID_Y)
    canvas.label("EN_N", enable_n, PAD_GRID_Y)

    if standalone:
        outline(canvas, width)
    return Drawn("jd_tgate", width, canvas.pins, [gate])


# ------------------------------------------------------------------------------
# jd_tap
# ------------------------------------------------------------------------------

def tap(canvas, sites, standalone=True):
    """Substrate and NWell ties under the rails, sites wide."""
    width = sites * SITE
    frame(canvas, width)
    if standalone:
        outline(canvas, width)
    return Drawn("jd_tap", width, canvas.pins)
