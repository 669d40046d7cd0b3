# N-well ring

from gimstimlib.magic import rules
from gimstimlib.primitives.tap_ring import MARGIN, ring_sides

WELL_ENCLOSURE = 0.4


def nwell_ring(tcl, content, margin=MARGIN, width=rules.TAP_WIDTH):
    """Draw an n-well over content with a closed n+ tap ring inside its edge.

    The ring is covered in li only, so metal 1 may cross it. Returns the well's edge.
    """
    inner = content.grown(margin)
    for side in ring_sides(inner, width):
        tcl.paint("mvnsd", side)
        tcl.paint("li", side)

    # Run contacts along the centre line of each side
    size = rules.CONTACT_SIZE["mvnsc"]
    for side in ring_sides(inner.grown((width - size) / 2), size):
        tcl.paint("mvnsc", side)

    well = inner.grown(width + WELL_ENCLOSURE)
    tcl.paint("nwell", well)
    return well
