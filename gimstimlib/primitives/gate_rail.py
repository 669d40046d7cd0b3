# Gate rail

from dataclasses import dataclass

from gimstimlib.magic import Rect, hspan, rules, snap, vspan
from gimstimlib.magic.devices import gencell
from gimstimlib.magic.route import jumper
from gimstimlib.primitives.nwell_ring import nwell_ring
from gimstimlib.primitives.tap_ring import MARGIN, tap_ring

LINK = 0.4
LINK_GAP = 0.35
PAD_REACH = 0.6
CHAIN_PITCH = 2.2
RING_GAP = 0.9
BAR = 0.4
BAR_GAP = 0.2
SPINE = 0.6
RING = MARGIN + rules.TAP_WIDTH

# The kit generator's MIM column: each bottom plate is 0.4 um longer than the
# top plate, plates stand 1.2 um apart, the metal 4 reaches 0.6 um past the
# column's ends, and the bottom plates' metal 4 strip makes the column 1.86 um
# wider than a plate. The column keeps 1.2 um of its bottom plate and 1.34 um
# of its top plate from the vss spine (capm.2b, capm.11), and the top plates'
# metal 4 starts 0.4 um inside its left edge. The bottom plates' strip is the
# column's rightmost 0.52 um.
MIM_PLATE = 0.4
MIM_GAP = 1.2
MIM_OVERHANG = 0.6
MIM_SIDE = 1.86
MIM_INSET = 1.8
MIM_TOP_REACH = 1.0
MIM_STRIP = 0.5


@dataclass(frozen=True)
class RailBlock:
    """Where the drawn rail lies: its outline and the x of each strap's far end."""

    outline: Rect
    reach: dict


def place(tcl, transistor, x, y, name):
    tcl.add(f"box {snap(x):g}um {snap(y):g}um {snap(x):g}um {snap(y):g}um")
    tcl.add(gencell(transistor, name))


def outward(strip, side, y=None):
    """An m1 pad from a strip's lower end out to one side, and the centre line of a link beyond it."""
    low = strip.y1 if y is None else y
    if side == "left":
        pad = Rect(strip.x1 - PAD_REACH, low, strip.x2, low + LINK)
        return pad, pad.x1 + LINK / 2
    pad = Rect(strip.x1, low, strip.x2 + PAD_REACH, low + LINK)
    return pad, pad.x2 - LINK / 2


def gate_rail(tcl, sizes, shapes, x0, straps, vdd18, top_limit):
    """The bias chain, the diode and the capacitor of the gate rail, stacked right of the shifter row.

    From the bottom: the chain of long n-channel devices in a tap ring, its
    gates on an m2 spine down to the vdd18 track; the diode in an n-well ring
    between the vss strap and the vgate strap; the capacitor in a tap ring above
    the vdd5 strap, its gates joined by a bar on top and taken back down to the
    vgate strap on metal 3. straps gives each strap's centre line and width at
    the row's right edge; vdd18 is the bottom channel. Returns the rail's outline
    and how far right each strap must run.
    """
    reach = {}
    bias = shapes[sizes.bias]
    diode = shapes[sizes.diode]
    capacitor = shapes[sizes.capacitor]

    # Stack the chain devices in a tap ring
    chain_x = snap(x0 + RING + PAD_REACH + LINK_GAP + LINK)
    chain_y = snap(vdd18.top + rules.SPACE["m2"] + RING)
    placed = []
    for index in range(sizes.bias_count):
        y = snap(chain_y + index * CHAIN_PITCH)
        place(tcl, sizes.bias, chain_x, y, f"xrail_bias{index}")
        placed.append(bias.at(chain_x, y))
    side = PAD_REACH + LINK_GAP + LINK
    content = Rect(chain_x - side, chain_y, chain_x + bias.width + side,
                   chain_y + (sizes.bias_count - 1) * CHAIN_PITCH + bias.height)
    chain_ring = tap_ring(tcl, content)

    # Link the chain in a serpentine: right strips, then left strips, in turn
    for index in range(sizes.bias_count - 1):
        side_name = "right" if index % 2 == 0 else "left"
        strip = placed[index].strips[-1 if side_name == "right" else 0]
        above = placed[index + 1].strips[-1 if side_name == "right" else 0]
        low_pad, x = outward(strip, side_name)
        high_pad, _ = outward(above, side_name)
        tcl.paint("m1", low_pad)
        tcl.paint("m1", high_pad)
        tcl.paint("m1", vspan(low_pad.y1, high_pad.y2, x, LINK))

    # Tie the chain's far end to the ring
    last = placed[-1]
    end_side = "right" if (sizes.bias_count - 1) % 2 == 0 else "left"
    strip = last.strips[-1 if end_side == "right" else 0]
    if end_side == "right":
        tcl.paint("m1", Rect(strip.x1, strip.y1, chain_ring.x2, strip.y1 + LINK))
    else:
        tcl.paint("m1", Rect(chain_ring.x1, strip.y1, strip.x2, strip.y1 + LINK))

    # Take the gates to the vdd18 track on an m2 spine
    spine_x = snap(chain_x + bias.width / 2)
    for shape in placed:
        pad = shape.gates[0]
        land = Rect(spine_x - 0.2, pad.y1 - 0.045, spine_x + 0.2, pad.y1 + 0.275)
        tcl.paint("m1", land)
        tcl.via_stack(spine_x, land.cy, "m1", "m2")
    top_pad = placed[-1].gates[0]
    tcl.paint("m2", vspan(vdd18.y["vdd18"], top_pad.y1 + 0.275, spine_x, SPINE))
    vdd18.reach("vdd18", spine_x)

    # Check that the chain stays under the vss strap
    vss_y, vss_width = straps["vss"]
    if chain_ring.y2 > vss_y - vss_width / 2 - rules.SPACE["m2"]:
        raise ValueError("the rail's chain reaches the vss strap")

    # Place the diode in its n-well ring between the vss and the vgate straps
    gate_y, gate_width = straps["vgate"]
    vdd5_y, vdd5_width = straps["vdd5"]
    well_margin = RING + 0.4
    diode_x = snap(chain_ring.x1 + well_margin + PAD_REACH + LINK_GAP + LINK)
    diode_y = snap((vss_y + vss_width / 2 + gate_y - gate_width / 2) / 2 - diode.height / 2)
    place(tcl, sizes.diode, diode_x, diode_y, "xrail_diode")
    shape = diode.at(diode_x, diode_y)
    content = Rect(diode_x - PAD_REACH - LINK_GAP - LINK, diode_y,
                   diode_x + diode.width + PAD_REACH + LINK_GAP + LINK, diode_y + diode.height)
    well = nwell_ring(tcl, content)
    if well.y1 < vss_y + vss_width / 2 or well.y2 > gate_y - gate_width / 2:
        raise ValueError("the rail's diode well does not fit between the vss and vgate straps")

    # Run the source to the vdd5 strap, tying the well ring on the way
    source, drain = shape.strips
    pad, x = outward(source, "left", source.y1)
    tcl.paint("m1", pad)
    tcl.paint("m1", vspan(pad.y1, vdd5_y, x, LINK))
    ring_top = content.y2 + MARGIN + rules.TAP_WIDTH / 2
    tcl.contact("mcon", Rect(x - 0.085, ring_top - 0.085, x + 0.085, ring_top + 0.085))
    tcl.via_stack(x, vdd5_y, "m1", "m2")
    reach["vdd5"] = x + 0.2

    # Join the drain to the gate and run both to the vgate strap
    pad = shape.gates[0]
    tcl.paint("m1", Rect(drain.x1, drain.y2 - LINK, drain.x2 + PAD_REACH, pad.y2))
    tcl.paint("m1", Rect(pad.x2 - LINK, pad.y1, drain.x2 + PAD_REACH, pad.y2))
    x = snap(drain.x2 + PAD_REACH - LINK / 2)
    tcl.paint("m1", vspan(pad.y1, gate_y, x, LINK))
    tcl.via_stack(x, gate_y, "m1", "m2")
    reach["vgate"] = x + 0.2

    # Take the chain's first drain up to the vgate strap on metal 2, right of the
    # vss strap's end, because no via2 may stand under the MIM column above
    first = placed[0].strips[0]
    pad_rect, link_x = outward(first, "left")
    tcl.paint("m1", pad_rect)
    tcl.via_stack(link_x, pad_rect.cy, "m1", "m2")
    tcl.paint("m2", vspan(pad_rect.cy, gate_y, link_x, LINK))

    # Place the capacitor devices side by side in a tap ring above the vdd5 strap,
    # with a tap strip between neighbours so that no diffusion lies 15 um from a tap
    cap_x = snap(x0 + RING)
    cap_y = snap(vdd5_y + vdd5_width / 2 + rules.SPACE["m2"] + RING)
    pitch = capacitor.width + 2 * MARGIN + rules.TAP_WIDTH
    caps = []
    for index in range(sizes.capacitor_count):
        x = snap(cap_x + index * pitch)
        place(tcl, sizes.capacitor, x, cap_y, f"xrail_capacitor{index}")
        caps.append(capacitor.at(x, cap_y))
    cap_right = snap(cap_x + (sizes.capacitor_count - 1) * pitch + capacitor.width)
    bar_y = snap(cap_y + capacitor.height + BAR_GAP + BAR / 2)
    cap_ring = tap_ring(tcl, Rect(cap_x, cap_y, cap_right, bar_y + BAR / 2))
    if cap_ring.y2 > top_limit + 1e-6:
        raise ValueError(f"the rail's capacitor reaches {cap_ring.y2:g} um, over {top_limit:g} um")
    for index in range(1, sizes.capacitor_count):
        x = snap(cap_x + index * pitch - MARGIN - rules.TAP_WIDTH / 2)
        tap_strip(tcl, vspan(cap_ring.y1 + rules.TAP_WIDTH, cap_y + capacitor.height, x, rules.TAP_WIDTH))

    # Drop the sources and drains to the ring's lower side
    for cap in caps:
        for strip in cap.strips:
            tcl.paint("m1", Rect(strip.x1, cap_ring.y1, strip.x2, strip.y1 + 0.1))

    # Join the gates with a bar and take the bar down to the vgate strap on metal 3
    gates = [gate for cap in caps for gate in cap.gates]
    for gate in gates:
        tcl.paint("m1", jumper(gate, bar_y + BAR / 2))
    bar = hspan(min(g.x1 for g in gates), max(g.x2 for g in gates), bar_y, BAR)
    tcl.paint("m1", bar)
    down_x = snap(bar.x2 - SPINE)
    tcl.via_stack(down_x, bar_y, "m1", "m3")
    tcl.paint("m3", vspan(gate_y, bar_y, down_x, SPINE))
    tcl.via_stack(down_x, gate_y, "m2", "m3")
    reach["vgate"] = max(reach["vgate"], down_x + SPINE / 2)

    # Tie both rings to the vss strap on a metal 3 spine along their left sides
    ring_x = snap(x0 + rules.TAP_WIDTH / 2)
    low_y = chain_ring.y2 - rules.TAP_WIDTH / 2
    high_y = cap_ring.y1 + rules.TAP_WIDTH / 2
    for y in (low_y, high_y):
        tcl.via_stack(ring_x, y, "m1", "m3")
    tcl.paint("m3", vspan(low_y, high_y, ring_x, SPINE))
    tcl.via_stack(ring_x, vss_y, "m2", "m3")
    reach["vss"] = ring_x + SPINE / 2

    # Lay the MIM column over the block, its bottom plates on the vgate links' metal 3
    mim = sizes.mim
    mim_x = snap(x0 + MIM_INSET)
    mim_y = snap(vdd18.top)
    height = mim.count * (mim.l + MIM_PLATE) + (mim.count - 1) * MIM_GAP + 2 * MIM_OVERHANG
    if mim_y + height > top_limit + 1e-6:
        raise ValueError(f"the rail's MIM column reaches {mim_y + height:g} um, over {top_limit:g} um")
    if mim_x + mim.w + MIM_SIDE > down_x - SPINE / 2 - rules.SPACE["m3"]:
        raise ValueError("the rail's MIM column runs into the capacitor's gate link")
    tcl.add(f"box {mim_x:g}um {mim_y:g}um {mim_x:g}um {mim_y:g}um")
    tcl.add(f"magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xrail_mim w {mim.w:g} l {mim.l:g} "
            f"nx 1 ny {mim.count} dummy 0 square 0 bconnect 1 tconnect 1")
    tcl.add("select cell xrail_mim")
    tcl.add(f"move to {mim_x:g}um {mim_y:g}um")
    tcl.add("select clear")

    # Join the bottom plates' metal 4 strip to the capacitor's gate link
    link_y = snap((gate_y + bar_y) / 2)
    tcl.via_stack(down_x, link_y, "m3", "m4")
    tcl.paint("m4", hspan(mim_x + mim.w + MIM_SIDE - MIM_STRIP, down_x + SPINE / 2, link_y, SPINE))

    # Join the top plates to the vss spine on metal 4
    tie_y = snap((low_y + high_y) / 2)
    tcl.via_stack(ring_x, tie_y, "m3", "m4")
    tcl.paint("m4", hspan(ring_x - SPINE / 2, mim_x + MIM_TOP_REACH, tie_y, SPINE))

    return RailBlock(Rect(x0, 0.0, cap_ring.x2, max(cap_ring.y2, mim_y + height)), reach)


def tap_strip(tcl, rect):
    """A p+ tap strip covered in li and metal 1, with contacts along its centre line."""
    tcl.paint("mvpsd", rect)
    tcl.paint("li", rect)
    tcl.paint("m1", rect)
    size = rules.CONTACT_SIZE["mvpsc"]
    inset = (rect.width - size) / 2
    line = rect.grown(-inset, -inset)
    tcl.paint("mvpsc", line)
    tcl.paint("mcon", line)
