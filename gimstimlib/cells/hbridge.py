# H-bridge layout

from gimstimlib.magic import Rect, Tcl, hspan, rules, snap, vspan
from gimstimlib.magic.cell import Cell
from gimstimlib.magic.route import Channel
from gimstimlib.netlists import bridge_shifters
from gimstimlib.primitives.gate_rail import gate_rail
from gimstimlib.primitives.level_shifter import SPINES
from gimstimlib.primitives.switch_quad import RISER_WIDTH

WIRE = 0.6
PIN = 0.6
GATE_GAP = 1.2
SPACE = rules.SPACE["m3"]

# Pins that leave the top edge on risers as wide as the quad's
TOP_PINS = ("e1", "e2", "sink", "vdd5", "vss")

# The gate rail sits right of the row and reaches RAIL_REACH past the band, into
# the room that the channel leaves between its track band and the sink DAC
RAIL_GAP = 1.5
RAIL_REACH = 21.0


def rail_devices(sizes):
    return [sizes.diode, sizes.bias, sizes.capacitor]


def is_inverting(shifter):
    """An inverting shifter drives its output inverter from the latch node that follows the input."""
    return shifter.nets["drive"] == shifter.nets["latch"]


def shifter_order(quad):
    """The schematic's four shifters, left to right in the order of the quad's gates they drive."""
    return sorted(bridge_shifters(), key=lambda shifter: quad.pins[shifter.nets["out"]][1].cx)


def span(x1, x2, width=WIRE):
    """Horizontal extent of a wire of the given width between two centre lines."""
    return (min(x1, x2) - width / 2, max(x1, x2) + width / 2)


def check_clear(spans, space=SPACE):
    """Fail when two named horizontal extents on one layer come closer than space."""
    ordered = sorted(spans.items(), key=lambda item: item[1])
    reach, (farthest, _) = ordered[0][1][1], ordered[0]
    for name, (start, end) in ordered[1:]:
        if start - reach < space - 1e-9:
            raise ValueError(f"{farthest} and {name} are {start - reach:.3f} um apart, under {space:g} um")
        if end > reach:
            reach, farthest = end, name


def riser_columns(shifter_pins, width=WIRE, space=SPACE):
    """The vdd5 and vss risers, right to left, in the leftmost shifter's metal 3 free strip.

    The vdd18 spine is the shifter's leftmost metal 3, so the strip ends one
    metal 3 space short of it.
    """
    _, leftmost = shifter_pins[SPINES[0]]
    vdd5 = snap(leftmost.x1 - space - width / 2)
    vss = snap(vdd5 - width - space)
    if vss - width / 2 < 0:
        raise ValueError(f"no room for the supply risers left of the shifter's spines (x {leftmost.x1:g} um)")
    return {"vdd5": vdd5, "vss": vss}


def hbridge(quad, plain, inverting, rail, shapes, name="hbridge"):
    """The switch quad upside down over a row of four level shifters.

    From the bottom: the enable and vdd18 pins with a vdd18 track, the row of
    shifters with their vss and vdd5 straps joined by abutment, a gap where each
    shifter's output jogs on metal 3 to its switch gate, the quad with its gates
    facing down, and a band where two metal 2 tracks join the shifters' straps,
    brought up on metal 3 risers at the row's left end, to the quad's vdd5 and
    vss risers. The 1.8 V pins leave the bottom edge, the 5 V pins the top edge.
    plain is the shifter on the gate rail, whose vgate strap joins its
    neighbour's; the rail's devices stand right of the row and the quad, and
    the "body" point is the outline without them.
    """
    if (plain.outline.width, plain.outline.height) != (inverting.outline.width, inverting.outline.height):
        raise ValueError("the plain and the inverting shifter differ in size")
    tcl = Tcl(name)
    shifters = shifter_order(quad)
    pins = {}

    # Lay the vdd18 track along the bottom edge
    bottom = Channel(tcl, 0.0, [("vdd18", WIRE)])
    row_y = bottom.top + SPACE

    # Place the shifters side by side so that their straps join
    row = []
    for index, shifter in enumerate(shifters):
        cell = inverting if is_inverting(shifter) else plain
        placed = cell.place(tcl, index * plain.outline.width, row_y, f"x{shifter.enable}_shifter")
        row.append((shifter, placed))
    row_top = row_y + plain.outline.height
    row_right = len(row) * plain.outline.width

    # Place the quad upside down, its first gate straight over its shifter's output
    first, first_pins = row[0]
    _, first_gate = quad.pins[first.nets["out"]]
    quad_x = snap(first_pins["out"][1].cx - (first_gate.cx - quad.outline.x1))
    quad_y = row_top + GATE_GAP
    switches = quad.place(tcl, quad_x, quad_y, "xquad", upsidedown=True)
    quad_top = quad_y + quad.outline.height

    # Keep the risers clear of the gate jogs and of the quad's metal 3
    risers = riser_columns(first_pins)
    riser_spans = {f"{net} riser": span(x, x) for net, x in risers.items()}
    jogs = {f"{shifter.nets['out']} jog": span(placed["out"][1].cx, switches[shifter.nets["out"]][1].cx)
            for shifter, placed in row}
    check_clear({**riser_spans, **jogs})
    quad_metal3 = {net: (rect.x1, rect.x2) for net, (layer, rect) in switches.items()
                   if layer == "metal3" and net in quad.pins}
    check_clear({**riser_spans, **quad_metal3})

    # Jog each output to its gate on metal 3 and drop to the gate's metal 2
    jog_y = row_top + GATE_GAP / 2
    for shifter, placed in row:
        _, out = placed["out"]
        _, gate = switches[shifter.nets["out"]]
        tcl.paint("m3", vspan(out.y1, jog_y + WIRE / 2, out.cx, out.width))
        tcl.paint("m3", hspan(*span(out.cx, gate.cx), jog_y, WIRE))
        tcl.via_stack(gate.cx, jog_y, "m2", "m3")
        tcl.paint("m2", vspan(jog_y - WIRE / 2, gate.y2, gate.cx, gate.width))

    # Run the enables out of the bottom edge and join the vdd18 pins on the track
    for index, (shifter, placed) in enumerate(row):
        _, enable = placed["in"]
        tcl.paint("m3", vspan(0.0, enable.y2, enable.cx, enable.width))
        pins[shifter.enable] = ("metal3", Rect(enable.x1, 0.0, enable.x2, PIN))
        _, supply = placed["vdd18"]
        bottom.join("vdd18", supply.cx, "m3")
        low = 0.0 if index == 0 else bottom.y["vdd18"] - WIRE / 2
        tcl.paint("m3", vspan(low, supply.y2, supply.cx, supply.width))
        if index == 0:
            pins["vdd18"] = ("metal3", Rect(supply.x1, 0.0, supply.x2, PIN))

    # Join the row's straps to the quad's supplies above the quad
    band = Channel(tcl, quad_top, [("vdd5", WIRE), ("vss", WIRE)])
    top = band.top
    for net, x in risers.items():
        _, strap = first_pins[net]
        tcl.via_stack(x, strap.cy, "m2", "m3")
        band.join(net, x, "m3")
        tcl.paint("m3", vspan(strap.cy - WIRE / 2, band.y[net] + WIRE / 2, x, WIRE))
        band.join(net, switches[net][1].cx, "m3")
    band.draw()

    # Run the quad's electrode and supply risers out of the top edge at full width,
    # and keep each whole riser, the quad's part included, as a landing for the level above
    points = {}
    for net in TOP_PINS:
        _, riser = switches[net]
        _, inner = switches[f"{net}_riser"]
        tcl.paint("m3", vspan(riser.y1, top, riser.cx, RISER_WIDTH))
        points[f"{net}_riser"] = ("metal3", vspan(min(inner.y1, riser.y1), top, riser.cx, RISER_WIDTH))
        pins[net] = ("metal3", Rect(riser.cx - RISER_WIDTH / 2, top - PIN, riser.cx + RISER_WIDTH / 2, top))

    # Draw the gate rail right of the row and run the row's straps to it
    last, last_pins = row[-1]
    if is_inverting(last) or "vgate" not in last_pins:
        raise ValueError("the rightmost shifter must be on the gate rail")
    straps = {net: (last_pins[net][1].cy, last_pins[net][1].height) for net in ("vss", "vgate", "vdd5")}
    body = Rect(0.0, 0.0, max(row_right, quad_x + quad.outline.width), top)
    block = gate_rail(tcl, rail, shapes, body.x2 + RAIL_GAP, straps, bottom, top + RAIL_REACH)
    for net, x in block.reach.items():
        y, width = straps[net]
        tcl.paint("m2", hspan(row_right, x, y, width))
    bottom.draw()
    points["body"] = ("outline", body)

    outline = body.union(block.outline)
    return Cell(tcl, outline, pins, points)
