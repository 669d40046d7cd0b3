# Code buffers

from dataclasses import dataclass

from gimstimlib.magic import Rect, hspan, rules, snap, vspan
from gimstimlib.magic.devices import Shape, gencell
from gimstimlib.primitives.level_shifter import tap_strip

TAP_STRIP = 0.5
TAP_GAP = 0.55
WELL_MARGIN = 0.25
LINK = 0.32
INPUT_LINE = 0.16

# The flipped pfets' gate pads face the nfets' pads across this gap, which
# keeps the two poly contacts and their nitride cuts apart and the well's
# lower edge well clear of the nfets' diffusion
ROW_GAP = 0.25

# The via onto a b-gate sits this far left of the pad's centre, so that its
# metal 2 keeps the spacing to the output's link on the drain strip
GATE_VIA_SHIFT = 0.07

VIA1 = rules.CONTACT_SIZE["via1"] + 2 * rules.ENCLOSURE["via1"][1]
RAIL_CLEARANCE = rules.SPACE["m2"] + VIA1 / 2


@dataclass
class Buffers:
    """The drawn buffer row: where each bit's input and output leave it, and its rails."""

    inputs: list
    outputs: list
    vss: Rect
    vq18: Rect
    well: Rect
    outline: Rect


def flipped(shape):
    """The shape of a device turned upside down in place, as Magic's upsidedown leaves it."""
    def flip(rect):
        return Rect(rect.x1, shape.height - rect.y2, rect.x2, shape.height - rect.y1)

    return Shape(shape.width, shape.height, [flip(g) for g in shape.gates],
                 sorted((flip(s) for s in shape.strips), key=lambda r: r.x1))


def place(tcl, transistor, shape, name, x, y, upsidedown=False):
    tcl.add(f"box {snap(x):g}um {snap(y):g}um {snap(x):g}um {snap(y):g}um")
    tcl.add(gencell(transistor, name))
    if upsidedown:
        tcl.add(f"select cell {name}")
        tcl.add("upsidedown")
        tcl.add("select clear")
    return shape.at(snap(x), snap(y))


def tie_to_rail(tcl, strip, tap):
    """Run a source strip onto a tap strip and join it to the tap and to the rail above."""
    tcl.paint("m1", Rect(strip.x1, min(strip.y1, tap.cy), strip.x2, max(strip.y2, tap.cy)))
    tcl.via_stack(strip.cx, tap.cy, "li", "m2")


def code_buffers(tcl, sizes, shapes, x, y):
    """Two inverters per code bit on vq18, in an nfet row below a row of flipped pfets.

    Each bit takes two columns, a and b, of an nfet under a pfet. The pfets
    are turned upside down so that the gate pads of a column face each other
    and a short metal 1 jumper joins them. From the bottom lie a p+ tap strip
    under the vss rail, the nfets, the pfets in one n-well and an n+ tap
    strip under the vq18 rail. Both rails are on metal 2. Each input runs on
    metal 1 from column a's jumper up over its pfet's channel and under the
    vq18 rail to a via above the row. Each output runs down column b's nfet
    drain strip under the vss rail to a via below the row. The drains of
    column a reach column b's jumper on metal 2.

    The row's lower left corner is (x, y), at the p+ strip. Returns the Buffers.
    """
    n_shape, p_shape = shapes[sizes.buffer_n], flipped(shapes[sizes.buffer_p])
    column = max(n_shape.width, p_shape.width)
    n_offset = column / 2 - n_shape.gates[0].cx
    p_offset = column / 2 - p_shape.gates[0].cx
    right = x + 2 * sizes.bits * column

    # Stack the rows
    n_y = y + TAP_STRIP + TAP_GAP
    p_y = n_y + n_shape.height + ROW_GAP
    n_tap_y = p_y + p_shape.height + TAP_GAP
    p_tap = Rect(x, y, right, y + TAP_STRIP)
    n_tap = Rect(x, n_tap_y, right, n_tap_y + TAP_STRIP)
    tap_strip(tcl, p_tap, "psd", "psc")
    tap_strip(tcl, n_tap, "nsd", "nsc")
    well = Rect(x - WELL_MARGIN, p_y, right + WELL_MARGIN, n_tap.y2 + WELL_MARGIN)
    tcl.paint("nwell", well)

    # Keep the vias off the rails by the metal 2 spacing
    input_y = snap(n_tap.y2 + RAIL_CLEARANCE)
    output_y = snap(p_tap.y1 - RAIL_CLEARANCE)

    inputs, outputs = [], []
    for bit in range(sizes.bits):
        columns = []
        for index, half in enumerate("ab"):
            left = x + (2 * bit + index) * column
            n = place(tcl, sizes.buffer_n, n_shape, f"xbn{bit}{half}", left + n_offset, n_y)
            p = place(tcl, sizes.buffer_p, p_shape, f"xbp{bit}{half}", left + p_offset, p_y, upsidedown=True)

            # Tie the left strips to the rails and join the gate pads
            tie_to_rail(tcl, n.strips[0], p_tap)
            tie_to_rail(tcl, p.strips[0], n_tap)
            n_pad, p_pad = n.gates[0], p.gates[0]
            tcl.paint("m1", Rect(n_pad.x1, n_pad.y1, n_pad.x2, p_pad.y2))

            # Join the drains on metal 2
            n_drain, p_drain = n.strips[-1], p.strips[-1]
            for strip in (n_drain, p_drain):
                tcl.via_stack(strip.cx, strip.cy, "m1", "m2")
            tcl.paint("m2", vspan(n_drain.cy, p_drain.cy, n_drain.cx, LINK))
            columns.append((n, p))

        (n_a, p_a), (n_b, p_b) = columns

        # Run the input up over column a's pfet and under the vq18 rail
        centre = n_a.gates[0].cx
        tcl.paint("m1", vspan(p_a.gates[0].y1, input_y, centre, INPUT_LINE))
        tcl.via_stack(centre, input_y, "m1", "m2")
        inputs.append((centre, input_y))

        # Join column a's drains to column b's gates
        middle = snap((n_b.gates[0].y2 + p_b.gates[0].y1) / 2)
        via_x = snap(n_b.gates[0].cx - GATE_VIA_SHIFT)
        tcl.via_stack(via_x, middle, "m1", "m2")
        tcl.paint("m2", hspan(n_a.strips[-1].cx, via_x, middle, LINK))

        # Run the output down column b's nfet drain and under the vss rail
        drain = n_b.strips[-1]
        tcl.paint("m1", Rect(drain.x1, output_y, drain.x2, drain.y1 + 0.1))
        tcl.via_stack(drain.cx, output_y, "m1", "m2")
        outputs.append((drain.cx, output_y))

    # Run the rails over the tap strips
    vss, vq18 = p_tap, n_tap
    tcl.paint("m2", vss)
    tcl.paint("m2", vq18)
    outline = Rect(well.x1, output_y - VIA1 / 2, well.x2, input_y + VIA1 / 2)
    return Buffers(inputs, outputs, vss, vq18, well, outline)
