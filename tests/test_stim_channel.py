# Channel assembly

import re
import shutil
from dataclasses import replace
import subprocess
from pathlib import Path

import pytest

from gimstimlib.cells import stim_channel as channel
from gimstimlib.cells.library import PORTS
from gimstimlib.magic import Rect, Tcl
from gimstimlib.magic.cell import Cell
from test_hbridge import cell as bridge  # noqa: F401
from test_level_shifter import painted

ROOT = Path(__file__).resolve().parent.parent
TOP_EDGE = ("code5", "code4", "code3", "code2", "code1", "code0", "vdd18", "iref",
            "top_e1", "top_e2", "bot_e1", "bot_e2")
LEFT_EDGE = ("vdd5", "vss", "e1", "e2")


def dac_stand_in():
    """The sink DAC's outline, pins and landings where the drawn cell has them."""
    top = 174.08
    pins = {f"code{bit}": ("metal2", Rect(x - 0.3, top - 0.6, x + 0.3, top))
            for bit, x in enumerate((-8.28, -5.4, -2.52, 0.36, 3.24, 6.12))}
    pins["vdd18"] = ("metal2", Rect(18.29, top - 0.6, 18.89, top))
    pins["sink"] = ("metal3", Rect(76.03, top - 0.6, 76.63, top))
    pins["vdd5"] = ("metal3", Rect(77.23, top - 0.6, 77.83, top))
    pins["iref"] = ("metal2", Rect(133.64, top - 0.6, 134.04, top))
    pins["vss"] = ("metal3", Rect(-12.3, top - 0.6, -10.3, top))
    points = {"sink_riser": ("metal3", Rect(76.03, 146.78, 76.63, top)),
              "vss_column": ("metal3", Rect(-12.3, 100.0, -10.3, top))}
    return Cell(Tcl("sink_dac"), Rect(-14.485, -1.685, 136.265, top), pins, points)


@pytest.fixture(scope="module")
def drawn(bridge):  # noqa: F811
    print("\ndrawing stim_channel in Tcl from a stand-in sink DAC and the stand-in hbridge")
    cell, pieces = channel.stim_channel(dac_stand_in(), bridge)
    return cell, pieces


def test_pins_are_the_ports(drawn):
    cell, _ = drawn
    assert sorted(cell.pins) == sorted(PORTS["stim_channel"])


def test_electrode_and_supply_pins_sit_on_the_left_edge(drawn):
    cell, _ = drawn
    for net in LEFT_EDGE:
        layer, rect = cell.pins[net]
        print(f"{net}: {layer} y {rect.y1:.3f} to {rect.y2:.3f} um")
        assert rect.x1 == pytest.approx(cell.outline.x1)
    for net in ("e1", "e2"):
        assert cell.pins[net][1].height >= 2.0


def test_logic_pins_sit_side_by_side_on_the_top_edge(drawn):
    cell, _ = drawn
    rects = sorted((cell.pins[net][1] for net in TOP_EDGE), key=lambda rect: rect.x1)
    for rect in rects:
        assert rect.y2 == pytest.approx(cell.outline.y2)
    for left, right in zip(rects, rects[1:]):
        assert right.x1 - left.x2 >= 0.14


def test_sink_runs_straight_from_riser_to_riser(drawn, bridge):  # noqa: F811
    cell, _ = drawn
    dac = dac_stand_in()
    _, dac_riser = dac.points["sink_riser"]
    # Take the longest metal 4 over the riser; the cut arrays paint their own small pieces
    strap = max((rect for rect in painted(cell, "m4") if rect.x1 <= dac_riser.cx <= rect.x2),
                key=lambda rect: rect.height)
    print(f"sink strap {strap.width:.2f} um wide from y {strap.y1:.2f} to {strap.y2:.2f} um")
    assert strap.width >= 2.0
    assert strap.y1 == pytest.approx(dac_riser.y1)
    assert strap.y2 > cell.outline.y2 - bridge.outline.height


def test_sink_label_has_no_port(drawn):
    cell, _ = drawn
    lines = cell.tcl.lines
    index = lines.index("label sink FreeSans 0.3um 0 0 0 c metal4")
    assert not lines[index + 1].startswith("port make")
    assert "sink" not in cell.tcl.ports


def test_hand_pieces():
    # 60 um of 6 um metal 3 is 10 squares of 47 mohm
    assert channel.wire_ohms("m3", 60.0, 6.0) == pytest.approx(0.47)

    # A 1.5 by 2.5 um overlap holds 3 by 6 via3 cuts at 0.4 um pitch
    assert channel.cut_array("via3", Rect(0.0, 0.0, 1.5, 2.5)) == 18
    assert channel.cut_array("via3", Rect(0.0, 0.0, 0.3, 0.3)) == 0


def test_wiring_meets_the_budget(drawn):
    _, pieces = drawn
    for piece in pieces:
        print(f"{piece.net:5s} {piece.what:26s} {1000 * piece.ohms:7.1f} mohm")
    total = channel.path_ohms(pieces)
    print(f"electrode path {total:.3f} ohm")
    assert total <= channel.WIRING_BUDGET
    assert {piece.net for piece in pieces} == {"vdd5", "e1", "e2", "sink", "vss"}


def without_rail(bridge):  # noqa: F811
    """The bridge with its outline cut back to its body, so that a narrower band leaves the rail's room alone."""
    _, body = bridge.points["body"]
    return replace(bridge, outline=body)


def test_tracks_just_wide_enough_pass(bridge, monkeypatch):  # noqa: F811
    # 2.8 um tracks give 4.98 ohm
    monkeypatch.setattr(channel, "ELECTRODE_WIDTH", 2.8)
    _, pieces = channel.stim_channel(dac_stand_in(), without_rail(bridge))
    print(f"2.8 um tracks: {channel.path_ohms(pieces):.3f} ohm")
    assert channel.path_ohms(pieces) <= channel.WIRING_BUDGET


def test_narrow_tracks_fail_the_budget(bridge, monkeypatch):  # noqa: F811
    # 2.75 um tracks give 5.07 ohm
    monkeypatch.setattr(channel, "ELECTRODE_WIDTH", 2.75)
    with pytest.raises(ValueError, match="over 5 ohm"):
        channel.stim_channel(dac_stand_in(), without_rail(bridge))


def test_rail_reaching_the_sink_dac_fails(bridge, monkeypatch):  # noqa: F811
    # 5.5 um tracks lower the bridge by 1.5 um, past the 1 um that the rail leaves above the sink DAC
    monkeypatch.setattr(channel, "ELECTRODE_WIDTH", 5.5)
    with pytest.raises(ValueError, match="gate rail comes within"):
        channel.stim_channel(dac_stand_in(), bridge)


def test_extracted_netlist_holds_the_sink_net():
    if not shutil.which("signoff"):
        pytest.fail("signoff is not on the PATH")
    if not (ROOT / "build" / "gds" / "stim_channel.gds").is_file():
        pytest.fail("build/gds/stim_channel.gds is missing; run make layout")
    print("running signoff extract signoff/stim_channel.toml stim_channel")
    result = subprocess.run(["signoff", "extract", "signoff/stim_channel.toml", "stim_channel"], cwd=ROOT,
                            capture_output=True, text=True, timeout=600)
    print(result.stdout[-2000:])
    assert result.returncode == 0, result.stderr
    netlist = (ROOT / "build" / "extracted" / "stim_channel.spice").read_text()
    devices = [line.split() for line in netlist.splitlines() if line.startswith("X")]
    on_sink = [fields for fields in devices if "sink" in (fields[1], fields[3])]
    cascodes = [fields for fields in on_sink if fields[2].endswith("vcasc")]
    switches = [fields for fields in on_sink if "gate_bot_e" in fields[2]]
    print(f"{len(devices)} devices, {len(on_sink)} with a drain or source on the net sink: "
          f"{len(cascodes)} cascode fingers, {len(switches)} bottom switch fingers")
    assert re.search(r"^\.subckt stim_channel ", netlist, re.MULTILINE)
    assert cascodes and switches
    assert len(cascodes) + len(switches) == len(on_sink)
