# ==============================================================================
# klayout_library.py     library jigdelay for KLayout, technology sg13g2
# ==============================================================================

import pya

from . import tech, units
from .draw import primitives
from .draw.canvas import Canvas

LIBRARY = "jigdelay"
TECHNOLOGY = "sg13g2"


class _Primitive(pya.PCellDeclarationHelper):
    """String parameters parsed by jigdelay.units; the kernel draws the cell."""

    defaults = {}

    def __init__(self):
        super().__init__()
        for name, value in self.defaults.items():
            self.param(name, self.TypeString, name, default=value)

    def display_text_impl(self):
        values = ", ".join(f"{name}={getattr(self, name)}" for name in self.defaults)
        return f"{self.title}({values})"

    def produce_impl(self):
        params = self.parse({name: getattr(self, name) for name in self.defaults})
        self.draw(Canvas(self.cell, tech.lyp_layer_map()), **params)


class JdInvstk(_Primitive):
    title = "jd_invstk"
    defaults = {"stack": "1", "wn": "0.3u", "wp": "0.5u", "l": "0.13u", "nf": "1"}
    parse = staticmethod(lambda values: units.invstk(**values))
    draw = staticmethod(primitives.invstk)


class JdTgate(_Primitive):
    title = "jd_tgate"
    defaults = {"wn": "0.3u", "wp": "0.5u", "l": "0.13u"}
    parse = staticmethod(lambda values: units.tgate(**values))
    draw = staticmethod(primitives.tgate)


class JdTap(_Primitive):
    title = "jd_tap"
    defaults = {"sites": "1"}
    parse = staticmethod(lambda values: units.tap(**values))
    draw = staticmethod(primitives.tap)


def register():
    library = pya.Library()
    library.description = "jigdelay primitives for IHP SG13G2"
    library.technology = TECHNOLOGY
    for declaration in (JdInvstk, JdTgate, JdTap):
        library.layout().register_pcell(declaration.title, declaration())
    library.register(LIBRARY)
    return library
