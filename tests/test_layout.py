# Layout helpers

import pytest

from gimstimlib.magic import Rect, Tcl
from gimstimlib.magic.devices import mag_unit, merge
from gimstimlib.magic.route import Channel
from gimstimlib.primitives.mirror_array import common_centroid, symmetric_pairs
from gimstimlib.sizing import SIZES


def centroid(grid, net):
    slots = [slot for slot, name in grid.items() if name == net]
    return (sum(r for r, _ in slots) / len(slots), sum(c for _, c in slots) / len(slots))


def dac_counts(weights):
    counts = {f"d{bit}": weight for bit, weight in enumerate(weights)}
    counts["dref"] = 1
    return counts


def test_every_slot_is_assigned_once():
    grid = common_centroid(8, 8, dac_counts(SIZES.weights))
    assert len(grid) == 64
    for net, count in dac_counts(SIZES.weights).items():
        assert sum(1 for name in grid.values() if name == net) == count


def test_even_weights_share_the_centre():
    grid = common_centroid(8, 8, dac_counts(SIZES.weights))
    for bit in range(1, 6):
        assert centroid(grid, f"d{bit}") == pytest.approx((3.5, 3.5))


def test_odd_weights_sit_next_to_the_centre():
    grid = common_centroid(8, 8, dac_counts(SIZES.weights))
    for net in ("d0", "dref"):
        row, col = centroid(grid, net)
        assert abs(row - 3.5) <= 0.5 and abs(col - 3.5) <= 0.5


def test_short_msb_leaves_one_dummy_slot():
    grid = common_centroid(8, 8, dac_counts((1, 2, 4, 8, 16, 31)))
    assert sum(1 for name in grid.values() if name == "dummy") == 1
    assert sum(1 for name in grid.values() if name == "d5") == 31


def test_msb_is_spread_over_every_radius():
    grid = common_centroid(8, 8, dac_counts(SIZES.weights))
    inner = [grid[slot] for pair in symmetric_pairs(8, 8)[:8] for slot in pair]
    outer = [grid[slot] for pair in symmetric_pairs(8, 8)[-8:] for slot in pair]
    assert inner.count("d5") >= 4 and outer.count("d5") >= 4


def test_too_many_units_fail():
    with pytest.raises(ValueError):
        common_centroid(8, 8, dac_counts((1, 2, 4, 8, 16, 33)))


def test_odd_grid_fails():
    with pytest.raises(ValueError):
        common_centroid(3, 3, {"a": 4})


def test_channel_stacks_tracks_by_width():
    channel = Channel(Tcl("t"), 10.0, [("vss", 1.0), ("a", 0.3), ("b", 0.3)])
    assert channel.y["vss"] == pytest.approx(10.65)
    assert channel.y["a"] == pytest.approx(11.6)
    assert channel.y["b"] == pytest.approx(12.2)
    assert channel.top == pytest.approx(12.5)


def test_channel_refuses_two_tracks_for_one_net():
    with pytest.raises(ValueError):
        Channel(Tcl("t"), 0.0, [("a", 0.3), ("a", 0.3)])


def test_channel_track_spans_every_join():
    tcl = Tcl("t")
    channel = Channel(tcl, 0.0, [("a", 0.3)])
    channel.join("a", 5.0, "m3")
    channel.join("a", -2.0, "m3")
    channel.join("a", 1.0, "m3")
    assert channel.spans["a"] == (-2.0, 5.0)


def test_merge_groups_touching_rectangles():
    rects = [Rect(0, 0, 1, 1), Rect(1, 0, 2, 1), Rect(5, 5, 6, 6)]
    assert merge(rects) == [Rect(0, 0, 2, 1), Rect(5, 5, 6, 6)]


def test_mag_unit_reads_the_scale():
    assert mag_unit("magic\ntech sky130A\nmagscale 1 2\n") == pytest.approx(0.005)
    assert mag_unit("magic\ntech sky130A\n") == pytest.approx(0.01)


def test_inverted_rectangle_fails():
    with pytest.raises(ValueError):
        Rect(1, 0, 0, 1)


def test_lift_runs_a_jumper_from_the_pad_to_its_track():
    tcl = Tcl("t")
    channel = Channel(tcl, 5.0, [("a", 0.4)])
    pad = Rect(1.0, 3.0, 1.46, 3.23)
    channel.lift("a", pad)
    assert channel.spans["a"] == (pytest.approx(1.23), pytest.approx(1.23))
    assert "box 1um 3um 1.46um 5.51um" in tcl.lines
    assert tcl.lines[tcl.lines.index("box 1um 3um 1.46um 5.51um") + 1] == "paint m1"
    via = tcl.lines.index("paint via1") - 1
    assert tcl.lines[via] == "box 1.1um 5.22um 1.36um 5.48um"


def test_tie_contacts_the_strip_and_drops_to_the_track():
    tcl = Tcl("t")
    channel = Channel(tcl, 0.0, [("vss", 1.0)])
    strip = Rect(0.0, 2.0, 5.0, 2.5)
    channel.tie("vss", 2.0, strip)
    assert channel.spans["vss"] == (2.0, 2.0)
    contact = tcl.lines.index("paint mcon") - 1
    assert tcl.lines[contact] == "box 1.915um 2.165um 2.085um 2.335um"
    assert "box 1.855um 0.49um 2.145um 2.205um" in tcl.lines
