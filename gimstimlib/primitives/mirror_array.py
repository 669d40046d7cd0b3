# Mirror array

import math

from gimstimlib.magic import Rect, Tcl, hspan, rules, vspan
from gimstimlib.magic.cell import Cell
from gimstimlib.magic.devices import gencell
from gimstimlib.magic.route import Channel, jumper
from gimstimlib.primitives.tap_ring import tap_ring

TRACK_WIDTH = 0.3
TRACK_PITCH = 0.6
BUS_WIDTH = 0.3
COLLECTOR_WIDTH = 0.6
COLLECTOR_PITCH = 1.2
RING_MARGIN = 1.0
TAP_STRIP = 0.5
VSS_WIDTH = 1.0
VSS_BUS = 2.0
TAP_WIDTH = rules.TAP_WIDTH


def symmetric_pairs(rows, cols):
    """Slots paired with their mirror through the centre, innermost first."""
    centre_r, centre_c = (rows - 1) / 2, (cols - 1) / 2
    seen, pairs = set(), []
    for r in range(rows):
        for c in range(cols):
            if (r, c) in seen:
                continue
            mirror = (rows - 1 - r, cols - 1 - c)
            seen |= {(r, c), mirror}
            pairs.append(((r, c), mirror))

    def order(pair):
        (r, c), _ = pair
        return (round(math.hypot(r - centre_r, c - centre_c), 6),
                round(math.atan2(r - centre_r, c - centre_c) % math.pi, 6))
    return sorted(pairs, key=order)


def common_centroid(rows, cols, counts):
    """Assign grid slots to nets so that each net's units share one centroid.

    Nets with an even count take whole mirrored pairs, spread over every
    distance from the centre in proportion to their size. Nets with an odd
    count share the innermost pairs; a slot left over is a dummy.
    """
    slots = rows * cols
    if sum(counts.values()) > slots:
        raise ValueError("more units than slots")
    pairs = symmetric_pairs(rows, cols)
    if any(a == b for a, b in pairs):
        raise ValueError("the grid must have an even number of slots")
    singles = [net for net, count in counts.items() if count % 2]
    spare = slots - sum(counts.values())
    singles += ["dummy"] * spare
    if len(singles) % 2:
        raise ValueError("odd units cannot be paired")
    grid = {}
    for index in range(0, len(singles), 2):
        a, b = pairs.pop(0)
        grid[a], grid[b] = singles[index], singles[index + 1]
    needed = {net: count // 2 for net, count in counts.items() if count >= 2}
    needed["dummy"] = needed.get("dummy", 0)
    total = sum(needed.values())
    given = {net: 0 for net in needed}
    for step, (a, b) in enumerate(pairs, start=1):
        net = max(needed, key=lambda n: (needed[n] * step / total - given[n], needed[n]))
        given[net] += 1
        grid[a] = grid[b] = net
    return grid


def mirror_array(sizes, name="mirror_array", gate="vbias", workdir=None, shapes=None):
    """Unit devices in a common-centroid grid inside a ring of dummies and a tap ring."""
    unit = sizes.unit
    shape = shapes[unit]
    counts = {net: n for net, n in sizes.array_counts().items() if net != "dummy"}
    active = common_centroid(sizes.array_rows, sizes.array_cols, counts)
    rows, cols = sizes.array_rows + 2, sizes.array_cols + 2
    nets = [f"d{bit}" for bit in range(sizes.bits)] + ["dref"]

    def net_at(r, c):
        return active.get((r - 1, c - 1), "dummy")

    # Pitch: device plus diffusion and via spacing
    pitch_x = round(shape.width + 0.6, 2)
    tracks = [("vss", VSS_WIDTH)] + [(net, TRACK_WIDTH) for net in nets]
    channel = Channel(Tcl("probe"), 0.0, tracks).top
    tap_y = channel + 0.15
    device_y = tap_y + TAP_STRIP + 0.55
    gate_top = max(g.y2 for g in shape.gates)
    bus_y = device_y + gate_top + 0.2 + BUS_WIDTH / 2
    pitch_y = round(bus_y + BUS_WIDTH / 2 + 0.3, 2)

    # Collectors and vss buses on the left, spine and vss bus on the right
    collectors = {net: -1.0 - COLLECTOR_PITCH * (len(nets) - index) for index, net in enumerate(nets)}
    right_edge = cols * pitch_x
    spine_x = right_edge + 1.0
    vss_buses = (min(collectors.values()) - COLLECTOR_WIDTH / 2 - 0.6 - VSS_BUS / 2,
                 spine_x + 0.3 + 0.6 + VSS_BUS / 2)
    content = Rect(vss_buses[0] - VSS_BUS / 2, 0.0, vss_buses[1] + VSS_BUS / 2, rows * pitch_y)

    tcl = Tcl(name)
    buses = []
    for r in range(rows):
        base = r * pitch_y
        row_nets = {net_at(r, c) for c in range(cols)}

        # Place the row of units
        for c in range(cols):
            x, y = c * pitch_x, base + device_y
            tcl.add(f"box {x:g}um {y:g}um {x:g}um {y:g}um")
            tcl.add(gencell(unit, f"u{r}_{c}"))

        # Tap the substrate under every row, joined to the ring at both ends
        strip = Rect(content.x1 - RING_MARGIN - 0.2, base + tap_y, content.x2 + RING_MARGIN + 0.2,
                     base + tap_y + TAP_STRIP)
        tcl.paint("mvpsd", strip)
        tcl.paint("li", strip)
        tcl.paint("mvpsc", strip.grown(-0.6, -(TAP_STRIP - 0.17) / 2))

        # Drop each strip to its track in the channel below the row
        channel = Channel(tcl, base, tracks)
        for c in range(cols):
            placed = shape.at(c * pitch_x, base + device_y)
            net = net_at(r, c)
            for index, strip in enumerate(placed.strips):
                channel.drop("vss" if index % 2 == 0 or net == "dummy" else net, strip)

            # Tie gates to the bus, or a dummy's gates to its sources
            for index, pad in enumerate(placed.gates):
                if net == "dummy":
                    strip = placed.strips[index if index % 2 == 0 else index + 1]
                    if strip.x2 <= pad.x1:
                        tie = Rect(strip.x1, strip.y2 - 0.3, pad.x1 + 0.3, pad.y2)
                    else:
                        tie = Rect(pad.x2 - 0.3, strip.y2 - 0.3, strip.x2, pad.y2)
                    tcl.paint("m1", tie)
                else:
                    tcl.paint("m1", jumper(pad, base + bus_y + BUS_WIDTH / 2))

        # Join the tracks to the collectors and to both vss buses
        for net in channel.spans:
            if net == "vss":
                for x in vss_buses:
                    channel.join("vss", x, "m3")
            else:
                channel.join(net, collectors[net], "m3")
        channel.draw()

        # Run the gate bus to the spine
        if row_nets != {"dummy"}:
            y = base + bus_y
            tcl.paint("m1", hspan(0.0, spine_x, y, BUS_WIDTH))
            tcl.via_stack(spine_x, y, "m1", "m3")
            buses.append(y)

    # Close the tap ring and tie the vss buses to it
    outer = tap_ring(tcl, content, margin=RING_MARGIN)
    exit_y = outer.y2 + 1.5
    ring_y = outer.y1 + TAP_WIDTH / 2
    for x in vss_buses:
        tcl.paint("m3", vspan(ring_y - 0.3, exit_y, x, VSS_BUS))
        for offset in (-0.6, 0.0, 0.6):
            tcl.via_stack(x + offset, ring_y, "m1", "m3")

    # Bring the spine and the collectors out
    tcl.paint("m3", vspan(min(buses) - 0.3, exit_y, spine_x, 0.6))
    pins = {gate: ("metal3", Rect(spine_x - 0.3, exit_y - 0.6, spine_x + 0.3, exit_y))}
    for net, x in collectors.items():
        tcl.paint("m3", vspan(tracks[0][1], exit_y, x, COLLECTOR_WIDTH))
        pins[net] = ("metal3", Rect(x - COLLECTOR_WIDTH / 2, exit_y - 0.6, x + COLLECTOR_WIDTH / 2, exit_y))
    pins["vss"] = ("metal3", Rect(vss_buses[0] - VSS_BUS / 2, exit_y - 0.6, vss_buses[0] + VSS_BUS / 2, exit_y))
    points = {"vss_right": ("metal3", Rect(vss_buses[1] - VSS_BUS / 2, exit_y - 0.6,
                                           vss_buses[1] + VSS_BUS / 2, exit_y))}
    outline = Rect(outer.x1, outer.y1, outer.x2, exit_y)
    return Cell(tcl, outline, pins, points)
