# Drawn cell with its pins

from dataclasses import dataclass, field

from gimstimlib.magic import Rect, Tcl


@dataclass
class Cell:
    """A generated cell: its Tcl, its outline and where each net can be reached."""

    tcl: Tcl
    outline: Rect
    pins: dict = field(default_factory=dict)
    points: dict = field(default_factory=dict)

    @property
    def name(self):
        return self.tcl.name

    def pin(self, net):
        return self.pins[net]

    def placed(self, x, y, upsidedown=False):
        """Pins and other connection points of an instance with its outline's lower-left at (x, y).

        An upside-down instance is mirrored in y about its outline's middle line.
        """
        dx = x - self.outline.x1
        found = {**self.points, **self.pins}
        if not upsidedown:
            dy = y - self.outline.y1
            return {net: (layer, rect.moved(dx, dy)) for net, (layer, rect) in found.items()}
        mirror = y + self.outline.y2
        return {net: (layer, Rect(rect.x1 + dx, mirror - rect.y2, rect.x2 + dx, mirror - rect.y1))
                for net, (layer, rect) in found.items()}

    def place(self, tcl, x, y, name, upsidedown=False):
        """Place an instance in tcl with its outline's lower-left at (x, y), and return its pins."""
        origin_y = y + self.outline.y2 if upsidedown else y - self.outline.y1
        tcl.place(self.name, x - self.outline.x1, origin_y, name, upsidedown=upsidedown)
        return self.placed(x, y, upsidedown)
