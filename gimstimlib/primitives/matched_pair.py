# Matched pair

from dataclasses import dataclass

from gimstimlib.magic import Rect, snap
from gimstimlib.magic.devices import gencell
from gimstimlib.magic.route import Channel

# Dummy, A, B, B, A, dummy: each device in two fingers about one centroid
PATTERN = "DABBAD"
DEVICE_GAP = 0.8
PAD_CLEARANCE = 0.3
GATE_TRACK = 0.3
NETS = ("drain_a", "gate_a", "drain_b", "gate_b", "source", "dummy")


def arrangement(pattern, fingers):
    """Check a row pattern of A and B fingers with dummies (D) and return it.

    Each device needs its number of fingers, a dummy must close each end, and
    the fingers of A and B must share one centroid.
    """
    if set(pattern) - set("ABD"):
        raise ValueError(f"pattern {pattern} holds more than A, B and D")
    if len(pattern) < 2 or pattern[0] != "D" or pattern[-1] != "D":
        raise ValueError(f"pattern {pattern} needs a dummy at each end")
    places = {role: [index for index, name in enumerate(pattern) if name == role] for role in "AB"}
    for role, found in places.items():
        if len(found) != fingers:
            raise ValueError(f"pattern {pattern} has {len(found)} fingers of {role}, not {fingers}")
    if sum(places["A"]) != sum(places["B"]):
        raise ValueError(f"the fingers of A and B in {pattern} do not share a centroid")
    return pattern


def instance_names(pattern, names):
    """Instance name of each finger: the device's name and the finger's count, or the dummy's."""
    counts = {role: 0 for role in "ABD"}
    instances = []
    for role in pattern:
        instances.append(f"{names[role]}{counts[role]}")
        counts[role] += 1
    return instances


@dataclass
class Pair:
    """A matched pair as drawn: each finger's role, instance and shape, its gate tracks and its area."""

    fingers: list
    gates: Channel
    content: Rect
    outline: Rect


def matched_pair(tcl, transistor, shape, x, y, channel, nets, names=None, pattern=PATTERN, gap=DEVICE_GAP):
    """Draw two devices of one size as interdigitated fingers between two dummies.

    transistor is the size of each device, drawn in transistor.nf fingers of
    one device each; shape is the probed shape of one finger. The row's lower
    left corner is (x, y). Sources and drains drop to channel, below the row,
    which holds tracks for the source and both drains. Every strip and the gate
    of a dummy go to nets["dummy"]. The gates lift to tracks of their own above
    the row; the caller joins them and then draws that channel.
    """
    arrangement(pattern, transistor.nf)
    missing = set(NETS) - set(nets)
    if missing:
        raise ValueError(f"nets missing for the matched pair: {sorted(missing)}")
    names = names or {"A": "xa", "B": "xb", "D": "xdummy"}
    finger = transistor.finger

    # Place the fingers left to right
    fingers = []
    for index, (role, instance) in enumerate(zip(pattern, instance_names(pattern, names))):
        left = snap(x + index * (shape.width + gap))
        tcl.add(f"box {left:g}um {snap(y):g}um {left:g}um {snap(y):g}um")
        tcl.add(gencell(finger, instance))
        fingers.append((role, instance, shape.at(left, y)))

    # Drop the strips to the channel
    for role, _, placed in fingers:
        for index, strip in enumerate(placed.strips):
            if role == "D":
                net = nets["dummy"]
            else:
                net = nets["source"] if index % 2 == 0 else nets[f"drain_{role.lower()}"]
            channel.drop(net, strip)

    # Tie each dummy's gate to its source strip
    for role, _, placed in fingers:
        if role != "D":
            continue
        for pad in placed.gates:
            strip = max((s for s in placed.strips if s.x2 <= pad.x1), key=lambda s: s.x2)
            tcl.paint("m1", Rect(strip.x1, strip.y2 - 0.3, pad.x1 + 0.3, pad.y2))

    # Lift the gates to their tracks above the row
    gate_nets = list(dict.fromkeys((nets["gate_a"], nets["gate_b"])))
    top = y + shape.height
    gates = Channel(tcl, top + PAD_CLEARANCE, [(net, GATE_TRACK) for net in gate_nets])
    for role, _, placed in fingers:
        if role != "D":
            for pad in placed.gates:
                gates.lift(nets[f"gate_{role.lower()}"], pad)

    first, last = fingers[0][2], fingers[-1][2]
    content = Rect(first.strips[0].x1 - 0.03, y, last.strips[-1].x2 + 0.03, gates.top)
    outline = Rect(x, y, x + len(pattern) * (shape.width + gap) - gap, top)
    return Pair(fingers, gates, content, outline)
