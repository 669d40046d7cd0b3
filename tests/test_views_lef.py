# LEF abstract of stim_channel

import copy
from pathlib import Path

import klayout.db as db
import pytest

from gimstimlib.netlists import CHANNEL_PORTS
from gimstimlib.views import lef

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "views" / "stim_channel.lef"
GDS = ROOT / "build" / "gds" / "stim_channel.gds"

# Direction and use that the channel's integrators rely on
EXPECTED = {
    "e1": ("INOUT", "ANALOG"), "e2": ("INOUT", "ANALOG"),
    "code5": ("INPUT", "SIGNAL"), "code4": ("INPUT", "SIGNAL"), "code3": ("INPUT", "SIGNAL"),
    "code2": ("INPUT", "SIGNAL"), "code1": ("INPUT", "SIGNAL"), "code0": ("INPUT", "SIGNAL"),
    "top_e1": ("INPUT", "SIGNAL"), "top_e2": ("INPUT", "SIGNAL"),
    "bot_e1": ("INPUT", "SIGNAL"), "bot_e2": ("INPUT", "SIGNAL"),
    "iref": ("INPUT", "ANALOG"),
    "vdd5": ("INOUT", "POWER"), "vdd18": ("INOUT", "POWER"), "vss": ("INOUT", "GROUND"),
}

METAL_LAYERS = {"li1": (67, 20), "met1": (68, 20), "met2": (69, 20), "met3": (70, 20), "met4": (71, 20)}


@pytest.fixture(scope="module")
def gds():
    if not GDS.is_file():
        pytest.fail(f"{GDS} is missing; run make layout")
    return GDS


@pytest.fixture(scope="module")
def committed():
    print(f"\nreading {COMMITTED.relative_to(ROOT)}")
    return lef.read(COMMITTED)


@pytest.fixture
def macro(committed):
    return copy.deepcopy(committed)


# The committed abstract

def test_committed_lef_is_one_block(committed):
    assert committed.name == "stim_channel"
    assert committed.kind == "BLOCK"
    first = COMMITTED.read_text().splitlines()[0]
    assert first.startswith("# Generated from the GDS of stim_channel by python -m gimstimlib.views.lef")


def test_size_is_the_gds_outline(committed, gds):
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.cell("stim_channel").dbbox()
    print(f"GDS outline {box}, LEF origin {committed.origin} size {committed.size}")
    assert committed.size[0] == pytest.approx(box.width(), abs=0.01)
    assert committed.size[1] == pytest.approx(box.height(), abs=0.01)
    assert -committed.origin[0] == pytest.approx(box.left, abs=0.01)
    assert -committed.origin[1] == pytest.approx(box.bottom, abs=0.01)


def test_one_pin_per_port(committed):
    assert list(committed.pins) == CHANNEL_PORTS


def test_pin_direction_and_use(committed):
    for name, pin in committed.pins.items():
        assert (pin.direction, pin.use) == EXPECTED[name], name


def test_pins_lie_on_their_nets_metal(committed, gds):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("stim_channel")
    for name, pin in committed.pins.items():
        for layer, rect in pin.shapes:
            assert layer in METAL_LAYERS, f"pin {name} on {layer}"

            # Find the metal under the net's label on the pin's layer
            drawn, datatype = METAL_LAYERS[layer]
            metal = db.Region(top.begin_shapes_rec(layout.layer(drawn, datatype))).merged()
            labels = [shape.text_pos for shape in top.shapes(layout.layer(drawn, 5)).each()
                      if shape.is_text() and shape.text_string == name]
            assert labels, f"no {layer} label {name} in the layout"
            spots = db.Region([db.Box(spot.x - 1, spot.y - 1, spot.x + 1, spot.y + 1) for spot in labels])
            own = metal.interacting(spots)
            shape = db.Region(db.DBox(*rect).to_itype(layout.dbu))
            print(f"pin {name}: {layer} {rect} on its labelled metal")
            assert (shape - own).is_empty(), f"pin {name} leaves its net's {layer}"


def test_committed_lef_is_true_of_the_layout(committed, gds):
    assert lef.problems(committed, gds) == []


def test_generator_reproduces_the_committed_file(tmp_path, gds):
    print("writing the LEF again from the built layout")
    lef.write(gds, tmp_path / "stim_channel.lef", tmp_path / "work")
    assert (tmp_path / "stim_channel.lef").read_bytes() == COMMITTED.read_bytes()


def test_hidden_abstract_leaves_metal_bare(tmp_path, gds, monkeypatch):
    # Magic's -hide cuts each pin out of one obstruction, and the cut-out holds bare metal
    monkeypatch.setattr(lef, "OPTIONS", "-hide")
    print("writing the LEF with lef write -hide, which the generator must refuse")
    with pytest.raises(RuntimeError, match="under no PIN or OBS"):
        lef.write(gds, tmp_path / "hidden.lef", tmp_path / "work")
    assert not (tmp_path / "hidden.lef").exists()


# The reader

@pytest.mark.parametrize("share", [0.1, 0.5, 0.9, 0.999])
def test_truncated_lef_fails(share):
    text = COMMITTED.read_text()
    with pytest.raises(lef.LefError):
        lef.parse(text[:int(len(text) * share)])


def test_lef_without_end_library_fails():
    text = COMMITTED.read_text().replace("END LIBRARY", "")
    with pytest.raises(lef.LefError, match="truncated"):
        lef.parse(text)


@pytest.mark.parametrize("old, new", [
    ("SIZE 150.750", "SIZE 150.7x0"),
    ("SIZE 150.750", "SIZE nan"),
    ("RECT", "RECR"),
    ("DIRECTION INPUT ;", "DIRECTION INPUT"),
    ("END e1", "END e2"),
    ('DIVIDERCHAR "/"', 'DIVIDERCHAR "/'),
    ("SIZE 150.750 BY", "SIZE 150.750 TO"),
    ("  PIN e2", "  PIN e1"),
])
def test_garbled_lef_fails(old, new):
    text = COMMITTED.read_text()
    assert old in text
    with pytest.raises(lef.LefError):
        lef.parse(text.replace(old, new, 1))


def test_inverted_rect_fails():
    text = COMMITTED.read_text()
    start = text.index(" RECT ", text.index("PIN vdd18")) + 1
    end = text.index(";", start)
    _, x1, y1, x2, y2 = text[start:end].split()
    with pytest.raises(lef.LefError, match="inverted"):
        lef.parse(text[:start] + f"RECT {x2} {y1} {x1} {y2} " + text[end:])


@pytest.mark.parametrize("text", ["", "END LIBRARY\n", "\x00\x01\x02garbage", "VERSION 5.7 ;\n"])
def test_empty_or_noise_fails(text):
    with pytest.raises(lef.LefError):
        lef.parse(text)


def test_missing_lef_fails(tmp_path):
    with pytest.raises(lef.LefError, match="missing"):
        lef.read(tmp_path / "none.lef")


def test_second_macro_fails(tmp_path):
    text = COMMITTED.read_text()
    body = text[text.index("MACRO"):text.index("END LIBRARY")]
    second = body.replace("stim_channel", "nocell")
    (tmp_path / "two.lef").write_text(text.replace("END LIBRARY", second + "END LIBRARY"))
    with pytest.raises(lef.LefError, match="not stim_channel alone"):
        lef.read(tmp_path / "two.lef")


# The comparison with the layout

@pytest.mark.parametrize("index", [0, 1])
@pytest.mark.parametrize("step, fails", [(0.011, True), (-0.011, True), (0.009, False), (-0.009, False)])
def test_size_just_past_the_tolerance(macro, gds, index, step, fails):
    size = list(macro.size)
    size[index] += step
    macro.size = tuple(size)
    found = lef.problems(macro, gds)
    print(f"size {macro.size}: {found}")
    assert bool(found) == fails


@pytest.mark.parametrize("step, fails", [(0.011, True), (-0.011, True), (0.009, False)])
def test_origin_just_past_the_tolerance(macro, gds, step, fails):
    macro.origin = (macro.origin[0] + step, macro.origin[1])
    assert bool(lef.problems(macro, gds)) == fails


def test_pin_on_another_nets_metal_fails(macro, gds):
    macro.pins["e1"].shapes = list(macro.pins["e2"].shapes)
    found = lef.problems(macro, gds)
    print(found)
    assert any("pin e1" in line and "leaves the metal labelled e1" in line for line in found)


def test_pins_exchanged_fail(macro, gds):
    macro.pins["vdd5"].shapes, macro.pins["vss"].shapes = macro.pins["vss"].shapes, macro.pins["vdd5"].shapes
    found = lef.problems(macro, gds)
    assert any("pin vdd5" in line for line in found) and any("pin vss" in line for line in found)


def test_pin_on_a_layer_without_its_net_fails(macro, gds):
    layer, rect = macro.pins["code0"].shapes[0]
    macro.pins["code0"].shapes = [("met3" if layer == "met2" else "met2", rect)]
    assert any("pin code0" in line for line in lef.problems(macro, gds))


def test_pin_on_a_well_fails(macro, gds):
    macro.pins["vdd5"].shapes = [("nwell", macro.pins["vdd5"].shapes[0][1])]
    assert any("no metal" in line for line in lef.problems(macro, gds))


@pytest.mark.parametrize("name, direction, use", [("iref", "OUTPUT", "ANALOG"), ("vdd5", "INOUT", "GROUND"),
                                                  ("vss", "INOUT", "POWER"), ("code3", "INPUT", "ANALOG")])
def test_wrong_direction_or_use_fails(macro, gds, name, direction, use):
    macro.pins[name].direction, macro.pins[name].use = direction, use
    assert any(f"pin {name} is" in line for line in lef.problems(macro, gds))


def test_missing_pin_fails(macro, gds):
    del macro.pins["vdd18"]
    assert any(line.startswith("pins ") for line in lef.problems(macro, gds))


def test_extra_pin_fails(macro, gds):
    macro.pins["sink"] = lef.Pin("sink", "INOUT", "ANALOG", [("met4", (74.33, 174.38, 78.33, 195.98))])
    assert any(line.startswith("pins ") for line in lef.problems(macro, gds))


@pytest.mark.parametrize("layer", ["met1", "met2", "met3", "met4"])
def test_dropped_obstruction_leaves_metal_bare(macro, gds, layer):
    def area(shape):
        x1, y1, x2, y2 = shape[1]
        return (x2 - x1) * (y2 - y1)

    largest = max((shape for shape in macro.obstructions if shape[0] == layer), key=area)
    macro.obstructions.remove(largest)
    found = lef.problems(macro, gds)
    print(f"without OBS {largest}: {found}")
    assert any(f"of {layer} under no PIN or OBS" in line for line in found)


def test_wrong_class_fails(macro, gds):
    macro.kind = "CORE"
    assert any("CLASS CORE" in line for line in lef.problems(macro, gds))


def test_missing_gds_fails(committed, tmp_path):
    with pytest.raises(RuntimeError, match="missing"):
        lef.problems(committed, tmp_path / "none.gds")


def test_garbled_gds_fails(committed, tmp_path):
    (tmp_path / "garbled.gds").write_bytes(b"\x00\x06\x00\x02\x02\x58garbage")
    with pytest.raises(RuntimeError):
        lef.problems(committed, tmp_path / "garbled.gds")


def test_gds_without_the_cell_fails(committed, tmp_path):
    layout = db.Layout()
    layout.create_cell("nocell").shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(tmp_path / "nocell.gds"))
    with pytest.raises(RuntimeError, match="no top cell"):
        lef.problems(committed, tmp_path / "nocell.gds")


def test_generator_refuses_a_missing_gds(tmp_path):
    with pytest.raises(RuntimeError, match="missing"):
        lef.write(tmp_path / "none.gds", tmp_path / "out.lef", tmp_path / "work")
    assert not (tmp_path / "out.lef").exists()


def test_pin_given_twice_fails():
    text = COMMITTED.read_text()
    block = text[text.index("  PIN e1"):text.index("  PIN e2")]
    with pytest.raises(lef.LefError, match="given twice"):
        lef.parse(text.replace("  PIN e2", block + "  PIN e2", 1))


@pytest.mark.parametrize("old, new", [("DIRECTION INPUT ;", "DIRECTION SIDEWAYS ;"),
                                      ("USE POWER ;", "USE POWERFUL ;"), ("CLASS BLOCK ;", "CLASS BOX ;")])
def test_unknown_word_fails(old, new):
    with pytest.raises(lef.LefError):
        lef.parse(COMMITTED.read_text().replace(old, new, 1))
