# Cells of the signoff library

from gimstimlib.magic import Rect, Tcl
from gimstimlib.magic.cell import Cell
from gimstimlib.magic.devices import gencell, probe
from gimstimlib.cells.hbridge import hbridge
from gimstimlib.cells.sink_dac import devices as sink_dac_devices
from gimstimlib.cells.sink_dac import sink_dac
from gimstimlib.primitives.level_shifter import devices as shifter_devices
from gimstimlib.primitives.level_shifter import level_shifter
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


def build_nwell_ring(workdir, sizes=SIZES):
    """A well and n+ ring sized to one device, a p-channel transistor of the bias leg."""
    tcl, content = single_device("nwell_ring", sizes.pmos, workdir)
    well = nwell_ring(tcl, content)

    # Label the well on a metal 1 patch over the ring's corner
    ring = content.grown(MARGIN)
    patch = Rect(ring.x1 - 0.5, ring.y1 - 0.5, ring.x1, ring.y1)
    tcl.contact("mcon", patch.grown(-0.165))
    tcl.paint("m1", patch)
    tcl.label("w", "metal1", patch, port=4)
    return [Cell(tcl, well)]


def label_ports(cell, ports):
    for port, net in enumerate(ports, start=1):
        layer, rect = cell.pins[net]
        cell.tcl.label(net, layer, rect, port=port)


def build_sink_dac(workdir, sizes=SIZES):
    shapes = probe(sink_dac_devices(sizes), workdir)
    array = mirror_array(sizes, shapes=shapes)
    cell = sink_dac(sizes, shapes, array)
    label_ports(cell, PORTS["sink_dac"])
    return [array, cell]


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
    """The switch quad with a plain and an inverting level shifter cell, two instances of each."""
    shapes = probe(switch_quad_devices(sizes) + shifter_devices(sizes.shifter), workdir)
    shifters = []
    for name, inverting in (("level_shifter", False), ("level_shifter_inverting", True)):
        shifter = level_shifter(sizes.shifter, shapes, name=name, inverting=inverting)
        label_ports(shifter, PORTS["level_shifter"])
        shifters.append(shifter)
    quad = switch_quad(sizes, shapes)
    label_ports(quad, PORTS["switch_quad"])
    cell = hbridge(quad, *shifters)
    label_ports(cell, PORTS["hbridge"])
    return [*shifters, quad, cell]


PORTS = {
    "sink_dac": ["sink", "iref", "code5", "code4", "code3", "code2", "code1", "code0",
                 "vdd5", "vdd18", "vss"],
    "level_shifter": ["in", "out", "vdd5", "vdd18", "vss"],
    "switch_quad": ["e1", "e2", "sink", "gate_top_e1", "gate_top_e2", "gate_bot_e1", "gate_bot_e2",
                    "vdd5", "vss"],
    "hbridge": ["e1", "e2", "sink", "top_e1", "top_e2", "bot_e1", "bot_e2", "vdd5", "vdd18", "vss"],
}

BUILDERS = {"mirror_array": build_mirror_array, "tap_ring": build_tap_ring,
            "nwell_ring": build_nwell_ring, "sink_dac": build_sink_dac,
            "level_shifter": build_level_shifter, "switch_quad": build_switch_quad,
            "hbridge": build_hbridge}
