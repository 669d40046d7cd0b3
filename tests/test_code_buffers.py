# Code buffer and gate channel tests

import pytest

from gimstimlib.cells.sink_dac import LOGIC_EDGE, LOGIC_PINS, LOGIC_PITCH, Wire, check_logic_pins, check_wires
from gimstimlib.magic import Rect, Tcl
from gimstimlib.magic.cell import Cell
from gimstimlib.magic.devices import Shape
from gimstimlib.primitives.code_buffers import code_buffers, flipped
from gimstimlib.sizing import SIZES
from test_level_shifter import painted

# Buffer outlines and metal 1 terminals as a probe of Magic's generators gave them
SHAPES = {
    SIZES.buffer_n: Shape(1.08, 1.57, [Rect(0.31, 1.29, 0.77, 1.52)],
                          [Rect(0.03, 0.13, 0.26, 1.13), Rect(0.82, 0.13, 1.05, 1.13)]),
    SIZES.buffer_p: Shape(1.44, 2.81, [Rect(0.49, 2.515, 0.95, 2.745)],
                          [Rect(0.21, 0.31, 0.44, 2.31), Rect(1.0, 0.31, 1.23, 2.31)]),
}


@pytest.fixture(scope="module")
def row():
    print("\ndrawing the code buffers in Tcl from probed device shapes")
    tcl = Tcl("buffers")
    return tcl, code_buffers(tcl, SIZES, SHAPES, 0.0, 0.0)


def test_flipped_shape_has_its_gate_at_the_bottom():
    shape = flipped(SHAPES[SIZES.buffer_p])
    print(f"flipped pad {shape.gates[0]}, strips {shape.strips}")
    pad = shape.gates[0]
    assert (pad.x1, pad.y1, pad.x2, pad.y2) == pytest.approx((0.49, 0.065, 0.95, 0.295))
    assert [s.y1 for s in shape.strips] == [pytest.approx(0.5)] * 2
    assert [s.x1 for s in shape.strips] == [0.21, 1.0]


def test_every_pfet_is_turned_upside_down(row):
    tcl, _ = row
    lines = tcl.lines
    for bit in range(SIZES.bits):
        for half in "ab":
            index = lines.index(f"select cell xbp{bit}{half}")
            assert lines[index + 1] == "upsidedown"
            assert f"select cell xbn{bit}{half}" not in lines


def test_inputs_leave_above_and_outputs_below_the_rails(row):
    _, buffers = row
    inputs = [x for x, _ in buffers.inputs]
    print(f"inputs at x {inputs}")
    assert inputs == sorted(inputs)
    for (x, y), (out_x, out_y) in zip(buffers.inputs, buffers.outputs):
        assert y > buffers.vq18.y2 and out_y < buffers.vss.y1
        assert out_x > x
    for left, right in zip(inputs, inputs[1:]):
        assert right - left == pytest.approx(2 * 1.44)


def test_rails_run_over_the_whole_row_on_metal_2(row):
    tcl, buffers = row
    metal2 = [(r.x1, r.y1, r.x2, r.y2) for r in painted(Cell(tcl, buffers.outline), "m2")]
    for rail in (buffers.vss, buffers.vq18):
        assert (rail.x1, rail.y1, rail.x2, rail.y2) in [pytest.approx(r) for r in metal2]
        assert rail.width == pytest.approx(2 * SIZES.bits * 1.44)
    assert buffers.well.y1 > buffers.vss.y2 and buffers.well.y2 > buffers.vq18.y2


def test_wires_at_the_spacing_pass_in_either_order():
    first = Wire("gate0", 0.0, 0.4, 0.0, 5.0)
    second = Wire("gate1", 0.54, 0.4, 2.0, 8.0)
    check_wires([first, second])
    check_wires([second, first])


def test_wires_just_inside_the_spacing_fail_in_either_order():
    first = Wire("gate0", 0.0, 0.4, 0.0, 5.0)
    second = Wire("gate1", 0.535, 0.4, 2.0, 8.0)
    for wires in ([first, second], [second, first]):
        with pytest.raises(ValueError, match="comes 0.135 um"):
            check_wires(wires)


def test_close_wires_of_one_net_or_apart_in_height_pass():
    check_wires([Wire("vq18", 0.0, 0.4, 0.0, 5.0), Wire("vq18", 0.3, 0.4, 0.0, 5.0)])
    check_wires([Wire("gate0", 0.0, 0.4, 0.0, 5.0), Wire("gate1", 0.0, 0.4, 5.0, 8.0)])


def logic_pins(xs):
    return {net: ("metal2", Rect(x - 0.3, 10.0, x + 0.3, 10.6)) for net, x in zip(LOGIC_PINS, xs)}


def test_logic_pins_at_the_limits_pass():
    xs = [LOGIC_EDGE - 0.3 - LOGIC_PITCH * (len(LOGIC_PINS) - 1 - index) for index in range(len(LOGIC_PINS))]
    print(f"pins at x {xs}")
    check_logic_pins(logic_pins(xs))


def test_logic_pins_too_close_fail():
    xs = [index * LOGIC_PITCH for index in range(len(LOGIC_PINS))]
    xs[-1] -= 0.01
    with pytest.raises(ValueError, match="not at least 1.2 um"):
        check_logic_pins(logic_pins(xs))


def test_logic_pins_out_of_order_fail():
    xs = [index * LOGIC_PITCH for index in range(len(LOGIC_PINS))]
    xs[0], xs[1] = xs[1], xs[0]
    with pytest.raises(ValueError, match="code1 pin lies -1.20 um"):
        check_logic_pins(logic_pins(xs))


def test_logic_pin_past_the_edge_fails():
    xs = [index * LOGIC_PITCH for index in range(len(LOGIC_PINS))]
    xs[-1] = LOGIC_EDGE - 0.3 + 0.01
    with pytest.raises(ValueError, match="vdd18 pin reaches x 20.01 um"):
        check_logic_pins(logic_pins(xs))


def test_missing_logic_pin_fails():
    pins = logic_pins([index * LOGIC_PITCH for index in range(len(LOGIC_PINS))])
    del pins["vdd18"]
    with pytest.raises(KeyError):
        check_logic_pins(pins)
