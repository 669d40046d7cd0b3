# Gate rail sizing tests

import math
from pathlib import Path

import numpy as np
import pytest

from gimstimlib import netlists, spice
from gimstimlib.sizing import gate_rail
from gimstimlib.sizing import gate_rail_benches as benches
from gimstimlib.sizing.output_benches import CORNERS, corner_named, rail_devices

WORKDIR = Path(__file__).resolve().parents[1] / "build" / "work" / "sizing" / "tests" / "gate_rail"
HOT = corner_named("ss_hot_low")
FAST = corner_named("ff_hot_high")


def point(item, vgate=None, sink_top=2.5, drop=0.02, bridge_drop=0.03, sag=0.03, bias=300e-9, drift=0.0):
    vgate = item.vdd5 - 1.2 if vgate is None else vgate
    return benches.RailPoint(item, vgate=vgate, bias=bias, capacitance=5e-12, top_drop=0.03, sink_top=sink_top,
                             switch_vth=1.2, switch_vdsat=0.13, switch_square_law=0.2, drop=drop,
                             bridge_drop=bridge_drop, sag=sag, drift=drift)


def failed_checks(points):
    return [check.name for check in gate_rail.checks(points) if not check.passed]


def with_point(bad):
    return [bad if item == bad.corner else point(item) for item in CORNERS]


def test_rail_devices_match_the_template():
    rendered = netlists.hbridge().splitlines()
    lines = rail_devices(vss="vss")
    rail = benches.BRIDGE_SIZES.rail
    assert len(lines) == 1 + rail.bias_count + rail.capacitor_count + rail.mim.count
    for line in lines:
        assert line in rendered, line


def test_good_points_pass():
    assert failed_checks([point(item) for item in CORNERS]) == []


def test_at_each_limit_passes():
    cases = {"sink top": point(FAST, sink_top=3.3), "drop": point(HOT, drop=0.042, bridge_drop=0.042),
             "sag": point(FAST, sag=0.050), "bias": point(FAST, bias=1e-6), "drift": point(FAST, drift=1e-3)}
    for name, good in cases.items():
        assert failed_checks(with_point(good)) == [], name


def test_just_past_each_limit_fails():
    cases = {"sink top": point(FAST, sink_top=3.301),
             "drop, sink 0.8 V": point(HOT, drop=0.042001),
             "drop, bridge sink": point(HOT, bridge_drop=0.042001),
             "rail sag": point(FAST, sag=0.0501),
             "rail bias current": point(FAST, bias=1.001e-6),
             "rail settled": point(FAST, drift=1.001e-3)}
    for name, bad in cases.items():
        failed = failed_checks(with_point(bad))
        print(f"just past {name}: {failed}")
        assert len(failed) == 1 and name in failed[0] and bad.corner.name in failed[0], (name, failed)


def test_worst_picked_in_both_orders():
    low = point(HOT, vgate=3.2, sink_top=2.9, drop=0.031, bridge_drop=0.035, sag=0.061, bias=400e-9)
    high = point(FAST, vgate=4.3, sink_top=3.0, drop=0.032, bridge_drop=0.036, sag=0.062, bias=500e-9)
    for pair in ([low, high], [high, low]):
        names = [check.name for check in gate_rail.checks(pair)]
        assert all(f"({FAST.name})" in name for name in names[:5]), names
        assert gate_rail.highest(pair, lambda item: item.rail_drop) is low
        assert gate_rail.lowest(pair, lambda item: item.rail_drop) is high


def test_nan_figure_is_named_and_fails():
    failed = failed_checks(with_point(point(HOT, sag=math.nan)))
    assert failed == [f"rail sag ({HOT.name})"]
    failed = failed_checks(with_point(point(HOT, sink_top=math.nan)))
    assert failed == [f"sink top ({HOT.name})"]


def rail_output(tag="k0"):
    values = {"vgate": 3.8, "bias": 2.7e-7, "capacitance": 5.5e-12, "top_drop": 0.026, "sink_top": 2.48,
              "vth": 1.24, "gm": 4.75e-3, "id": 5.04e-4, "vdsat": 0.13, "drop": 0.0205, "bridge_drop": 0.0266}
    return "\n".join(f"{tag}_{name} = {value:e}" for name, value in values.items())


def sag_wave(before=4.0, dip=0.06, drift=0.0, closed=True):
    """A rail flat before the edge, dipping after it, and the gate it closes."""
    time = np.linspace(0.0, benches.SAG_STOP, 2001)
    rail = np.full_like(time, before)
    rail[time < benches.SAG_START] += drift * time[time < benches.SAG_START] / benches.SAG_START
    after = time > benches.SAG_START
    rail[after] -= dip * np.exp(-(time[after] - benches.SAG_START) / 300e-9)
    gate = np.where(after & closed, before, 0.0)
    return time, rail, gate


def write_wave(path, time, rail, gate):
    np.savetxt(path, np.column_stack([time, rail, gate]), header=" ".join(benches.WAVE_COLUMNS), comments="")


def test_figures_parse(tmp_path):
    write_wave(tmp_path / benches.wave_name("k0"), *sag_wave())
    parsed = benches.rail_points(spice.figures(rail_output()), [HOT], tmp_path)[0]
    assert parsed.vgate == 3.8 and parsed.bias == 2.7e-7 and parsed.sink_top == 2.48
    assert parsed.rail_drop == pytest.approx(HOT.vdd5 - 3.8)
    assert parsed.switch_square_law == pytest.approx(2 * 5.04e-4 / 4.75e-3)
    assert parsed.sag == pytest.approx(0.06, abs=1e-3) and parsed.drift == 0.0


def test_missing_or_garbled_figure_fails(tmp_path):
    write_wave(tmp_path / benches.wave_name("k0"), *sag_wave())
    found = spice.figures(rail_output().replace("k0_sink_top", "k1_sink_top"))
    with pytest.raises(RuntimeError, match="lacks k0_sink_top"):
        benches.rail_points(found, [HOT], tmp_path)
    found = spice.figures(rail_output().replace("2.480000e+00", "2.48x000e+00"))
    with pytest.raises(RuntimeError, match="lacks k0_sink_top"):
        benches.rail_points(found, [HOT], tmp_path)


def test_sag_and_drift_from_a_known_wave():
    sag, drift = benches.sag_figures(*sag_wave(dip=0.07, drift=0.002))
    assert sag == pytest.approx(0.072, abs=1e-3)
    assert drift == pytest.approx(0.002, abs=1e-4)


def test_open_gate_reads_no_sag():
    sag, _ = benches.sag_figures(*sag_wave(closed=False))
    assert math.isnan(sag)


def test_missing_wave_fails(tmp_path):
    with pytest.raises(RuntimeError, match="missing"):
        benches.read_wave(tmp_path / "absent.txt")
    with pytest.raises(RuntimeError, match="missing"):
        benches.rail_points(spice.figures(rail_output()), [HOT], tmp_path)


def test_garbled_or_short_wave_fails(tmp_path):
    path = tmp_path / "wave.txt"
    write_wave(path, *sag_wave())
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RuntimeError, match="garbled"):
        benches.read_wave(path)

    # Drop one column name
    write_wave(path, *sag_wave())
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("v(sag_switch_gate)", "")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RuntimeError, match="does not hold"):
        benches.read_wave(path)

    # Cut the transient short
    time, rail, gate = sag_wave()
    keep = time < benches.SAG_START + 0.5 * benches.SAG_WINDOW
    write_wave(path, time[keep], rail[keep], gate[keep])
    with pytest.raises(RuntimeError, match="does not span"):
        benches.read_wave(path)


def test_deck_reads_every_corner_of_one_process():
    deck = benches.rail_deck([item for item in CORNERS if item.process == "ss"])
    assert "xsink_bottom sink_drain vgate sink_top 0" in deck
    assert "vrail_meter rail_meter vgate 0" in deck
    assert f"alter vbridge_sink dc={benches.bridge_sink(HOT):g}" in deck
    assert benches.bridge_sink(HOT) == pytest.approx(4.5 - 504e-6 * 7.2e3)
    with pytest.raises(ValueError, match="one process"):
        benches.rail_deck([HOT, FAST])


@pytest.fixture(scope="module")
def nominal():
    print("\nngspice: gate rail, sink top and sag at tt")
    return benches.run_rail([corner_named("tt")], WORKDIR)[0]


def test_sink_top_against_hand_figure(nominal):
    # At tt the switch sits near moderate inversion (Vgs - Vth about 0.1 V), where the
    # square law's 2 Id / gm reads about 0.21 V and overstates the overdrive, so the
    # hand figure takes the model's Vdsat as the overdrive.
    hand = nominal.vgate - nominal.switch_vth - nominal.switch_vdsat
    print(f"vgate {nominal.vgate:.3f} V, vth {nominal.switch_vth:.3f} V, vdsat {nominal.switch_vdsat:.3f} V, "
          f"2 Id / gm {nominal.switch_square_law:.3f} V")
    print(f"sink top {nominal.sink_top:.3f} V, hand {hand:.3f} V, vgate - vth {nominal.vgate - nominal.switch_vth:.3f} V")
    assert nominal.sink_top == pytest.approx(hand, abs=0.1)
    assert abs(hand - (nominal.vgate - nominal.switch_vth)) > 0.1


def test_rail_at_tt_is_flat_and_closes_the_switch(nominal):
    print(f"rail drop {nominal.rail_drop:.3f} V, bias {1e9 * nominal.bias:.0f} nA, sag {1e3 * nominal.sag:.1f} mV, "
          f"drift {1e3 * nominal.drift:.4f} mV")
    assert 1.0 <= nominal.rail_drop <= 1.5
    assert nominal.drift <= gate_rail.SETTLE_MAX
    assert nominal.sag > 0
