# Sink DAC layout

from dataclasses import dataclass

from gimstimlib.magic import Rect, Tcl, hspan, rules, snap, vspan
from gimstimlib.magic.cell import Cell
from gimstimlib.magic.devices import gencell
from gimstimlib.magic.route import Channel, jumper
from gimstimlib.primitives.bias_route import Opening, bias_route, corridor, hookup
from gimstimlib.primitives.matched_pair import matched_pair
from gimstimlib.primitives.nwell_ring import nwell_ring
from gimstimlib.primitives.tap_ring import MARGIN, tap_ring

TRACK = 0.3
VSS_TRACK = 1.0
DEVICE_GAP = 0.8
GROUP_GAP = 3.0
WELL_GAP = 3.5
BAR = 0.4
RISER_PITCH = 1.2
RISER_GAP = 1.0
PIN = 0.6
TAP_WIDTH = rules.TAP_WIDTH

# The bias net: the array's gate spine, the iref pin, the reference cascode's
# drain and the gates of xrb and xln
BIAS = "iref"

# The bias route runs between the tap ring's lower side and the channel, and
# up past the reference cascode to the top edge
ROUTE_WIDTH = 0.4
ROUTE_CORRIDOR = corridor(ROUTE_WIDTH)
RING_BELOW = 0.3
ROUTE_GAP = 0.3
CHANNEL_GAP = 0.4
LEG_GAP = 0.5

# The gate hook-up runs this far above the bars, clear of the via stack on
# the reference cascode's bar that it passes over
HOOKUP_RISE = 0.6

# The vcasc capacitor sits right of the array in a tap ring of its own, this
# far from the array's ring and the row's ring, and reaches the vcasc track
# on a metal 4 strap over the bias route
DECAP_GAP = 1.0
DECAP_STRAP = 1.0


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
    """The row above the array, left of and right of the p-channel pair.

    Left: code switches, cascodes and the replica diode. Right: the devices
    that hang on the bias net, last of all the reference cascode, whose drain
    the bias route passes.
    """
    left = [Slot(f"xs{bit}", sizes.switch_of(bit), f"d{bit}", f"c{bit}", f"code{bit}", "switch")
            for bit in range(sizes.bits)]
    left += [Slot("xsref", sizes.switch, "dref", "cref", "vdd18", "switch"),
             Slot("xrs", sizes.switch, "rb", "rs", "vdd18", "switch")]
    left += [Slot(f"xc{bit}", sizes.cascode_of(bit), f"c{bit}", "sink", "vcasc", "cascode")
             for bit in reversed(range(sizes.bits))]
    left += [Slot("xrd", sizes.diode, "rs", "vcasc", "vcasc", "cascode")]
    right = [Slot("xrb", sizes.unit, "vss", "rb", BIAS, "bias"),
             Slot("xln", sizes.leg, "vss", "pgate", BIAS, "bias"),
             Slot("xcref", sizes.cascode, "cref", BIAS, "vcasc", "bias")]
    return left, right


def devices(sizes):
    left, right = row_slots(sizes)
    return [sizes.unit, sizes.pmos.finger, sizes.decap] + [slot.transistor for slot in left + right]


# Gates that leave the cell upwards; the others drop to their channel track
UP = ("code", "vdd18")

# The p-channel pair of the bias leg: xlp is the diode, xlm feeds the replica stack
PAIR_NETS = {"drain_a": "pgate", "gate_a": "pgate", "drain_b": "vcasc", "gate_b": "pgate",
             "source": "vdd5", "dummy": "vdd5"}
PAIR_NAMES = {"A": "xlp", "B": "xlm", "D": "xlpdummy"}


def place(tcl, slots, shapes, x, y):
    """Place slots left to right from x, with a wider gap between groups."""
    placed = []
    for index, slot in enumerate(slots):
        if index and slot.group != slots[index - 1].group:
            x += GROUP_GAP
        shape = shapes[slot.transistor]
        tcl.add(f"box {snap(x):g}um {snap(y):g}um {snap(x):g}um {snap(y):g}um")
        tcl.add(gencell(slot.transistor, slot.name))
        placed.append((slot, shape.at(snap(x), snap(y))))
        x = snap(x) + shape.width + DEVICE_GAP
    return placed, x - DEVICE_GAP


def gate_groups(placed):
    """Neighbours whose gates share a net, other than the code bits, each with their gate pads."""
    groups = []
    for slot, shape in placed:
        if groups and groups[-1][0] == slot.gate and not slot.gate.startswith("code"):
            groups[-1][1].extend(shape.gates)
        else:
            groups.append((slot.gate, list(shape.gates)))
    return groups


def decoupling(tcl, transistor, shape, array_outline, ring_bottom, channel):
    """The vcasc capacitor right of the array, top-aligned under the row's ring.

    Its sources and drains run down to its ring on vss, which joins the
    array's ring. Returns the ring's outer edge.
    """
    x = snap(array_outline.x2 + DECAP_GAP + TAP_WIDTH + MARGIN)
    y = snap(ring_bottom - DECAP_GAP - TAP_WIDTH - MARGIN - BAR - 0.2 - shape.height)
    tcl.add(f"box {x:g}um {y:g}um {x:g}um {y:g}um")
    tcl.add(gencell(transistor, "xdecap"))
    placed = shape.at(x, y)
    bar_y = snap(y + shape.height + 0.2 + BAR / 2)
    ring = tap_ring(tcl, Rect(x, y, x + shape.width, bar_y + BAR / 2))
    if ring.y2 > ring_bottom - DECAP_GAP + 1e-6:
        raise ValueError("the vcasc capacitor runs into the row's ring")

    # Drop sources and drains to the ring's lower side
    for strip in placed.strips:
        tcl.paint("m1", Rect(strip.x1, ring.y1, strip.x2, strip.y1 + 0.1))

    # Join the gates with a bar and strap it to the vcasc track
    for pad in placed.gates:
        tcl.paint("m1", jumper(pad, bar_y + BAR / 2))
    bar = hspan(min(p.x1 for p in placed.gates), max(p.x2 for p in placed.gates), bar_y, BAR)
    tcl.paint("m1", bar)
    middle = snap(bar.cx)
    tcl.via_stack(middle, bar_y, "m1", "m4")
    tcl.paint("m4", vspan(bar_y, channel.y["vcasc"], middle, DECAP_STRAP))
    channel.join("vcasc", middle, "m4")

    # Widen both stacks' metal 3 to its minimum area
    for y_stack in (bar_y, channel.y["vcasc"]):
        tcl.paint("m3", Rect(middle - PIN / 2, y_stack - PIN / 2, middle + PIN / 2, y_stack + PIN / 2))

    # Tie the ring to the array's ring
    tie_y = snap((y + bar_y) / 2)
    tcl.paint("m1", Rect(array_outline.x2 - TAP_WIDTH, tie_y - 1.0, ring.x1 + TAP_WIDTH, tie_y + 1.0))
    return ring


def sink_dac(sizes, shapes, array, name="sink_dac"):
    """The mirror array with the channel, the row, the bias route and the hook-up cells above it.

    Returns the cell and the hook-up cells, which must be drawn before it.
    """
    tcl = Tcl(name)
    tcl.place(array.name, 0, 0, "array")
    reach = {**array.points, **array.pins}
    bits = [f"d{bit}" for bit in range(sizes.bits)] + ["dref"]
    left, right = row_slots(sizes)

    # Leave a corridor for the bias route above the tap ring's lower side, then the channel
    ring_bottom = array.outline.y2 - RING_BELOW
    route_y = snap(ring_bottom + TAP_WIDTH + ROUTE_GAP + ROUTE_CORRIDOR / 2)
    nets = (bits + [f"c{bit}" for bit in range(sizes.bits)]
            + ["cref", "rs", "rb", "sink", "vcasc", "pgate", "vdd5"])
    channel = Channel(tcl, route_y + ROUTE_CORRIDOR / 2 + CHANNEL_GAP,
                      [("vss", VSS_TRACK)] + [(net, TRACK) for net in nets])

    # Place the switches, the cascodes and the replica diode
    row_y = channel.top + 2.5
    placed, x = place(tcl, left, shapes, 0.0, row_y)

    # Leave room for the sink and vdd5 risers, then draw the p-channel pair
    riser_x = {net: snap(x + RISER_GAP + index * RISER_PITCH) for index, net in enumerate(("sink", "vdd5"))}
    pair = matched_pair(tcl, sizes.pmos, shapes[sizes.pmos.finger], snap(x + WELL_GAP), row_y, channel,
                        PAIR_NETS, names=PAIR_NAMES)

    # Place the devices on the bias net past the well
    bias_placed, _ = place(tcl, right, shapes, pair.outline.x2 + WELL_GAP, row_y)
    placed += bias_placed
    row_top = row_y + max(shape.height for _, shape in placed)
    bar_y = row_top + 0.2 + BAR / 2

    # Drop sources and drains to the channel; the bias net has no track
    for slot, shape in placed:
        for index, strip in enumerate(shape.strips):
            net = slot.source if index % 2 == 0 else slot.drain
            if net != BIAS:
                channel.drop(net, strip)

    # Join gates of neighbours on one net with a bar above the row
    ups = {}
    bias_bar = None
    for group in (placed[:len(placed) - len(bias_placed)], bias_placed):
        for net, pads in gate_groups(group):
            for pad in pads:
                tcl.paint("m1", jumper(pad, bar_y + BAR / 2))
            bar = hspan(min(p.x1 for p in pads), max(p.x2 for p in pads), bar_y, BAR)
            tcl.paint("m1", bar)
            middle = snap(bar.cx)
            if net == BIAS:
                bias_bar = bar
            elif net.startswith(UP):
                tcl.via_stack(middle, bar_y, "m1", "m2")
                ups[net] = middle
            else:
                tcl.via_stack(middle, bar_y, "m1", "m3")
                channel.riser(net, middle, bar_y)

    # Join the pair's gate track to the pgate track between its middle fingers
    middle = pair.fingers[len(pair.fingers) // 2][2]
    pair_riser = snap((pair.fingers[len(pair.fingers) // 2 - 1][2].strips[-1].x2 + middle.strips[0].x1) / 2)
    gate_y = pair.gates.y["pgate"]
    channel.riser("pgate", pair_riser, gate_y)
    pair.gates.join("pgate", pair_riser, "m3")
    pair.gates.draw()

    # Bring the array's collectors and vss buses into the channel
    for net in bits:
        _, pin = reach[net]
        tcl.paint("m3", Rect(pin.x1, pin.y2 - 0.1, pin.x2, channel.y[net] + 0.3))
        channel.join(net, pin.cx, "m3")
    _, vss_left = reach["vss"]
    _, vss_right = reach["vss_right"]
    tcl.paint("m3", Rect(vss_right.x1, vss_right.y2 - 0.1, vss_right.x2, channel.y["vss"] + 0.6))
    channel.join("vss", vss_right.cx, "m3")
    for net, x_riser in riser_x.items():
        channel.join(net, x_riser, "m3")
    channel.join("vss", vss_left.cx, "m3")
    decap_ring = decoupling(tcl, sizes.decap, shapes[sizes.decap], array.outline, ring_bottom, channel)
    channel.draw()

    # Close an n-well round the p-channel pair and tie it to the pair's vdd5 strip with li
    nwell_ring(tcl, pair.content)
    source = pair.fingers[0][2].strips[0]
    tcl.paint("li", Rect(pair.content.x1 - 1.1, source.cy - 0.25, source.x2, source.cy + 0.25))

    # Close a tap ring round the route, the channel and the row
    reference = bias_placed[-1][1]
    leg_x = snap(reference.strips[-1].x2 + 0.03 + LEG_GAP + ROUTE_CORRIDOR / 2)
    content = Rect(vss_left.x1 - 0.5, ring_bottom + TAP_WIDTH + 1.0, leg_x + ROUTE_CORRIDOR / 2, bar_y + BAR)
    ring = tap_ring(tcl, content)
    top = ring.y2 + 1.5

    # Tie the ring to the vss bus where the bus crosses it
    for y in (ring.y1 + TAP_WIDTH / 2, ring.y2 - TAP_WIDTH / 2):
        for offset in (-0.6, 0.0, 0.6):
            tcl.via_stack(vss_left.cx + offset, y, "m1", "m3")

    # Hook the reference cascode's drain and the bias gates to the route's leg
    drain = reference.strips[-1]
    drain_y = snap(drain.cy)
    hook_y = snap(bar_y + HOOKUP_RISE)
    jump = snap(bias_bar.x2 - 0.3)
    hookups = [
        hookup("bias_hookup_xcref", [(drain.cx, drain_y), (leg_x, drain_y)]),
        hookup("bias_hookup_gates", [(jump, hook_y), (leg_x, hook_y)],
               jumper=Rect(jump - 0.2, bar_y, jump + 0.2, hook_y + 0.2)),
    ]
    for cell in hookups:
        tcl.place(cell.name, 0, 0, cell.name)

    # Run the bias route from the spine to the top edge, past both hook-ups
    _, spine = reach["vbias"]
    tcl.paint("m3", Rect(spine.x1, spine.y2 - 0.1, spine.x2, route_y + spine.width / 2))
    route = bias_route([(spine.cx, route_y), (leg_x, route_y), (leg_x, top - ROUTE_WIDTH / 2)],
                       width=ROUTE_WIDTH, ends=("m3", "m2"),
                       openings=[Opening(leg_x, drain_y, "w"), Opening(leg_x, hook_y, "w")])
    route.draw(tcl)

    # Run the pins out of the top edge
    pins = {}
    for net, x_pin in ups.items():
        tcl.paint("m2", vspan(bar_y, top, x_pin, PIN))
        pins[net] = ("metal2", Rect(x_pin - PIN / 2, top - PIN, x_pin + PIN / 2, top))
    for net, x_pin in riser_x.items():
        tcl.paint("m3", vspan(channel.y[net], top, x_pin, PIN))
        pins[net] = ("metal3", Rect(x_pin - PIN / 2, top - PIN, x_pin + PIN / 2, top))
    pins[BIAS] = ("metal2", Rect(leg_x - ROUTE_WIDTH / 2, top - PIN, leg_x + ROUTE_WIDTH / 2, top))
    vss_column = Rect(vss_left.x1, vss_left.y2 - 0.1, vss_left.x2, top)
    tcl.paint("m3", vss_column)
    pins["vss"] = ("metal3", Rect(vss_left.x1, top - PIN, vss_left.x2, top))

    # Keep the whole metal 3 of the sink riser and the vss column, where the channel lands its straps
    x_sink = riser_x["sink"]
    points = {"sink_riser": ("metal3", vspan(channel.y["sink"], top, x_sink, PIN)),
              "vss_column": ("metal3", vss_column)}
    outline = Rect(min(array.outline.x1, ring.x1), array.outline.y1,
                   max(array.outline.x2, ring.x2, decap_ring.x2), top)
    return Cell(tcl, outline, pins, points), hookups
