# ==============================================================================
# lef.py                 LEF abstract from a cell's layout
# ==============================================================================

import klayout.db as db

from .. import tech

GENERATOR = "jigdelay.views.lef"
POWER = {"VDD": "POWER", "VSS": "GROUND"}

# Conductors joined by a cut, for tracing a pin's net down to gates and diffusion
LINKS = (("metal1", "cont"), ("cont", "poly"), ("cont", "diffusion"), ("metal1", "via1"), ("via1", "metal2"))


def _um(value):
    text = f"{value / 1000:.3f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def _um2(area):
    """An area in nm2 as um2, exact on the 1 nm database unit."""
    return f"{area / 1e6:.6f}".rstrip("0").rstrip(".")


def _tiling(region, mode):
    boxes = []
    for polygon in region.merged().decompose_trapezoids_to_region(mode).each():
        if not polygon.is_box():
            raise ValueError(f"shape {polygon} is not Manhattan")
        boxes.append(polygon.bbox())
    return sorted(boxes, key=lambda box: (box.bottom, box.left, box.top, box.right))


def _rects(region):
    """Rectangles that tile a Manhattan region, in a fixed order.

    KLayout's trapezoid split leaves a sliver where a tab steps out a few nm
    past a strip, so the split into horizontal bands is taken instead wherever
    its narrowest rectangle is wider.
    """
    tilings = [_tiling(region, db.Polygon.TD_htrapezoids), _tiling(region, db.Polygon.TD_simple)]
    narrowest = [min((min(box.width(), box.height()) for box in boxes), default=0) for boxes in tilings]
    return tilings[1] if narrowest[1] > narrowest[0] else tilings[0]


def read(gds, name, layers=None):
    """(layout, cell, layer indices) of one cell of a GDS file."""
    layers = layers or tech.lyp_layer_map()
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise ValueError(f"cannot read the layout {gds}: {error}") from error
    cell = layout.cell(name)
    if cell is None:
        raise ValueError(f"{gds} holds no cell {name}")
    return layout, cell, {key: layout.layer(*numbers) for key, numbers in layers.items()}


def conductors(cell, index):
    """Merged regions of every layer that carries a net; diffusion is Activ outside GatPoly."""
    found = {key: db.Region(cell.begin_shapes_rec(index[key])).merged()
             for key in ("metal1", "cont", "poly", "activ", "via1", "metal2")}
    found["diffusion"] = (found["activ"] - found["poly"]).merged()
    return found


def trace(layers, seed):
    """{layer: region} of the net that holds the Metal1 seed, grown across every link."""
    net = {key: db.Region() for key in layers}
    net["metal1"] = layers["metal1"].interacting(seed)
    grown = True
    while grown:
        grown = False
        for first, second in LINKS:
            for source, target in ((first, second), (second, first)):
                reached = layers[target].overlapping(net[source])
                if not (reached - net[target]).is_empty():
                    net[target] = (net[target] + reached).merged()
                    grown = True
    return net


def antenna(layers, net, where):
    """(gate area, diffusion area) in nm2 of a traced net."""
    for contact in net["cont"].each():
        lands = db.Region(contact)
        on_poly = not (layers["poly"] & lands).is_empty()
        on_diffusion = not (layers["diffusion"] & lands).is_empty()
        if on_poly == on_diffusion:
            spot = contact.bbox().center()
            landing = "both GatPoly and Activ" if on_poly else "neither GatPoly nor Activ"
            raise ValueError(f"{where}: Cont at ({spot.x}, {spot.y}) nm lands on {landing}")
    gate = (net["poly"] & layers["activ"]).area()
    return gate, net["diffusion"].area()


def abstract(gds, name, directions, layers=None):
    """{size, pins: {name: {direction, rects, gate_area, diff_area}}, obstructions} from the drawn shapes, areas in nm2."""
    layout, cell, index = read(gds, name, layers)
    if layout.dbu != tech.DBU:
        raise ValueError(f"{gds}: database unit {layout.dbu}, expected {tech.DBU}")
    boundary = db.Region(cell.begin_shapes_rec(index["boundary"])).bbox()
    if boundary.empty():
        raise ValueError(f"{gds}: {name} has no prBoundary")
    if boundary.left != 0 or boundary.bottom != 0:
        raise ValueError(f"{gds}: {name} does not start at its origin")

    metal = db.Region(cell.begin_shapes_rec(index["metal1"])).merged()
    pin_shapes = db.Region(cell.begin_shapes_rec(index["metal1_pin"]))
    labels = {}
    for shape in cell.shapes(index["metal1_label"]).each():
        if shape.is_text():
            labels.setdefault(shape.text.string, []).append(shape.text.trans.disp)

    wiring = conductors(cell, index)
    pins, claimed = {}, db.Region()
    for pin, direction in directions.items():
        points = labels.get(pin)
        if not points:
            raise ValueError(f"{gds}: {name} has no label {pin} on Metal1")
        marked = db.Region([polygon for polygon in pin_shapes.each()
                            if any(polygon.inside(point) or polygon.bbox().contains(point) for point in points)])
        if marked.is_empty():
            raise ValueError(f"{gds}: label {pin} of {name} lies on no pin shape")
        net = metal.interacting(marked)
        pins[pin] = {"direction": direction, "rects": _rects(net), "gate_area": 0, "diff_area": 0}
        if pin not in POWER:
            gate, diffusion = antenna(wiring, trace(wiring, marked), f"{gds}: pin {pin} of {name}")
            pins[pin].update(gate_area=gate, diff_area=diffusion)
        claimed += net
    obstructions = _rects(metal - claimed)
    metal2 = db.Region(cell.begin_shapes_rec(index["metal2"])).merged()
    return {"width": boundary.width(), "height": boundary.height(), "pins": pins,
            "obstructions": obstructions, "metal2": _rects(metal2)}


def write(gds, name, directions, path, layers=None):
    """A LEF file for one cell, CoreSite, Metal1 pins and obstructions."""
    view = abstract(gds, name, directions, layers)
    lines = [f"# Generated by {GENERATOR} from the layout of {name}; do not edit.",
             "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {name}", "  CLASS CORE ;", "  ORIGIN 0 0 ;", f"  FOREIGN {name} 0 0 ;",
             f"  SIZE {_um(view['width'])} BY {_um(view['height'])} ;", "  SYMMETRY X Y ;",
             f"  SITE {tech.SITE_NAME} ;"]
    for pin, entry in view["pins"].items():
        lines += [f"  PIN {pin}", f"    DIRECTION {entry['direction']} ;",
                  f"    USE {POWER.get(pin, 'SIGNAL')} ;"]
        if pin in POWER:
            lines.append("    SHAPE ABUTMENT ;")
        if entry["diff_area"]:
            lines.append(f"    ANTENNADIFFAREA {_um2(entry['diff_area'])} LAYER Metal1 ;")
        if entry["gate_area"]:
            lines += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {_um2(entry['gate_area'])} LAYER Metal1 ;"]
        lines += ["    PORT", "      LAYER Metal1 ;"]
        lines += [f"        RECT {_um(box.left)} {_um(box.bottom)} {_um(box.right)} {_um(box.top)} ;" for box in entry["rects"]]
        lines += ["    END", f"  END {pin}"]
    if view["obstructions"] or view["metal2"]:
        lines.append("  OBS")
        for layer, boxes in (("Metal1", view["obstructions"]), ("Metal2", view["metal2"])):
            if boxes:
                lines.append(f"    LAYER {layer} ;")
                lines += [f"      RECT {_um(box.left)} {_um(box.bottom)} {_um(box.right)} {_um(box.top)} ;" for box in boxes]
        lines.append("  END")
    lines += [f"END {name}", "", "END LIBRARY", ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return view
