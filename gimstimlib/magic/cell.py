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

    def placed(self, x, y):
        """Pins and other connection points of an instance with its outline's lower-left at (x, y)."""
        dx, dy = x - self.outline.x1, y - self.outline.y1
        found = {**self.points, **self.pins}
        return {net: (layer, rect.moved(dx, dy)) for net, (layer, rect) in found.items()}
