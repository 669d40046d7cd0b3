# Switch quad

from gimstimlib.magic import Rect, Tcl, hspan, rules, snap, vspan
from gimstimlib.magic.cell import Cell
from gimstimlib.magic.devices import gencell
from gimstimlib.magic.route import Channel, jumper
from gimstimlib.primitives.nwell_ring import nwell_ring
from gimstimlib.primitives.tap_ring import MARGIN, tap_ring

# Current of one electrode path during a phase, in A
CURRENT = 504e-6

# Average current limits at Tj 90 C from the kit's technology LEF (sky130_fd_sc_hd__nom.tlef)
WIRE_LIMIT = {"m1": 2.8e-3, "m2": 2.8e-3, "m3": 6.8e-3}
CUT_LIMIT = {"via1": 0.29e-3, "via2": 0.48e-3}

# Metal 2 tracks: 5.6 mA at 2.8 mA/um; the width keeps each under an ohm from riser to far strip
TRACK_WIDTH = 2.0

# Metal 1 drop from each strip to its track: 0.98 mA at 2.8 mA/um
DROP_WIDTH = 0.35

# Via1 cuts where a strip meets its track: 5 x 0.29 mA, so one strip alone carries the full current
STRIP_CUTS = 5

# Metal 3 risers from the tracks to the pins: 10.2 mA at 6.8 mA/um
RISER_WIDTH = 1.5

# Via2 cuts where a riser meets its track, 3 by 4: 12 x 0.48 mA
RISER_CUTS = (3, 4)

PFET_GAP = 0.8
NFET_GAP = 0.8
WELL_GAP = 1.0
ROW_GAP = 0.5
RING_MARGIN = 0.6
BAR = 0.4
GATE_WIDTH = 0.6
PIN = 0.6
EXIT = 0.8
VSS_CUTS = 3

# Left to right along the row: pfets in the well, then the nfets
SWITCHES = (("xtop_e1", "top", "vdd5", "e1", "gate_top_e1"),
            ("xtop_e2", "top", "vdd5", "e2", "gate_top_e2"),
            ("xbot_e1", "bottom", "sink", "e1", "gate_bot_e1"),
            ("xbot_e2", "bottom", "sink", "e2", "gate_bot_e2"))

# Channel tracks from the bottom up, the electrodes nearest the devices
TRACKS = ("vdd5", "sink", "e2", "e1")


def current_margins(current=CURRENT, strips=None):
    """Capacity over current of each wire and cut array on an electrode path.

    A single strip's drop and cuts must carry the full current, which covers
    any uneven share between strips. strips, the fewest strips that a device
    gives one net, adds the cuts of a whole device.
    """
    margins = {
        "m2 track": TRACK_WIDTH * WIRE_LIMIT["m2"] / current,
        "m1 drop": DROP_WIDTH * WIRE_LIMIT["m1"] / current,
        "via1 per strip": STRIP_CUTS * CUT_LIMIT["via1"] / current,
        "m3 riser": RISER_WIDTH * WIRE_LIMIT["m3"] / current,
        "via2 per riser": RISER_CUTS[0] * RISER_CUTS[1] * CUT_LIMIT["via2"] / current,
    }
    if strips is not None:
        margins["via1 per net"] = strips * STRIP_CUTS * CUT_LIMIT["via1"] / current
    return margins


def check_current(current=CURRENT, strips=None):
    """Fail when any wire or cut array of an electrode path is below the kit's limit."""
    margins = current_margins(current, strips)
    short = {name: margin for name, margin in margins.items() if margin < 1}
    if short:
        raise ValueError("below the kit's current limit: "
                         + ", ".join(f"{name} ({margin:.2f})" for name, margin in short.items()))
    return margins


def fewest_strips(shapes):
    """The fewest strips that any of the devices gives one of its two nets."""
    return min(len(shape.strips) // 2 for shape in shapes)


def devices(sizes):
    return [sizes.top, sizes.bottom]


def switch_quad(sizes, shapes, name="switch_quad", current=CURRENT):
    """The bridge's four 5 V switches in one row with a channel below and gate pins above."""
    top, bottom = shapes[sizes.top], shapes[sizes.bottom]
    check_current(current, fewest_strips([top, bottom]))
    tcl = Tcl(name)
    channel = Channel(tcl, 0.0, [(net, TRACK_WIDTH) for net in TRACKS])
    row_y = snap(channel.top + ROW_GAP)

    # Put the pfets in one well, and the nfets past it
    pfet_x = [0.0, snap(top.width + PFET_GAP)]
    well_content = Rect(pfet_x[0] + top.strips[0].x1 - 0.03, row_y,
                        pfet_x[1] + top.strips[-1].x2 + 0.03, row_y + top.height)
    well = nwell_ring(tcl, well_content)
    nfet_x = [snap(well.x2 + WELL_GAP)]
    nfet_x.append(snap(nfet_x[0] + bottom.width + NFET_GAP))
    origins = pfet_x + nfet_x
    placed = []
    for (instance, kind, source, drain, gate), x in zip(SWITCHES, origins):
        transistor = sizes.top if kind == "top" else sizes.bottom
        shape = shapes[transistor]
        tcl.add(f"box {x:g}um {row_y:g}um {x:g}um {row_y:g}um")
        tcl.add(gencell(transistor, instance))
        placed.append((source, drain, gate, shape.at(x, row_y)))

    # Drop every strip to its track through a column of via1 cuts
    via_height = rules.cut_length("via1", STRIP_CUTS)
    for source, drain, _, shape in placed:
        for index, strip in enumerate(shape.strips):
            net = source if index % 2 == 0 else drain
            y = channel.y[net]
            tcl.paint("m1", Rect(strip.cx - DROP_WIDTH / 2, y - via_height / 2 - 0.03,
                                 strip.cx + DROP_WIDTH / 2, strip.y1 + 0.1))
            tcl.contact("via1", Rect(strip.cx - 0.13, y - via_height / 2, strip.cx + 0.13, y + via_height / 2))
            channel.reach(net, strip.cx)

    # Join each device's gate pads with a bar and lift it to metal 2
    gates = {}
    bar_top = 0.0
    for _, _, gate, shape in placed:
        bar_y = shape.gates[0].y2 + 0.25 + BAR / 2
        for pad in shape.gates:
            tcl.paint("m1", jumper(pad, bar_y + BAR / 2))
        left, right = shape.gates[0].x1, shape.gates[-1].x2
        tcl.paint("m1", hspan(left, right, bar_y, BAR))
        middle = snap((left + right) / 2)
        tcl.via_stack(middle, bar_y, "m1", "m2")
        gates[gate] = (middle, bar_y)
        bar_top = max(bar_top, bar_y + BAR / 2)

    # Tie the well ring to the vdd5 strips where they cross it
    ring_y = well_content.y1 - MARGIN - rules.TAP_WIDTH / 2
    for _, _, _, shape in placed[:2]:
        for strip in shape.strips[::2]:
            tcl.contact("mcon", Rect(strip.cx - 0.085, ring_y - 0.085, strip.cx + 0.085, ring_y + 0.085))

    # Lift each track to metal 3 in the middle of its span
    risers = {}
    columns, rows = RISER_CUTS
    cut_width, cut_height = rules.cut_length("via2", columns), rules.cut_length("via2", rows)
    for net in TRACKS:
        low, high = channel.spans[net]
        x = snap((low + high) / 2)
        y = channel.y[net]
        tcl.contact("via2", Rect(x - cut_width / 2, y - cut_height / 2, x + cut_width / 2, y + cut_height / 2))
        risers[net] = x
    channel.draw()

    # Close the tap ring round everything
    content = Rect(min(well.x1, channel.spans["vdd5"][0] - 0.2), channel.bottom,
                   max(nfet_x[1] + bottom.width, max(high for _, high in channel.spans.values()) + 0.2),
                   max(well.y2, bar_top))
    ring = tap_ring(tcl, content, margin=RING_MARGIN)
    bottom_y, top_y = ring.y1 - EXIT, ring.y2 + EXIT
    risers["vss"] = snap(ring.x1 + RING_MARGIN + 1.5)
    order = sorted(risers.values())
    if any(b - a < RISER_WIDTH + rules.SPACE["m3"] for a, b in zip(order, order[1:])):
        raise ValueError(f"risers too close: {risers}")

    # Run the risers down to the bottom edge
    pins, points = {}, {}
    for net in TRACKS:
        x = risers[net]
        points[f"{net}_riser"] = ("metal3", vspan(bottom_y, channel.y[net] + cut_height / 2 + 0.05, x, RISER_WIDTH))
        tcl.paint("m3", points[f"{net}_riser"][1])
        pins[net] = ("metal3", Rect(x - RISER_WIDTH / 2, bottom_y, x + RISER_WIDTH / 2, bottom_y + PIN))

    # Run the gates up to the top edge
    for gate, (x, y) in gates.items():
        tcl.paint("m2", vspan(y - 0.2, top_y, x, GATE_WIDTH))
        pins[gate] = ("metal2", Rect(x - GATE_WIDTH / 2, top_y - PIN, x + GATE_WIDTH / 2, top_y))

    # Take vss down from the ring's bottom side
    vss_x = risers["vss"]
    side_y = ring.y1 + rules.TAP_WIDTH / 2
    for kind in ("via1", "via2"):
        half = rules.cut_length(kind, VSS_CUTS) / 2
        depth = rules.CONTACT_SIZE[kind] / 2
        tcl.contact(kind, Rect(vss_x - half, side_y - depth, vss_x + half, side_y + depth))
    points["vss_riser"] = ("metal3", vspan(bottom_y, side_y + 0.3, vss_x, RISER_WIDTH))
    tcl.paint("m3", points["vss_riser"][1])
    pins["vss"] = ("metal3", Rect(vss_x - RISER_WIDTH / 2, bottom_y, vss_x + RISER_WIDTH / 2, bottom_y + PIN))
    outline = Rect(ring.x1, bottom_y, ring.x2, top_y)
    return Cell(tcl, outline, pins, points)
