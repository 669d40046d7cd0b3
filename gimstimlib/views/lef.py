# LEF abstract of stim_channel

import argparse
import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from gimstimlib.magic import run
from gimstimlib.netlists import CHANNEL_PORTS

CELL = "stim_channel"
GDS = Path("build/gds/stim_channel.gds")
WORK = Path("build/mag/stim_channel_lef")
# Write pins as the labelled port areas and all other metal as drawn under OBS.
# Option -hide leaves the metal inside each pin's cut-out of the obstruction under
# neither, the vss shield beside iref among it, so a router would read it as free.
OPTIONS = "-pinonly"
HEADER = (f"# Generated from the GDS of {CELL} by python -m gimstimlib.views.lef"
          f" with Magic's lef write {OPTIONS}.\n"
          "# Do not edit it. Write it again from the layout after every layout change.\n")

# LEF direction and use of each port
PINS = {
    "e1": ("INOUT", "ANALOG"),
    "e2": ("INOUT", "ANALOG"),
    **{f"code{bit}": ("INPUT", "SIGNAL") for bit in range(6)},
    "top_e1": ("INPUT", "SIGNAL"),
    "top_e2": ("INPUT", "SIGNAL"),
    "bot_e1": ("INPUT", "SIGNAL"),
    "bot_e2": ("INPUT", "SIGNAL"),
    "iref": ("INPUT", "ANALOG"),
    "vdd5": ("INOUT", "POWER"),
    "vdd18": ("INOUT", "POWER"),
    "vss": ("INOUT", "GROUND"),
}

# GDS drawing and label layers of each LEF routing layer
METALS = {"li1": (67, 20), "met1": (68, 20), "met2": (69, 20), "met3": (70, 20),
          "met4": (71, 20), "met5": (72, 20)}
LABELS = {"li1": [(67, 5), (67, 16)], "met1": [(68, 5), (68, 16)], "met2": [(69, 5), (69, 16)],
          "met3": [(70, 5), (70, 16)], "met4": [(71, 5), (71, 16)], "met5": [(72, 5), (72, 16)]}

# Largest difference of the outline from the GDS, um
TOLERANCE = 0.01

# Magic's internal unit under the kit's magicrc, um
MAGIC_UNIT = 0.005

SCRIPT = """
gds read {gds}
load {cell}
select top cell
snap internal
set names {{}}
for {{set index [port first]}} {{$index >= 0}} {{set index [port $index next]}} {{
    lappend names [port $index name]
}}
puts "PORT_NAMES $names"
property FIXED_BBOX "{bbox}"
{settings}
lef write {out} {options}
"""


# Words that LEF 5.7 allows
DIRECTIONS = ("INPUT", "OUTPUT", "INOUT", "FEEDTHRU")
USES = ("SIGNAL", "ANALOG", "POWER", "GROUND", "CLOCK", "TIEOFF", "SCAN", "RESET")
CLASSES = ("COVER", "RING", "BLOCK", "PAD", "CORE", "ENDCAP")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class LefError(ValueError):
    """A LEF file that the reader cannot take."""


@dataclass
class Pin:
    name: str
    direction: str = ""
    use: str = ""
    shapes: list = field(default_factory=list)


@dataclass
class Macro:
    name: str
    kind: str = ""
    origin: tuple = None
    size: tuple = None
    pins: dict = field(default_factory=dict)
    obstructions: list = field(default_factory=list)


# Reading

class Tokens:
    def __init__(self, text):
        text = re.sub(r"#[^\n]*", "", text)
        if text.count('"') % 2:
            raise LefError("unterminated quoted string")
        self.items = re.findall(r'"[^"]*"|;|[^\s;]+', text)
        self.at = 0

    def done(self):
        return self.at >= len(self.items)

    def next(self):
        if self.done():
            raise LefError("file ends early: truncated")
        self.at += 1
        return self.items[self.at - 1]

    def statement(self):
        """The words up to the next semicolon."""
        words = []
        while (word := self.next()) != ";":
            words.append(word)
        return words


def number(word):
    if not NUMBER.fullmatch(word):
        raise LefError(f"not a number: {word!r}")
    return float(word)


def words(tokens, keyword, count):
    found = tokens.statement()
    if len(found) != count:
        raise LefError(f"{keyword} takes {count} values, found {found}")
    return found


def geometry(tokens, what):
    """LAYER and RECT statements up to END."""
    shapes, layer = [], None
    while (word := tokens.next()) != "END":
        if word == "LAYER":
            found = tokens.statement()
            if not found:
                raise LefError(f"LAYER without a name in {what}")
            layer = found[0]
        elif word == "RECT":
            if layer is None:
                raise LefError(f"RECT before any LAYER in {what}")
            x1, y1, x2, y2 = map(number, words(tokens, "RECT", 4))
            if x2 < x1 or y2 < y1:
                raise LefError(f"inverted RECT in {what}")
            shapes.append((layer, (x1, y1, x2, y2)))
        else:
            raise LefError(f"unexpected {word!r} in {what}")
    return shapes


def read_pin(tokens, name):
    pin = Pin(name)
    while (word := tokens.next()) != "END":
        if word == "DIRECTION":
            found = tokens.statement()
            if not found or found[0] not in DIRECTIONS or found[1:] not in ([], ["TRISTATE"]):
                raise LefError(f"pin {name}: DIRECTION {' '.join(found)}")
            pin.direction = " ".join(found)
        elif word == "USE":
            pin.use = words(tokens, "USE", 1)[0]
            if pin.use not in USES:
                raise LefError(f"pin {name}: USE {pin.use}")
        elif word == "SHAPE":
            words(tokens, "SHAPE", 1)
        elif word.startswith("ANTENNA"):
            found = tokens.statement()
            if not found:
                raise LefError(f"{word} without a value in pin {name}")
            number(found[0])
        elif word == "PORT":
            pin.shapes += geometry(tokens, f"pin {name}")
        else:
            raise LefError(f"unexpected {word!r} in pin {name}")
    if tokens.next() != name:
        raise LefError(f"pin {name} ends under another name")
    if not pin.shapes:
        raise LefError(f"pin {name} has no shape")
    return pin


def read_macro(tokens, name):
    macro = Macro(name)
    while (word := tokens.next()) != "END":
        if word == "CLASS":
            found = tokens.statement()
            if not found or found[0] not in CLASSES:
                raise LefError(f"macro {name}: CLASS {' '.join(found)}")
            macro.kind = " ".join(found)
        elif word in ("FOREIGN", "SYMMETRY", "SITE"):
            tokens.statement()
        elif word == "ORIGIN":
            macro.origin = tuple(map(number, words(tokens, "ORIGIN", 2)))
        elif word == "SIZE":
            width, by, height = words(tokens, "SIZE", 3)
            if by != "BY":
                raise LefError(f"SIZE {width} {by} {height}")
            macro.size = (number(width), number(height))
        elif word == "PIN":
            pin = tokens.next()
            if pin in macro.pins:
                raise LefError(f"pin {pin} given twice")
            macro.pins[pin] = read_pin(tokens, pin)
        elif word == "OBS":
            macro.obstructions += geometry(tokens, "OBS")
        else:
            raise LefError(f"unexpected {word!r} in macro {name}")
    if tokens.next() != name:
        raise LefError(f"macro {name} ends under another name")
    if macro.origin is None or macro.size is None:
        raise LefError(f"macro {name} has no ORIGIN or SIZE")
    return macro


def parse(text):
    """The macros of a LEF file as Magic writes it; anything else raises LefError."""
    tokens = Tokens(text)
    macros = {}
    while True:
        word = tokens.next()
        if word in ("VERSION", "NOWIREEXTENSIONATPIN", "DIVIDERCHAR", "BUSBITCHARS"):
            words(tokens, word, 1)
        elif word == "MACRO":
            name = tokens.next()
            if name in macros:
                raise LefError(f"macro {name} given twice")
            macros[name] = read_macro(tokens, name)
        elif word == "END":
            if tokens.next() != "LIBRARY" or not tokens.done():
                raise LefError("no END LIBRARY at the end of the file")
            break
        else:
            raise LefError(f"unexpected {word!r} at the top level")
    if not macros:
        raise LefError("no MACRO")
    return macros


def read(path, cell=CELL):
    path = Path(path)
    if not path.is_file():
        raise LefError(f"LEF missing: {path}")
    macros = parse(path.read_text())
    if list(macros) != [cell]:
        raise LefError(f"{path} holds the macros {list(macros)}, not {cell} alone")
    return macros[cell]


# Checking against the layout

def load_gds(gds):
    gds = Path(gds)
    if not gds.is_file():
        raise RuntimeError(f"layout missing: {gds}")
    layout = db.Layout()
    layout.read(str(gds))
    tops = [cell for cell in layout.top_cells() if cell.name == CELL]
    if not tops:
        raise RuntimeError(f"{gds} has no top cell {CELL}")
    return layout, tops[0]


def outline(gds):
    """The cell's extent over every GDS layer, um."""
    _, top = load_gds(gds)
    box = top.dbbox()
    if box.empty():
        raise RuntimeError(f"{gds} draws nothing in {CELL}")
    return (box.left, box.bottom, box.right, box.top)


def problems(macro, gds):
    """What in the abstract is not true of the layout."""
    layout, top = load_gds(gds)
    box = top.dbbox()
    found = []

    # Compare the outline
    left, bottom = -macro.origin[0], -macro.origin[1]
    for what, lef, drawn in (("left edge", left, box.left), ("bottom edge", bottom, box.bottom),
                             ("width", macro.size[0], box.width()),
                             ("height", macro.size[1], box.height())):
        if abs(lef - drawn) > TOLERANCE:
            found.append(f"{what} {lef:.3f} um, the GDS's {drawn:.3f} um")
    if macro.kind != "BLOCK":
        found.append(f"CLASS {macro.kind}, not BLOCK")

    # Compare the pins with the ports
    if sorted(macro.pins) != sorted(PINS):
        found.append(f"pins {sorted(macro.pins)}, ports {sorted(PINS)}")
    for name, pin in macro.pins.items():
        if name in PINS and (pin.direction, pin.use) != PINS[name]:
            found.append(f"pin {name} is {pin.direction} {pin.use}, not {' '.join(PINS[name])}")

    def index(layer, datatype):
        return layout.find_layer(layer, datatype)

    def region(shapes):
        return db.Region([db.DBox(*rect).to_itype(layout.dbu) for rect in shapes])

    metal = {}
    for name, (layer, datatype) in METALS.items():
        at = index(layer, datatype)
        metal[name] = db.Region(top.begin_shapes_rec(at)).merged() if at is not None else db.Region()

    # Find each pin shape on the metal that carries its net's label
    for name, pin in macro.pins.items():
        for layer, rect in pin.shapes:
            if layer not in METALS:
                found.append(f"pin {name} on {layer}, which is no metal")
                continue
            marks = db.Region()
            for label_layer in LABELS[layer]:
                at = index(*label_layer)
                if at is None:
                    continue
                for shape in top.shapes(at).each():
                    if shape.is_text() and shape.text_string == name:
                        spot = shape.text_pos
                        marks.insert(db.Box(spot.x - 1, spot.y - 1, spot.x + 1, spot.y + 1))
            own = metal[layer].interacting(marks)
            if own.is_empty():
                found.append(f"pin {name}: no {layer} of the layout carries its label")
            elif not (region([rect]) - own).is_empty():
                found.append(f"pin {name}: {layer} {rect} leaves the metal labelled {name}")

    # Find metal under no pin or obstruction
    for layer, drawn in metal.items():
        covers = [rect for pin in macro.pins.values() for on, rect in pin.shapes if on == layer]
        covers += [rect for on, rect in macro.obstructions if on == layer]
        bare = drawn - region(covers)
        if not bare.is_empty():
            piece = bare.bbox().to_dtype(layout.dbu)
            found.append(f"{bare.count()} pieces of {layer} under no PIN or OBS, within {piece}")
    return found


# Writing

def magic_bbox(box):
    """The outline in Magic's internal units; it must lie on Magic's grid."""
    values = []
    for value in box:
        units = round(value / MAGIC_UNIT)
        if abs(units * MAGIC_UNIT - value) > 1e-6:
            raise RuntimeError(f"outline edge {value} um is off Magic's {MAGIC_UNIT} um grid")
        values.append(str(units))
    return " ".join(values)


def write(gds, out, workdir=WORK):
    """Read the cell's GDS into Magic, set the pins' direction and use, and write its LEF."""
    if sorted(PINS) != sorted(CHANNEL_PORTS):
        raise RuntimeError("PINS and CHANNEL_PORTS name different ports")
    gds = Path(gds)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    raw = workdir / f"{CELL}.lef"
    raw.unlink(missing_ok=True)

    # Give the abstract the GDS's whole outline. Magic's own box leaves out the
    # high-voltage marker, which its GDS output grows 0.055 um past the devices.
    bbox = magic_bbox(outline(gds))
    settings = "\n".join(f"port {name} class {direction.lower()}\nport {name} use {use.lower()}"
                         for name, (direction, use) in PINS.items())
    output = run(SCRIPT.format(gds=gds.resolve(), cell=CELL, bbox=bbox, settings=settings,
                               out=raw.resolve(), options=OPTIONS), workdir, log_name="lef.log")

    # Check the labelled ports against the schematic's
    listed = re.search(r"^PORT_NAMES (.*)$", output, re.M)
    if not listed:
        raise RuntimeError(f"Magic listed no ports of {CELL}")
    names = listed.group(1).split()
    if sorted(names) != sorted(CHANNEL_PORTS):
        raise RuntimeError(f"layout ports {names} differ from the schematic's {CHANNEL_PORTS}")
    if not raw.is_file():
        raise RuntimeError(f"Magic wrote no LEF for {CELL}")

    # Check the abstract before writing it
    text = HEADER + raw.read_text()
    macros = parse(text)
    if list(macros) != [CELL]:
        raise RuntimeError(f"Magic wrote the macros {list(macros)}, not {CELL} alone")
    macro = macros[CELL]
    wrong = problems(macro, gds)
    if wrong:
        raise RuntimeError("LEF not true of the layout: " + "; ".join(wrong))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return macro


def main():
    parser = argparse.ArgumentParser(description="Write the LEF abstract of stim_channel")
    parser.add_argument("--gds", default=str(GDS))
    parser.add_argument("--out", required=True)
    parser.add_argument("--work", default=str(WORK), help="Magic's run folder")
    args = parser.parse_args()
    print(f"writing the LEF of {CELL} from {args.gds}")
    macro = write(args.gds, args.out, args.work)
    print(f"{CELL}: {macro.size[0]:.3f} by {macro.size[1]:.3f} um, {len(macro.pins)} pins, "
          f"{len(macro.obstructions)} obstruction shapes")
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
