# Shielded bias route geometry

import pytest

from gimstimlib.magic import Rect, rules
from gimstimlib.primitives import bias_route as br

L_PATH = [(0.0, 0.0), (12.0, 0.0), (12.0, 10.0)]


def gap(a, b):
    """Edge-to-edge distance of two rectangles, 0 when they touch or overlap."""
    dx = max(a.x1 - b.x2, b.x1 - a.x2, 0.0)
    dy = max(a.y1 - b.y2, b.y1 - a.y2, 0.0)
    return max(dx, dy) if min(dx, dy) == 0 else (dx * dx + dy * dy) ** 0.5


def test_corridor_holds_route_gaps_and_side_wires():
    width = br.corridor()
    print(f"corridor {width:.2f} um for a {br.WIDTH} um route")
    assert width == pytest.approx(br.WIDTH + 2 * rules.SPACE["m2"] + 2 * br.SIDE_WIDTH)


def test_path_must_be_manhattan_and_turn():
    for points in ([(0, 0)], [(0, 0), (1, 1)], [(0, 0), (1, 0), (2, 0)], [(0, 0), (2, 0), (1, 0)],
                   [(0, 0), (0, 0)]):
        print(f"refusing {points}")
        with pytest.raises(ValueError):
            br.directions(points)


def test_offset_line_turns_at_the_offset_corner():
    left = br.offset_line(L_PATH, 1.0, 0.5)
    right = br.offset_line(L_PATH, -1.0, 0.5)
    print(f"left {left}, right {right}")
    assert left == [(-0.5, 1.0), (11.0, 1.0), (11.0, 10.5)]
    assert right == [(-0.5, -1.0), (13.0, -1.0), (13.0, 10.5)]


def test_negative_reach_stops_short():
    line = br.offset_line(L_PATH, 0.0, (-0.6, 0.2))
    print(f"cut back line {line}")
    assert line[0] == (0.6, 0.0) and line[-1] == (12.0, 10.2)


def test_wire_fills_its_corner():
    first, second = br.wire(L_PATH, 0.0, 0.4, 0.2)
    print(f"{first} then {second}")
    corner = Rect(11.8, -0.2, 12.2, 0.2)
    for rect in (first, second):
        assert rect.x1 <= corner.x1 and corner.x2 <= rect.x2 and rect.y1 <= corner.y1 and corner.y2 <= rect.y2
    assert first.x1 == pytest.approx(-0.2) and second.y2 == pytest.approx(10.2)


def test_wire_too_short_for_its_cut_back_fails():
    cut = br.END_PAD / 2 + rules.SPACE["m3"]
    print(f"cut back {cut} um")
    br.wire([(0.0, 0.0), (cut + 0.01, 0.0), (cut + 0.01, 5.0)], 0.0, 1.0, (-cut, 0.0))
    with pytest.raises(ValueError):
        br.wire([(0.0, 0.0), (cut - 0.01, 0.0), (cut - 0.01, 5.0)], 0.0, 1.0, (-cut, 0.0))


def test_subtract_leaves_what_is_outside():
    wire = Rect(0.0, 0.0, 0.4, 10.0)
    pieces = br.subtract(wire, Rect(-1.0, 4.0, 0.4, 5.0))
    print(f"pieces {pieces}")
    assert pieces == [Rect(0.0, 0.0, 0.4, 4.0), Rect(0.0, 5.0, 0.4, 10.0)]
    assert br.subtract(wire, Rect(1.0, 4.0, 2.0, 5.0)) == [wire]
    assert br.subtract(wire, Rect(-1.0, -1.0, 1.0, 11.0)) == []
    notch = br.subtract(Rect(0.0, 0.0, 4.0, 4.0), Rect(1.0, 1.0, 2.0, 2.0))
    assert sum(p.width * p.height for p in notch) == pytest.approx(15.0)


def test_ties_are_spread_within_the_pitch():
    pieces = [Rect(0.0, 0.0, 10.0, 0.4), Rect(20.0, 0.0, 20.4, 3.0)]
    points = br.tie_points(pieces, pitch=2.0)
    print(f"ties {points}")
    along = sorted(x for x, y in points if y == pytest.approx(0.2) and x < 10.0)
    assert along[0] == pytest.approx(0.2) and along[-1] == pytest.approx(9.8)
    assert max(b - a for a, b in zip(along, along[1:])) <= 2.0 + 1e-9
    column = [y for x, y in points if x == pytest.approx(20.2)]
    assert column == [pytest.approx(0.2), pytest.approx(1.5), pytest.approx(2.8)]


def test_ties_need_a_whole_landing():
    size = br.TIE_SIZE
    print(f"tie size {size} um")
    assert len(br.tie_points([Rect(0.0, 0.0, size, size)])) == 1
    assert br.tie_points([Rect(0.0, 0.0, size - 0.01, size)]) == []
    assert br.tie_points([Rect(0.0, 0.0, 5.0, size - 0.01)]) == []


def test_ties_keep_apart_where_pieces_meet():
    pieces = [Rect(0.0, 0.0, 4.0, 0.4), Rect(3.6, 0.0, 4.0, 4.0)]
    points = br.tie_points(pieces, pitch=2.0)
    print(f"ties {points}")
    for index, (x1, y1) in enumerate(points):
        for x2, y2 in points[index + 1:]:
            assert max(abs(x1 - x2), abs(y1 - y2)) >= br.TIE_CLEARANCE - 1e-9


def test_side_wires_keep_the_metal_2_spacing():
    route = br.bias_route(L_PATH)
    spacing = min(gap(r, s) for r in route.route for s in route.sides)
    print(f"route to side wire {spacing:.3f} um")
    assert spacing == pytest.approx(rules.SPACE["m2"])
    for side in route.sides:
        assert any(b.x1 <= side.x1 and side.x2 <= b.x2 and b.y1 <= side.y1 and side.y2 <= b.y2
                   for b in route.below)


def test_climbing_end_has_a_pad_and_no_shield_above_it():
    route = br.bias_route(L_PATH, ends=("m3", "m2"))
    pad = route.pads[0]
    clearance = min(gap(pad, above) for above in route.above)
    print(f"pad {pad}, metal 3 shield {clearance:.3f} um away")
    assert clearance == pytest.approx(rules.SPACE["m3"])
    assert len(route.vias) == 1
    for x, y, top in route.ties:
        landing = Rect(x - br.TIE_SIZE / 2, y - br.TIE_SIZE / 2, x + br.TIE_SIZE / 2, y + br.TIE_SIZE / 2)
        covered = br.inside(landing, route.above)
        assert top == ("m3" if covered else "m2")
    assert any(top == "m2" for _, _, top in route.ties)


def test_open_ends_are_shielded_to_the_end():
    route = br.bias_route(L_PATH)
    print(f"ties {len(route.ties)}, all to metal 3")
    assert route.pads == [] and all(top == "m3" for _, _, top in route.ties)
    assert route.above == route.below


def test_climbing_end_needs_a_route_as_wide_as_the_via_landing():
    print(f"via2 landing {br.VIA2_LANDING:.3f} um")
    br.bias_route(L_PATH, width=br.VIA2_LANDING, ends=("m2", "m3"))
    with pytest.raises(ValueError):
        br.bias_route(L_PATH, width=br.VIA2_LANDING - 0.01, ends=("m2", "m3"))
    br.bias_route(L_PATH, width=0.2)


def test_unknown_end_fails():
    with pytest.raises(ValueError):
        br.bias_route(L_PATH, ends=("m4", "m2"))


def test_opening_takes_a_gap_out_of_one_side():
    opening = br.Opening(12.0, 6.0, "w")
    route = br.bias_route(L_PATH, openings=[opening])
    west = [s for s in route.sides if s.x2 <= 12.0 - br.WIDTH / 2 and s.height > s.width]
    east = [s for s in route.sides if s.x1 >= 12.0 + br.WIDTH / 2 and s.height > s.width]
    print(f"west pieces {west}, east pieces {east}")
    assert len(west) == 2 and len(east) == 1
    lower, upper = sorted(west, key=lambda s: s.y1)
    assert upper.y1 - lower.y2 == pytest.approx(br.HOOKUP_WIDTH + 2 * rules.SPACE["m2"])
    hook = Rect(10.0, 6.0 - br.HOOKUP_WIDTH / 2, 12.0, 6.0 + br.HOOKUP_WIDTH / 2)
    assert min(gap(hook, s) for s in route.sides) == pytest.approx(rules.SPACE["m2"])


def test_opening_off_the_route_fails():
    for opening in (br.Opening(11.0, 6.0, "w"), br.Opening(6.0, 0.0, "w"), br.Opening(12.0, 11.0, "e")):
        print(f"refusing {opening}")
        with pytest.raises(ValueError):
            br.bias_route(L_PATH, openings=[opening])


def test_hookup_name_is_what_the_rule_check_reads():
    cell = br.hookup("bias_hookup_test", [(1.0, 5.0), (4.0, 5.0)], jumper=Rect(0.8, 3.0, 1.2, 5.2))
    print(f"hook-up outline {cell.outline}")
    assert cell.outline == Rect(0.8, 3.0, 4.2, 5.2)
    assert "paint via1" in cell.tcl.lines
    with pytest.raises(ValueError):
        br.hookup("hookup_test", [(1.0, 5.0), (4.0, 5.0)])
