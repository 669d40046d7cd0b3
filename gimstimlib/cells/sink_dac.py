# Sink DAC layout

from dataclasses import dataclass

from gimstimlib.magic import Rect, Tcl, hspan, rules, snap, vspan
from gimstimlib.magic.cell import Cell
from gimstimlib.magic.devices import gencell
from gimstimlib.magic.route import Channel, jumper
from gimstimlib.primitives.bias_route import Opening, bias_route, corridor, hookup
from gimstimlib.primitives.code_buffers import VIA1, code_buffers
from gimstimlib.primitives.level_shifter import tap_strip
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

# Above the row's ring lie a gate channel of metal 3 tracks over the
# switches' bars, the quiet rail's filter under it, the code buffers over it
# and the quiet rail's capacitor right of both
GATE_TRACK = 0.4
GATE_SPACE = 0.3
GATE_RISE = 0.6
WIRE = 0.4
RING_CLEARANCE = 1.0
BUFFER_GAP = 0.6
BUFFER_INSET = 1.3
CAP_GAP = 0.6
CAP_CLEARANCE = 0.4
EDGE_CLEARANCE = 0.3

# The channel cell climbs from each code pin and the vdd18 pin straight up on
# metal 2, left of the bridge, so the pins stay in this order, this far apart
# and left of this edge
LOGIC_PINS = ("code0", "code1", "code2", "code3", "code4", "code5", "vdd18")
LOGIC_PITCH = 1.2
LOGIC_EDGE = 20.0

# The filter's n+ tap strip runs under it, inside its well
FILTER_TAP = 0.5
FILTER_TAP_GAP = 0.55
FILTER_WELL_MARGIN = 0.25

# The filter's gate reaches the ring on a metal 1 link this far left of its well
FILTER_LINK_GAP = 0.4
FILTER_LINK = 0.3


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
    left = [Slot(f"xs{bit}", sizes.switch_of(bit), f"d{bit}", f"c{bit}", f"gate{bit}", "switch")
            for bit in range(sizes.bits)]
    left += [Slot("xsref", sizes.switch, "dref", "cref", "vq18", "switch"),
             Slot("xrs", sizes.switch, "rb", "rs", "vq18", "switch")]
    left += [Slot(f"xc{bit}", sizes.cascode_of(bit), f"c{bit}", "sink", "vcasc", "cascode")
             for bit in reversed(range(sizes.bits))]
    left += [Slot("xrd", sizes.diode, "rs", "vcasc", "vcasc", "cascode")]
    right = [Slot("xrb", sizes.unit, "vss", "rb", BIAS, "bias"),
             Slot("xln", sizes.leg, "vss", "pgate", BIAS, "bias"),
             Slot("xcref", sizes.cascode, "cref", BIAS, "vcasc", "bias")]
    return left, right


def devices(sizes):
    left, right = row_slots(sizes)
    return ([sizes.unit, sizes.pmos.finger, sizes.decap, sizes.buffer_n, sizes.buffer_p,
             sizes.quiet_filter, sizes.quiet_capacitor] + [slot.transistor for slot in left + right])


# Gates that go up to the gate channel; the others drop to their channel track
UP = ("gate", "vq18")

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
    """Neighbours whose gates share a net, other than the code switches, each with their gate pads."""
    groups = []
    for slot, shape in placed:
        if groups and groups[-1][0] == slot.gate and not slot.gate.startswith("gate"):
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


@dataclass(frozen=True)
class Wire:
    """A vertical metal 2 wire through the gate channel, kept for the spacing check."""

    net: str
    x: float
    width: float
    y1: float
    y2: float


def check_wires(wires):
    """Refuse two wires of different nets that come closer than the metal 2 spacing."""
    for index, first in enumerate(wires):
        for second in wires[index + 1:]:
            if first.net == second.net or first.y2 <= second.y1 or second.y2 <= first.y1:
                continue
            gap = abs(first.x - second.x) - (first.width + second.width) / 2
            if gap < rules.SPACE["m2"] - 1e-6:
                raise ValueError(f"the {first.net} wire at x {first.x:g} um comes {gap:.3f} um "
                                 f"from the {second.net} wire at x {second.x:g} um")


def check_logic_pins(pins):
    """Refuse code and vdd18 pins out of order, closer than LOGIC_PITCH or right of LOGIC_EDGE."""
    rects = [pins[net][1] for net in LOGIC_PINS]
    for net, rect in zip(LOGIC_PINS, rects):
        if rect.x2 > LOGIC_EDGE + 1e-6:
            raise ValueError(f"the {net} pin reaches x {rect.x2:.2f} um, right of {LOGIC_EDGE:g} um")
    for (left, first), (right, second) in zip(zip(LOGIC_PINS, rects), zip(LOGIC_PINS[1:], rects[1:])):
        if second.cx - first.cx < LOGIC_PITCH - 1e-6:
            raise ValueError(f"the {right} pin lies {second.cx - first.cx:.2f} um right of the {left} pin, "
                             f"not at least {LOGIC_PITCH:g} um")


def land(tcl, channel, net, x):
    """Join a metal 2 wire to its metal 3 track."""
    tcl.via_stack(x, channel.y[net], "m2", "m3")
    channel.reach(net, x)


def quiet_filter(tcl, transistor, shape, x, y, ring):
    """The vq18 filter pfet over an n+ tap strip in a well of its own, the well's corner at (x, y).

    The right strip is the source on vdd18 and ties the tap strip. The gate
    reaches the ring's upper side on metal 1 left of the well. Returns the
    placed shape and the well.
    """
    tap = Rect(x + FILTER_WELL_MARGIN, y + FILTER_WELL_MARGIN, x + shape.width - FILTER_WELL_MARGIN,
               y + FILTER_WELL_MARGIN + FILTER_TAP)
    device_y = snap(tap.y2 + FILTER_TAP_GAP)
    tcl.add(f"box {snap(x):g}um {device_y:g}um {snap(x):g}um {device_y:g}um")
    tcl.add(gencell(transistor, "xqfilter"))
    placed = shape.at(snap(x), device_y)
    well = Rect(x, y, x + shape.width, device_y + shape.height)
    tap_strip(tcl, tap, "nsd", "nsc")
    tcl.paint("nwell", well)

    # Tie the tap strip to the source
    source = placed.strips[-1]
    tcl.paint("m1", Rect(source.x1, tap.cy, source.x2, source.y1 + 0.1))
    tcl.via_stack(source.cx, tap.cy, "li", "m1")

    # Run the gate to the ring
    pad = placed.gates[0]
    link_x = snap(x - FILTER_LINK_GAP - FILTER_LINK / 2)
    tcl.paint("m1", Rect(link_x - FILTER_LINK / 2, pad.y1, pad.x1 + FILTER_LINK, pad.y2))
    tcl.paint("m1", vspan(ring.y2 - TAP_WIDTH, pad.y2, link_x, FILTER_LINK))
    return placed, well


def quiet_capacitor(tcl, transistor, shape, x, y, ring):
    """The vq18 MOS capacitor with its sources and drains dropped onto the ring's upper side.

    Returns the gate bar above it.
    """
    tcl.add(f"box {snap(x):g}um {snap(y):g}um {snap(x):g}um {snap(y):g}um")
    tcl.add(gencell(transistor, "xqcap"))
    placed = shape.at(snap(x), snap(y))
    for strip in placed.strips:
        tcl.paint("m1", Rect(strip.x1, ring.y2 - TAP_WIDTH, strip.x2, strip.y1 + 0.1))
    bar_y = snap(y + shape.height + 0.2 + BAR / 2)
    for pad in placed.gates:
        tcl.paint("m1", jumper(pad, bar_y + BAR / 2))
    bar = hspan(min(p.x1 for p in placed.gates), max(p.x2 for p in placed.gates), bar_y, BAR)
    tcl.paint("m1", bar)
    return bar


def code_section(tcl, sizes, shapes, ring, bar_y, ups, vss_column, route_x1):
    """The gate channel, the quiet rail and the code buffers above the row's ring.

    The code switches' bars and the held-on switches' bar go up on metal 2
    to a gate channel of metal 3 tracks, gate0 to gate5 from the bottom and
    vq18 on top. Under the channel, the filter pfet runs from vdd18 into
    vq18. Over it, the buffer row's outputs come down on metal 2 to their
    tracks, and its inputs go up as the code pins. Right of both, the MOS
    capacitor holds vq18, which reaches its gate bar on metal 3 from the
    vq18 track. vdd18 climbs from the filter's source to its pin.

    Returns the pins and the top edge.
    """
    wires = []
    nets = [f"gate{bit}" for bit in range(sizes.bits)] + ["vq18"]
    gates = Channel(tcl, bar_y + GATE_RISE, [(net, GATE_TRACK) for net in nets], space=GATE_SPACE, layer="m3")

    # Run the bars' wires up to their tracks
    for net, x in ups.items():
        y = gates.y[net] + PIN / 2
        tcl.paint("m2", vspan(bar_y, y, x, PIN))
        land(tcl, gates, net, x)
        wires.append(Wire(net, x, PIN, bar_y, y))

    # Place the filter under the channel, its source under the vdd18 pin right of the vq18 wire
    shape = shapes[sizes.quiet_filter]
    vdd18_x = snap(ups["vq18"] + PIN + rules.SPACE["m2"])
    placed, filter_well = quiet_filter(tcl, sizes.quiet_filter, shape, snap(vdd18_x - shape.strips[-1].cx),
                                       ring.y2 + RING_CLEARANCE, ring)
    drain, source = placed.strips

    # Run the filter's drain up to the vq18 track
    tcl.via_stack(drain.cx, drain.cy, "m1", "m2")
    low = drain.cy - WIRE / 2
    tcl.paint("m2", vspan(low, gates.y["vq18"] + WIRE / 2, drain.cx, WIRE))
    land(tcl, gates, "vq18", drain.cx)
    wires.append(Wire("vq18", drain.cx, WIRE, low, gates.y["vq18"] + WIRE / 2))

    # Place the buffer row over the channel, clear of the vss column
    buffer_y = snap(max(gates.top, filter_well.y2) + BUFFER_GAP)
    buffers = code_buffers(tcl, sizes, shapes, snap(vss_column.x2 + BUFFER_INSET), buffer_y)
    for bit, (x, y) in enumerate(buffers.outputs):
        net = f"gate{bit}"
        low = gates.y[net] - WIRE / 2
        tcl.paint("m2", vspan(low, y, x, WIRE))
        land(tcl, gates, net, x)
        wires.append(Wire(net, x, WIRE, low, y))

    # Join the vss rail to the vss column and bring the vq18 rail down to its track
    rail = buffers.vss
    tcl.paint("m2", Rect(vss_column.cx - PIN / 2, rail.y1, rail.x1, rail.y2))
    tcl.via_stack(vss_column.cx, rail.cy, "m2", "m3")
    rail = buffers.vq18
    link_x = snap(rail.x2 + rules.SPACE["m2"] + WIRE / 2)
    tcl.paint("m2", Rect(rail.x2, rail.y1, link_x + WIRE / 2, rail.y2))
    low = gates.y["vq18"] - WIRE / 2
    tcl.paint("m2", vspan(low, rail.y2, link_x, WIRE))
    land(tcl, gates, "vq18", link_x)
    wires.append(Wire("vq18", link_x, WIRE, low, rail.y2))

    # Run vdd18 up from the filter's source and the code pins up from the buffers' inputs
    top = snap(max(y for _, y in buffers.inputs) + PIN)
    tcl.via_stack(source.cx, source.cy, "m1", "m2")
    tcl.paint("m2", vspan(source.cy - WIRE / 2, top, vdd18_x, PIN))
    wires.append(Wire("vdd18", vdd18_x, PIN, source.cy - WIRE / 2, top))
    pins = {}
    for bit, (x, y) in enumerate(buffers.inputs):
        tcl.paint("m2", vspan(y - VIA1 / 2, top, x, PIN))
        wires.append(Wire(f"code{bit}", x, PIN, y - VIA1 / 2, top))
        pins[f"code{bit}"] = ("metal2", Rect(x - PIN / 2, top - PIN, x + PIN / 2, top))
    pins["vdd18"] = ("metal2", Rect(vdd18_x - PIN / 2, top - PIN, vdd18_x + PIN / 2, top))
    check_wires(wires)
    check_logic_pins(pins)

    # Place the capacitor right of the filter and the buffers, between the ring and the top edge
    shape = shapes[sizes.quiet_capacitor]
    cap_x = snap(filter_well.x2 + CAP_GAP)
    if buffers.outline.x2 > cap_x - CAP_GAP:
        raise ValueError(f"the buffer row reaches x {buffers.outline.x2:.2f} um, "
                         f"past the quiet capacitor's room from {cap_x:.2f} um")
    bar = quiet_capacitor(tcl, sizes.quiet_capacitor, shape, cap_x, snap(ring.y2 + RING_CLEARANCE), ring)
    if cap_x + shape.width > route_x1 - CAP_CLEARANCE:
        raise ValueError(f"the quiet capacitor reaches x {cap_x + shape.width:.2f} um, "
                         f"too near the bias route's corridor at {route_x1:.2f} um")
    if bar.y2 > top - EDGE_CLEARANCE:
        raise ValueError(f"the quiet capacitor's gate bar reaches y {bar.y2:.2f} um, "
                         f"too near the top edge at {top:.2f} um")

    # Join its gate bar to the vq18 track on metal 3
    strap_x = snap(bar.x1 + WIRE)
    tcl.via_stack(strap_x, bar.cy, "m1", "m3")
    tcl.paint("m3", vspan(gates.y["vq18"], bar.cy, strap_x, WIRE))
    gates.reach("vq18", strap_x)
    gates.draw()
    return pins, top


def sink_dac(sizes, shapes, array, name="sink_dac"):
    """The mirror array with the channel, the row, the bias route and the hook-up cells above it.

    Above the row's ring lie the gate channel, the quiet rail and the code
    buffers (code_section), and the code and vdd18 pins leave the top edge
    from there. Returns the cell and the hook-up cells, which must be drawn
    before it.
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

    # Draw the gate channel, the quiet rail and the code buffers above the ring
    pins, top = code_section(tcl, sizes, shapes, ring, bar_y, ups, vss_left, leg_x - ROUTE_CORRIDOR / 2)

    # Run the bias route from the spine to the top edge, past both hook-ups
    _, spine = reach["vbias"]
    tcl.paint("m3", Rect(spine.x1, spine.y2 - 0.1, spine.x2, route_y + spine.width / 2))
    route = bias_route([(spine.cx, route_y), (leg_x, route_y), (leg_x, top - ROUTE_WIDTH / 2)],
                       width=ROUTE_WIDTH, ends=("m3", "m2"),
                       openings=[Opening(leg_x, drain_y, "w"), Opening(leg_x, hook_y, "w")])
    route.draw(tcl)

    # Run the risers out of the top edge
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
