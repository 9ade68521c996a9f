# ==============================================================================
# row.py                 rails, well ties and outline of a row cell
# ==============================================================================

from .. import tech
from .canvas import nm

SITE = nm(tech.SITE_WIDTH)
HEIGHT = nm(tech.ROW_HEIGHT)
CONTACT = nm(tech.RULES["Cnt.a"])


def sites(width):
    """Whole sites that hold width nm."""
    return -(-width // SITE)


def frame(canvas, width):
    """Rails with their ties, wells and implants over a cell width nm wide."""
    if width % SITE:
        raise ValueError(f"cell width {width} nm is not a whole number of sites")

    # rails
    canvas.box("metal1", 0, nm(tech.VSS_RAIL[0]), width, nm(tech.VSS_RAIL[1]))
    canvas.box("metal1", 0, nm(tech.VDD_RAIL[0]), width, nm(tech.VDD_RAIL[1]))

    # substrate tie under VSS, NWell tie under VDD
    canvas.box("activ", 0, nm(tech.SUBSTRATE_TIE[0]), width, nm(tech.SUBSTRATE_TIE[1]))
    canvas.box("activ", 0, nm(tech.NWELL_TIE[0]), width, nm(tech.NWELL_TIE[1]))
    over = nm(tech.PSD_OVER_SIDE)
    canvas.box("psd", -over, nm(tech.TIE_PSD[0]), width + over, nm(tech.TIE_PSD[1]))
    for site in range(width // SITE):
        centre = site * SITE + SITE // 2
        for tie in (tech.SUBSTRATE_TIE, tech.NWELL_TIE):
            middle = nm((tie[0] + tie[1]) / 2)
            canvas.box("cont", centre - CONTACT // 2, middle - CONTACT // 2, centre + CONTACT // 2, middle + CONTACT // 2)

    # NWell and the PMOS implant
    side = nm(tech.NWELL_OVER_SIDE)
    canvas.box("nwell", -side, nm(tech.NWELL_BOTTOM), width + side, nm(tech.NWELL_TOP))
    canvas.box("psd", -over, nm(tech.PMOS_PSD[0]), width + over, nm(tech.PMOS_PSD[1]))


def outline(canvas, width):
    """prBoundary, rail pins and rail labels of a finished cell."""
    canvas.box("boundary", 0, 0, width, HEIGHT)
    for name, rail in (("VSS", tech.VSS_RAIL), ("VDD", tech.VDD_RAIL)):
        bottom, top = nm(rail[0]), nm(rail[1])
        canvas.pins.setdefault(name, []).append(canvas.box("metal1_pin", 0, bottom, width, top))
        canvas.label(name, width // 2, (bottom + top) // 2)
