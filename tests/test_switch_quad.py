# Switch quad generator

from dataclasses import replace

import pytest

from gimstimlib.cells.library import PORTS
from gimstimlib.magic import Rect, rules
from gimstimlib.magic.devices import Shape
from gimstimlib.primitives import switch_quad as quad
from gimstimlib.sizing import Transistor
from gimstimlib.sizing.hbridge import BRIDGE_SIZES

PITCH = 0.79
STRIP = 0.23


def finger_shape(transistor):
    """A device outline like the generator's: strips at the finger pitch, gate pads on top."""
    height = transistor.w + 0.81
    strips = [Rect(0.21 + index * PITCH, 0.31, 0.21 + index * PITCH + STRIP, 0.31 + transistor.w)
              for index in range(transistor.nf + 1)]
    gates = [Rect(left.x2 + 0.05, height - 0.3, right.x1 - 0.05, height - 0.07)
             for left, right in zip(strips, strips[1:])]
    return Shape(strips[-1].x2 + 0.21, height, gates, strips)


def shapes_of(sizes):
    return {transistor: finger_shape(transistor) for transistor in quad.devices(sizes)}


def test_cut_length_holds_its_cuts():
    for kind in rules.CUT_GRID:
        for count in range(1, 9):
            length = rules.cut_length(kind, count)
            print(f"{kind}: {count} cuts in {length:.3f} um")
            assert rules.cut_count(kind, length) == count
            assert rules.cut_count(kind, length - 0.005) == count - 1


def test_no_cuts_fail():
    with pytest.raises(ValueError):
        rules.cut_length("via1", 0)


def test_unknown_contact_fails():
    with pytest.raises(KeyError):
        rules.cut_length("via9", 2)


def test_chosen_wires_carry_the_current():
    margins = quad.check_current(strips=4)
    for name, margin in margins.items():
        print(f"{name}: {margin:.2f} times {quad.CURRENT * 1e6:g} uA")
    assert min(margins.values()) >= 1


def test_each_limit_fails_just_past_it():
    for name, margin in quad.current_margins(strips=4).items():
        limit = quad.CURRENT * margin
        print(f"{name}: limit {limit * 1e3:.3f} mA")
        assert quad.current_margins(limit * 0.999, strips=4)[name] >= 1
        with pytest.raises(ValueError, match=name):
            quad.check_current(limit * 1.001, strips=4)


def test_fewest_strips_in_both_orders():
    shapes = shapes_of(BRIDGE_SIZES)
    top, bottom = shapes[BRIDGE_SIZES.top], shapes[BRIDGE_SIZES.bottom]
    print(f"strips: top {len(top.strips)}, bottom {len(bottom.strips)}")
    assert quad.fewest_strips([top, bottom]) == 5
    assert quad.fewest_strips([bottom, top]) == 5


def test_pins_sit_on_the_edges():
    cell = quad.switch_quad(BRIDGE_SIZES, shapes_of(BRIDGE_SIZES))
    outline = cell.outline
    print(f"outline {outline.width:.2f} x {outline.height:.2f} um")
    assert sorted(cell.pins) == sorted(PORTS["switch_quad"])
    for net, (layer, rect) in cell.pins.items():
        print(f"{net}: {layer} at x {rect.cx - outline.x1:.2f} um")
        assert outline.x1 <= rect.x1 and rect.x2 <= outline.x2
        if net.startswith("gate_"):
            assert layer == "metal2" and rect.y2 == pytest.approx(outline.y2)
        else:
            assert layer == "metal3" and rect.y1 == pytest.approx(outline.y1)


def test_pins_do_not_touch():
    cell = quad.switch_quad(BRIDGE_SIZES, shapes_of(BRIDGE_SIZES))
    pins = list(cell.pins.items())
    print(f"checking {len(pins)} pins two by two for 0.15 um of space")
    for index, (net, (_, rect)) in enumerate(pins):
        for other, (_, other_rect) in pins[index + 1:]:
            assert not rect.grown(0.15).overlaps(other_rect), f"{net} touches {other}"


def test_devices_follow_the_sizes():
    sizes = replace(BRIDGE_SIZES, top=Transistor("pfet_g5v0d10v5", 8.0, 0.6, 6))
    text = quad.switch_quad(sizes, shapes_of(sizes)).tcl.text()
    calls = [line for line in text.splitlines() if line.startswith("magic::gencell")]
    print("\n".join(calls))
    assert len(calls) == 4
    assert sum("pfet_g5v0d10v5 xtop_" in line and "w 8 l 0.6 nf 6" in line for line in calls) == 2
    assert sum("nfet_g5v0d10v5 xbot_" in line and "w 5 l 0.5 nf 12" in line for line in calls) == 2


def test_current_past_the_drop_limit_fails():
    with pytest.raises(ValueError, match="m1 drop"):
        quad.switch_quad(BRIDGE_SIZES, shapes_of(BRIDGE_SIZES), current=1.0e-3)
