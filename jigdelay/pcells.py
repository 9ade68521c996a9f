# ==============================================================================
# pcells.py              gdsfactory cells of the three primitives
# ==============================================================================

import gdsfactory as gf
import ihp
import klayout.db as db

from . import tech, units
from .draw import primitives
from .draw.canvas import GRID_NM, Canvas

_LAYERS = {}


def layers():
    if not _LAYERS:
        _LAYERS.update(tech.gdsfactory_layer_map())
    return _LAYERS


# gdsfactory would otherwise take the kit named by $PDK in the environment
ihp.PDK.activate()


def _rectangles(shape):
    """Boxes that make up a pin shape (box or Manhattan polygon), in nm."""
    for polygon in db.Region(shape).each():
        if polygon.is_box():
            yield polygon.bbox()
            continue
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if piece.is_box():
                yield piece.bbox()


def _port(name, shapes):
    """Centre and width in nm of a port inside the pin's widest box.

    A box an odd number of grid steps wide has its centre off the grid, and
    gdsfactory refuses a port of odd width in database units. The port is
    centred on the box centre rounded down to the grid, with a width of an
    even number of grid steps.
    """
    best = None
    for box in (box for shape in shapes for box in _rectangles(shape)):
        x = (box.left + box.right) // (2 * GRID_NM) * GRID_NM
        y = (box.bottom + box.top) // (2 * GRID_NM) * GRID_NM
        half = min(x - box.left, box.right - x, box.height() // 2) // GRID_NM * GRID_NM
        if best is None or (half, box.area()) > best[0]:
            best = ((half, box.area()), (x, y), 2 * half)
    if best is None or best[2] <= 0:
        raise ValueError(f"pin {name}: no shape is wide enough for a port on the {GRID_NM} nm grid")
    return best[1], best[2]


def _component(draw, params):
    component = gf.Component()
    drawn = draw(Canvas(component.kdb_cell, layers()), **params)
    pin_layer = layers()["metal1_pin"]
    for name, shapes in drawn.pins.items():
        (x, y), width = _port(name, shapes)
        component.add_port(name, center=(x / 1000, y / 1000), width=width / 1000,
                           orientation=90, layer=pin_layer, port_type="electrical")
    component.info["width_um"] = drawn.width / 1000
    component.info["sites"] = drawn.width // round(tech.SITE_WIDTH * 1000)
    return component


@gf.cell
def jd_invstk(stack: int = 1, wn: float = 0.3, wp: float = 0.5, l: float = 0.13, nf: int = 1) -> gf.Component:
    """stack sg13_lv_pmos and stack sg13_lv_nmos in series, all gates on A."""
    return _component(primitives.invstk, units.invstk(stack=stack, wn=wn, wp=wp, l=l, nf=nf))


@gf.cell
def jd_tgate(wn: float = 0.3, wp: float = 0.5, l: float = 0.13) -> gf.Component:
    """sg13_lv_nmos on EN and sg13_lv_pmos on EN_N in parallel between A and Y."""
    return _component(primitives.tgate, units.tgate(wn=wn, wp=wp, l=l))


@gf.cell
def jd_tap(sites: int = 1) -> gf.Component:
    """Substrate and NWell ties under the rails."""
    return _component(primitives.tap, units.tap(sites=sites))
