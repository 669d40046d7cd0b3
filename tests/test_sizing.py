# Sink DAC sizing tests

import math
from dataclasses import replace
from pathlib import Path

import pytest

from gimstimlib.sizing import SIZES, Transistor, headroom, matching, study
from gimstimlib.sizing.targets import BIAS_MAX, MARGIN_TT

WORKDIR = Path(__file__).resolve().parents[1] / "build" / "work" / "sizing" / "tests"
PAIRS = 300


def unit_result(total_w, l, sigma, overdrive):
    unit = Transistor("nfet_g5v0d10v5", total_w / 2, l, 2)
    return matching.UnitResult(unit, 60, sigma, sigma * 0.9, sigma * 1.1, 1.0, overdrive, 0.2, 8.0)


def point(item, margin=0.1, left=0.2, bias=4e-6, sink=0.8):
    drop, vdsat = 0.01, 0.2
    vds = vdsat + margin
    bit = headroom.Bit(vds, vdsat, drop, sink - vds - drop - left, sink)
    return headroom.Point(item, 504e-6, bias, 1.4, (bit,) * 6)


@pytest.fixture(scope="module")
def committed_unit():
    print(f"\nngspice: {PAIRS} pairs of the committed unit, tt_mm")
    return matching.run(WORKDIR / "pelgrom", (SIZES.unit,), PAIRS)[0]


@pytest.fixture(scope="module")
def nominal_point():
    print("\nngspice: full-scale op of the rendered schematic at tt")
    return headroom.run_process(SIZES, [headroom.NOMINAL], WORKDIR / "nominal")[0]


def test_sigma_u_against_pelgrom(committed_unit):
    # Hand calculation with the kit's 8.2 mV um and the simulated gm/ID
    area = SIZES.unit.w * SIZES.unit.nf * SIZES.unit.l
    hand = committed_unit.gm_id * 8.2e-3 / math.sqrt(area)
    print(f"sigma_u {100 * committed_unit.sigma_u:.3f} %, Pelgrom {100 * hand:.3f} %")
    assert 0.75 < committed_unit.sigma_u / hand < 1.33


def test_gm_id_below_square_law(committed_unit):
    print(f"gm/ID {committed_unit.gm_id:.2f} 1/V, Vgs - Vth {committed_unit.overdrive:.3f} V")
    assert 5.0 < committed_unit.gm_id < 2.0 / committed_unit.overdrive


def test_same_seed_repeats(committed_unit):
    print("\nngspice: the same Monte Carlo again with the same seed")
    again = matching.run(WORKDIR / "repeat", (SIZES.unit,), PAIRS)[0]
    assert again.sigma_u == committed_unit.sigma_u
    assert committed_unit.sigma_u > 0


def test_full_scale_current(nominal_point):
    print(f"full scale {1e6 * nominal_point.sink_current:.1f} uA")
    assert nominal_point.sink_current == pytest.approx(63 * 8e-6, rel=0.01)


def test_bias_current_against_ratio(nominal_point):
    # Leg copies iref by its W/L ratio, and the p mirror is 1:1
    ratio = (SIZES.leg.total_w / SIZES.leg.l) / (SIZES.unit.total_w / SIZES.unit.l)
    hand = 2 * ratio * 8e-6
    print(f"bias {1e6 * nominal_point.bias_current:.2f} uA, hand {1e6 * hand:.2f} uA")
    assert nominal_point.bias_current == pytest.approx(hand, rel=0.1)


def test_nominal_margin(nominal_point):
    msb = nominal_point.msb
    print(f"MSB mirror Vds {msb.mirror_vds:.3f} V, Vdsat {msb.mirror_vdsat:.3f} V")
    assert msb.mirror_margin == pytest.approx(MARGIN_TT, abs=0.02)
    assert msb.mirror_vdsat + msb.mirror_margin + msb.switch_drop + msb.cascode_vdsat + msb.left \
        == pytest.approx(0.8, abs=1e-9)


def test_choose_smallest_passing_area():
    small = unit_result(10, 4, 0.0100, 0.236)
    large = unit_result(15, 5, 0.0070, 0.215)
    assert matching.choose([small, large]).unit == small.unit
    assert matching.choose([large, small]).unit == small.unit


def test_choose_rejects_past_limits():
    just_over_sigma = unit_result(10, 4, 0.0121, 0.20)
    just_over_drive = unit_result(8, 4, 0.0100, 0.251)
    passing = unit_result(20, 5, 0.0070, 0.18)
    assert matching.choose([just_over_sigma, just_over_drive, passing]).unit == passing.unit
    assert matching.choose([just_over_sigma, just_over_drive]) is None


def test_matching_output_missing_figure_fails():
    found = {f"{name}_0_0": 1.0 for name in ("ratio", "vgs", "vth", "vdsat", "gmid")}
    with pytest.raises(RuntimeError, match="lacks ratio_0_1"):
        matching.summarize(found, (SIZES.unit,), 2)


def test_headroom_output_missing_figure_fails():
    with pytest.raises(RuntimeError, match="lacks"):
        headroom.points({"k0_dut_isink": 5e-4}, {"dut": SIZES}, [headroom.NOMINAL])


def test_garbled_template_fails(monkeypatch):
    monkeypatch.setattr(headroom.netlists, "sink_dac", lambda sizes: "* no subcircuit\n")
    with pytest.raises(RuntimeError, match="subckt"):
        headroom.netlist(SIZES, "dut")


def test_corner_list():
    names = [item.name for item in headroom.CORNERS]
    assert len(names) == len(set(names)) == 23
    assert "ff 85C vdd5 +10% vdd18 +10%" in names
    assert "sf -40C vdd5 +10% vdd18 -10%" in names
    assert "fs -40C vdd5 +10% vdd18 -10%" in names
    assert headroom.SLOW_HOT.vdd5 == 4.5 and headroom.SLOW_HOT.vdd18 == 1.62


def test_diode_interpolation():
    widths, margins = (0.45, 0.55, 0.65), (0.150, 0.102, 0.067)
    assert headroom.diode_for_margin(widths, margins, 0.1) == pytest.approx(0.55 + 0.1 * 0.002 / 0.035)
    assert headroom.diode_for_margin(widths, margins, 0.2) is None


def test_checks_catch_each_failure():
    units = [unit_result(SIZES.unit.total_w, SIZES.unit.l, 0.010, 0.236)]
    good = [point(item) for item in headroom.CORNERS]
    assert all(check.passed for check in study.checks(SIZES, units, good))

    # Fail one corner at a time, just past each limit
    hot = headroom.CORNERS.index(headroom.corner("ff", 85, 0.1, 0.1))
    cases = {"bias": point(headroom.CORNERS[hot], bias=BIAS_MAX * 1.01),
             "margin": point(headroom.CORNERS[hot], margin=0.049),
             "left": point(headroom.CORNERS[hot], left=-0.001)}
    for name, bad in cases.items():
        points = list(good)
        points[hot] = bad
        failed = [check.name for check in study.checks(SIZES, units, points) if not check.passed]
        assert len(failed) == 1 and name in failed[0], (name, failed)

    other = replace(SIZES, unit=Transistor("nfet_g5v0d10v5", 7.5, 5.0, 2))
    failed = [check.name for check in study.checks(other, units + [unit_result(15, 5, 0.007, 0.215)], good) if not check.passed]
    assert failed == ["unit is the Monte Carlo choice"]
