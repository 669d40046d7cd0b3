# Guard-ring and bias-shield rule tests

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout
import klayout.db as db
import pytest

from gimstimlib.checks import layout_rules

ROOT = Path(__file__).resolve().parent.parent
UNRINGED = re.compile(r"^unringed_arrays = (\S+)$", re.MULTILINE)
SHIELD = re.compile(r"^bias_shield_pct = (\S+)$", re.MULTILINE)
ROUTE = re.compile(r"iref met2 outside arrays and hook-ups: \d+ pieces, (\S+) um, shielded (\S+) um")
IN_TOP = re.compile(r"of the route, (\S+) um drawn in (\S+) itself")

# The bound the near-bound cases sit on either side of; the limit itself is a signoff row
SHIELD_BOUND_PCT = 90.0

# The route of every case runs on met2 from x = 10 um to x = 50 um
ROUTE_START, ROUTE_END = 10.0, 50.0
ROUTE_LENGTH = ROUTE_END - ROUTE_START
FULL = (ROUTE_START, ROUTE_END)
SIDES = ("below", "above", "upper", "lower")

# The check's layers and n+ select, 93/44 in the kit's Magic tech file
LAYERS = dict(layout_rules.LAYERS, nsdm=(93, 44))


class Case:
    """A small GDS drawn on the kit's layers, in micrometres."""

    def __init__(self, top="case"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(top)
        self.cells = {}

    def cell(self, name):
        if name not in self.cells:
            self.cells[name] = self.layout.create_cell(name)
        return self.cells[name]

    def box(self, layer, left, bottom, right, top, cell=None):
        index = self.layout.layer(*LAYERS[layer])
        (cell or self.top).shapes(index).insert(db.DBox(left, bottom, right, top))

    def label(self, text, x, y, layer=(69, 5)):
        self.top.shapes(self.layout.layer(*layer)).insert(db.DText(text, x, y))

    def place(self, cell, x=0.0, y=0.0, name=None, parent=None):
        instance = (parent or self.top).insert(
            db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))
        if name:
            instance.set_property(layout_rules.INSTANCE_NAME_PROPERTY, name)
        return instance

    def write(self, path):
        self.layout.write(str(path))
        return path


def draw_array(case):
    """The mirror_array cell: three gates over one diffusion and a met2 gate spine above them."""
    cell = case.cell(layout_rules.ARRAY_CELL)
    if cell.bbox().empty():
        case.box("diff", 0, 0, 10, 4, cell)
        for x in (2, 5, 8):
            case.box("poly", x, -0.5, x + 0.5, 4.5, cell)
        case.box("met2", 0, 6, 10, 6.3, cell)
    return cell


def draw_ring(case, x=0.0, y=0.0, gap=None, implant="psdm", tied=True, cell=None):
    """A 0.5 um tap ring around an array placed at x, y, tied through li and met1 to the vss strap.

    A gap (um, negative for an overlap) splits the top side at x + 4 um.
    """
    sides = [(-2, -2, 12, -1.5), (-2, -1.5, -1.5, 5), (11.5, -1.5, 12, 5)]
    if gap is None:
        sides.append((-2, 5, 12, 5.5))
    else:
        sides += [(-2, 5, 4, 5.5), (4 + gap, 5, 12, 5.5)]
    for left, bottom, right, top in sides:
        for layer in ("tap", implant):
            case.box(layer, x + left, y + bottom, x + right, y + top, cell)

    # Tie the right side to the vss strap
    if tied:
        for layer in ("licon", "mcon"):
            case.box(layer, x + 11.66, y + 1.9, x + 11.83, y + 2.07, cell)
        case.box("li1", x + 11.58, y + 1.82, x + 11.92, y + 2.15, cell)
        case.box("met1", x + 11.5, y + 1.8, x + 12.0, 5.7, cell)


def draw_route(case, shields=None, label=True):
    """The iref route from the array's spine, with a vss met1 plane, met3 plane and met2 side wires.

    shields maps below, above, upper and lower to the span (um) each covers, or None to leave it out.
    """
    spans = dict.fromkeys(SIDES, FULL)
    spans.update(shields or {})
    case.box("met2", ROUTE_START, 6, ROUTE_END, 6.3)
    if label:
        case.label("iref", 49, 6.15)

    # Draw the planes and side wires
    planes = {"below": ("met1", 5.6, 6.7), "above": ("met3", 5.4, 6.9),
              "upper": ("met2", 6.44, 6.74), "lower": ("met2", 5.56, 5.86)}
    for side, (layer, bottom, top) in planes.items():
        if spans[side]:
            case.box(layer, spans[side][0], bottom, spans[side][1], top)

    # Tie the side wires down to the met1 plane and the upper one up to met3
    case.box("via", 12, 6.52, 12.15, 6.67)
    case.box("via", 12, 5.63, 12.15, 5.78)
    case.box("via2", 12.5, 6.52, 12.7, 6.72)


def clean_case(shields=None):
    case = Case()
    case.place(draw_array(case), name="array")
    draw_ring(case)
    draw_route(case, shields)
    case.label("vss", 11.75, 3.0, layer=(68, 5))
    return case


def run_check(path, *options):
    """The check as signoff's bench would start it, from the project's root."""
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    command = [sys.executable, "-m", "gimstimlib.checks.layout_rules", str(path), *options]
    result = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)
    print(result.stdout.rstrip())
    if result.stderr.strip():
        print(result.stderr.rstrip())
    return result


def figures(result):
    assert result.returncode == 0, result.stderr
    return int(UNRINGED.search(result.stdout).group(1)), float(SHIELD.search(result.stdout).group(1))


def figures_of(case, tmp_path, *options):
    return figures(run_check(case.write(tmp_path / "case.gds"), *options))


def test_klayout_comes_from_the_environment():
    print(f"checking that klayout {klayout.__version__} is imported from {sys.prefix}")
    assert Path(klayout.__file__).resolve().is_relative_to(Path(sys.prefix).resolve())


# Clean case

def test_clean_case(tmp_path):
    print("clean case: one ringed array and a route shielded over its whole length")
    assert figures_of(clean_case(), tmp_path) == (0, 100.0)


def test_clean_case_turned_upright(tmp_path):
    print("clean case turned by 90 degrees, so that the route runs vertically")
    case = clean_case()
    case.layout.transform(db.ICplxTrans(1, 90, False, 0, 0))
    assert figures_of(case, tmp_path) == (0, 100.0)


def test_clean_case_named_top(tmp_path):
    print("clean case beside a second top cell, chosen with --top")
    case = clean_case()
    case.layout.create_cell("spare")
    assert figures_of(case, tmp_path, "--top", "case") == (0, 100.0)


# Rule 1, the ring

@pytest.mark.parametrize("gap, unringed", [(0.005, 1), (0.001, 1), (0.0, 0), (-0.005, 0)])
def test_ring_gap(gap, unringed, tmp_path):
    print(f"ring with a {gap * 1000:.0f} nm gap (negative overlaps) must read {unringed} unringed")
    case = Case()
    case.place(draw_array(case), name="array")
    draw_ring(case, gap=gap)
    draw_route(case)
    case.label("vss", 11.75, 3.0, layer=(68, 5))
    assert figures_of(case, tmp_path) == (unringed, 100.0)


@pytest.mark.parametrize("fault", ["n+ tap instead of p+", "ring not tied to vss", "no ring"])
def test_ring_not_on_ground(fault, tmp_path):
    print(f"{fault}: the array counts as unringed")
    case = Case()
    case.place(draw_array(case), name="array")
    if fault == "n+ tap instead of p+":
        draw_ring(case, implant="nsdm")
    elif fault == "ring not tied to vss":
        draw_ring(case, tied=False)
    if fault != "n+ tap instead of p+":
        case.box("met1", 11.5, 1.8, 12.0, 5.7)
    draw_route(case)
    case.label("vss", 11.75, 3.0, layer=(68, 5))
    assert figures_of(case, tmp_path)[0] == 1


def two_array_case(ringed):
    case = Case()
    array = draw_array(case)
    for name, y in (("array_a", 0.0), ("array_b", -20.0)):
        case.place(array, 0, y, name=name)
        if name in ringed:
            draw_ring(case, 0, y)
        else:
            case.box("met1", 11.5, y + 1.8, 12.0, 5.7)
    draw_route(case)
    case.label("vss", 11.75, 3.0, layer=(68, 5))
    return case


@pytest.mark.parametrize("missing", ["array_a", "array_b"])
def test_two_arrays_one_ring_missing(missing, tmp_path):
    present = {"array_a", "array_b"} - {missing}
    print(f"two arrays, ring missing around {missing}: one unringed, named")
    result = run_check(two_array_case(present).write(tmp_path / "case.gds"))
    assert figures(result) == (1, 100.0)
    assert re.search(rf"ring around {missing} \(mirror_array at .*\): open or missing", result.stdout)
    for name in present:
        assert re.search(rf"ring around {name} \(mirror_array at .*\): closed", result.stdout)


@pytest.mark.parametrize("ringed, unringed", [({"array_a", "array_b"}, 0), (set(), 2)])
def test_two_arrays_both_or_neither(ringed, unringed, tmp_path):
    print(f"two arrays, rings around {sorted(ringed) or 'neither'}: {unringed} unringed")
    assert figures_of(two_array_case(ringed), tmp_path) == (unringed, 100.0)


def test_array_deep_with_its_own_ring(tmp_path):
    print("array two levels down, its ring drawn inside the array cell as sink_dac does")
    case = Case()
    array = draw_array(case)
    draw_ring(case, cell=array)
    wrapper = case.cell("dac_core")
    case.place(array, name="array", parent=wrapper)
    case.place(wrapper, name="core")
    draw_route(case)
    case.label("vss", 11.75, 3.0, layer=(68, 5))
    result = run_check(case.write(tmp_path / "case.gds"))
    assert figures(result) == (0, 100.0)
    assert "ring around core/array (mirror_array at 0.000, 0.000 um): closed" in result.stdout


def test_arrayed_instance_members_named(tmp_path):
    print("one GDS array reference of two mirror_array members without rings: both unringed, named")
    case = Case()
    array = draw_array(case)
    case.top.insert(db.DCellInstArray(array.cell_index(), db.DTrans(), db.DVector(0, -20), db.DVector(), 2, 1))
    case.box("met1", 11.5, -18.2, 12.0, 5.7)
    draw_route(case)
    case.label("vss", 11.75, 3.0, layer=(68, 5))
    result = run_check(case.write(tmp_path / "case.gds"))
    assert figures(result) == (2, 100.0)
    assert "mirror_array[0,0]" in result.stdout and "mirror_array[1,0]" in result.stdout


# Rule 2, the shield

@pytest.mark.parametrize("percent", [89.0, 91.0])
def test_shield_near_bound(percent, tmp_path):
    covered_to = ROUTE_START + ROUTE_LENGTH * percent / 100
    print(f"met3 over {covered_to - ROUTE_START:.1f} um of {ROUTE_LENGTH:.0f} um must read {percent} %")
    value = figures_of(clean_case({"above": (ROUTE_START, covered_to)}), tmp_path)[1]
    assert value == pytest.approx(percent, abs=0.01)
    assert (value >= SHIELD_BOUND_PCT) == (percent > SHIELD_BOUND_PCT)


def test_shield_hand_case(tmp_path):
    print("hand case: 30 um of a 40 um route under met3 reads 30 / 40 = 75 %")
    value = figures_of(clean_case({"above": (ROUTE_START, ROUTE_START + 30)}), tmp_path)[1]
    assert value == pytest.approx(75.0, abs=1.0)


@pytest.mark.parametrize("side", SIDES)
def test_each_side_missing_lowers_figure(side, tmp_path):
    print(f"shield {side} missing over the last 10 um: 75 %; missing over the whole route: 0 %")
    assert figures_of(clean_case({side: (ROUTE_START, ROUTE_END - 10)}), tmp_path)[1] == pytest.approx(75.0)
    assert figures_of(clean_case({side: None}), tmp_path)[1] == pytest.approx(0.0)


@pytest.mark.parametrize("side", ["upper", "lower"])
@pytest.mark.parametrize("distance, percent", [(0.5, 100.0), (0.505, 0.0)])
def test_side_wire_reach(side, distance, percent, tmp_path):
    print(f"{side} side wire {distance} um from the route's edge, reach "
          f"{layout_rules.SIDE_REACH_UM} um: {percent} %")
    case = clean_case({side: None})
    bottom = 6.3 + distance if side == "upper" else 6.0 - distance - 0.3
    case.box("met2", ROUTE_START, bottom, ROUTE_END, bottom + 0.3)

    # Widen both planes so that the moved wire stays tied to them
    case.box("met1", ROUTE_START, 5.0, ROUTE_END, 7.3)
    case.box("met3", ROUTE_START, 5.0, ROUTE_END, 7.3)
    case.box("via", 12, bottom + 0.08, 12.15, bottom + 0.23)
    case.box("via2", 12.5, bottom + 0.05, 12.7, bottom + 0.25)
    assert figures_of(case, tmp_path)[1] == pytest.approx(percent)


def bent_case(inner_cut=None):
    """A route that runs 40 um right and turns up at x = 50 um, shielded around the bend.

    inner_cut gives a span (um) of the vertical leg's inner side wire to leave out.
    """
    case = Case()
    case.place(draw_array(case), name="array")
    draw_ring(case)
    case.label("vss", 11.75, 3.0, layer=(68, 5))
    case.box("met2", ROUTE_START, 6, ROUTE_END, 6.3)
    case.box("met2", ROUTE_END - 0.3, 6.3, ROUTE_END, 20)
    case.label("iref", ROUTE_END - 0.15, 19)

    # Draw planes over both legs, the outer side wire around the bend and the inner one inside it
    case.box("met1", ROUTE_START, 5.6, ROUTE_END + 0.4, 6.7)
    case.box("met1", ROUTE_END - 0.7, 6.7, ROUTE_END + 0.4, 20.4)
    case.box("met3", ROUTE_START, 5.4, ROUTE_END + 0.6, 6.9)
    case.box("met3", ROUTE_END - 0.9, 6.9, ROUTE_END + 0.6, 20.6)
    case.box("met2", ROUTE_START, 5.56, ROUTE_END + 0.44, 5.86)
    case.box("met2", ROUTE_END + 0.14, 5.86, ROUTE_END + 0.44, 20)
    case.box("met2", ROUTE_START, 6.44, ROUTE_END - 0.44, 6.74)
    inner = [(6.74, 20)] if inner_cut is None else [(6.74, inner_cut[0]), (inner_cut[1], 20)]
    for bottom, top in inner:
        case.box("met2", ROUTE_END - 0.74, bottom, ROUTE_END - 0.44, top)
    case.box("via", 12, 6.52, 12.15, 6.67)
    case.box("via", 12, 5.63, 12.15, 5.78)
    case.box("via", ROUTE_END - 0.67, 19.5, ROUTE_END - 0.52, 19.65)
    case.box("via2", 12.5, 6.52, 12.7, 6.72)
    return case


def test_bent_route_fully_shielded(tmp_path):
    print("route with one bend, side wires kept 0.14 um from the route inside the bend: 100 %")
    assert figures_of(bent_case(), tmp_path)[1] == pytest.approx(100.0)


def test_bent_route_inner_wire_cut(tmp_path):
    length = ROUTE_LENGTH + 20 - 6.3
    print(f"same route with 1 um of the inner side wire cut: (1 - 1 / {length:.1f}) of 100 %")
    value = figures_of(bent_case(inner_cut=(15, 16)), tmp_path)[1]
    assert value == pytest.approx(100 * (length - 1) / length, abs=0.01)


def test_shield_partial_width(tmp_path):
    print("met1 plane narrowed so that 20 nm of the route's width is open over its whole length")
    case = clean_case({"below": None})
    case.box("met1", ROUTE_START, 5.6, ROUTE_END, 6.28)

    # Keep the side wires on vss through the upper half and a bridge past the route's end
    case.box("met1", ROUTE_START, 6.42, ROUTE_END, 6.7)
    case.box("met1", ROUTE_END, 5.6, ROUTE_END + 0.5, 6.7)
    assert figures_of(case, tmp_path)[1] == pytest.approx(0.0)


# Hook-ups

def hookup_case(where):
    case = clean_case()
    hookup = (ROUTE_END, 6, ROUTE_END + 3, 6.3)
    if where == "top":
        case.box("met2", *hookup)
    else:
        cell = case.cell(where)
        case.box("met2", *hookup, cell)
        case.place(cell, name="gate")
    return case


def test_hookup_left_out(tmp_path):
    print("3 um of unshielded met2 in a bias_hookup_gate instance is left out: 100 %")
    assert figures_of(hookup_case("bias_hookup_gate"), tmp_path) == (0, 100.0)


@pytest.mark.parametrize("where", ["top", "gate_tie"])
def test_same_metal_outside_hookup_counts(where, tmp_path):
    print(f"the same 3 um drawn in {where}: 40 of 43 um shielded")
    assert figures_of(hookup_case(where), tmp_path)[1] == pytest.approx(100 * 40 / 43, abs=0.01)


# Inputs the check cannot decide on

def assert_undecided(result):
    assert result.returncode == 2
    assert not UNRINGED.search(result.stdout) and not SHIELD.search(result.stdout)
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("layout_rules: cannot decide: ")


def test_missing_gds(tmp_path):
    print("missing GDS")
    assert_undecided(run_check(tmp_path / "missing.gds"))


def test_empty_gds(tmp_path):
    print("empty GDS")
    (tmp_path / "empty.gds").write_bytes(b"")
    assert_undecided(run_check(tmp_path / "empty.gds"))


def test_garbled_gds(tmp_path):
    print("garbled GDS: text instead of records")
    (tmp_path / "garbled.gds").write_text("magic\ntech sky130A\n<< metal2 >>\nrect 0 0 10 10\n")
    assert_undecided(run_check(tmp_path / "garbled.gds"))


def test_truncated_gds(tmp_path):
    print("garbled GDS: a clean case cut short halfway")
    data = clean_case().write(tmp_path / "whole.gds").read_bytes()
    (tmp_path / "truncated.gds").write_bytes(data[:len(data) // 2])
    assert_undecided(run_check(tmp_path / "truncated.gds"))


def test_gds_without_cells(tmp_path):
    print("GDS with a library and no cell")
    layout = db.Layout()
    layout.write(str(tmp_path / "nocell.gds"))
    assert_undecided(run_check(tmp_path / "nocell.gds"))


def undecided_case(fault):
    case = Case()
    if fault != "no mirror_array instance":
        array = draw_array(case)
        case.place(array, name="array")
        draw_ring(case)
    draw_route(case, label=fault != "no iref label")
    if fault != "no vss label":
        case.label("vss", 11.75, 3.0, layer=(68, 5))
    if fault == "several top cells":
        case.layout.create_cell("spare")
    if fault == "iref label off metal":
        case.label("iref", 30, 20)
    if fault == "iref only inside the array":
        case.top.clear(case.layout.layer(*layout_rules.LAYERS["met2"]))
        case.top.clear(case.layout.layer(69, 5))
        case.label("iref", 5, 6.15)
    if fault == "iref met2 not Manhattan":
        case.top.shapes(case.layout.layer(*LAYERS["met2"])).insert(
            db.DPolygon([db.DPoint(50, 6), db.DPoint(53, 9), db.DPoint(53, 9.3), db.DPoint(50, 6.3)]))
    if fault == "array without transistors":
        case.cell(layout_rules.ARRAY_CELL).clear(case.layout.layer(*layout_rules.LAYERS["poly"]))
    return case


@pytest.mark.parametrize("fault", ["no iref label", "no vss label", "no mirror_array instance",
                                   "several top cells", "iref label off metal",
                                   "iref only inside the array", "iref met2 not Manhattan",
                                   "array without transistors"])
def test_undecided_layout(fault, tmp_path):
    print(f"{fault}: exit 2 and no figure")
    assert_undecided(run_check(undecided_case(fault).write(tmp_path / "case.gds")))


def test_unknown_top_cell(tmp_path):
    print("--top naming a cell that is not there")
    assert_undecided(run_check(clean_case().write(tmp_path / "case.gds"), "--top", "nocell"))


# Netlist that signoff extracted from the layout

@pytest.mark.parametrize("netlist, decided", [
    (".subckt case sink iref vss\n.ends case\n", True),
    (".subckt other sink iref vss\n.ends other\n", False),
    (".subckt case sink iref\n.ends case\n", False),
    (".subckt case sink vss\n.ends case\n", False),
    ("", False),
])
def test_netlist_must_hold_the_checked_cell(netlist, decided, tmp_path):
    print(f"netlist {netlist.splitlines()[:1]}: {'decided' if decided else 'exit 2'}")
    path = tmp_path / "case.spice"
    path.write_text(netlist)
    result = run_check(clean_case().write(tmp_path / "case.gds"), "--netlist", str(path))
    if decided:
        assert figures(result) == (0, 100.0)
    else:
        assert_undecided(result)


def test_missing_netlist(tmp_path):
    print("netlist that does not exist")
    assert_undecided(run_check(clean_case().write(tmp_path / "case.gds"), "--netlist",
                               str(tmp_path / "missing.spice")))


# Channel: the clean case's cell placed as xdac in a top cell that continues its route

DAC_ORIGIN = (5.0, 8.0)
CONTINUATION_LENGTH = 20.0
CHANNEL_LENGTH = ROUTE_LENGTH + CONTINUATION_LENGTH


def channel_case(shields=None, label=True):
    """The clean case as the instance xdac of a cell channel, whose own met2 runs the route on 20 um.

    shields maps below, above, upper and lower to the spans (um from the continuation's start) each
    covers in the channel cell. The dac's shields end where the continuation's begin, so that they abut.
    """
    case = clean_case()
    dac = case.top
    case.top = case.layout.create_cell("channel")
    x, y = DAC_ORIGIN
    case.place(dac, x, y, name="xdac")

    # Continue the route and its shields from the dac's edge
    start = x + ROUTE_END
    spans = dict.fromkeys(SIDES, [(0.0, CONTINUATION_LENGTH)])
    spans.update(shields or {})
    case.box("met2", start, y + 6, start + CONTINUATION_LENGTH, y + 6.3)
    planes = {"below": ("met1", 5.6, 6.7), "above": ("met3", 5.4, 6.9),
              "upper": ("met2", 6.44, 6.74), "lower": ("met2", 5.56, 5.86)}
    for side, (layer, bottom, top) in planes.items():
        for low, high in spans[side]:
            case.box(layer, start + low, y + bottom, start + high, y + top)

    # Tie the far end of each side wire to the planes, so that a cut leaves no piece floating
    end = start + CONTINUATION_LENGTH
    case.box("via", end - 1.0, y + 6.52, end - 0.85, y + 6.67)
    case.box("via", end - 1.0, y + 5.63, end - 0.85, y + 5.78)
    case.box("via2", end - 1.5, y + 6.52, end - 1.3, y + 6.72)

    # Label the channel's own pins
    if label:
        case.label("iref", end - 0.2, y + 6.15)
    case.label("vss", x + 11.75, y + 3.0, layer=(68, 5))
    return case


def cut(length, at=5.0):
    """The continuation's span with a stretch of the given length left out."""
    return [(0.0, at), (at + length, CONTINUATION_LENGTH)]


def test_channel_all_shielded(tmp_path):
    print("channel with the array in xdac and the route continued 20 um in its top cell: 0 unringed, 100 %")
    result = run_check(channel_case().write(tmp_path / "case.gds"))
    assert figures(result) == (0, 100.0)
    assert "ring around xdac/array (mirror_array at 5.000, 8.000 um): closed" in result.stdout
    assert float(ROUTE.search(result.stdout).group(1)) == pytest.approx(CHANNEL_LENGTH)
    assert IN_TOP.search(result.stdout).groups() == (f"{CONTINUATION_LENGTH:.3f}", "channel")


@pytest.mark.parametrize("side", SIDES)
def test_channel_continuation_loses_shield(side, tmp_path):
    print(f"shield {side} missing over 5 um of the top cell's continuation: 55 of 60 um")
    result = run_check(channel_case({side: cut(5.0)}).write(tmp_path / "case.gds"))
    unringed, value = figures(result)
    assert unringed == 0
    assert value == pytest.approx(100 * (CHANNEL_LENGTH - 5) / CHANNEL_LENGTH, abs=0.01)
    assert value < 100.0

    # Find the stretch in the channel's coordinates
    x, y = DAC_ORIGIN
    start = x + ROUTE_END + 5
    stretch = f"open stretch 5.000 um at ({start:.3f}, {y + 6:.3f}; {start + 5:.3f}, {y + 6.3:.3f}) um"
    assert stretch in result.stdout


@pytest.mark.parametrize("percent", [89.0, 91.0])
def test_channel_shield_near_bound(percent, tmp_path):
    length = CHANNEL_LENGTH * (100 - percent) / 100
    print(f"met3 of the continuation cut over {length:.1f} um of {CHANNEL_LENGTH:.0f} um must read {percent} %")
    value = figures_of(channel_case({"above": cut(length)}), tmp_path)[1]
    assert value == pytest.approx(percent, abs=0.01)
    assert (value >= SHIELD_BOUND_PCT) == (percent > SHIELD_BOUND_PCT)


def test_channel_dac_unringed(tmp_path):
    print("channel whose xdac array has no ring: 1 unringed, named by its path")
    case = channel_case()
    dac = case.layout.cell("case")
    for layer in ("tap", "psdm"):
        dac.clear(case.layout.layer(*LAYERS[layer]))
    result = run_check(case.write(tmp_path / "case.gds"))
    assert figures(result)[0] == 1
    assert "ring around xdac/array (mirror_array at 5.000, 8.000 um): open or missing" in result.stdout


def test_channel_iref_label_only_in_instance(tmp_path):
    print("channel without its own iref label, the one in xdac is not the top cell's: exit 2")
    assert_undecided(run_check(channel_case(label=False).write(tmp_path / "case.gds")))


def test_channel_truncated(tmp_path):
    print("garbled GDS: a channel case cut short halfway")
    data = channel_case().write(tmp_path / "whole.gds").read_bytes()
    (tmp_path / "truncated.gds").write_bytes(data[:len(data) // 2])
    assert_undecided(run_check(tmp_path / "truncated.gds"))


# The built layouts, against the limits of their signoff rows

def row_limit(name, bound):
    config = tomllib.loads((ROOT / "signoff" / "stim_channel.toml").read_text())
    rows = [row for row in config.get("spec", []) if row["name"] == name]
    assert len(rows) == 1, f"no single row {name} in signoff/stim_channel.toml"
    return rows[0][bound]


def built(cell):
    path = ROOT / "build" / "gds" / f"{cell}.gds"
    assert path.is_file(), f"{path} is missing; run make layout first"
    return path


def test_built_channel_covers_the_whole_route():
    print("built sink_dac and stim_channel: the channel's route is sink_dac's and its top cell's continuation")
    dac = run_check(built("sink_dac"))
    channel = run_check(built("stim_channel"))
    unringed, value = figures(channel)
    assert unringed <= row_limit("guard_ring_channel", "max")
    assert value >= row_limit("bias_shield_channel", "min")

    # Compare the route lengths and the part that the channel draws itself
    dac_length, dac_shielded = map(float, ROUTE.search(dac.stdout).groups())
    channel_length, channel_shielded = map(float, ROUTE.search(channel.stdout).groups())
    in_top, top = IN_TOP.search(channel.stdout).groups()
    print(f"route {dac_length:.3f} um in sink_dac, {channel_length:.3f} um in stim_channel, "
          f"{in_top} um drawn in {top}, {channel_shielded - dac_shielded:.3f} um more shielded")
    assert top == "stim_channel"
    assert channel_length > dac_length
    assert channel_length - dac_length == pytest.approx(float(in_top), abs=0.002)
