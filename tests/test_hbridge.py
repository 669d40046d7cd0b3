# H-bridge assembly

from dataclasses import replace

import pytest

from gimstimlib.cells import hbridge as bridge
from gimstimlib.cells.library import PORTS
from gimstimlib.magic import Rect, Tcl
from gimstimlib.magic.cell import Cell
from gimstimlib.magic.devices import Shape
from gimstimlib.primitives.level_shifter import level_shifter
from gimstimlib.primitives.switch_quad import RISER_WIDTH, switch_quad
from gimstimlib.sizing.hbridge import BRIDGE_SIZES
from test_level_shifter import SHAPES as SHIFTER_SHAPES
from test_switch_quad import shapes_of

ENABLES = ("top_e1", "top_e2", "bot_e1", "bot_e2")


def quad_with_gates(order):
    """A stand-in quad whose gate pins lie left to right in the given order."""
    pins = {f"gate_{enable}": ("metal2", Rect(10.0 * index, 0.0, 10.0 * index + 0.6, 0.6))
            for index, enable in enumerate(order)}
    return Cell(Tcl("quad"), Rect(0.0, 0.0, 40.0, 10.0), pins)


def rail_shape(transistor):
    """A device outline like the generator's for a long device: strips one gate length and 0.33 um apart."""
    pitch = transistor.l + 0.29
    height = transistor.w + 0.57
    strips = [Rect(0.03 + index * pitch, 0.13, 0.26 + index * pitch, 0.13 + transistor.w)
              for index in range(transistor.nf + 1)]
    gates = [Rect(left.x2 + 0.05, height - 0.28, right.x1 - 0.05, height - 0.05)
             for left, right in zip(strips, strips[1:])]
    return Shape(strips[-1].x2 + 0.03, height, gates, strips)


def stand_in_shapes():
    rail = {transistor: rail_shape(transistor) for transistor in bridge.rail_devices(BRIDGE_SIZES.rail)}
    return {**SHIFTER_SHAPES, **shapes_of(BRIDGE_SIZES), **rail}


def draw(plain_rail=True):
    shapes = stand_in_shapes()
    plain = level_shifter(BRIDGE_SIZES.shifter, shapes, name="level_shifter_rail", rail=plain_rail)
    inverting = level_shifter(BRIDGE_SIZES.shifter, shapes, name="level_shifter_inverting", inverting=True)
    return bridge.hbridge(switch_quad(BRIDGE_SIZES, shapes), plain, inverting, BRIDGE_SIZES.rail, shapes)


@pytest.fixture(scope="module")
def cell():
    print("\ndrawing the hbridge in Tcl from stand-in device shapes")
    return draw()


def test_upside_down_pins_mirror_within_the_outline():
    child = Cell(Tcl("child"), Rect(1.0, 2.0, 11.0, 22.0), {"a": ("metal3", Rect(2.0, 2.0, 3.0, 2.6))})
    upright = child.placed(100.0, 200.0)["a"][1]
    flipped = child.placed(100.0, 200.0, upsidedown=True)["a"][1]
    print(f"upright {upright}, upside down {flipped}")
    assert upright == Rect(101.0, 200.0, 102.0, 200.6)
    assert flipped == Rect(101.0, 219.4, 102.0, 220.0)


def test_upside_down_instance_keeps_its_lower_left():
    parent = Tcl("parent")
    child = Cell(Tcl("child"), Rect(1.0, 2.0, 11.0, 22.0))
    child.place(parent, 100.0, 200.0, "xchild", upsidedown=True)
    call = next(line for line in parent.lines if line.startswith("getcell"))
    print(call)
    # Magic's v maps (x, y) to (x + 99, 222 - y), so the outline spans y 200 to 220
    assert call == "getcell child v child 0 0 parent 99um 222um"


def spans_with_gaps(first, second):
    """Three 0.6 um wires left to right with the given gaps between them."""
    return {"a": (0.0, 0.6), "b": (0.6 + first, 1.2 + first), "c": (1.2 + first + second, 1.8 + first + second)}


def test_clear_spans_pass_at_the_space():
    for gaps in ((0.3, 1.0), (1.0, 0.3), (0.3, 0.3)):
        print(f"gaps {gaps} um pass")
        bridge.check_clear(spans_with_gaps(*gaps))


def test_spans_just_under_the_space_fail_in_both_orders():
    for gaps in ((0.3, 0.295), (0.295, 0.3), (1.0, -0.1)):
        spans = spans_with_gaps(*gaps)
        for named in (spans, dict(reversed(spans.items()))):
            print(f"gaps {gaps} um fail, names in order {list(named)}")
            with pytest.raises(ValueError, match="apart"):
                bridge.check_clear(named)


def test_risers_sit_left_of_the_spines():
    pins = {"vdd18": ("metal3", Rect(1.955, 0.0, 2.555, 0.6))}
    risers = bridge.riser_columns(pins)
    print(f"risers {risers}")
    assert risers == {"vdd5": pytest.approx(1.355), "vss": pytest.approx(0.455)}


def test_risers_fit_down_to_the_cell_edge_and_not_past_it():
    edge = bridge.riser_columns({"vdd18": ("metal3", Rect(1.8, 0.0, 2.4, 0.6))})
    print(f"spine at 1.8 um: risers {edge}")
    assert edge["vss"] == pytest.approx(0.3)
    for x in (1.795, 1.4):
        print(f"spine at {x:g} um must fail")
        with pytest.raises(ValueError, match="no room"):
            bridge.riser_columns({"vdd18": ("metal3", Rect(x, 0.0, x + 0.6, 0.6))})


def test_a_span_inside_a_long_one_fails():
    spans = {"long": (0.0, 10.0), "short": (1.0, 2.0), "far": (10.2, 11.0)}
    print(f"spans {spans}")
    with pytest.raises(ValueError, match="long and short"):
        bridge.check_clear(spans)
    del spans["short"]
    with pytest.raises(ValueError, match="long and far"):
        bridge.check_clear(spans)


def test_shifters_follow_the_gates_in_both_orders():
    for order in (ENABLES, tuple(reversed(ENABLES))):
        shifters = bridge.shifter_order(quad_with_gates(order))
        names = tuple(shifter.enable for shifter in shifters)
        print(f"gates {order}: shifters {names}")
        assert names == order
        assert [bridge.is_inverting(shifter) for shifter in shifters] == [name.startswith("top") for name in order]


def test_pins_leave_their_edges(cell):
    _, outline = cell.points["body"]
    print(f"body {outline.width:.2f} x {outline.height:.2f} um")
    assert sorted(cell.pins) == sorted(PORTS["hbridge"])
    for net, (layer, rect) in cell.pins.items():
        print(f"{net}: {layer} x {rect.x1:.3f} to {rect.x2:.3f} um, y {rect.y1:.3f} to {rect.y2:.3f} um")
        assert layer == "metal3"
        assert outline.x1 <= rect.x1 and rect.x2 <= outline.x2
        if net in ENABLES or net == "vdd18":
            assert rect.y1 == pytest.approx(outline.y1)
        else:
            assert rect.y2 == pytest.approx(outline.y2)
            assert rect.width == pytest.approx(RISER_WIDTH)


def test_pins_do_not_touch(cell):
    pins = list(cell.pins.items())
    for index, (net, (_, rect)) in enumerate(pins):
        for other, (_, other_rect) in pins[index + 1:]:
            assert not rect.grown(0.15).overlaps(other_rect), f"{net} touches {other}"


def test_two_cells_of_each_shifter_and_the_quad_upside_down(cell):
    calls = [line for line in cell.tcl.lines if line.startswith("getcell")]
    print("\n".join(calls))
    assert sum(line.startswith("getcell level_shifter_rail child") for line in calls) == 2
    assert sum(line.startswith("getcell level_shifter_inverting child") for line in calls) == 2
    assert sum(line.startswith("getcell switch_quad v child") for line in calls) == 1


def test_shifters_of_unequal_size_fail():
    shapes = stand_in_shapes()
    plain = level_shifter(BRIDGE_SIZES.shifter, shapes, rail=True)
    inverting = level_shifter(BRIDGE_SIZES.shifter, shapes, inverting=True)
    taller = replace(inverting, outline=Rect(0.0, 0.0, inverting.outline.x2, inverting.outline.y2 + 1.0))
    for pair in ((plain, taller), (taller, plain)):
        with pytest.raises(ValueError, match="differ in size"):
            bridge.hbridge(switch_quad(BRIDGE_SIZES, shapes), *pair, BRIDGE_SIZES.rail, shapes)


def test_rail_devices_are_drawn_once(cell):
    calls = [line for line in cell.tcl.lines if "magic::gencell" in line]
    names = sorted(line.split()[2] for line in calls if " xrail_" in line)
    print("\n".join(names))
    rail = BRIDGE_SIZES.rail
    assert names == sorted(["xrail_diode", "xrail_mim"] + [f"xrail_bias{index}" for index in range(rail.bias_count)]
                           + [f"xrail_capacitor{index}" for index in range(rail.capacitor_count)])


def test_rail_stays_right_of_the_body_and_within_its_reach(cell):
    _, body = cell.points["body"]
    print(f"body {body}, outline {cell.outline}")
    assert cell.outline.x1 == body.x1 and cell.outline.y1 == body.y1
    assert body.y2 < cell.outline.y2 <= body.y2 + bridge.RAIL_REACH + 1e-9


def test_rightmost_shifter_off_the_rail_fails():
    with pytest.raises(ValueError, match="gate rail"):
        draw(plain_rail=False)
