# Guard-ring and bias-shield rules

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# GDS layers of sky130A as Magic writes them, from the cifoutput style gdsii
# section of $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech
LAYERS = {
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "psdm": (94, 20),
}

# Label (datatype 5) and pin (datatype 16) purposes of each metal, same source
LABEL_METALS = {67: "li1", 68: "met1", 69: "met2", 70: "met3", 71: "met4"}
LABEL_PURPOSES = (5, 16)

# Conductors from the substrate tap up, each connected to the next
STACK = ["tap", "licon", "li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4"]

ARRAY_CELL = "mirror_array"
HOOKUP_PREFIX = "bias_hookup"
BIAS_LABEL = "iref"
GROUND_LABEL = "vss"
INSTANCE_NAME_PROPERTY = 61

# A side wire counts when its near edge lies within this distance of the
# route's edge. Met2 is 0.27 um above met1 and 0.42 um below met3 in the kit's
# Magic tech file, so a side wire within 0.5 um sits about as close as the
# shield planes and still ends the route's lateral field lines. It leaves
# room from the 0.14 um minimum met2 spacing up to about three times it.
SIDE_REACH_UM = 0.5

# Shields by kind, as the printout names them
SHIELD_NAMES = {"below": "vss met1 below", "above": "vss met3 above",
                "beside": f"vss met2 within {SIDE_REACH_UM} um beside"}

# Minimum met2 width (met2.1) and spacing (met2.2) in the same tech file
MET2_MIN_WIDTH_UM = 0.14
MET2_MIN_SPACING_UM = 0.14

GDS_HEADER = b"\x00\x06\x00\x02"


class DataError(Exception):
    """A layout that cannot be judged: unreadable, without a top cell, labels or arrays."""


@dataclass(frozen=True)
class Placement:
    name: str
    cell_index: int
    trans: db.ICplxTrans
    box: db.Box


@dataclass(frozen=True)
class Stretch:
    """An open stretch of one route rectangle: its length, its corners and the shields it lacks, in um."""

    length: float
    box: tuple
    missing: tuple


@dataclass(frozen=True)
class Shield:
    pieces: int
    length: float
    shielded: float
    without_below: float
    without_above: float
    without_beside: float
    in_top: float
    stretches: tuple

    @property
    def percent(self):
        return 100.0 * self.shielded / self.length


@dataclass(frozen=True)
class Result:
    unringed: list
    shield: Shield


def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    with open(path, "rb") as handle:
        header = handle.read(len(GDS_HEADER))
    if not header:
        raise DataError(f"{path}: empty")

    # Refuse anything but GDS, since KLayout would also read text formats
    if header != GDS_HEADER:
        raise DataError(f"{path}: not a GDS file (no HEADER record)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else "read failed"
        raise DataError(f"{path}: unreadable GDS: {reason}") from None
    return layout


def top_cell(layout, name=None):
    if name:
        cell = layout.cell(name)
        if cell is None:
            raise DataError(f"no cell named {name}")
        return cell
    tops = layout.top_cells()
    if not tops:
        raise DataError("no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise DataError(f"several top cells ({names}); choose one with --top")
    return tops[0]


def instance_name(element):
    """Magic's instance name where the GDS holds one, else the cell name, with the array member."""
    instance = element.inst()
    name = instance.property(INSTANCE_NAME_PROPERTY)
    name = str(name) if name is not None else instance.cell.name
    if instance.is_regular_array():
        name += f"[{element.ia()},{element.ib()}]"
    return name


def placements(layout, top, accept):
    """Every instance at any depth below top of a cell whose name passes accept."""
    targets = [cell.cell_index() for cell in layout.each_cell() if accept(cell.name)]
    if not targets:
        return []
    iterator = db.RecursiveInstanceIterator(layout, top)
    iterator.targets = targets
    iterator.all_targets_enabled = False
    found = []
    while not iterator.at_end():
        cell = iterator.inst_cell()
        trans = iterator.trans() * iterator.inst_trans()

        # Name the instance by its path, as Magic's instance names where given
        path = [instance_name(element) for element in iterator.path()]
        path.append(instance_name(iterator.current_inst_element()))
        origin = trans.disp * layout.dbu
        name = f"{'/'.join(path)} ({cell.name} at {origin.x:.3f}, {origin.y:.3f} um)"
        found.append(Placement(name, cell.cell_index(), trans, cell.bbox().transformed(trans)))
        iterator.next()
    return found


def top_labels(layout, top):
    """The points of the top cell's metal labels and pin texts, by text."""
    labels = {}
    for layer_index in layout.layer_indexes():
        info = layout.get_info(layer_index)
        if info.layer not in LABEL_METALS or info.datatype not in LABEL_PURPOSES:
            continue
        for shape in top.shapes(layer_index).each(db.Shapes.STexts):
            text = shape.text
            point = db.Point(text.x, text.y)
            labels.setdefault(text.string, []).append((LABEL_METALS[info.layer], point))
    return labels


def layer_region(layout, cell_index, name, trans):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(layout.cell(cell_index).begin_shapes_rec(index)).transformed(trans)


class Nets:
    """Connectivity of the flattened top cell through taps, contacts, metals and vias."""

    def __init__(self, layout, top):
        for name in STACK + ["psdm"]:
            layout.layer(*LAYERS[name])
        layout.flatten(top.cell_index(), -1, True)
        self.dbu = layout.dbu
        self.psdm = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["psdm"])))
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.regions = {name: self.l2n.make_polygon_layer(layout.layer(*LAYERS[name]), name)
                        for name in STACK}
        for name in STACK:
            self.l2n.connect(self.regions[name])
        for lower, upper in zip(STACK, STACK[1:]):
            self.l2n.connect(self.regions[lower], self.regions[upper])
        self.l2n.extract_netlist()

    def labelled(self, text, points):
        """The nets under every label with this text."""
        if not points:
            raise DataError(f"no '{text}' label in the top cell")
        nets = {}
        for metal, point in points:
            net = self.l2n.probe_net(self.regions[metal], point)
            if net is None:
                raise DataError(f"label '{text}' at {point.x * self.dbu:.3f}, "
                                f"{point.y * self.dbu:.3f} um lies on no {metal}")
            nets[net.cluster_id] = net
        return list(nets.values())

    def shapes(self, nets, name):
        region = db.Region()
        for net in nets:
            region += self.l2n.shapes_of_net(net, self.regions[name], True)
        return region.merged()


def encloses(ring, devices):
    """Whether every device lies in a hole of the ring polygon."""
    if not devices.bbox().inside(ring.bbox()):
        return False
    inside = db.Region(db.Polygon(list(ring.each_point_hull()))) - db.Region(ring)
    return (devices - inside).is_empty()


def transistors(layout, array):
    """Poly over diff anywhere inside an array instance, in the top cell's coordinates."""
    return (layer_region(layout, array.cell_index, "poly", array.trans)
            & layer_region(layout, array.cell_index, "diff", array.trans))


def ring_check(arrays, devices, ground_ptap):
    """The arrays that no single vss p+ tap polygon holds in its holes."""
    rings = [polygon for polygon in ground_ptap.each_merged() if polygon.holes()]
    return [array for array in arrays
            if not any(encloses(ring, devices[array.name]) for ring in rings)]


def long_side(box):
    return max(box.width(), box.height())


def pieces(route, dbu):
    """Rectangles of the route along which to measure it.

    Each polygon is sliced both ways and the slicing with the shorter summed
    long sides is kept, so that a via pad or a jog does not turn its edge
    into a long piece. Pieces narrower than the minimum met2 width are the
    overhangs of a wider piece beside them and are not measured.
    """
    narrowest = round(MET2_MIN_WIDTH_UM / dbu)
    boxes = []
    for polygon in route.each_merged():
        slicings = []
        for mode in (db.Polygon.TD_htrapezoids, db.Polygon.TD_vtrapezoids):
            slices = polygon.decompose_trapezoids(mode)
            for piece in slices:
                if not piece.is_box():
                    centre = piece.bbox().center()
                    raise DataError(f"iref met2 is not Manhattan near {centre.x * dbu:.3f}, "
                                    f"{centre.y * dbu:.3f} um")
            boxes_of_slicing = [piece.bbox() for piece in slices]
            slicings.append([box for box in boxes_of_slicing if min(box.width(), box.height()) >= narrowest])
        boxes += min(slicings, key=lambda slicing: sum(long_side(box) for box in slicing))
    return boxes


def spans(region, horizontal):
    """The extent of each polygon of a region along the given axis."""
    extents = []
    for polygon in region.each():
        box = polygon.bbox()
        extents.append((box.left, box.right) if horizontal else (box.bottom, box.top))
    return extents


def covered(intervals, low, high):
    """Length of [low, high] that the intervals cover."""
    total, reach = 0, low
    for start, end in sorted(intervals):
        start, end = max(start, reach), min(end, high)
        if end > start:
            total += end - start
            reach = end
    return total


def gaps(intervals, low, high):
    """The parts of [low, high] that the intervals leave open."""
    open_parts, reach = [], low
    for start, end in sorted(intervals):
        if start > reach:
            open_parts.append((reach, min(start, high)))
        reach = max(reach, end)
        if reach >= high:
            break
    if reach < high:
        open_parts.append((reach, high))
    return [(start, end) for start, end in open_parts if end > start]


def merged(intervals):
    """The intervals joined where they overlap or touch, in rising order."""
    joined = []
    for start, end in sorted(intervals):
        if joined and start <= joined[-1][1]:
            joined[-1] = (joined[-1][0], max(joined[-1][1], end))
        else:
            joined.append((start, end))
    return joined


def open_stretches(box, missing, dbu):
    """The open stretches of one route rectangle, each with the kinds of shield missing over it."""
    horizontal = box.width() >= box.height()
    found = []
    for start, end in merged([interval for intervals in missing.values() for interval in intervals]):
        kinds = tuple(kind for kind, intervals in missing.items()
                      if any(min(end, high) > max(start, low) for low, high in intervals))
        if horizontal:
            corners = (start, box.bottom, end, box.top)
        else:
            corners = (box.left, start, box.right, end)
        found.append(Stretch((end - start) * dbu, tuple(value * dbu for value in corners), kinds))
    return found


def measure_piece(box, below, above, beside, own, reach, spacing):
    """Missing spans of one route rectangle along its long axis, by kind of shield."""
    horizontal = box.width() >= box.height()
    low, high = (box.left, box.right) if horizontal else (box.bottom, box.top)
    body = db.Region(box)

    # Find where a plane leaves part of the width open
    without_below = spans(body - below, horizontal)
    without_above = spans(body - above, horizontal)

    # Find where either side has no side wire within reach. Where the route
    # bends, branches or widens into a pad, the side wire must keep the met2
    # spacing from it, so a side within that spacing of the route's own metal
    # counts. Metal straight ahead in line with the piece gives no such room.
    if horizontal:
        strips = [db.Box(low, box.top, high, box.top + reach), db.Box(low, box.bottom - reach, high, box.bottom)]
        in_line = db.Box(low - spacing, box.bottom, high + spacing, box.top)
    else:
        strips = [db.Box(box.right, low, box.right + reach, high), db.Box(box.left - reach, low, box.left, high)]
        in_line = db.Box(box.left, low - spacing, box.right, high + spacing)
    own_keepout = (own - db.Region(in_line)).sized(spacing)
    without_beside = []
    for strip in strips:
        side = db.Region(strip)
        present = spans(side & beside, horizontal) + spans(side & own_keepout, horizontal)
        without_beside += gaps(present, low, high)
    return (low, high), without_below, without_above, without_beside


def shield_check(bias_met2, ground, excluded, dbu, top_met2):
    """The shielded share of the bias route, and how much of the route the top cell draws itself."""
    route = bias_met2 - db.Region(excluded)
    if route.is_empty():
        raise DataError("the iref net has no met2 outside the mirror arrays and bias hook-ups")

    # Reach one grid step further, so that an edge at the reach itself counts
    reach = round(SIDE_REACH_UM / dbu) + 1
    spacing = round(MET2_MIN_SPACING_UM / dbu)

    # Measure each rectangle of the route along its long axis
    length = shielded = below = above = beside = in_top = 0
    stretches = []
    boxes = pieces(route, dbu)
    for box in boxes:
        (low, high), without_below, without_above, without_beside = measure_piece(
            box, ground["met1"], ground["met3"], ground["met2"], bias_met2, reach, spacing)
        length += high - low
        shielded += high - low - covered(without_below + without_above + without_beside, low, high)
        below += covered(without_below, low, high)
        above += covered(without_above, low, high)
        beside += covered(without_beside, low, high)
        stretches += open_stretches(box, {"below": without_below, "above": without_above,
                                          "beside": without_beside}, dbu)

        # Find the part that the top cell draws in its own shapes
        horizontal = box.width() >= box.height()
        in_top += covered(spans(db.Region(box) & top_met2, horizontal), low, high)
    return Shield(len(boxes), length * dbu, shielded * dbu, below * dbu, above * dbu, beside * dbu,
                  in_top * dbu, tuple(stretches))


def netlist_ports(path, cell):
    """The ports of one subcircuit in a SPICE netlist, in order."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such netlist")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise DataError(f"{path}: no subcircuit {cell}")


def check_netlist(path, cell):
    """Fail unless the netlist holds the checked cell with the labels the rules trace as ports."""
    ports = netlist_ports(path, cell)
    missing = [label for label in (BIAS_LABEL, GROUND_LABEL) if label not in ports]
    if missing:
        raise DataError(f"{path}: subcircuit {cell} lacks the ports {', '.join(missing)}")


def check_layout(path, top_name=None, report=print, netlist=None):
    report(f"layout_rules: reading {path}")
    layout = read_layout(path)
    top = top_cell(layout, top_name)

    # Match the layout with the netlist that signoff extracted from it
    if netlist:
        check_netlist(netlist, top.name)
        report(f"layout_rules: {netlist} holds {top.name} with ports {BIAS_LABEL} and {GROUND_LABEL}")

    # Find the arrays and hook-ups before the layout is flattened
    arrays = placements(layout, top, lambda name: name == ARRAY_CELL)
    hookups = placements(layout, top, lambda name: name.startswith(HOOKUP_PREFIX))
    report(f"layout_rules: top cell {top.name}, {len(arrays)} {ARRAY_CELL} instances, "
           f"{len(hookups)} {HOOKUP_PREFIX}* instances")
    if not arrays:
        raise DataError(f"no {ARRAY_CELL} instance under {top.name}")
    labels = top_labels(layout, top)
    devices = {array.name: transistors(layout, array) for array in arrays}
    for array in arrays:
        if devices[array.name].is_empty():
            raise DataError(f"{array.name} holds no transistor (poly over diff)")

    # Keep the top cell's own met2, which flattening merges with its instances'
    met2_index = layout.find_layer(*LAYERS["met2"])
    top_met2 = db.Region(top.shapes(met2_index)) if met2_index is not None else db.Region()

    # Trace the bias and ground nets from the top cell's labels
    nets = Nets(layout, top)
    bias_nets = nets.labelled(BIAS_LABEL, labels.get(BIAS_LABEL, []))
    ground_nets = nets.labelled(GROUND_LABEL, labels.get(GROUND_LABEL, []))
    if {net.cluster_id for net in bias_nets} & {net.cluster_id for net in ground_nets}:
        raise DataError(f"'{BIAS_LABEL}' and '{GROUND_LABEL}' label the same net")
    report(f"layout_rules: '{BIAS_LABEL}' names {len(bias_nets)} net(s), "
           f"'{GROUND_LABEL}' names {len(ground_nets)} net(s)")
    bias_met2 = nets.shapes(bias_nets, "met2")
    ground = {name: nets.shapes(ground_nets, name) for name in ("tap", "met1", "met2", "met3")}

    # Rule 1, a closed vss p+ tap ring around each array's transistors
    ground_ptap = (ground["tap"] & nets.psdm).merged()
    unringed = ring_check(arrays, devices, ground_ptap)
    for array in arrays:
        state = "open or missing" if array in unringed else "closed"
        report(f"layout_rules: ring around {array.name}: {state}")

    # Rule 2, the shielded share of the bias route's met2
    excluded = [placement.box for placement in arrays + hookups]
    shield = shield_check(bias_met2, ground, excluded, layout.dbu, top_met2)
    report(f"layout_rules: iref met2 outside arrays and hook-ups: {shield.pieces} pieces, "
           f"{shield.length:.3f} um, shielded {shield.shielded:.3f} um")
    report(f"layout_rules: of the route, {shield.in_top:.3f} um drawn in {top.name} itself, "
           f"{shield.length - shield.in_top:.3f} um in its instances")
    report(f"layout_rules: without vss met1 below {shield.without_below:.3f} um, "
           f"without vss met3 above {shield.without_above:.3f} um, "
           f"without vss met2 within {SIDE_REACH_UM} um beside {shield.without_beside:.3f} um")

    # Name each open stretch, so that a low figure can be traced in the layout
    for stretch in shield.stretches:
        left, bottom, right, top_edge = stretch.box
        missing = ", ".join(SHIELD_NAMES[kind] for kind in stretch.missing)
        report(f"layout_rules: open stretch {stretch.length:.3f} um at ({left:.3f}, {bottom:.3f}; "
               f"{right:.3f}, {top_edge:.3f}) um, without {missing}")
    return Result(unringed, shield)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Print the mirror arrays without a closed vss p+ tap ring and the shielded share "
                    "of the iref route's met2")
    parser.add_argument("gds", help="the layout to check")
    parser.add_argument("--top", help="the cell to check (default: the only top cell)")
    parser.add_argument("--netlist", help="the cell's extracted netlist, which must hold the top cell "
                                          "with the traced labels as ports")
    args = parser.parse_args(argv)
    try:
        result = check_layout(args.gds, args.top, netlist=args.netlist)
    except DataError as error:
        print(f"layout_rules: cannot decide: {error}", file=sys.stderr)
        return 2
    print(f"unringed_arrays = {len(result.unringed)}")
    print(f"bias_shield_pct = {result.shield.percent:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
