# Cells of the signoff library

from gimstimlib.magic import Rect, Tcl, snap
from gimstimlib.magic.cell import Cell
from gimstimlib.magic.devices import gencell, probe
from gimstimlib.magic.route import Channel
from gimstimlib.netlists import CHANNEL_PORTS
from gimstimlib.cells.hbridge import hbridge, rail_devices
from gimstimlib.cells.sink_dac import devices as sink_dac_devices
from gimstimlib.cells.stim_channel import path_ohms, stim_channel
from gimstimlib.cells.sink_dac import HOOKUP_RISE, LEG_GAP, ROUTE_CORRIDOR, TRACK, sink_dac
from gimstimlib.primitives.bias_route import Opening, bias_route, hookup
from gimstimlib.primitives.level_shifter import devices as shifter_devices
from gimstimlib.primitives.level_shifter import level_shifter
from gimstimlib.primitives.matched_pair import matched_pair
from gimstimlib.primitives.mirror_array import mirror_array
from gimstimlib.primitives.nwell_ring import nwell_ring
from gimstimlib.primitives.switch_quad import devices as switch_quad_devices
from gimstimlib.primitives.switch_quad import switch_quad
from gimstimlib.primitives.tap_ring import MARGIN, tap_ring
from gimstimlib.sizing import SIZES
from gimstimlib.sizing.hbridge import BRIDGE_SIZES


def label_pins(cell):
    for port, net in enumerate(cell.pins, start=1):
        layer, rect = cell.pins[net]
        cell.tcl.label(net, layer, rect, port=port)


def build_mirror_array(workdir, sizes=SIZES):
    shapes = probe([sizes.unit], workdir)
    cell = mirror_array(sizes, shapes=shapes)
    label_pins(cell)
    return [cell]


def single_device(name, transistor, workdir):
    """A cell holding one device with its drain, gate and source labelled as ports 1 to 3."""
    shape = probe([transistor], workdir)[transistor]
    tcl = Tcl(name)
    tcl.add("box 0 0 0 0")
    tcl.add(gencell(transistor, "x1"))
    source, drain = shape.strips
    for port, (net, rect) in enumerate([("d", drain), ("g", shape.gates[0]), ("s", source)], start=1):
        tcl.paint("m1", rect)
        tcl.label(net, "metal1", rect, port=port)
    return tcl, Rect(0, 0, shape.width, shape.height)


def build_tap_ring(workdir, sizes=SIZES):
    """A ring sized to one device, the leg transistor of the bias."""
    tcl, content = single_device("tap_ring", sizes.leg, workdir)
    outer = tap_ring(tcl, content)
    tcl.label("vss", "metal1", Rect(outer.x1, outer.y1, outer.x1 + 0.5, outer.y1 + 0.5), port=4)
    return [Cell(tcl, outer)]


def well_patch(tcl, content):
    """A metal 1 patch over the lower left corner of the n-well ring round content, joined to it."""
    ring = content.grown(MARGIN)
    patch = Rect(ring.x1 - 0.5, ring.y1 - 0.5, ring.x1, ring.y1)
    tcl.contact("mcon", patch.grown(-0.165))
    tcl.paint("m1", patch)
    return patch


def build_nwell_ring(workdir, sizes=SIZES):
    """A well and n+ ring sized to one device, one finger of a p-channel transistor of the bias leg."""
    tcl, content = single_device("nwell_ring", sizes.pmos.finger, workdir)
    well = nwell_ring(tcl, content)
    tcl.label("w", "metal1", well_patch(tcl, content), port=4)
    return [Cell(tcl, well)]


def track_pin(channel, net, length=0.6):
    """The left end of a net's track, once the channel is drawn."""
    low, _ = channel.spans[net]
    y, width = channel.y[net], channel.width[net]
    return ("metal2", Rect(low - 0.2, y - width / 2, low - 0.2 + length, y + width / 2))


def build_matched_pair(workdir, sizes=SIZES):
    """The bias leg's p-channel pair in an n-well ring, its sources and drains on tracks below, its gates above."""
    finger = sizes.pmos.finger
    shape = probe([finger], workdir)[finger]
    tcl = Tcl("matched_pair")
    nets = {net: net for net in PORTS["matched_pair"]}
    nets["dummy"] = "source"
    channel = Channel(tcl, 0.0, [(net, TRACK) for net in ("source", "drain_a", "drain_b")])
    pair = matched_pair(tcl, sizes.pmos, shape, 2.5, channel.top + 2.5, channel, nets)
    pair.gates.draw()
    channel.draw()
    well = nwell_ring(tcl, pair.content)
    patch = well_patch(tcl, pair.content)
    pins = {net: track_pin(pair.gates if net.startswith("gate") else channel, net)
            for net in PORTS["matched_pair"] if net != "well"}
    pins["well"] = ("metal1", patch)
    cell = Cell(tcl, Rect(min(well.x1, patch.x1), channel.bottom, well.x2, max(well.y2, pair.gates.top)), pins)
    label_ports(cell, PORTS["matched_pair"])
    return [cell]


def build_bias_route(workdir, sizes=SIZES):
    """An L-shaped route from its metal 3 pad, the bias pin, to a diode-connected leg device.

    LVS refuses a schematic without a device, so the route ends as the sink
    DAC's does: a hook-up cell takes it from an opening in the side wire to
    the gate of a device in a tap ring, here with its drain on its gate.
    """
    device = sizes.leg
    shape = probe([device], workdir)[device]
    tcl = Tcl("bias_route")
    tcl.add("box 0 0 0 0")
    tcl.add(gencell(device, "x1"))
    source, drain = shape.strips
    pad = shape.gates[0]

    # Join the drain to the gate
    tcl.paint("m1", Rect(pad.x2 - 0.3, drain.y2 - 0.3, drain.x2, pad.y2))

    # Hook the gate up to the route's leg
    leg_x = snap(shape.width + LEG_GAP + ROUTE_CORRIDOR / 2)
    hook_y = snap(pad.y2 + HOOKUP_RISE)
    jump = snap(pad.cx)
    hook = hookup("bias_hookup_load", [(jump, hook_y), (leg_x, hook_y)],
                  jumper=Rect(jump - 0.2, pad.y1, jump + 0.2, hook_y + 0.2))
    tcl.place(hook.name, 0, 0, hook.name)

    # Close a tap ring round the device and the leg, and run the source down to it
    content = Rect(0.0, 0.0, leg_x + ROUTE_CORRIDOR / 2, hook_y + 0.4)
    ring = tap_ring(tcl, content)
    tcl.paint("m1", Rect(source.x1, content.y1 - MARGIN - 0.25, source.x2, source.y1 + 0.1))

    # Run the route from its pad below the ring, up through the ring and out of its top side
    route_y = snap(ring.y1 - 1.0 - ROUTE_CORRIDOR / 2)
    route = bias_route([(-3.0, route_y), (leg_x, route_y), (leg_x, snap(ring.y2 + 1.0))], ends=("m3", "m2"),
                       openings=[Opening(leg_x, hook_y, "w")])
    route.draw(tcl)
    pins = {"bias": ("metal3", route.pads[0]),
            "vss": ("metal1", Rect(ring.x1, ring.y2 - 0.5, ring.x1 + 0.5, ring.y2))}
    cell = Cell(tcl, route.outline.union(ring), pins)
    label_ports(cell, PORTS["bias_route"])
    return [hook, cell]


def label_ports(cell, ports):
    for port, net in enumerate(ports, start=1):
        layer, rect = cell.pins[net]
        cell.tcl.label(net, layer, rect, port=port)


def build_sink_dac(workdir, sizes=SIZES):
    shapes = probe(sink_dac_devices(sizes), workdir)
    array = mirror_array(sizes, shapes=shapes)
    cell, hookups = sink_dac(sizes, shapes, array)
    label_ports(cell, PORTS["sink_dac"])
    return [array, *hookups, cell]


def build_level_shifter(workdir, sizes=BRIDGE_SIZES, name="level_shifter", inverting=False):
    shapes = probe(shifter_devices(sizes.shifter), workdir)
    cell = level_shifter(sizes.shifter, shapes, name=name, inverting=inverting)
    label_ports(cell, PORTS["level_shifter"])
    return [cell]


def build_switch_quad(workdir, sizes=BRIDGE_SIZES):
    shapes = probe(switch_quad_devices(sizes), workdir)
    cell = switch_quad(sizes, shapes)
    label_ports(cell, PORTS["switch_quad"])
    return [cell]


def build_hbridge(workdir, sizes=BRIDGE_SIZES):
    """The switch quad, two inverting level shifters for the top switches, two on the gate rail for the bottom ones, and the rail."""
    shapes = probe(switch_quad_devices(sizes) + shifter_devices(sizes.shifter) + rail_devices(sizes.rail), workdir)
    shifters = []
    for name, inverting, rail in (("level_shifter_rail", False, True), ("level_shifter_inverting", True, False)):
        shifter = level_shifter(sizes.shifter, shapes, name=name, inverting=inverting, rail=rail)
        label_ports(shifter, PORTS["level_shifter"] + (["vgate"] if rail else []))
        shifters.append(shifter)
    quad = switch_quad(sizes, shapes)
    label_ports(quad, PORTS["switch_quad"])
    cell = hbridge(quad, *shifters, sizes.rail, shapes)
    label_ports(cell, PORTS["hbridge"])
    return [*shifters, quad, cell]


def build_stim_channel(workdir):
    """The sink DAC and the hbridge as instances, wired, with the electrode path's wiring printed."""
    dac_cells = build_sink_dac(workdir)
    bridge_cells = build_hbridge(workdir)
    cell, pieces = stim_channel(dac_cells[-1], bridge_cells[-1])
    label_ports(cell, PORTS["stim_channel"])
    for piece in pieces:
        print(f"  {piece.net:5s} {piece.what:26s} {1000 * piece.ohms:8.1f} mohm")
    print(f"electrode path wiring in the top cell: {path_ohms(pieces):.3f} ohm")
    return [*dac_cells, *bridge_cells, cell]


PORTS = {
    "sink_dac": ["sink", "iref", "code5", "code4", "code3", "code2", "code1", "code0",
                 "vdd5", "vdd18", "vss"],
    "level_shifter": ["in", "out", "vdd5", "vdd18", "vss"],
    "switch_quad": ["e1", "e2", "sink", "gate_top_e1", "gate_top_e2", "gate_bot_e1", "gate_bot_e2",
                    "vdd5", "vss"],
    "hbridge": ["e1", "e2", "sink", "top_e1", "top_e2", "bot_e1", "bot_e2", "vdd5", "vdd18", "vss"],
    "matched_pair": ["drain_a", "gate_a", "drain_b", "gate_b", "source", "well"],
    "bias_route": ["bias", "vss"],
    "stim_channel": CHANNEL_PORTS,
}

BUILDERS = {"mirror_array": build_mirror_array, "tap_ring": build_tap_ring,
            "nwell_ring": build_nwell_ring, "sink_dac": build_sink_dac,
            "level_shifter": build_level_shifter, "switch_quad": build_switch_quad,
            "hbridge": build_hbridge, "matched_pair": build_matched_pair,
            "bias_route": build_bias_route, "stim_channel": build_stim_channel}
