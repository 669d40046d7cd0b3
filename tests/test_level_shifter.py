# Level shifter layout tests

import re

import pytest

from gimstimlib.magic import Rect, rules
from gimstimlib.magic.devices import Shape
from gimstimlib.primitives.level_shifter import SIDE, SPINE, gaps, level_shifter, rows
from gimstimlib.sizing.hbridge import BRIDGE_SIZES

SIZES = BRIDGE_SIZES.shifter

# Device outlines and metal 1 terminals as a probe of Magic's generators gave them
SHAPES = {
    SIZES.input_n: Shape(1.08, 1.57, [Rect(0.31, 1.29, 0.77, 1.52)],
                         [Rect(0.03, 0.13, 0.26, 1.13), Rect(0.82, 0.13, 1.05, 1.13)]),
    SIZES.input_p: Shape(1.44, 2.81, [Rect(0.49, 2.515, 0.95, 2.745)],
                         [Rect(0.21, 0.31, 0.44, 2.31), Rect(1.0, 0.31, 1.23, 2.31)]),
    SIZES.pull_down: Shape(1.08, 5.57, [Rect(0.31, 5.29, 0.77, 5.52)],
                           [Rect(0.03, 0.13, 0.26, 5.13), Rect(0.82, 0.13, 1.05, 5.13)]),
    SIZES.pull_up: Shape(2.94, 1.23, [Rect(0.49, 0.935, 2.45, 1.165)],
                         [Rect(0.21, 0.31, 0.44, 0.73), Rect(2.5, 0.31, 2.73, 0.73)]),
    SIZES.output_p: Shape(2.23, 5.81, [Rect(0.49, 5.515, 0.95, 5.745), Rect(1.28, 5.515, 1.74, 5.745)],
                          [Rect(0.21, 0.31, 0.44, 5.31), Rect(1.0, 0.31, 1.23, 5.31),
                           Rect(1.79, 0.31, 2.02, 5.31)]),
}
THIN = ("xinn", "xinp")


def painted(cell, layer):
    """Rectangles that the cell's Tcl paints on one layer."""
    found, box = [], None
    for line in cell.tcl.lines:
        if line.startswith("box "):
            box = Rect(*(float(v.rstrip("um")) for v in line.split()[1:5]))
        elif line == f"paint {layer}":
            found.append(box)
    return found


def placements(cell):
    """Each device's outline, read from the box set before its generator call."""
    found, corner = {}, None
    for line in cell.tcl.lines:
        if line.startswith("box "):
            corner = tuple(float(v.rstrip("um")) for v in line.split()[1:3])
        match = re.match(r"magic::gencell sky130::(\S+) (\S+) w (\S+) l (\S+) nf (\d+)", line)
        if match:
            kind = match.group(1).removeprefix("sky130_fd_pr__")
            shape = next(s for t, s in SHAPES.items()
                         if (t.kind, t.w, t.l, t.nf) == (kind, float(match.group(3)),
                                                          float(match.group(4)), int(match.group(5))))
            found[match.group(2)] = (kind, Rect(*corner, corner[0] + shape.width, corner[1] + shape.height))
    return found


def distance(a, b):
    dx = max(b.x1 - a.x2, a.x1 - b.x2, 0.0)
    dy = max(b.y1 - a.y2, a.y1 - b.y2, 0.0)
    return (dx * dx + dy * dy) ** 0.5


@pytest.fixture(scope="module", params=[False, True], ids=["plain", "inverting"])
def shifter(request):
    print(f"\ndrawing the level shifter in Tcl, inverting={request.param}")
    return level_shifter(SIZES, SHAPES, inverting=request.param)


def test_pins_leave_the_named_edges(shifter):
    outline = shifter.outline
    print(f"outline {outline.width:.2f} x {outline.height:.2f} um")
    for net in ("in", "vdd18"):
        layer, rect = shifter.pin(net)
        assert layer == "metal3" and rect.y1 == outline.y1
    layer, rect = shifter.pin("out")
    assert layer == "metal3" and rect.y2 == pytest.approx(outline.y2)
    for net in ("vdd5", "vss"):
        layer, rect = shifter.pin(net)
        assert layer == "metal2" and (rect.x1, rect.x2) == (outline.x1, outline.x2)


def test_pins_are_the_ports_in_order(shifter):
    assert list(shifter.pins) == ["in", "out", "vdd5", "vdd18", "vss"]


def test_inverting_changes_only_the_output_gates():
    plain, inverting = (sum(rows(SIZES, flag), []) for flag in (False, True))
    changed = [(a.name, a.gate, b.gate) for a, b in zip(plain, inverting) if a != b]
    print(f"changed slots: {changed}")
    assert changed == [("xoutn", "latchb", "latch"), ("xoutp", "latchb", "latch")]


def test_wells_keep_the_spacing_rule(shifter):
    wells = sorted(painted(shifter, "nwell"), key=lambda r: r.y1)
    assert len(wells) == 2
    thin_well, well = wells
    print(f"thin well {thin_well}, 5 V well {well}")
    assert distance(thin_well, well) >= rules.HV_WELL_SPACE
    assert well.x1 >= SIDE and shifter.outline.x2 - well.x2 >= SIDE
    assert thin_well.x1 >= SIDE and shifter.outline.x2 - thin_well.x2 >= SIDE


def test_thin_devices_stay_clear_of_5v_layers(shifter):
    # The thick-oxide marker grows 0.185 um past 5 V diffusion and must keep 0.7 um from a thin well
    clearance = 0.185 + 0.7
    found = placements(shifter)
    thick = [rect for name, (kind, rect) in found.items() if name not in THIN]
    thick += painted(shifter, "mvpsd") + painted(shifter, "mvnsd")
    for name in THIN:
        kind, rect = found[name]
        assert "g5v0d10v5" not in kind
        nearest = min(distance(rect, other) for other in thick)
        print(f"{name}: {nearest:.2f} um to the nearest 5 V shape")
        assert nearest >= clearance


def test_spines_keep_metal3_spacing(shifter):
    spines = sorted((r for r in painted(shifter, "m3") if r.width == pytest.approx(SPINE)), key=lambda r: r.x1)
    assert len(spines) == 7
    for left, right in zip(spines, spines[1:]):
        assert right.x1 - left.x2 >= rules.SPACE["m3"]


def test_taps_between_devices_sit_between_facing_strips():
    left = SHAPES[SIZES.pull_down].at(0.0, 0.0)
    right = SHAPES[SIZES.pull_down].at(2.0, 0.0)
    assert gaps([(None, left), (None, right)]) == [pytest.approx((1.05 + 2.03) / 2)]
