# Tap ring

from gimstimlib.magic import Rect, rules

MARGIN = 1.0


def ring_sides(inner, width):
    """The four sides of a closed ring of the given width around inner."""
    outer = inner.grown(width)
    return [
        Rect(outer.x1, outer.y1, outer.x2, inner.y1),
        Rect(outer.x1, inner.y2, outer.x2, outer.y2),
        Rect(outer.x1, inner.y1, inner.x1, inner.y2),
        Rect(inner.x2, inner.y1, outer.x2, inner.y2),
    ]


def tap_ring(tcl, content, margin=MARGIN, high_voltage=True, width=rules.TAP_WIDTH):
    """Draw a closed p+ substrate tap ring around content, covered in li and metal 1.

    Returns the ring's outer edge. Wires leave the ring on metal 2 or above.
    """
    inner = content.grown(margin)
    tap, contact = ("mvpsd", "mvpsc") if high_voltage else ("psd", "psc")
    for side in ring_sides(inner, width):
        tcl.paint(tap, side)
        tcl.paint("li", side)
        tcl.paint("m1", side)

    # Run contacts along the centre line of each side
    size = rules.CONTACT_SIZE[contact]
    centre_line = inner.grown((width - size) / 2)
    for side in ring_sides(centre_line, size):
        tcl.paint(contact, side)
        tcl.paint("mcon", side)
    return inner.grown(width)
