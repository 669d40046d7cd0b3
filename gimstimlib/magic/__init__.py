# Magic Tcl writer

import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from gimstimlib.magic import rules

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    return Path(root)


def magicrc():
    path = pdk_root() / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not path.is_file():
        raise RuntimeError(f"Magic start-up file missing: {path}")
    return path


@dataclass(frozen=True)
class Rect:
    x1: float
    y1: float
    x2: float
    y2: float

    def __post_init__(self):
        if self.x2 < self.x1 or self.y2 < self.y1:
            raise ValueError(f"inverted rectangle {self}")

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1

    @property
    def cx(self):
        return (self.x1 + self.x2) / 2

    @property
    def cy(self):
        return (self.y1 + self.y2) / 2

    def moved(self, dx, dy):
        return Rect(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(self.x1 - dx, self.y1 - dy, self.x2 + dx, self.y2 + dy)

    def union(self, other):
        return Rect(min(self.x1, other.x1), min(self.y1, other.y1),
                    max(self.x2, other.x2), max(self.y2, other.y2))

    def overlaps(self, other):
        return (self.x1 < other.x2 and other.x1 < self.x2
                and self.y1 < other.y2 and other.y1 < self.y2)

    def text(self):
        return " ".join(f"{snap(v):g}um" for v in (self.x1, self.y1, self.x2, self.y2))


def hspan(x1, x2, y, width):
    """Horizontal wire from x1 to x2 centred on y."""
    return Rect(min(x1, x2), y - width / 2, max(x1, x2), y + width / 2)


def vspan(y1, y2, x, width):
    """Vertical wire from y1 to y2 centred on x."""
    return Rect(x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


@dataclass
class Tcl:
    """Magic commands that draw one cell."""

    name: str
    lines: list = field(default_factory=list)
    ports: list = field(default_factory=list)

    def __post_init__(self):
        self.lines += [f"load {self.name} -quiet", "snap internal", "box 0 0 0 0"]

    def add(self, line):
        self.lines.append(line)

    def paint(self, layer, rect):
        self.add(f"box {rect.text()}")
        self.add(f"paint {layer}")

    def erase(self, layer, rect):
        self.add(f"box {rect.text()}")
        self.add(f"erase {layer}")

    def contact(self, kind, rect):
        """Paint a contact area with the layers it joins."""
        below, cut, above = rules.CONTACTS[kind]
        grow_below, grow_above = rules.ENCLOSURE[kind]
        self.paint(below, rect.grown(grow_below))
        self.paint(above, rect.grown(grow_above))
        self.paint(cut, rect)

    def via_stack(self, x, y, bottom, top, size=None):
        """Square vias centred on (x, y) from one metal up to another."""
        order = rules.METAL_ORDER
        for lower in order[order.index(bottom):order.index(top)]:
            kind = rules.VIA_ABOVE[lower]
            half = (size or rules.CONTACT_SIZE[kind]) / 2
            self.contact(kind, Rect(x - half, y - half, x + half, y + half))

    def via_array(self, rect, bottom, top):
        """Fill rect with cuts from one metal up to another, each metal kept inside rect."""
        order = rules.METAL_ORDER
        for lower in order[order.index(bottom):order.index(top)]:
            kind = rules.VIA_ABOVE[lower]
            self.contact(kind, rect.grown(-max(rules.ENCLOSURE[kind])))

    def label(self, text, layer, rect, port=None, direction=None):
        """Label a net; a port number makes it a pin of the cell."""
        self.add(f"box {rect.text()}")
        self.add(f"label {text} FreeSans 0.3um 0 0 0 c {layer}")
        if port is not None:
            self.add(f"port make {port}")
            if direction:
                self.add(f"port direction {direction}")
            self.ports.append(text)

    def place(self, cell, dx, dy, name, upsidedown=False):
        """Place an instance of cell with its origin at (dx, dy), mirrored in y if upsidedown."""
        orientation = " v" if upsidedown else ""
        self.add("box 0 0 0 0")
        self.add(f"getcell {cell}{orientation} child 0 0 parent {snap(dx):g}um {snap(dy):g}um")
        self.add(f"identify {name}")

    def text(self):
        return "\n".join(self.lines) + "\n"


def run(script, workdir, log_name="magic.log", timeout=900):
    """Run a Magic batch script in workdir; fail on any Tcl error."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / "run.tcl"
    path.write_text("drc off\n" + script + "quit -noprompt\n")
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(path.name)],
        cwd=workdir, capture_output=True, text=True, timeout=timeout,
        stdin=subprocess.DEVNULL)
    output = result.stdout + result.stderr
    (workdir / log_name).write_text(output)
    bad = [line for line in output.splitlines()
           if re.search(r"^Error|error while|invalid command|can't read|wrong # args", line)]
    if result.returncode != 0 or bad:
        raise RuntimeError(f"Magic failed in {workdir}: " + "; ".join(bad[:5]))
    return output
