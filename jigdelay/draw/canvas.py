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
    """A klayout.db cell drawn at an x offset, with coordinates in integer nanometres."""

    def __init__(self, cell, layers, origin=0, labels=True):
        self.cell = cell
        self.layout = cell.layout()
        if abs(self.layout.dbu - tech.DBU) > 1e-12:
            raise ValueError(f"layout database unit is {self.layout.dbu}, expected {tech.DBU}")
        self.layers = {key: self.layout.layer(*numbers) for key, numbers in layers.items()}
        self.origin = origin
        self.labels = labels
        self.pins = {}

    def moved(self, origin, labels=False):
        """A canvas on the same cell, shifted right by origin nm."""
        other = Canvas.__new__(Canvas)
        other.cell, other.layout, other.layers = self.cell, self.layout, self.layers
        other.origin, other.labels, other.pins = self.origin + origin, labels, {}
        return other

    def box(self, key, left, bottom, right, top):
        values = (left + self.origin, bottom, right + self.origin, top)
        if any(value % GRID_NM for value in values):
            raise OffGrid(f"{key} box {values} nm is off the {GRID_NM} nm grid")
        if right <= left or top <= bottom:
            raise ValueError(f"{key} box {values} nm is empty")
        shape = db.Box(*values)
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
