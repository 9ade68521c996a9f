# ==============================================================================
# assembly.py            primitives packed in one row and wired
# ==============================================================================

from dataclasses import dataclass, field

from .. import tech
from ..draw import primitives
from ..draw.canvas import GRID_NM, Canvas, nm
from ..draw.primitives import Drawn, ceil_to
from ..draw.row import SITE, frame, outline, sites

VIA = nm(tech.RULES["V1.a"])
METAL2 = nm(tech.RULES["M2.a"])
METAL2_SPACE = nm(tech.RULES["M2.b"])
METAL2_END = nm(tech.RULES["M2.c1"])
METAL2_SIDE = nm(tech.METAL2_SIDE)

# Space between the shapes of neighbouring primitives, by layer of the left and
# of the right one. Metal1 keeps M1.e, because the outer strips of a primitive
# run the full device height.
PACKING = {
    ("activ", "activ"): nm(tech.RULES["Act.b"]),
    ("poly", "poly"): nm(tech.RULES["Gat.b"]),
    ("activ", "poly"): nm(tech.RULES["Gat.d"]),
    ("poly", "activ"): nm(tech.RULES["Gat.d"]),
    ("metal1", "metal1"): nm(tech.RULES["M1.e"]),
}
PACKING_TRIES = 20


@dataclass
class Cell(Drawn):
    """A finished cell, with the LEF direction of each port and the primitives it holds as (name, parameters)."""
    directions: dict = field(default_factory=dict)
    parts: list = field(default_factory=list)


class Row:
    """Primitives packed left to right at the kit's spacing in one cell, drawn flat without their own labels.

    Rails, ties and wells are drawn once over the whole cell, which is rounded
    up to whole sites when it is finished.
    """

    def __init__(self, cell, layers):
        self.canvas = Canvas(cell, layers, labels=True)
        self.right = 0
        self.floor = 0
        self.edges = {}
        self.parts = []
        self.tracks = {}

    @property
    def width(self):
        return sites(self.right) * SITE

    def add(self, primitive, access=(), joined=False, **params):
        """Place a primitive against the ones before it.

        access names its pins that become cell pins. joined says that the
        input pad of a jd_invstk is wired to the output just left of it, so the
        pad may come nearer to it than the Metal1 space.
        """
        draw = getattr(primitives, primitive)
        if primitive == "tap":
            origin, room = ceil_to(self.right, SITE), None
        else:
            origin, room = self.packed(draw, access, joined, params)
        canvas = self.canvas.moved(origin)
        drawn = draw(canvas, standalone=False, access=access, room=room, **params)
        for key, (low, high) in canvas.extents.items():
            self.edges[key] = max(self.edges.get(key, high), high)
        self.right = max(self.right, origin + drawn.extent)
        if primitive == "tap":
            self.floor = self.right
        self.parts.append((primitive, dict(params)))
        return drawn

    def limits(self):
        """Least absolute left edge of each layer of the next primitive."""
        found = {}
        for (before, after), space in PACKING.items():
            if before in self.edges:
                found[after] = max(found.get(after, self.floor), self.edges[before] + space)
        return found

    def packed(self, draw, access, joined, params):
        """(origin, room) of the next primitive, packed at the spaces of PACKING to every shape placed before."""
        limits = self.limits()
        if not limits:
            return self.floor, None
        origin = max(self.floor, min(limits.values()) - primitives.SIDE) // GRID_NM * GRID_NM
        for _ in range(PACKING_TRIES):
            room = {key: limit - origin for key, limit in limits.items()}
            room["pad"] = primitives.SIDE if joined else room.get("metal1", primitives.SIDE)
            sketch = Canvas.sketch(origin)
            drawn = draw(sketch, standalone=False, access=access, room=room, **params)
            pad = drawn.pins.get("A", []) if joined else []
            short = 0
            for key, limit in limits.items():
                lefts = [box.left for layer, box in sketch.boxes if layer == key and box not in pad]
                if lefts:
                    short = max(short, limit - min(lefts))
            if short <= 0:
                return origin, room
            origin += ceil_to(short, GRID_NM)
        raise ValueError(f"no packed place found in {PACKING_TRIES} tries")

    def reserve(self, key, right):
        """Pack the next primitive against a wire on layer key that reaches right."""
        self.edges[key] = max(self.edges.get(key, right), right)
        self.right = max(self.right, right + primitives.SIDE)

    def wire(self, left, right, bottom, top):
        """Metal1 inside the cell, on no pin unless a port names the box returned."""
        return self.canvas.box("metal1", left, bottom, right, top)

    def chain_input(self, source, target):
        """Y of one jd_invstk to A of the next, across the input pad band."""
        strip, pad = max(source.pins["Y"], key=lambda shape: shape.right), target.pins["A"][0]
        self.wire(strip.left, pad.right, pad.bottom, pad.top)

    def via(self, x, y):
        """Via1 centred on (x, y); the Metal1 below and the Metal2 above are drawn apart."""
        half = VIA // 2
        self.canvas.box("via1", x - half, y - half, x + half, y + half)

    def track(self, y, points):
        """Metal2 along y through a Via1 at each x of points, with end caps past the outer vias."""
        reach = VIA // 2 + METAL2_END
        left, right = min(points) - reach, max(points) + reach
        for other_left, other_right in self.tracks.get(y, []):
            if left < other_right + METAL2_SPACE and other_left < right + METAL2_SPACE:
                raise ValueError(f"Metal2 at y = {y} nm from {left} to {right} nm runs into {other_left} to {other_right} nm")
        self.tracks.setdefault(y, []).append((left, right))
        for x in points:
            self.via(x, y)
        self.canvas.box("metal2", left, y - METAL2 // 2, right, y + METAL2 // 2)

    def finish(self, name, ports):
        """Outline, pin shapes and labels. ports: {port: (shapes, label point, direction)}."""
        canvas = self.canvas
        for y, spans in self.tracks.items():
            for left, right in spans:
                if left < METAL2_SIDE or right > self.width - METAL2_SIDE:
                    raise ValueError(f"Metal2 at y = {y} nm from {left} to {right} nm lies within "
                                     f"{METAL2_SIDE} nm of a side of {name}")
        frame(canvas, self.width)
        outline(canvas, self.width)
        directions = {}
        for port, (shapes, point, direction) in ports.items():
            for shape in shapes:
                canvas.box("metal1_pin", shape.left, shape.bottom, shape.right, shape.top)
            canvas.pins[port] = list(shapes)
            canvas.label(port, *point)
            directions[port] = direction
        directions.update(VDD="INOUT", VSS="INOUT")
        return Cell(name, self.width, canvas.pins, directions=directions, parts=self.parts)


def label_point(shapes):
    """The first routing-grid point of a pin where a Via1 fits."""
    point = primitives.access_point(shapes)
    if point is None:
        raise ValueError("no routing-grid point of the pin holds a Via1")
    return point
