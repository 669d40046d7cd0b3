# Output stage sizing tests

import math
from pathlib import Path

import numpy as np
import pytest

from gimstimlib import netlists, spice
from gimstimlib.sizing import output_benches as benches
from gimstimlib.sizing import output_stage
from gimstimlib.sizing.hbridge import BRIDGE_SIZES
from gimstimlib.sizing.targets import SINK_VOLTAGE, SWITCH_CURRENT

WORKDIR = Path(__file__).resolve().parents[1] / "build" / "work" / "sizing" / "tests" / "output_stage"
UNIT = 2.0 ** -14
SPLIT = benches.corner_named("fs_cold_split")
HOT = benches.corner_named("ss_hot_low")


def delays(on=3e-9, off=3e-9, **changes):
    """Equal delays on every switch, with named changes such as on_top_e2=23e-9."""
    timing = {"on": {switch: on for switch in benches.SWITCHES},
              "off": {switch: off for switch in benches.SWITCHES}}
    for name, value in changes.items():
        edge, switch = name.split("_", 1)
        timing[edge][switch] = value
    return benches.Delays(timing["on"], timing["off"])


def point(item, top=0.03, bottom=0.03, ratio=6.0, ratio_step=5.0, timing=None):
    return benches.StagePoint(item, top, bottom, ratio * UNIT, ratio_step * UNIT, UNIT, timing or delays())


def sweep(lowest=1.05):
    levels = benches.flip_levels(SPLIT.vdd18)
    return benches.FlipSweep(SPLIT, tuple(levels), tuple(level >= lowest - 1e-9 for level in levels))


def failed_checks(points, flip=None):
    return [check.name for check in output_stage.checks(points, flip or sweep()) if not check.passed]


def with_point(bad):
    return [bad if item == bad.corner else point(item) for item in benches.CORNERS]


def test_corner_list():
    names = [item.name for item in benches.CORNERS]
    assert len(names) == len(set(names)) == 23
    assert (SPLIT.process, SPLIT.temp, SPLIT.vdd18, SPLIT.vdd5) == ("fs", -40, 1.62, 5.5)
    assert (HOT.process, HOT.temp, HOT.vdd5) == ("ss", 85, 4.5)


def test_good_points_pass():
    assert failed_checks([point(item) for item in benches.CORNERS]) == []


def test_at_each_budget_passes():
    cases = {"drop": point(HOT, top=0.050, bottom=0.050), "ratio": point(SPLIT, ratio=3.0, ratio_step=2.0625),
             "delay": point(HOT, timing=delays(on=100e-9, off=100e-9))}
    for name, bad in cases.items():
        assert failed_checks(with_point(bad)) == [], name
    assert failed_checks([point(item) for item in benches.CORNERS], sweep(1.52)) == []


def test_just_past_each_budget_fails():
    cases = {"top switch drop": point(HOT, top=0.0501),
             "bottom switch drop": point(HOT, bottom=0.0501),
             "shifter ratio (": point(SPLIT, ratio=2.999),
             "shifter ratio, vdd18": point(SPLIT, ratio_step=2.0),
             "on-delay (": point(HOT, timing=delays(on=100.1e-9)),
             "off-delay": point(HOT, timing=delays(off_top_e2=100.1e-9)),
             "difference": point(HOT, timing=delays(on_top_e2=23.1e-9))}
    for name, bad in cases.items():
        failed = failed_checks(with_point(bad))
        print(f"just past {name}: {failed}")
        assert len(failed) == 1 and name in failed[0] and bad.corner.name in failed[0], (name, failed)
    assert failed_checks([point(item) for item in benches.CORNERS], sweep(1.53)) == \
        ["lowest flipping vdd18 (fs_cold_split)"]


def test_just_inside_skew_passes():
    assert failed_checks(with_point(point(HOT, timing=delays(on_top_e2=22.9e-9)))) == []


def test_worst_picked_in_both_orders():
    low, high = point(HOT, top=0.031, ratio=7.0), point(SPLIT, top=0.032, ratio=6.5)
    for pair in ([low, high], [high, low]):
        assert output_stage.highest(pair, lambda item: item.top_drop) is high
        assert output_stage.lowest(pair, lambda item: item.ratio) is high
    early = point(HOT, timing=delays(on_top_e1=5e-9, on_bot_e2=4e-9))
    late = point(SPLIT, timing=delays(on_top_e1=4e-9, on_bot_e2=6e-9))
    for pair in ([early, late], [late, early]):
        assert output_stage.worst_delay(pair, "on") == (SPLIT, "bot_e2", 6e-9)
    assert delays(on_top_e1=5e-9, on_bot_e2=4e-9).worst("on") == ("top_e1", 5e-9)
    assert delays(on_top_e1=4e-9, on_bot_e2=5e-9).worst("on") == ("bot_e2", 5e-9)


def test_path_on_delay_is_the_later_switch():
    timing = delays(on_bot_e1=9e-9, on_top_e2=4e-9, on_top_e1=5e-9, on_bot_e2=7e-9)
    assert timing.cathodic_on == 9e-9 and timing.anodic_on == 7e-9
    assert timing.difference == pytest.approx(2e-9)
    timing = delays(on_bot_e1=4e-9, on_top_e2=9e-9, on_top_e1=7e-9, on_bot_e2=5e-9)
    assert timing.cathodic_on == 9e-9 and timing.anodic_on == 7e-9


def test_missing_crossing_fails():
    timing = delays(on_bot_e2=math.inf)
    assert math.isinf(timing.anodic_on) and math.isinf(timing.difference)
    failed = failed_checks(with_point(point(SPLIT, timing=timing)))
    assert any("on-delay (bot_e2" in name for name in failed)
    assert any("difference" in name for name in failed)
    assert output_stage.nanoseconds(math.inf) == "none"


def test_nan_figure_is_named_and_fails():
    failed = failed_checks(with_point(point(SPLIT, ratio=math.nan)))
    assert failed == ["shifter ratio (fs_cold_split)"]


def stage_output(tag="k0"):
    names = ("top_drop", "bottom_drop", "pull_down", "pull_down_step", "pull_up")
    return "\n".join(f"{tag}_{name} = {value:e}" for name, value in zip(names, (0.03, 0.031, 3e-4, 2.5e-4, 5e-5)))


def test_stage_figures_parse():
    found = spice.figures(stage_output())
    parsed = benches.stage_points(found, [HOT], WORKDIR, transient=False)[0]
    assert parsed.top_drop == 0.03 and parsed.bottom_drop == 0.031
    assert parsed.ratio == pytest.approx(6.0) and parsed.ratio_step == pytest.approx(5.0)


def test_missing_stage_figure_fails():
    found = spice.figures(stage_output().replace("k0_pull_up", "k1_pull_up"))
    with pytest.raises(RuntimeError, match="lacks k0_pull_up"):
        benches.stage_points(found, [HOT], WORKDIR, transient=False)


def test_garbled_stage_figure_fails():
    found = spice.figures(stage_output().replace("3.000000e-02", "3.0000x0e-02"))
    with pytest.raises(RuntimeError, match="lacks k0_top_drop"):
        benches.stage_points(found, [HOT], WORKDIR, transient=False)


def ramp(time, edges, low, high, rising_first):
    """A signal that toggles at each edge with a 1 ns ramp, crossing halfway 0.5 ns after the edge."""
    points_time, points_value = [0.0], [low if rising_first else high]
    level = points_value[0]
    for edge in edges:
        other = high if level == low else low
        points_time += [edge, edge + 1e-9]
        points_value += [level, other]
        level = other
    points_time.append(time[-1])
    points_value.append(level)
    return np.interp(time, points_time, points_value)


WAVE_DELAYS = {"on": {"bot_e1": 4e-9, "top_e2": 7e-9, "top_e1": 6e-9, "bot_e2": 5e-9},
               "off": {"bot_e1": 9e-9, "top_e2": 11e-9, "top_e1": 8e-9, "bot_e2": 12e-9}}


def synthetic_wave(vdd5, vdd18, stuck=None):
    time = np.arange(0.0, benches.STOP, 0.05e-9)
    enables, gates = {}, {}
    for switch in benches.SWITCHES:
        start = benches.START if switch in benches.CATHODIC else benches.START + 2 * benches.PHASE
        rise, fall = start, start + benches.PHASE
        enables[switch] = ramp(time, [rise, fall], 0.0, vdd18, True)
        top = switch.startswith("top")
        gate_edges = [rise + WAVE_DELAYS["on"][switch], fall + WAVE_DELAYS["off"][switch]]
        gates[switch] = ramp(time, [] if switch == stuck else gate_edges, 0.0, vdd5, not top)
    return time, enables, gates


def write_wave(path, time, enables, gates):
    names = ["time"] + [f"v({switch})" for switch in benches.SWITCHES] \
        + [f"v(xbridge.gate_{switch})" for switch in benches.SWITCHES]
    columns = [time] + [enables[switch] for switch in benches.SWITCHES] + [gates[switch] for switch in benches.SWITCHES]
    np.savetxt(path, np.column_stack(columns), header=" ".join(names), comments="")


def test_delays_from_a_known_wave(tmp_path):
    write_wave(tmp_path / "wave.txt", *synthetic_wave(HOT.vdd5, HOT.vdd18))
    timing = benches.delays(*benches.read_wave(tmp_path / "wave.txt"), HOT.vdd5, HOT.vdd18)
    for edge in ("on", "off"):
        for switch, expected in WAVE_DELAYS[edge].items():
            assert getattr(timing, edge)[switch] == pytest.approx(expected, abs=1e-12), (edge, switch)
    assert timing.cathodic_on == pytest.approx(7e-9) and timing.anodic_on == pytest.approx(6e-9)


def test_stuck_gate_reads_no_delay():
    timing = benches.delays(*synthetic_wave(HOT.vdd5, HOT.vdd18, stuck="top_e1"), HOT.vdd5, HOT.vdd18)
    assert math.isinf(timing.on["top_e1"]) and math.isinf(timing.off["top_e1"])
    assert timing.on["bot_e2"] == pytest.approx(5e-9, abs=1e-12)


def test_missing_wave_fails(tmp_path):
    with pytest.raises(RuntimeError, match="missing"):
        benches.read_wave(tmp_path / "absent.txt")


def test_garbled_wave_fails(tmp_path):
    path = tmp_path / "wave.txt"
    write_wave(path, *synthetic_wave(HOT.vdd5, HOT.vdd18))
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RuntimeError, match="garbled"):
        benches.read_wave(path)

    # Drop one column name
    write_wave(path, *synthetic_wave(HOT.vdd5, HOT.vdd18))
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("v(xbridge.gate_bot_e2)", "")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RuntimeError, match="does not hold"):
        benches.read_wave(path)


def test_flip_levels():
    levels = benches.flip_levels(1.62)
    assert levels[0] == 1.62 and levels[-1] == benches.FLIP_FLOOR and 1.52 in levels
    assert len(levels) == 73


def test_lowest_flip_stops_at_the_first_failure():
    levels = [1.62, 1.61, 1.60, 1.59]
    assert benches.lowest_flip(levels, [True, True, False, True]) == (1.61, 1.60)
    assert benches.lowest_flip(levels, [True] * 4) == (1.59, None)
    assert benches.lowest_flip(levels, [False, True, True, True]) == (None, 1.62)


def test_flip_needs_every_state():
    found = {"s0_high": 5.45, "s0_low": 0.01, "s0_again": 5.45}
    assert benches.flips(found, 0, 5.5)
    assert not benches.flips(dict(found, s0_low=0.56), 0, 5.5)
    assert not benches.flips(dict(found, s0_again=4.94), 0, 5.5)
    with pytest.raises(RuntimeError, match="lacks s0_again"):
        benches.flips({"s0_high": 5.45, "s0_low": 0.01}, 0, 5.5)


def test_no_flip_at_the_top_fails():
    levels = benches.flip_levels(SPLIT.vdd18)
    flat = benches.FlipSweep(SPLIT, tuple(levels), (False,) * len(levels))
    assert flat.lowest is None
    assert "lowest flipping vdd18 (fs_cold_split)" in failed_checks([point(item) for item in benches.CORNERS], flat)


def test_deck_drives_enables_from_vdd18():
    deck = benches.stage_deck([HOT])
    for switch in benches.SWITCHES:
        phase = "cathodic" if switch in benches.CATHODIC else "anodic"
        assert f"xdrive_{switch} control_{phase} {switch} vdd18 0 driver" in deck
    assert "bcontrol_cathodic control_cathodic 0 v=v(vdd18)*v(phase_cathodic)" in deck
    with pytest.raises(ValueError, match="one process"):
        benches.stage_deck([HOT, SPLIT])


def test_drop_bench_gates_the_bottom_switch_from_the_rail():
    deck = benches.stage_deck([HOT], transient=False).splitlines()
    assert "xquad qe1 qe2 qsink vdd5 0 vgate 0 vdd5 0 switch_quad" in deck
    assert all(line in deck for line in benches.rail_devices())
    rendered = netlists.hbridge().splitlines()
    assert all(line in rendered for line in benches.rail_devices(vss="vss"))


def conductance_deck(item):
    """Each switch alone at the drop bench's bias, drain stepped 2 mV either side of its source."""
    top, bottom = netlists.device(BRIDGE_SIZES.top), netlists.device(BRIDGE_SIZES.bottom)
    return "\n".join([
        "* Switch conductance near zero Vds", spice.header(item.process, item.temp).rstrip(),
        f"vvdd5 vdd5 0 {item.vdd5:g}", f"vvdd18 vdd18 0 {item.vdd18:g}", *benches.rail_devices(),
        f"vsource source 0 {SINK_VOLTAGE:g}",
        f"vbottom bd 0 {SINK_VOLTAGE:g}", f"xbottom bd vgate source 0 {bottom}",
        f"vtop td 0 {item.vdd5:g}", f"xtop td 0 vdd5 vdd5 {top}",
        ".control",
        f"dc vbottom {SINK_VOLTAGE - 0.002:g} {SINK_VOLTAGE + 0.002:g} 0.004",
        "let bottom_conductance = -(i(vbottom)[1] - i(vbottom)[0]) / 0.004", "print bottom_conductance",
        f"dc vtop {item.vdd5 - 0.002:g} {item.vdd5 + 0.002:g} 0.004",
        "let top_conductance = -(i(vtop)[1] - i(vtop)[0]) / 0.004", "print top_conductance",
        ".endc", ".end"]) + "\n"


def test_drop_against_on_resistance():
    item = benches.corner_named("tt")
    print("\nngspice: drop bench at tt, then each switch's Id-Vds slope at zero Vds")
    stage = benches.run_stage([item], WORKDIR / "drop", transient=False)[0]
    found = spice.figures(spice.run(conductance_deck(item), WORKDIR / "conductance", name="conductance"))
    for name, drop in (("top", stage.top_drop), ("bottom", stage.bottom_drop)):
        conductance = spice.value(found, f"{name}_conductance")
        hand = SWITCH_CURRENT / conductance
        print(f"{name} switch: drop {1e3 * drop:.2f} mV, 504 uA / slope {1e3 * hand:.2f} mV")
        assert conductance > 0
        assert drop == pytest.approx(hand, rel=0.03)


def test_flip_sweep_sees_a_dead_shifter():
    print("\nngspice: rendered shifter at fs_cold_split, vdd18 1.62 V and 0.92 V")
    result = benches.run_flip(WORKDIR, floor=0.92, step=0.7)
    print(f"levels {result.levels}, flipped {result.flipped}")
    assert result.levels == (1.62, 0.92) and result.flipped == (True, False)
