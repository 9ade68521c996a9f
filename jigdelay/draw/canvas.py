# ==============================================================================
# canvas.py              shapes, pins and labels in nanometres
# ==============================================================================

import klayout.db as db

from .. import tech

NM = 1000
GRID_NM = round(tech.GRID * NM)


def nm(microns):
    return round(microns * NM)


class OffGrid(ValueError):
    pass


class Canvas:
    """A klayout.db cell drawn at an x offset, with coordinates in integer nanometres.

    Every box is also recorded in extents, {layer key: (left, right)} in the
    cell's coordinates, so that a row can pack the next primitive against it.
    A sketch canvas draws nothing and keeps its boxes in a list instead.
    """

    def __init__(self, cell, layers, origin=0, labels=True):
        self.cell = cell
        self.layout = cell.layout()
        if abs(self.layout.dbu - tech.DBU) > 1e-12:
            raise ValueError(f"layout database unit is {self.layout.dbu}, expected {tech.DBU}")
        self.layers = {key: self.layout.layer(*numbers) for key, numbers in layers.items()}
        self.origin = origin
        self.labels = labels
        self.pins = {}
        self.extents = {}

    @classmethod
    def sketch(cls, origin=0):
        """A canvas that records pins and extents but draws nothing."""
        other = cls.__new__(cls)
        other.cell, other.layout, other.layers = None, None, None
        other.origin, other.labels, other.pins, other.extents = origin, False, {}, {}
        other.boxes = []
        return other

    def moved(self, origin, labels=False):
        """A canvas on the same cell, shifted right by origin nm, with extents of its own."""
        other = Canvas.__new__(Canvas)
        other.cell, other.layout, other.layers = self.cell, self.layout, self.layers
        other.origin, other.labels, other.pins, other.extents = self.origin + origin, labels, {}, {}
        return other

    def box(self, key, left, bottom, right, top):
        values = (left + self.origin, bottom, right + self.origin, top)
        if any(value % GRID_NM for value in values):
            raise OffGrid(f"{key} box {values} nm is off the {GRID_NM} nm grid")
        if right <= left or top <= bottom:
            raise ValueError(f"{key} box {values} nm is empty")
        shape = db.Box(*values)
        low, high = self.extents.get(key, (values[0], values[2]))
        self.extents[key] = (min(low, values[0]), max(high, values[2]))
        if self.cell is None:
            self.boxes.append((key, shape))
        else:
            self.cell.shapes(self.layers[key]).insert(shape)
        return shape

    def pin(self, name, left, bottom, right, top):
        """Metal1 that belongs to a pin; it is recorded, and drawn as pin shape where labels are on."""
        shape = self.box("metal1", left, bottom, right, top)
        self.pins.setdefault(name, []).append(shape)
        if self.labels:
            self.box("metal1_pin", left, bottom, right, top)
        return shape

    def label(self, name, x, y):
        if not self.labels:
            return
        self.cell.shapes(self.layers["metal1_label"]).insert(db.Text(name, db.Trans(x + self.origin, y)))
