# Level shifter

from dataclasses import dataclass

from gimstimlib.magic import Rect, Tcl, hspan, rules, snap, vspan
from gimstimlib.magic.cell import Cell
from gimstimlib.magic.devices import gencell
from gimstimlib.magic.route import Channel
from gimstimlib.netlists import shifter_nets

# Tracks as wide as a via 2 landing, so that no landing leaves a notch in its track
TRACK = 0.4
STRAP = 1.0
TAP_STRIP = 0.5
TAP_GAP = 0.55
TAP_INSET = 0.3
CHANNEL_GAP = 0.15
PAD_CLEARANCE = 0.3
DEVICE_GAP = 0.6
THIN_GAP = 0.9
WELL_ENCLOSURE = 0.4

# The generator's own well encloses 5 V diffusion by only 0.18 um, short of the
# 0.33 um rule, so the drawn well reaches this far past the p-channel row.
WELL_MARGIN = 0.2
THIN_WELL_ENCLOSURE = 0.25
THIN_WELL_TIE = 0.9
SPINE = 0.6
SPINE_PITCH = 1.2
PIN = 0.6
EDGE = 0.5

# Half the well spacing keeps the 5 V well, and the thick-oxide marker that Magic
# grows around the 5 V devices and taps, clear of a neighbour's on either side
SIDE = rules.HV_WELL_SPACE / 2

# Each net's vertical metal 3 spine, left to right
SPINES = ("vdd18", "in", "vss", "inb", "latch", "latchb", "out")


@dataclass(frozen=True)
class Slot:
    """One transistor of a row and its nets."""

    name: str
    transistor: object
    source: str
    drain: str
    gate: str


def rows(sizes, inverting=False, rail=False):
    """The thin input inverter, the 5 V n-channel row and the 5 V p-channel row, left to right."""
    nets = shifter_nets("in", "out", inverting, supply="vgate" if rail else "vdd5")
    thin = [Slot("xinn", sizes.input_n, "vss", nets["inb"], nets["in"]),
            Slot("xinp", sizes.input_p, "vdd18", nets["inb"], nets["in"])]
    lower = [Slot("xpdb", sizes.pull_down, "vss", nets["latchb"], nets["in"]),
             Slot("xpd", sizes.pull_down, "vss", nets["latch"], nets["inb"]),
             Slot("xoutn", sizes.output_n, "vss", nets["out"], nets["drive"])]
    upper = [Slot("xpub", sizes.pull_up, "vdd5", nets["latchb"], nets["latch"]),
             Slot("xpu", sizes.pull_up, "vdd5", nets["latch"], nets["latchb"]),
             Slot("xoutp", sizes.output_p, nets["supply"], nets["out"], nets["drive"])]
    return thin, lower, upper


def devices(sizes):
    return [sizes.input_n, sizes.input_p, sizes.pull_down, sizes.pull_up, sizes.output_n, sizes.output_p]


def columns(shapes, upper, lower):
    """Left edges of the p-channel row and of the n-channel devices centred under them."""
    upper_x, x = [], SIDE + WELL_MARGIN
    for slot in upper:
        upper_x.append(x)
        x += shapes[slot.transistor].width + DEVICE_GAP
    lower_x = [snap(ux + (shapes[u.transistor].width - shapes[l.transistor].width) / 2)
               for ux, u, l in zip(upper_x, upper, lower)]
    return upper_x, lower_x, x - DEVICE_GAP + WELL_MARGIN + SIDE


def tap_strip(tcl, rect, tap, contact):
    """A tap strip covered in li, with one contact run along its centre line."""
    tcl.paint(tap, rect)
    tcl.paint("li", rect)
    inset = (rect.height - rules.CONTACT_SIZE[contact]) / 2
    tcl.paint(contact, rect.grown(-TAP_INSET, -inset))


def place(tcl, row, shapes, xs, y):
    placed = []
    for slot, x in zip(row, xs):
        tcl.add(f"box {snap(x):g}um {snap(y):g}um {snap(x):g}um {snap(y):g}um")
        tcl.add(gencell(slot.transistor, slot.name))
        placed.append((slot, shapes[slot.transistor].at(x, y)))
    return placed


def drop_strips(channel, placed):
    for slot, shape in placed:
        for index, strip in enumerate(shape.strips):
            channel.drop(slot.source if index % 2 == 0 else slot.drain, strip)


def lift_gates(channel, placed):
    for slot, shape in placed:
        for pad in shape.gates:
            channel.lift(slot.gate, pad)


def gaps(placed):
    """Centres of the gaps between the facing strips of neighbouring devices."""
    return [(left.strips[-1].x2 + right.strips[0].x1) / 2
            for (_, left), (_, right) in zip(placed, placed[1:])]


def level_shifter(sizes, shapes, name="level_shifter", inverting=False, rail=False):
    """A 1.8 V to 5 V shifter with its output inverter, as three rows over four channels.

    From the bottom: a channel for the thin inverter, the thin inverter, a channel
    holding the vss strap, the 5 V n-channel row, a channel holding the vdd5 strap,
    the 5 V p-channel row in its well, and a channel for the p-channel gates. Each
    net that crosses rows runs on one metal 3 spine. in and vdd18 leave the bottom
    edge, out leaves the top edge, and the vss and vdd5 straps run edge to edge on
    metal 2 so that neighbours placed side by side join them. With rail, the
    output pfet's source drops to a vgate track that runs edge to edge too; the
    track's slot is kept empty in the other variants so that every variant has
    the same size.
    """
    thin, lower, upper = rows(sizes, inverting, rail)
    upper_x, lower_x, width = columns(shapes, upper, lower)
    tcl = Tcl(name)

    # Draw the thin inverter over its channel. It sits a whole channel below the
    # 5 V devices, so it stays wholly out of the thick-oxide marker.
    bottom = Channel(tcl, EDGE, [("inb", TRACK), ("vdd18", TRACK), ("vss", TRACK)])
    tap_y = bottom.top + CHANNEL_GAP
    thin_y = tap_y + TAP_STRIP + TAP_GAP
    thin_n, thin_p = (shapes[slot.transistor] for slot in thin)
    nfet_x = SIDE + 3 * TAP_INSET
    pfet_x = nfet_x + thin_n.width + THIN_GAP
    placed_thin = place(tcl, thin, shapes, (nfet_x, pfet_x), thin_y)
    drop_strips(bottom, placed_thin)
    thin_top = thin_y + max(thin_n.height, thin_p.height)

    # Tap the thin n-channel device's substrate to vss
    p_strip = Rect(nfet_x - 3 * TAP_INSET, tap_y, nfet_x + thin_n.width + TAP_INSET, tap_y + TAP_STRIP)
    tap_strip(tcl, p_strip, "psd", "psc")
    bottom.tie("vss", nfet_x - 1.5 * TAP_INSET, p_strip)

    # Give the thin p-channel device its own well, tied to vdd18. The 5 V well is
    # two rows higher, far beyond the 2.0 um of nwell.8.
    thin_well = Rect(pfet_x, tap_y - THIN_WELL_ENCLOSURE, pfet_x + thin_p.width + THIN_WELL_TIE, thin_top)
    n_strip = Rect(pfet_x + THIN_WELL_ENCLOSURE, tap_y, thin_well.x2 - THIN_WELL_ENCLOSURE, tap_y + TAP_STRIP)
    tap_strip(tcl, n_strip, "nsd", "nsc")
    tcl.paint("nwell", thin_well)
    bottom.tie("vdd18", pfet_x + thin_p.width + THIN_WELL_TIE / 2, n_strip)

    # Draw the 5 V n-channel row over the vss channel. Gate jumpers come up from
    # below and strips drop from above, so the gate nets take the lowest tracks.
    middle = Channel(tcl, thin_top + PAD_CLEARANCE,
                     [("in", TRACK), ("out", TRACK), ("latch", TRACK), ("latchb", TRACK), ("vss", STRAP)])
    lift_gates(middle, placed_thin)
    tap_y = middle.top + CHANNEL_GAP
    lower_y = tap_y + TAP_STRIP + TAP_GAP
    placed_lower = place(tcl, lower, shapes, lower_x, lower_y)
    drop_strips(middle, placed_lower)
    lower_top = lower_y + max(shapes[slot.transistor].height for slot in lower)

    # Tap the substrate under the row at both ends and between devices
    p_strip = Rect(SIDE, tap_y, width - SIDE, tap_y + TAP_STRIP)
    tap_strip(tcl, p_strip, "mvpsd", "mvpsc")
    for x in [p_strip.x1 + TAP_INSET, *gaps(placed_lower), p_strip.x2 - TAP_INSET]:
        middle.tie("vss", x, p_strip)

    # Draw the 5 V p-channel row over the vdd5 channel. The output nfet's gate
    # jumper rises to a latch track that pull-up drains drop to; it stays clear of
    # them because it sits under the output pfet's column, not a pull-up's.
    upper_channel = Channel(tcl, lower_top + PAD_CLEARANCE,
                            [("in", TRACK), ("inb", TRACK), ("latchb", TRACK), ("latch", TRACK),
                             ("out", TRACK), ("vgate", TRACK), ("vdd5", STRAP)])
    lift_gates(upper_channel, placed_lower)
    tap_y = upper_channel.top + CHANNEL_GAP
    upper_y = tap_y + TAP_STRIP + TAP_GAP
    placed_upper = place(tcl, upper, shapes, upper_x, upper_y)
    drop_strips(upper_channel, placed_upper)
    upper_top = upper_y + max(shapes[slot.transistor].height for slot in upper)

    # Close the 5 V well over the row and tie it to vdd5 between devices
    n_strip = Rect(SIDE + WELL_ENCLOSURE, tap_y, width - SIDE - WELL_ENCLOSURE, tap_y + TAP_STRIP)
    tap_strip(tcl, n_strip, "mvnsd", "mvnsc")
    for x in gaps(placed_upper):
        upper_channel.tie("vdd5", x, n_strip)
    tcl.paint("nwell", Rect(SIDE, tap_y - WELL_ENCLOSURE, width - SIDE, upper_top + WELL_MARGIN))

    # Join the p-channel gates above the row
    top = Channel(tcl, upper_top + PAD_CLEARANCE, [("latchb", TRACK), ("latch", TRACK)])
    lift_gates(top, placed_upper)
    height = top.top + EDGE

    # Run each net's spine through every channel that holds it
    channels = (bottom, middle, upper_channel, top)
    ends = {"vdd18": 0.0, "in": 0.0, "out": height}
    spine_x = {}
    for index, net in enumerate(SPINES):
        x = snap(width / 2 + (index - (len(SPINES) - 1) / 2) * SPINE_PITCH)
        levels = []
        for channel in channels:
            if net in channel.y:
                channel.join(net, x, "m3")
                levels.append(channel.y[net])
        if net in ends:
            levels.append(ends[net])
        low, high = max(min(levels) - PIN / 2, 0.0), min(max(levels) + PIN / 2, height)
        tcl.paint("m3", vspan(low, high, x, SPINE))
        spine_x[net] = x
    for channel in channels:
        channel.draw()

    # Run the straps from edge to edge
    straps = {}
    for net, channel in (("vdd5", upper_channel), ("vss", middle)):
        straps[net] = hspan(0.0, width, channel.y[net], STRAP)
        tcl.paint("m2", straps[net])
    if rail:
        straps["vgate"] = hspan(0.0, width, upper_channel.y["vgate"], TRACK)
        tcl.paint("m2", straps["vgate"])

    # Pins
    def edge_pin(net, y1, y2):
        x = spine_x[net]
        return ("metal3", Rect(x - SPINE / 2, y1, x + SPINE / 2, y2))

    pins = {
        "in": edge_pin("in", 0.0, PIN),
        "out": edge_pin("out", height - PIN, height),
        "vdd5": ("metal2", straps["vdd5"]),
        "vdd18": edge_pin("vdd18", 0.0, PIN),
        "vss": ("metal2", straps["vss"]),
    }
    if rail:
        pins["vgate"] = ("metal2", straps["vgate"])
    return Cell(tcl, Rect(0.0, 0.0, width, height), pins)
