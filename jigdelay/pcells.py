# ==============================================================================
# pcells.py              gdsfactory cells of the three primitives
# ==============================================================================

import gdsfactory as gf
import ihp

from . import tech, units
from .draw import primitives
from .draw.canvas import Canvas

_LAYERS = {}


def layers():
    if not _LAYERS:
        _LAYERS.update(tech.gdsfactory_layer_map())
    return _LAYERS


# gdsfactory would otherwise take the kit named by $PDK in the environment
ihp.PDK.activate()


def _component(draw, params):
    component = gf.Component()
    drawn = draw(Canvas(component.kdb_cell, layers()), **params)
    pin_layer = layers()["metal1_pin"]
    for name, shapes in drawn.pins.items():
        box = shapes[0]
        centre = ((box.left + box.right) / 2000, (box.bottom + box.top) / 2000)
        component.add_port(name, center=centre, width=min(box.width(), box.height()) / 1000,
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
