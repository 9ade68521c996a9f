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
WIDE_METAL_SPACE = nm(tech.RULES["M1.e"])
METAL_END = nm(tech.RULES["M1.c1"])
METAL_AREA = round(tech.RULES["M1.d"] * 1e6)
SIDE = nm(tech.SIDE_CLEARANCE)
PIN_HALF = nm(tech.PIN_WIDTH) // 2
DOGBONE = nm(tech.DOGBONE_WIDTH)
DOGBONE_GAP = nm(tech.DOGBONE_GAP)
PITCH_X = nm(tech.PIN_PITCH_X)
PITCH_Y = nm(tech.PIN_PITCH_Y)

# Metal1 that a Via1 of the routing grid needs around its centre: the kit's
# Via1_XX and Via1_YX, narrow side and end-cap side
VIA_NARROW = nm(tech.RULES["V1.a"]) // 2 + nm(tech.RULES["V1.c"])
VIA_LONG = nm(tech.RULES["V1.a"]) // 2 + nm(tech.RULES["V1.c1"])

NMOS_BOTTOM = nm(tech.NMOS_BOTTOM)
PMOS_TOP = nm(tech.PMOS_TOP)
NMOS_CONTACT_TOP = nm(tech.NMOS_CONTACT_TOP)
PAD_BOTTOM, PAD_TOP = map(nm, tech.INPUT_PAD)
STRAP_BOTTOM, STRAP_TOP = map(nm, tech.STRAP_BAND)
INPUT_CONTACT = nm(tech.INPUT_CONTACT_Y)
JOIN_BOTTOM, JOIN_TOP = map(nm, tech.JOIN_BAND)
PAD_GRID_Y = 4 * PITCH_Y                      # the access row of the input pad
PAD_HALF = -(-METAL_AREA // (PAD_TOP - PAD_BOTTOM) // 2 // 5) * 5   # M1.d over the pad's height

EN_BAR = tuple(map(nm, tech.EN_BAR))
EN_N_BAR = tuple(map(nm, tech.EN_N_BAR))
EN_CONTACT = nm(tech.EN_CONTACT_Y)
EN_N_CONTACT = nm(tech.EN_N_CONTACT_Y)
EN_PIN = tuple(map(nm, tech.EN_PIN))
EN_N_PIN = tuple(map(nm, tech.EN_N_PIN))
POLY_PAD = HALF + POLY_OVER_CONTACT          # half a contacted GatPoly pad
REACH = HALF + ACTIV_OVER_CONTACT            # Activ from a contact column's centre

# Positions tried for the first column of a primitive, in 5 nm steps
SEARCH = range(0, 2 * PITCH_X + 1, 5)


def ceil_to(value, step):
    return -(-value // step) * step


@dataclass
class Drawn:
    """What a primitive drew, in nm in the coordinates of the cell drawn into.

    width is the whole-site width of the primitive alone, extent its shapes'
    right edge plus the side clearance, which a row packs against.
    """
    name: str
    width: int
    pins: dict = field(default_factory=dict)
    gates: list = field(default_factory=list)
    extent: int = 0


def grid_columns(origin, low, high):
    """Local x from low to high of the routing grid's columns, which lie on absolute multiples of the pitch."""
    return range(ceil_to(origin + low, PITCH_X) - origin, high + 1, PITCH_X)


def tab(centre, grid):
    """(left, right) of the Metal1 on a contact column in the input pad band, widened to hold a via at grid.

    Only this short piece is widened, because the band holds no strap to a rail.
    """
    left, right = centre - PIN_HALF, centre + PIN_HALF
    if grid is not None:
        left, right = min(left, grid - VIA_NARROW), max(right, grid + VIA_NARROW)
    return left, right


def access_point(boxes, origin=0):
    """(x, y) local of a routing-grid point whose Via1 Metal1 lies inside one of boxes, or None."""
    for box in boxes:
        for x in grid_columns(origin, box.left - origin, box.right - origin):
            absolute = x + origin
            for y in range(ceil_to(box.bottom, PITCH_Y), box.top + 1, PITCH_Y):
                for reach_x, reach_y in ((VIA_NARROW, VIA_LONG), (VIA_LONG, VIA_NARROW)):
                    if (box.left <= absolute - reach_x and absolute + reach_x <= box.right
                            and box.bottom <= y - reach_y and y + reach_y <= box.top):
                        return x, y
    return None


def clearances(room):
    """Least local x of the left edge of each layer's shapes: the side clearance, unless a row gives less or more."""
    found = {key: SIDE for key in ("activ", "poly", "metal1", "pad")}
    found.update(room or {})
    return found


def narrower(best, found):
    """The plan of the two whose extent, its first item, is less; the earlier one on a tie."""
    return found if best is None or found[0] < best[0] else best


def check_access(drawn, pins, origin):
    for name in pins:
        if access_point(drawn.pins[name], origin) is None:
            raise ValueError(f"{drawn.name}: pin {name} has no access point on the routing grid")


# ------------------------------------------------------------------------------
# Diffusion rows
# ------------------------------------------------------------------------------

def contact_rows(kind, width):
    """Bottoms of the contacts in a column of an n- or p-type device width nm wide."""
    tall = max(width, DOGBONE)
    if kind == "n":
        first = NMOS_BOTTOM + ACTIV_OVER_CONTACT
        last = min(NMOS_BOTTOM + tall - ACTIV_OVER_CONTACT, NMOS_CONTACT_TOP) - CONTACT
        bottoms = list(range(first, last + 1, CONTACT_PITCH))
    else:
        first = PMOS_TOP - ACTIV_OVER_CONTACT - CONTACT
        last = PMOS_TOP - tall + ACTIV_OVER_CONTACT
        bottoms = list(range(first, last - 1, -CONTACT_PITCH))
    if not bottoms:
        raise ValueError(f"no contact fits a {kind}-type column {width} nm wide")
    return bottoms


def diffusion(canvas, kind, columns, width):
    """One Activ row through the contact columns; returns (lowest contact bottom, highest contact top)."""
    tall = max(width, DOGBONE)
    if kind == "n":
        channel, pads = (NMOS_BOTTOM, NMOS_BOTTOM + width), (NMOS_BOTTOM, NMOS_BOTTOM + tall)
    else:
        channel, pads = (PMOS_TOP - width, PMOS_TOP), (PMOS_TOP - tall, PMOS_TOP)
    bottoms = contact_rows(kind, width)
    canvas.box("activ", columns[0] - REACH, channel[0], columns[-1] + REACH, channel[1])
    for column in columns:
        if tall > width:
            canvas.box("activ", column - REACH, pads[0], column + REACH, pads[1])
        for bottom in bottoms:
            canvas.box("cont", column - HALF, bottom, column + HALF, bottom + CONTACT)
    return min(bottoms), max(bottoms) + CONTACT


# ------------------------------------------------------------------------------
# jd_invstk
# ------------------------------------------------------------------------------

def invstk_plan(stack, wn, wp, l, nf, origin, access, room):
    """Source column, input contact and output grid column of the narrowest jd_invstk.

    The input pad lies over the first source column between its straps to the
    rails, or left of it, and always left of the first drain. Returns (extent,
    first column, input contact x, grid x of Y or None).
    """
    gap = DOGBONE_GAP if min(wn, wp) < DOGBONE else CONTACT_TO_GATE
    pitch = 2 * HALF + 2 * gap + stack * l + (stack - 1) * GATE_SPACE
    lowest = max(room["activ"] + REACH, room["metal1"] + HALF)
    nearest = max(room["poly"] + POLY_PAD, room["pad"] + PAD_HALF)
    best = None
    for step in SEARCH:
        first = lowest + step
        columns = [first + finger * pitch for finger in range(nf + 1)]
        if best is not None and columns[-1] + REACH + SIDE >= best[0]:
            break
        drain = columns[1]
        contacts = grid_columns(origin, nearest, min(drain, nearest + PITCH_X)) if "A" in access else [nearest]
        for contact in contacts:
            pad_right = max(contact + PAD_HALF, contact + VIA_NARROW)
            grids = grid_columns(origin, drain - PITCH_X, drain + PITCH_X) if "Y" in access else [None]
            for grid in grids:
                left, right = tab(drain, grid)
                if left < pad_right + METAL_SPACE:
                    continue
                rightmost = max([columns[-1] + REACH, right, contact + POLY_PAD]
                                + [column + PIN_HALF for column in columns[1::2]])
                best = narrower(best, (rightmost + SIDE, first, contact, grid))
        if best is not None and not access:
            break
    if best is None:
        raise ValueError("jd_invstk: no placement of the input pad and output strip fits")
    return best


def invstk(canvas, stack, wn, wp, l, nf, standalone=True, access=None, room=None):
    """stack PMOS in series from VDD to Y and stack NMOS from Y to VSS, nf fingers, all gates on A.

    access names the pins that must hold a via on the routing grid (every pin
    when standalone). room gives the least left edge of each layer when the
    primitive is packed in a row; its key pad is for the input pad alone.
    """
    wn, wp, l = nm(wn), nm(wp), nm(l)
    access = ("A", "Y") if access is None and standalone else tuple(access or ())
    extent, first, contact, grid = invstk_plan(stack, wn, wp, l, nf, canvas.origin, access, clearances(room))
    gap = DOGBONE_GAP if min(wn, wp) < DOGBONE else CONTACT_TO_GATE
    pitch = 2 * HALF + 2 * gap + stack * l + (stack - 1) * GATE_SPACE
    columns = [first + finger * pitch for finger in range(nf + 1)]
    drains, sources = columns[1::2], columns[0::2]
    width = sites(extent) * SITE
    if standalone:
        frame(canvas, width)

    # devices
    n_low, n_high = diffusion(canvas, "n", columns, wn)
    p_low, p_high = diffusion(canvas, "p", columns, wp)
    gates = [columns[finger] + HALF + gap + index * (l + GATE_SPACE) for finger in range(nf) for index in range(stack)]
    for gate in gates:
        canvas.box("poly", gate, NMOS_BOTTOM - END_CAP, gate + l, PMOS_TOP + END_CAP)

    # input: strap, contact and pad
    canvas.box("poly", min(contact - POLY_PAD, gates[0]), STRAP_BOTTOM, max(contact + POLY_PAD, gates[-1] + l), STRAP_TOP)
    canvas.box("cont", contact - HALF, INPUT_CONTACT, contact + HALF, INPUT_CONTACT + CONTACT)
    canvas.pin("A", contact - PAD_HALF, PAD_BOTTOM, max(contact + PAD_HALF, contact + VIA_NARROW), PAD_TOP)
    canvas.label("A", contact, PAD_GRID_Y)

    # sources to the rails
    for column in sources:
        canvas.box("metal1", column - HALF, 0, column + HALF, n_high + METAL_END)
        canvas.box("metal1", column - HALF, p_low - METAL_END, column + HALF, nm(tech.ROW_HEIGHT))

    # drains joined on Y
    for column in drains:
        canvas.pin("Y", column - PIN_HALF, n_low - METAL_END, column + PIN_HALF, p_high + METAL_END)
    # Several drains are joined across the pad row, which then holds the access
    # point, and a tab on the first would leave slivers in the pin.
    if len(drains) > 1:
        canvas.pin("Y", drains[0] - PIN_HALF, JOIN_BOTTOM, drains[-1] + PIN_HALF, JOIN_TOP)
        canvas.label("Y", drains[0], PAD_GRID_Y)
    else:
        if grid is not None:
            left, right = tab(drains[0], grid)
            canvas.pin("Y", left, PAD_BOTTOM, right, PAD_TOP)
        canvas.label("Y", grid if grid is not None else drains[0], PAD_GRID_Y)

    if standalone:
        outline(canvas, width)
    drawn = Drawn("jd_invstk", width, canvas.pins, gates, extent)
    check_access(drawn, access, canvas.origin)
    return drawn


# ------------------------------------------------------------------------------
# jd_tgate
# ------------------------------------------------------------------------------

def tgate_plan(wn, wp, l, origin, access, room):
    """A column, and the contact column of EN and EN_N right of Y, of the narrowest jd_tgate.

    Returns (extent, A column, enable contact x, grid x of A, grid x of Y).
    """
    gap = DOGBONE_GAP if min(wn, wp) < DOGBONE else CONTACT_TO_GATE
    pitch = 2 * HALF + 2 * gap + l
    lowest = max(room["activ"] + REACH, room["metal1"] + PIN_HALF, room["poly"] - HALF - gap)
    best = None
    for step in SEARCH:
        a_column = lowest + step
        y_column = a_column + pitch
        if best is not None and y_column + REACH + POLY_TO_ACTIV + 2 * POLY_PAD + SIDE >= best[0]:
            break
        a_grids = grid_columns(origin, a_column - PITCH_X, a_column + PITCH_X) if "A" in access else [None]
        for a_grid in a_grids:
            a_tab = tab(a_column, a_grid)
            if a_tab[0] < room["metal1"]:
                continue
            y_grids = grid_columns(origin, y_column - PITCH_X, y_column + PITCH_X) if "Y" in access else [None]
            for y_grid in y_grids:
                y_tab = tab(y_column, y_grid)
                if min(y_column - PIN_HALF, y_tab[0]) < max(a_column + PIN_HALF, a_tab[1]) + METAL_SPACE:
                    continue
                lowest_enable = max(y_column + REACH + POLY_TO_ACTIV + POLY_PAD, y_tab[1] + METAL_SPACE + PIN_HALF)
                if "EN" in access or "EN_N" in access:
                    enables = grid_columns(origin, lowest_enable, lowest_enable + PITCH_X)
                else:
                    enables = [lowest_enable]
                for enable in enables:
                    best = narrower(best, (enable + POLY_PAD + SIDE, a_column, enable, a_grid, y_grid))
        if best is not None and not access:
            break
    if best is None:
        raise ValueError("jd_tgate: no placement of the pins fits")
    return best


def tgate(canvas, wn, wp, l, standalone=True, access=None, room=None):
    """An NMOS on EN and a PMOS on EN_N in parallel between A and Y; access and room as for invstk."""
    wn, wp, l = nm(wn), nm(wp), nm(l)
    access = ("A", "Y", "EN", "EN_N") if access is None and standalone else tuple(access or ())
    extent, a_column, enable, a_grid, y_grid = tgate_plan(wn, wp, l, canvas.origin, access, clearances(room))
    gap = DOGBONE_GAP if min(wn, wp) < DOGBONE else CONTACT_TO_GATE
    y_column = a_column + 2 * HALF + 2 * gap + l
    gate = a_column + HALF + gap
    width = sites(extent) * SITE
    if standalone:
        frame(canvas, width)

    # devices
    n_low, n_high = diffusion(canvas, "n", [a_column, y_column], wn)
    p_low, p_high = diffusion(canvas, "p", [a_column, y_column], wp)

    # EN: NMOS gate up to a bar under Y, down the contact column to its contact
    canvas.box("poly", gate, NMOS_BOTTOM - END_CAP, gate + l, EN_BAR[1])
    canvas.box("poly", gate, EN_BAR[0], enable + POLY_PAD, EN_BAR[1])
    canvas.box("poly", enable - POLY_PAD, EN_CONTACT - POLY_PAD, enable + POLY_PAD, EN_BAR[1])
    canvas.box("cont", enable - HALF, EN_CONTACT - HALF, enable + HALF, EN_CONTACT + HALF)

    # EN_N: PMOS gate down to a bar under Y, up the contact column to its contact
    canvas.box("poly", gate, EN_N_BAR[0], gate + l, PMOS_TOP + END_CAP)
    canvas.box("poly", gate, EN_N_BAR[0], enable + POLY_PAD, EN_N_BAR[1])
    canvas.box("poly", enable - POLY_PAD, EN_N_BAR[0], enable + POLY_PAD, EN_N_CONTACT + POLY_PAD)
    canvas.box("cont", enable - HALF, EN_N_CONTACT - HALF, enable + HALF, EN_N_CONTACT + HALF)

    # pins
    low, high = n_low - METAL_END, p_high + METAL_END
    for name, column, grid in (("A", a_column, a_grid), ("Y", y_column, y_grid)):
        canvas.pin(name, column - PIN_HALF, low, column + PIN_HALF, high)
        if grid is not None:
            left, right = tab(column, grid)
            canvas.pin(name, left, PAD_BOTTOM, right, PAD_TOP)
    canvas.pin("EN", enable - PIN_HALF, EN_PIN[0], enable + PIN_HALF, EN_PIN[1])
    canvas.pin("EN_N", enable - PIN_HALF, EN_N_PIN[0], enable + PIN_HALF, EN_N_PIN[1])
    canvas.label("A", a_grid if a_grid is not None else a_column, PAD_GRID_Y)
    canvas.label("Y", y_grid if y_grid is not None else y_column, PAD_GRID_Y)
    canvas.label("EN", enable, EN_CONTACT)
    canvas.label("EN_N", enable, EN_N_CONTACT)

    if standalone:
        outline(canvas, width)
    drawn = Drawn("jd_tgate", width, canvas.pins, [gate], extent)
    check_access(drawn, access, canvas.origin)
    return drawn


# ------------------------------------------------------------------------------
# jd_tap
# ------------------------------------------------------------------------------

def tap(canvas, sites, standalone=True, access=None, room=None):
    """Substrate and NWell ties under the rails, sites wide."""
    width = sites * SITE
    if standalone:
        frame(canvas, width)
        outline(canvas, width)
    return Drawn("jd_tap", width, canvas.pins, extent=width)
