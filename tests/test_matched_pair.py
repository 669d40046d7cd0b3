# Matched pair generator

import pytest

from gimstimlib.cells.sink_dac import PAIR_NETS, Slot, gate_groups
from gimstimlib.magic import Rect, Tcl
from gimstimlib.magic.devices import Shape
from gimstimlib.magic.route import Channel
from gimstimlib.primitives import matched_pair as mp
from gimstimlib.sizing import SIZES, Transistor

# One finger of the bias pair as Magic's generator draws it
FINGER = Shape(4.94, 2.81, [Rect(0.49, 2.51, 4.45, 2.75)],
               [Rect(0.21, 0.31, 0.44, 2.31), Rect(4.5, 0.31, 4.73, 2.31)])
NETS = {"drain_a": "da", "gate_a": "ga", "drain_b": "db", "gate_b": "gb", "source": "s", "dummy": "s"}


def draw(nets=NETS, transistor=SIZES.pmos):
    tcl = Tcl("t")
    channel = Channel(tcl, 0.0, [(net, 0.3) for net in dict.fromkeys((nets["source"], nets["drain_a"],
                                                                       nets["drain_b"]))])
    pair = mp.matched_pair(tcl, transistor, FINGER, 1.0, 5.0, channel, nets)
    return pair, channel


def test_bias_pair_keeps_its_total_width():
    finger = SIZES.pmos.finger
    print(f"pmos {SIZES.pmos}, finger {finger}")
    assert SIZES.pmos.nf == 2 and SIZES.pmos.total_w == pytest.approx(2.0)
    assert (finger.kind, finger.w, finger.l, finger.nf) == (SIZES.pmos.kind, SIZES.pmos.w, SIZES.pmos.l, 1)


def test_default_pattern_is_accepted():
    print(f"pattern {mp.PATTERN}")
    assert mp.arrangement(mp.PATTERN, 2) == "DABBAD"
    assert mp.arrangement("DBAABD", 2) == "DBAABD"
    assert mp.arrangement("DABBAABBAD", 4) == "DABBAABBAD"


def test_bad_patterns_fail():
    for pattern, fingers in (("DAABBD", 2), ("DBBAAD", 2), ("ABBA", 2), ("DABBA", 2), ("ABBAD", 2),
                             ("DABBAD", 1), ("DABBAD", 3), ("DABCAD", 2), ("D", 0)):
        print(f"refusing {pattern} with {fingers} fingers")
        with pytest.raises(ValueError):
            mp.arrangement(pattern, fingers)


def test_instance_names_count_each_device():
    names = mp.instance_names("DABBAD", {"A": "xlp", "B": "xlm", "D": "xd"})
    print(f"instances {names}")
    assert names == ["xd0", "xlp0", "xlm0", "xlm1", "xlp1", "xd1"]


def test_fingers_share_one_centroid():
    pair, _ = draw()
    centre = {role: [shape.strips[0].x1 for r, _, shape in pair.fingers if r == role] for role in "AB"}
    print(f"finger positions {centre}")
    assert sum(centre["A"]) / 2 == pytest.approx(sum(centre["B"]) / 2)


def test_strips_drop_to_their_tracks():
    pair, channel = draw()
    print(f"spans {channel.spans}")
    x0 = [shape for _, _, shape in pair.fingers]
    assert channel.spans["s"] == (pytest.approx(x0[0].strips[0].cx), pytest.approx(x0[-1].strips[-1].cx))
    assert channel.spans["da"] == (pytest.approx(x0[1].strips[1].cx), pytest.approx(x0[4].strips[1].cx))
    assert channel.spans["db"] == (pytest.approx(x0[2].strips[1].cx), pytest.approx(x0[3].strips[1].cx))


def test_separate_gates_get_two_tracks_and_a_shared_gate_one():
    pair, _ = draw()
    print(f"gate tracks {pair.gates.y}")
    assert set(pair.gates.y) == {"ga", "gb"}
    shared, _ = draw(PAIR_NETS)
    print(f"shared gate tracks {shared.gates.y}")
    assert set(shared.gates.y) == {"pgate"}
    assert shared.content.y2 == pytest.approx(shared.gates.top)


def test_missing_net_fails():
    nets = dict(NETS)
    del nets["dummy"]
    with pytest.raises(ValueError):
        draw(nets)


def test_single_finger_devices_fail_the_default_pattern():
    with pytest.raises(ValueError):
        draw(transistor=Transistor("pfet_g5v0d10v5", 2.0, 4.0))


def test_gate_groups_join_neighbours_but_not_code_switch_gates():
    device = SIZES.unit
    pad = Rect(0.0, 0.0, 1.0, 0.2)
    shape = Shape(1.0, 1.0, [pad], [])
    slots = [Slot("x1", device, "s", "d", "gate0", "switch"), Slot("x2", device, "s", "d", "gate1", "switch"),
             Slot("x3", device, "s", "d", "iref", "bias"), Slot("x4", device, "s", "d", "iref", "bias"),
             Slot("x5", device, "s", "d", "vcasc", "bias")]
    groups = gate_groups([(slot, shape) for slot in slots])
    print(f"groups {[(net, len(pads)) for net, pads in groups]}")
    assert [(net, len(pads)) for net, pads in groups] == [("gate0", 1), ("gate1", 1), ("iref", 2), ("vcasc", 1)]
