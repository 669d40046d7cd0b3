# SKY130 layout rules used by the generators

# Contacts: the layer below, the contact type and the layer above
CONTACTS = {
    "pc": ("poly", "pc", "li"),
    "mvpsc": ("mvpsd", "mvpsc", "li"),
    "psc": ("psd", "psc", "li"),
    "mvnsc": ("mvnsd", "mvnsc", "li"),
    "nsc": ("nsd", "nsc", "li"),
    "mcon": ("li", "mcon", "m1"),
    "via1": ("m1", "via1", "m2"),
    "via2": ("m2", "via2", "m3"),
    "via3": ("m3", "via3", "m4"),
}

# Extension of the layers below and above past a contact area, in um.
# Magic draws a contact type at the size of its cut plus the surround,
# so these are only the extra one-direction surrounds.
ENCLOSURE = {
    "pc": (0.05, 0.08),
    "mvpsc": (0.12, 0.08),
    "psc": (0.12, 0.08),
    "mvnsc": (0.12, 0.08),
    "nsc": (0.12, 0.08),
    "mcon": (0.0, 0.06),
    "via1": (0.03, 0.03),
    "via2": (0.045, 0.05),
    "via3": (0.03, 0.03),
}

# Smallest contact area that Magic accepts
CONTACT_SIZE = {
    "pc": 0.17, "mvpsc": 0.17, "psc": 0.17, "mvnsc": 0.17, "nsc": 0.17,
    "mcon": 0.17, "via1": 0.26, "via2": 0.28, "via3": 0.32,
}

# Cut border, size and spacing of Magic's contact arrays (squares-grid in the kit's tech file)
CUT_GRID = {"via1": (0.055, 0.15, 0.17), "via2": (0.04, 0.2, 0.2), "via3": (0.06, 0.2, 0.2)}

# Sheet resistance in ohms per square and resistance per cut, from the
# extract section of the kit's Magic tech file
SHEET_RESISTANCE = {"m1": 0.125, "m2": 0.125, "m3": 0.047, "m4": 0.047}
CUT_RESISTANCE = {"via1": 4.5, "via2": 3.41, "via3": 3.41}

METAL_ORDER = ["li", "m1", "m2", "m3", "m4"]
VIA_ABOVE = {"li": "mcon", "m1": "via1", "m2": "via2", "m3": "via3"}

# Widths and spacings of wires
WIDTH = {"li": 0.17, "m1": 0.14, "m2": 0.14, "m3": 0.3, "m4": 0.3}
SPACE = {"li": 0.17, "m1": 0.14, "m2": 0.14, "m3": 0.3, "m4": 0.3}

# Substrate tap ring
TAP_WIDTH = 0.5
TAP_CONTACT_INSET = 0.165

# A 5 V n-well keeps 2.0 um from any other n-well (nwell.8 in Magic's sky130A tech file)
HV_WELL_SPACE = 2.0


def cut_length(kind, count):
    """Length of a contact area that holds count cuts in a line."""
    border, size, space = CUT_GRID[kind]
    if count < 1:
        raise ValueError(f"a {kind} area needs at least one cut")
    return round(2 * border + count * size + (count - 1) * space, 3)


def cut_count(kind, length):
    """Cuts that fit in a line along a contact area of the given length."""
    border, size, space = CUT_GRID[kind]
    return max(0, int((length - 2 * border + space) / (size + space) + 1e-9))
