# Channel assembly

from dataclasses import dataclass

from gimstimlib.magic import Rect, Tcl, rules, snap, vspan
from gimstimlib.magic.cell import Cell
from gimstimlib.magic.route import Channel
from gimstimlib.primitives.bias_route import bias_route

# Electrode and vdd5 tracks carry 504 uA; 6 um of metal 3 is 7.8 mohm per um
ELECTRODE_WIDTH = 6.0
VSS_WIDTH = 2.0
TRACK_SPACE = 0.4

# The first track keeps clear of the sink DAC's metal 3 along its top edge
BAND_GAP = 0.5
BRIDGE_GAP = 0.5

# Metal 4 straps between the tracks and the cells' metal 3 risers
STRAP_WIDTH = {"vdd5": 4.0, "e1": 4.0, "e2": 4.0, "sink": 4.0, "vss": 2.0}
DAC_VSS_LANDING = 8.0

# Most that the top cell's wiring may add to the electrode path (plan, Channel assembly)
WIRING_BUDGET = 5.0

PIN = 0.6
PIN_LENGTH = 1.0
TOP_STRIP = 1.5
VDD18_STRAP = 0.6

LOGIC = ("code5", "code4", "code3", "code2", "code1", "code0", "vdd18", "iref")
ENABLES = ("top_e1", "top_e2", "bot_e1", "bot_e2")

# Tracks from the bottom up. vdd5 is lowest, because the sink DAC's vdd5 pin
# climbs to it on metal 3 beside the sink riser.
TRACKS = ("vdd5", "vss", "e1", "e2")


@dataclass(frozen=True)
class Piece:
    """One piece of top-cell wiring on the electrode path and its resistance."""

    net: str
    what: str
    ohms: float


def wire_ohms(layer, length, width):
    return rules.SHEET_RESISTANCE[layer] * length / width


def cut_array(kind, rect):
    """Cuts that Magic puts in a contact area filling rect, less the metal surround."""
    inner = rect.grown(-max(rules.ENCLOSURE[kind]))
    return rules.cut_count(kind, inner.width) * rules.cut_count(kind, inner.height)


def cut_piece(net, area, where):
    """The resistance of the via3 cuts that Magic puts in a contact area, as a piece of the path."""
    cuts = cut_array("via3", area)
    if cuts < 1:
        raise ValueError(f"no via3 fits where the {net} strap meets {where}")
    return Piece(net, f"{cuts} via3 onto {where}", rules.CUT_RESISTANCE["via3"] / cuts)


def landing(tcl, strap, riser, net, pieces):
    """Join a metal 4 strap to a metal 3 riser where they overlap, and count the cuts."""
    overlap = Rect(max(strap.x1, riser.x1), max(strap.y1, riser.y1), min(strap.x2, riser.x2), min(strap.y2, riser.y2))
    tcl.via_array(overlap, "m3", "m4")
    pieces.append(cut_piece(net, overlap, "a riser"))


def stim_channel(dac, bridge, name="stim_channel"):
    """The sink DAC with the H-bridge upside down above it, joined through a band of tracks.

    From the bottom: the sink DAC with its pins on its top edge, a band of
    metal 3 tracks for vdd5, vss, e1 and e2 that run to pins on the left edge,
    and the bridge with its 5 V pins facing down and its logic pins on the
    top edge. Metal 4 straps join the cells' metal 3 risers to the tracks, and
    the sink runs straight up on metal 4 from the sink DAC's riser to the
    bridge's. The code bits, vdd18 and the shielded iref route climb past
    the bridge on metal 2 to the top edge.

    Returns the cell and the pieces of top-cell wiring on the electrode path.
    """
    tcl = Tcl(name)
    pieces = []
    dac_pins = dac.place(tcl, dac.outline.x1, dac.outline.y1, "xdac")
    left, top_dac = dac.outline.x1, dac.outline.y2

    # Stack the band's tracks above the sink DAC
    widths = {"vdd5": ELECTRODE_WIDTH, "vss": VSS_WIDTH, "e1": ELECTRODE_WIDTH, "e2": ELECTRODE_WIDTH}
    band = Channel(tcl, top_dac + BAND_GAP - TRACK_SPACE / 2, [(net, widths[net]) for net in TRACKS],
                   space=TRACK_SPACE, layer="m3", overhang=0.0)

    # Place the bridge upside down, its sink riser straight over the sink DAC's and its
    # body just above the band. Its gate rail reaches down past the band's right end.
    _, dac_sink = dac_pins["sink"]
    _, bridge_sink = bridge.pins["sink"]
    _, body = bridge.points["body"]
    bridge_x = snap(dac_sink.cx - (bridge_sink.cx - bridge.outline.x1))
    bridge_y = snap(band.top + BRIDGE_GAP - (bridge.outline.y2 - body.y2))
    bridge_pins = bridge.place(tcl, bridge_x, bridge_y, "xbridge", upsidedown=True)
    bridge_top = bridge_y + bridge.outline.height
    _, placed_body = bridge_pins["body"]
    if bridge_y < top_dac + BAND_GAP:
        raise ValueError(f"the bridge's gate rail comes within {bridge_y - top_dac:.2f} um of the sink DAC")
    top = snap(bridge_top + TOP_STRIP)

    # Drop the bridge's electrode and supply risers to their tracks on metal 4. The
    # bridge's vss carries only its shifters' current, so it is off the electrode path.
    for net in ("vss", "vdd5", "e1", "e2"):
        _, riser = bridge_pins[f"{net}_riser"]
        width = max(STRAP_WIDTH[net], riser.width)
        strap, cuts = band.strap(net, riser.cx, riser.y2, width)
        found = []
        landing(tcl, strap, riser, net, found)
        found.append(cut_piece(net, cuts, "the track"))
        found.append(Piece(net, "metal 4 strap", wire_ohms("m4", riser.y1 - band.y[net], width)))
        if net != "vss":
            pieces += found

    # Join the sink DAC's vss column to the vss track
    _, column = dac_pins["vss_column"]
    width = STRAP_WIDTH["vss"]
    strap, cuts = band.strap("vss", column.cx, column.y2 - DAC_VSS_LANDING, width)
    landing(tcl, strap, column, "vss", pieces)
    pieces.append(cut_piece("vss", cuts, "the track"))
    pieces.append(Piece("vss", "metal 4 strap", wire_ohms("m4", band.y["vss"] - column.y2, width)))

    # Climb from the sink DAC's vdd5 pin to the lowest track on metal 3
    _, dac_vdd5 = dac_pins["vdd5"]
    tcl.paint("m3", Rect(dac_vdd5.x1, dac_vdd5.y1, dac_vdd5.x2, band.y["vdd5"]))
    band.reach("vdd5", dac_vdd5.x2)

    # Run the sink on metal 4 from riser to riser, with its label in this cell
    _, dac_riser = dac_pins["sink_riser"]
    _, bridge_riser = bridge_pins["sink_riser"]
    width = STRAP_WIDTH["sink"]
    sink = vspan(dac_riser.y1, bridge_riser.y2, dac_riser.cx, width)
    tcl.paint("m4", sink)
    landing(tcl, sink, dac_riser, "sink", pieces)
    landing(tcl, sink, bridge_riser, "sink", pieces)
    pieces.append(Piece("sink", "metal 4 strap", wire_ohms("m4", bridge_riser.y1 - dac_riser.y2, width)))
    tcl.label("sink", "metal4", Rect(sink.x1, band.bottom, sink.x2, band.top))

    # Run the tracks to pins on the left edge
    pins = {}
    for net in TRACKS:
        band.reach(net, left)
        y, track = band.y[net], band.width[net]
        pins[net] = ("metal3", Rect(left, y - track / 2, left + PIN_LENGTH, y + track / 2))
    for net in ("vdd5", "e1", "e2"):
        _, riser = bridge_pins[f"{net}_riser"]
        pieces.append(Piece(net, "metal 3 track", wire_ohms("m3", riser.cx - left, band.width[net])))
    pieces.append(Piece("vss", "metal 3 track", wire_ohms("m3", column.cx - left, band.width["vss"])))
    band.draw()
    if max(high for _, high in band.spans.values()) + band.overhang > placed_body.x2:
        raise ValueError("the track band runs under the bridge's gate rail")

    # Climb from the sink DAC's logic pins to the top edge on metal 2
    for net in LOGIC[:-1]:
        _, pin = dac_pins[net]
        tcl.paint("m2", Rect(pin.x1, pin.y1, pin.x2, top))
        pins[net] = ("metal2", Rect(pin.x1, top - PIN, pin.x2, top))

    # Continue the shielded iref route from the sink DAC's edge to the top edge
    _, iref = dac_pins["iref"]
    route = bias_route([(iref.cx, top_dac + iref.width / 2), (iref.cx, top - iref.width / 2)], width=iref.width)
    route.draw(tcl)
    pins["iref"] = ("metal2", Rect(iref.x1, top - PIN, iref.x2, top))

    # Run the bridge's enables to the top edge and join its vdd18 to the sink DAC's
    for net in ENABLES:
        _, pin = bridge_pins[net]
        tcl.paint("m3", Rect(pin.x1, pin.y1, pin.x2, top))
        pins[net] = ("metal3", Rect(pin.x1, top - PIN, pin.x2, top))
    _, bridge_vdd18 = bridge_pins["vdd18"]
    _, dac_vdd18 = dac_pins["vdd18"]
    strap_y = snap(bridge_top + rules.SPACE["m3"] + VDD18_STRAP / 2)
    tcl.paint("m3", Rect(bridge_vdd18.x1, bridge_vdd18.y1, bridge_vdd18.x2, strap_y + VDD18_STRAP / 2))
    tcl.paint("m3", Rect(dac_vdd18.cx - VDD18_STRAP / 2, strap_y - VDD18_STRAP / 2, bridge_vdd18.x2,
                         strap_y + VDD18_STRAP / 2))
    tcl.via_stack(dac_vdd18.cx, strap_y, "m2", "m3")

    if path_ohms(pieces) > WIRING_BUDGET:
        raise ValueError(f"the electrode path's wiring is {path_ohms(pieces):.2f} ohm, over {WIRING_BUDGET:g} ohm")
    outline = Rect(dac.outline.x1, dac.outline.y1, dac.outline.x2, top)
    return Cell(tcl, outline, pins), pieces


def path_ohms(pieces):
    """Top-cell wiring in series on the electrode path, from the vdd5 pin through the load to the vss pin.

    The cathodic path takes vdd5, e2, e1, the sink and vss; the anodic path
    swaps e1 and e2, which are drawn alike. A net's straps and landings at the
    bridge count once, because the current leaves each track through one strap.
    """
    return sum(piece.ohms for piece in pieces)
