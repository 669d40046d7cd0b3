# Shielded bias route

import math
from dataclasses import dataclass, field

from gimstimlib.magic import Rect, Tcl, rules, snap
from gimstimlib.magic.cell import Cell

WIDTH = 0.4
SIDE_WIDTH = 0.4
SPACE = rules.SPACE["m2"]
TIE_PITCH = 2.0
HOOKUP_WIDTH = 0.4
HOOKUP_PREFIX = "bias_hookup"

# A side wire holds via1 and via2 landings, whose metal 2 and metal 3 reach
# 0.32 um to 0.38 um across, so a tie takes a 0.4 um square of it
TIE_SIZE = 0.4

# Tie centres at least this far apart keep the cuts and landings of two ties
# clear of their spacing rules (via2 cuts 0.2 um, metal 2 landings 0.14 um)
TIE_CLEARANCE = TIE_SIZE + 0.2

# Metal 3 landing where the route climbs to metal 3 at an end, as wide as the array's spine
END_PAD = 0.6

# The metal 2 landing of a via2 is 0.37 um wide; a narrower route would
# bulge towards its side wires at a metal 3 end
VIA2_LANDING = rules.CONTACT_SIZE["via2"] + 2 * rules.ENCLOSURE["via2"][0]

SIDES = {"w": (-1, 0), "e": (1, 0), "s": (0, -1), "n": (0, 1)}


def corridor(width=WIDTH, side=SIDE_WIDTH, space=SPACE):
    """Width of the shielded corridor: the route with a gap and a side wire on each side."""
    return width + 2 * (space + side)


def _sign(value):
    return (value > 1e-9) - (value < -1e-9)


def directions(points):
    """Unit step of each segment of a Manhattan path, which must turn at every inner point."""
    if len(points) < 2:
        raise ValueError("a route needs at least two points")
    steps = []
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        step = (_sign(x2 - x1), _sign(y2 - y1))
        if abs(step[0]) + abs(step[1]) != 1:
            raise ValueError(f"segment ({x1:g}, {y1:g}) to ({x2:g}, {y2:g}) is neither horizontal nor vertical")
        steps.append(step)
    for before, after in zip(steps, steps[1:]):
        if before[0] * after[0] + before[1] * after[1] != 0:
            raise ValueError("a route must turn at each inner point")
    return steps


def offset_line(points, offset, reach):
    """Centre line of a wire beside a Manhattan path, offset to the left of travel.

    reach is how far the line runs on past the first and the last point, a
    pair or one value for both; a negative reach stops it short.
    """
    steps = directions(points)
    start, end = reach if isinstance(reach, tuple) else (reach, reach)
    line = []
    for index, (x, y) in enumerate(points):
        if index in (0, len(points) - 1):
            ux, uy = steps[0] if index == 0 else steps[-1]
            along = -start if index == 0 else end
            line.append((x - offset * uy + along * ux, y + offset * ux + along * uy))
        else:
            (ax, ay), (bx, by) = steps[index - 1], steps[index]
            line.append((x - offset * (ay + by), y + offset * (ax + bx)))
    return line


def wire(points, offset, thickness, reach):
    """Rectangles of a wire of the given thickness along an offset line, with its corners filled."""
    line = offset_line(points, offset, reach)
    steps = directions(points)
    rects = []
    last = len(line) - 2
    for index, (((x1, y1), (x2, y2)), (ux, uy)) in enumerate(zip(zip(line, line[1:]), steps)):
        if (x2 - x1) * ux + (y2 - y1) * uy <= 1e-9:
            raise ValueError("a segment is too short for the reach of its wire")
        head = 0.0 if index == 0 else thickness / 2
        tail = 0.0 if index == last else thickness / 2
        if uy == 0:
            low, high = (x1 - head, x2 + tail) if ux > 0 else (x2 - tail, x1 + head)
            rects.append(Rect(low, y1 - thickness / 2, high, y1 + thickness / 2))
        else:
            low, high = (y1 - head, y2 + tail) if uy > 0 else (y2 - tail, y1 + head)
            rects.append(Rect(x1 - thickness / 2, low, x1 + thickness / 2, high))
    return rects


def subtract(rect, window):
    """What is left of rect outside window, as up to four rectangles."""
    if not rect.overlaps(window):
        return [rect]
    pieces = []
    if window.y1 > rect.y1:
        pieces.append(Rect(rect.x1, rect.y1, rect.x2, window.y1))
    if window.y2 < rect.y2:
        pieces.append(Rect(rect.x1, window.y2, rect.x2, rect.y2))
    low, high = max(rect.y1, window.y1), min(rect.y2, window.y2)
    if window.x1 > rect.x1:
        pieces.append(Rect(rect.x1, low, window.x1, high))
    if window.x2 < rect.x2:
        pieces.append(Rect(window.x2, low, rect.x2, high))
    return pieces


def inside(rect, rects):
    return any(r.x1 <= rect.x1 + 1e-9 and rect.x2 <= r.x2 + 1e-9
               and r.y1 <= rect.y1 + 1e-9 and rect.y2 <= r.y2 + 1e-9 for r in rects)


def tie_points(pieces, pitch=TIE_PITCH, size=TIE_SIZE):
    """Centres of evenly spread ties along each side-wire piece, at most pitch apart, none too close to another."""
    points = []
    for piece in pieces:
        horizontal = piece.width >= piece.height
        length = piece.width if horizontal else piece.height
        if length < size - 1e-9 or min(piece.width, piece.height) < size - 1e-9:
            continue
        count = max(1, math.ceil((length - size) / pitch - 1e-9) + 1)
        step = (length - size) / (count - 1) if count > 1 else 0.0
        for index in range(count):
            along = size / 2 + index * step if count > 1 else length / 2
            x, y = (piece.x1 + along, piece.cy) if horizontal else (piece.cx, piece.y1 + along)
            x, y = snap(x), snap(y)
            if all(max(abs(x - px), abs(y - py)) >= TIE_CLEARANCE - 1e-9 for px, py in points):
                points.append((x, y))
    return points


@dataclass(frozen=True)
class Opening:
    """A gap in one side wire where a hook-up arrives, at a point of the route's centre line."""

    x: float
    y: float
    side: str
    width: float = HOOKUP_WIDTH


@dataclass
class Route:
    """The shapes of one shielded route, in the coordinates of the cell that draws it."""

    width: float
    route: list
    sides: list
    below: list
    above: list
    ties: list = field(default_factory=list)
    pads: list = field(default_factory=list)
    vias: list = field(default_factory=list)

    @property
    def outline(self):
        box = self.route[0]
        for rect in self.route + self.sides + self.below + self.above + self.pads:
            box = box.union(rect)
        return box

    def draw(self, tcl):
        # Paint the shields and the side wires
        for rect in self.below:
            tcl.paint("m1", rect)
        for rect in self.above:
            tcl.paint("m3", rect)
        for rect in self.sides:
            tcl.paint("m2", rect)

        # Tie the side wires to the shields
        for x, y, top in self.ties:
            tcl.via_stack(x, y, "m1", top)

        # Paint the route and climb to metal 3 at its ends
        for rect in self.route:
            tcl.paint("m2", rect)
        for pad in self.pads:
            tcl.paint("m3", pad)
        for via in self.vias:
            tcl.contact("via2", via)


def window(opening, width, span):
    """The part of the side wire that an opening takes out."""
    dx, dy = SIDES[opening.side]
    half = opening.width / 2 + SPACE
    near, far = width / 2, span
    if dx:
        x1, x2 = sorted((opening.x + dx * near, opening.x + dx * far))
        return Rect(x1, opening.y - half, x2, opening.y + half)
    y1, y2 = sorted((opening.y + dy * near, opening.y + dy * far))
    return Rect(opening.x - half, y1, opening.x + half, y2)


def on_route(opening, points):
    """True when the opening lies on a segment that runs across its side."""
    dx, dy = SIDES[opening.side]
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        if dx and abs(x1 - x2) < 1e-9 and abs(opening.x - x1) < 1e-9 \
                and min(y1, y2) <= opening.y <= max(y1, y2):
            return True
        if dy and abs(y1 - y2) < 1e-9 and abs(opening.y - y1) < 1e-9 \
                and min(x1, x2) <= opening.x <= max(x1, x2):
            return True
    return False


def bias_route(points, width=WIDTH, ends=("m2", "m2"), openings=(), side=SIDE_WIDTH, pitch=TIE_PITCH):
    """A metal 2 route along a Manhattan path, shielded by vss on every side.

    Metal 1 runs below and metal 3 above across the whole corridor, and a side
    wire runs on each side at the metal 2 spacing. Via1 and via2 ties from the
    side wires join all of them. Each end either stops on metal 2 ("m2") or
    climbs to a metal 3 pad ("m3"), where the metal 3 shield stops short of the
    pad. Each opening takes a gap out of one side wire for a hook-up.
    """
    if len(ends) != 2 or set(ends) - {"m2", "m3"}:
        raise ValueError(f"each end is m2 or m3, not {ends}")
    if "m3" in ends and width < VIA2_LANDING - 1e-9:
        raise ValueError(f"a route that climbs to metal 3 must be at least {VIA2_LANDING:g} um wide")
    span = corridor(width, side)
    reach = width / 2
    offset = width / 2 + SPACE + side / 2

    # Run the route, the side wires and the metal 1 shield the whole length
    route = wire(points, 0.0, width, reach)
    sides = wire(points, offset, side, reach) + wire(points, -offset, side, reach)
    below = wire(points, 0.0, span, reach)

    # Stop the metal 3 shield short of each end that climbs to a pad
    cut = END_PAD / 2 + rules.SPACE["m3"]
    above = wire(points, 0.0, span, tuple(reach if end == "m2" else -cut for end in ends))
    pads, vias = [], []
    half = rules.CONTACT_SIZE["via2"] / 2
    for end, (x, y) in zip(ends, (points[0], points[-1])):
        if end == "m3":
            pads.append(Rect(x - END_PAD / 2, y - END_PAD / 2, x + END_PAD / 2, y + END_PAD / 2))
            vias.append(Rect(x - half, y - half, x + half, y + half))

    # Open the side wires where hook-ups arrive
    for opening in openings:
        if not on_route(opening, points):
            raise ValueError(f"opening at ({opening.x:g}, {opening.y:g}) is not on a segment across its side")
        gap = window(opening, width, span)
        sides = [piece for rect in sides for piece in subtract(rect, gap)]

    # Tie the side wires down to metal 1 everywhere, and up to metal 3 where it runs above
    ties = []
    for x, y in tie_points(sides, pitch):
        landing = Rect(x - TIE_SIZE / 2, y - TIE_SIZE / 2, x + TIE_SIZE / 2, y + TIE_SIZE / 2)
        ties.append((x, y, "m3" if inside(landing, above) else "m2"))
    return Route(width, route, sides, below, above, ties, pads, vias)


def hookup(name, points, jumper=None, width=HOOKUP_WIDTH):
    """A short hook-up from a metal 1 terminal to a route, as a cell of its own.

    points run on metal 2 from a via1 on the terminal to a point of the route's
    centre line, and jumper, a metal 1 rectangle, may join the terminal to the
    via. The cell is drawn in its parent's coordinates and placed at the origin.
    The layout rule check leaves its metal 2 out of the shield figure by the
    cell's name, which must begin with bias_hookup.
    """
    if not name.startswith(HOOKUP_PREFIX):
        raise ValueError(f"a hook-up cell's name begins with {HOOKUP_PREFIX}, not {name}")
    tcl = Tcl(name)
    x, y = points[0]
    wires = wire(points, 0.0, width, width / 2)
    box = wires[0]
    if jumper is not None:
        tcl.paint("m1", jumper)
        box = box.union(jumper)
    tcl.via_stack(x, y, "m1", "m2")
    for rect in wires:
        tcl.paint("m2", rect)
        box = box.union(rect)
    return Cell(tcl, box)
