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


DECLARATIONS = {declaration.title: declaration for declaration in (JdInvstk, JdTgate, JdTap)}


def register():
    library = pya.Library()
    library.description = "jigdelay primitives for IHP SG13G2"
    library.technology = TECHNOLOGY
    for declaration in DECLARATIONS.values():
        library.layout().register_pcell(declaration.title, declaration())
    library.register(LIBRARY)
    return library


# ------------------------------------------------------------------------------
# Checked placement
# ------------------------------------------------------------------------------

def _drawn(layout, cell):
    return any(not pya.Region(cell.begin_shapes_rec(index)).is_empty() for index in layout.layer_indexes())


def place(layout, parent, name, params, trans=None):
    """Instance of primitive name in parent, raising where KLayout would not.

    KLayout ignores a parameter name that the PCell does not declare, and turns
    a refused value into an empty cell with the error as text on its error
    layer. Every name and value is therefore checked before the variant is made.
    """
    library = pya.Library.library_by_name(LIBRARY, TECHNOLOGY)
    if library is None:
        raise RuntimeError(f"library {LIBRARY} is not registered for {TECHNOLOGY}; "
                           "put the project's klayout folder on KLAYOUT_PATH")
    if layout.technology_name != TECHNOLOGY:
        raise ValueError(f"layout technology is '{layout.technology_name}' and {LIBRARY} is registered "
                         f"for {TECHNOLOGY}; set layout.technology_name = '{TECHNOLOGY}'")
    declaration = library.layout().pcell_declaration(name)
    if declaration is None or name not in DECLARATIONS:
        raise ValueError(f"{name}: no such primitive in {LIBRARY}; the primitives are {', '.join(DECLARATIONS)}")

    # names, then values
    known = [parameter.name for parameter in declaration.get_parameters()]
    unknown = [key for key in params if key not in known]
    if unknown:
        raise ValueError(f"{name}: unknown parameter {', '.join(map(repr, unknown))}; "
                         f"the parameters are {', '.join(known)}")
    values = {key: str(value) for key, value in params.items()}
    DECLARATIONS[name].parse({**DECLARATIONS[name].defaults, **values})

    # variant and instance
    variant = layout.create_cell(name, LIBRARY, values)
    if variant is None:
        raise RuntimeError(f"{name}: KLayout made no variant of {LIBRARY}.{name}")
    if not _drawn(layout, variant):
        errors = [shape.text_string for shape in variant.shapes(layout.error_layer()).each() if shape.is_text()]
        layout.delete_cell(variant.cell_index())
        reason = errors[0].splitlines()[0] if errors else "no shapes"
        raise RuntimeError(f"{name}: the variant for {values} is empty ({reason})")
    if isinstance(trans, (pya.DTrans, pya.DCplxTrans)):
        return parent.insert(pya.DCellInstArray(variant.cell_index(), trans))
    return parent.insert(pya.CellInstArray(variant.cell_index(), trans or pya.Trans()))
