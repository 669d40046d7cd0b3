# Sink DAC layout

from dataclasses import dataclass

from gimstimlib.magic import Rect, Tcl, hspan, rules, vspan
from gimstimlib.magic.cell import Cell
from gimstimlib.magic.devices import gencell
from gimstimlib.magic.route import Channel, jumper
from gimstimlib.primitives.nwell_ring import nwell_ring
from gimstimlib.primitives.tap_ring import tap_ring

TRACK = 0.3
VSS_TRACK = 1.0
DEVICE_GAP = 0.8
GROUP_GAP = 3.0
WELL_GAP = 3.5
BAR = 0.4
RISER_PITCH = 1.2
PIN = 0.6
TAP_WIDTH = rules.TAP_WIDTH


@dataclass
class Slot:
    """One transistor of the row: its nets and how its gate is reached."""

    name: str
    transistor: object
    source: str
    drain: str
    gate: str
    group: str


def row_slots(sizes):
    """The row above the array: code switches, cascodes, replica stack and bias leg."""
    slots = [Slot(f"xs{bit}", sizes.switch_of(bit), f"d{bit}", f"c{bit}", f"code{bit}", "switch")
             for bit in range(sizes.bits)]
    slots += [Slot("xsref", sizes.switch, "dref", "cref", "vdd18", "switch"),
              Slot("xrs", sizes.switch, "rb", "rs", "vdd18", "switch")]
    slots += [Slot(f"xc{bit}", sizes.cascode_of(bit), f"c{bit}", "sink", "vcasc", "cascode")
              for bit in reversed(range(sizes.bits))]
    slots += [Slot("xcref", sizes.cascode, "cref", "iref", "vcasc", "cascode"),
              Slot("xrd", sizes.diode, "rs", "vcasc", "vcasc", "cascode"),
              Slot("xrb", sizes.unit, "vss", "rb", "iref", "cascode"),
              Slot("xln", sizes.leg, "vss", "pgate", "iref", "cascode")]
    slots += [Slot("xlp", sizes.pmos, "vdd5", "pgate", "pgate", "pmos"),
              Slot("xlm", sizes.pmos, "vdd5", "vcasc", "pgate", "pmos")]
    return slots


def devices(sizes):
    return [sizes.unit] + [slot.transistor for slot in row_slots(sizes)]


# Gates that leave the cell upwards; the others drop to their channel track
UP = ("code", "vdd18")


def sink_dac(sizes, shapes, array, name="sink_dac"):
    tcl = Tcl(name)
    tcl.place(array.name, 0, 0, "array")
    reach = {**array.points, **array.pins}
    bits = [f"d{bit}" for bit in range(sizes.bits)] + ["dref"]
    slots = row_slots(sizes)

    # Channel above the array
    nets = (bits + [f"c{bit}" for bit in range(sizes.bits)]
            + ["cref", "rs", "rb", "sink", "iref", "vcasc", "pgate", "vdd5"])
    channel = Channel(tcl, array.outline.y2 + 1.5, [("vss", VSS_TRACK)] + [(net, TRACK) for net in nets])

    # Place the row left to right
    row_y = channel.top + 2.5
    x = 0.0
    placed = []
    for index, slot in enumerate(slots):
        if index and slot.group != slots[index - 1].group:
            x += WELL_GAP if "pmos" in (slot.group, slots[index - 1].group) else GROUP_GAP
        shape = shapes[slot.transistor]
        tcl.add(f"box {x:g}um {row_y:g}um {x:g}um {row_y:g}um")
        tcl.add(gencell(slot.transistor, slot.name))
        placed.append((slot, shape.at(x, row_y)))
        x += shape.width + DEVICE_GAP
    row_right = x - DEVICE_GAP
    row_top = row_y + max(shape.height for _, shape in placed)
    bar_y = row_top + 0.2 + BAR / 2

    # Drop sources and drains to the channel
    for slot, shape in placed:
        for index, strip in enumerate(shape.strips):
            channel.drop(slot.source if index % 2 == 0 else slot.drain, strip)

    # Join gates of neighbours on one net with a bar above the row
    groups = []
    for slot, shape in placed:
        if groups and groups[-1][0] == slot.gate and not slot.gate.startswith("code"):
            groups[-1][1].append(shape)
        else:
            groups.append((slot.gate, [shape]))
    ups = {}
    for net, shapes_on_net in groups:
        pads = [pad for shape in shapes_on_net for pad in shape.gates]
        for pad in pads:
            tcl.paint("m1", jumper(pad, bar_y + BAR / 2))
        left, right = min(p.x1 for p in pads), max(p.x2 for p in pads)
        tcl.paint("m1", hspan(left, right, bar_y, BAR))
        middle = (left + right) / 2
        if net.startswith(UP):
            tcl.via_stack(middle, bar_y, "m1", "m2")
            ups[net] = middle
        else:
            tcl.via_stack(middle, bar_y, "m1", "m3")
            channel.riser(net, middle, bar_y)

    # Bring the array's collectors, spine and vss buses into the channel
    for net in bits:
        _, pin = reach[net]
        tcl.paint("m3", Rect(pin.x1, pin.y2 - 0.1, pin.x2, channel.y[net] + 0.3))
        channel.join(net, pin.cx, "m3")
    _, spine = reach["vbias"]
    tcl.paint("m3", Rect(spine.x1, spine.y2 - 0.1, spine.x2, channel.y["iref"] + 0.3))
    channel.join("iref", spine.cx, "m3")
    _, vss_left = reach["vss"]
    _, vss_right = reach["vss_right"]
    tcl.paint("m3", Rect(vss_right.x1, vss_right.y2 - 0.1, vss_right.x2, channel.y["vss"] + 0.6))
    channel.join("vss", vss_right.cx, "m3")

    # Take sink, iref and vdd5 up on risers right of everything
    riser_x = max(row_right, array.outline.x2) + 1.5
    risers = {}
    for net in ("sink", "iref", "vdd5"):
        channel.join(net, riser_x, "m3")
        risers[net] = riser_x
        riser_x += RISER_PITCH
    channel.join("vss", vss_left.cx, "m3")
    channel.draw()

    # Close a tap ring round the channel and the row, and an n-well round the p leg
    pmos = [shape for slot, shape in placed if slot.group == "pmos"]
    well_content = Rect(min(s.strips[0].x1 for s in pmos) - 0.03, row_y,
                        max(s.strips[-1].x2 for s in pmos) + 0.03, row_y + max(s.height for s in pmos))
    nwell_ring(tcl, well_content)

    # Tie the well ring to the p leg's source with li across the gap
    source = pmos[0].strips[0]
    tcl.paint("li", Rect(well_content.x1 - 1.1, source.cy - 0.25, source.x2, source.cy + 0.25))
    content = Rect(vss_left.x1 - 0.5, channel.bottom - 0.3, riser_x, bar_y + BAR)
    ring = tap_ring(tcl, content)
    top = ring.y2 + 1.5

    # Tie the ring to the vss bus where the bus crosses it
    for y in (ring.y1 + TAP_WIDTH / 2, ring.y2 - TAP_WIDTH / 2):
        for offset in (-0.6, 0.0, 0.6):
            tcl.via_stack(vss_left.cx + offset, y, "m1", "m3")

    # Run the pins out of the top edge
    pins = {}
    for net, x_pin in ups.items():
        tcl.paint("m2", vspan(bar_y, top, x_pin, PIN))
        pins[net] = ("metal2", Rect(x_pin - PIN / 2, top - PIN, x_pin + PIN / 2, top))
    for net, x_pin in risers.items():
        tcl.paint("m3", vspan(channel.y[net], top, x_pin, PIN))
        pins[net] = ("metal3", Rect(x_pin - PIN / 2, top - PIN, x_pin + PIN / 2, top))
    tcl.paint("m3", Rect(vss_left.x1, vss_left.y2 - 0.1, vss_left.x2, top))
    pins["vss"] = ("metal3", Rect(vss_left.x1, top - PIN, vss_left.x2, top))
    outline = Rect(min(array.outline.x1, ring.x1), array.outline.y1, max(array.outline.x2, ring.x2), top)
    return Cell(tcl, outline, pins)
