# Routing channel of horizontal tracks

from gimstimlib.magic import Rect, hspan, rules, vspan

SPACE = 0.3
PAD = 0.16
RISER_WIDTH = 0.6


class Channel:
    """Horizontal tracks, one per net, on metal 2 unless told otherwise, that device strips drop onto.

    Each track runs overhang past the farthest point that reaches it.
    """

    def __init__(self, tcl, y0, tracks, space=SPACE, layer="m2", overhang=0.2):
        self.tcl = tcl
        self.layer = layer
        self.overhang = overhang
        self.y, self.width, self.spans = {}, {}, {}
        cursor = y0 + space / 2
        for net, width in tracks:
            if net in self.y:
                raise ValueError(f"two tracks for {net}")
            self.y[net] = cursor + width / 2
            self.width[net] = width
            cursor += width + space
        self.bottom = y0
        self.top = cursor - space / 2

    def reach(self, net, x):
        low, high = self.spans.get(net, (x, x))
        self.spans[net] = (min(low, x), max(high, x))

    def drop(self, net, strip):
        """Run a metal 1 strip down to its track and join it there."""
        y = self.y[net]
        self.tcl.paint("m1", Rect(strip.x1, y - PAD, strip.x2, max(strip.y1 + 0.1, y + PAD)))
        self.tcl.via_stack(strip.cx, y, "m1", "m2")
        self.reach(net, strip.cx)

    def lift(self, net, pad, width=0.5):
        """Run a metal 1 jumper up from a gate pad below the channel to its track and join it there."""
        y = self.y[net]
        self.tcl.paint("m1", jumper(pad, y + PAD, width))
        self.tcl.via_stack(pad.cx, y, "m1", "m2")
        self.reach(net, pad.cx)

    def tie(self, net, x, strip):
        """Join an li tap strip above the channel to a track with a contact at x and a drop."""
        half = rules.CONTACT_SIZE["mcon"] / 2 + rules.ENCLOSURE["mcon"][1]
        pad = Rect(x - half, strip.cy - half, x + half, strip.cy + half)
        self.tcl.contact("mcon", pad.grown(-rules.ENCLOSURE["mcon"][1]))
        self.drop(net, pad)

    def join(self, net, x, layer):
        """Join the track to a wire of another layer crossing it at x."""
        y = self.y[net]
        if layer == "m1":
            self.tcl.via_stack(x, y, "m1", "m2")
        else:
            self.tcl.via_stack(x, y, "m2", layer)
        self.reach(net, x)

    def riser(self, net, x, y_end, width=RISER_WIDTH):
        """Run a metal 3 riser from the track to y_end."""
        self.join(net, x, "m3")
        self.tcl.paint("m3", vspan(self.y[net], y_end, x, width))

    def strap(self, net, x, y_end, width, layer="m4"):
        """Run a wide vertical strap on a higher metal from the track to y_end, joined by a cut array.

        Returns the strap and the area of its cut array.
        """
        y, track = self.y[net], self.width[net]
        strap = vspan(y - track / 2 if y_end > y else y + track / 2, y_end, x, width)
        cuts = Rect(x - width / 2, y - track / 2, x + width / 2, y + track / 2)
        self.tcl.paint(layer, strap)
        self.tcl.via_array(cuts, self.layer, layer)
        self.reach(net, x - width / 2 + self.overhang)
        self.reach(net, x + width / 2 - self.overhang)
        return strap, cuts

    def draw(self):
        for net, (low, high) in self.spans.items():
            self.tcl.paint(self.layer, hspan(low - self.overhang, high + self.overhang, self.y[net], self.width[net]))


def jumper(pad, y_top, width=0.5):
    """A narrow metal 1 link from a gate pad up to a bar, kept under 3 um wide."""
    half = min(width, pad.width) / 2
    return Rect(pad.cx - half, pad.y1, pad.cx + half, y_top)
