# Quiet rail sizing tests

import math
import re
from pathlib import Path

import numpy as np
import pytest

from gimstimlib import netlists, spice
from gimstimlib.sizing import quiet_rail
from gimstimlib.sizing import quiet_rail_benches as benches
from gimstimlib.sizing.output_benches import CORNERS, corner_named
from gimstimlib.sizing.sink_dac import SIZES

WORKDIR = Path(__file__).resolve().parents[1] / "build" / "work" / "sizing" / "tests" / "quiet_rail"
NOMINAL = corner_named("tt")
FAST = corner_named("ff_cold_high")
SLOW = corner_named("ss_hot_low")
EPSILON_0 = 8.854e-12
LSB = SIZES.unit_current
GATES = 205e-15


def point(item, resistance=700e3, capacitor=5e-12, sag=0.06, recovery=10e-6, drift=0.0, delay_rise=1e-9,
          delay_fall=1e-9, gate_slope=0.06e6, gates=GATES):
    return benches.QuietPoint(item, vq18=item.vdd18 - 2e-5, drop_open=2e-5, drop_closed=2e-5, leakage=3e-11,
                              resistance=resistance, capacitor=capacitor, held=6.5e-15, gates=gates, sag=sag,
                              recovery=recovery, drift=drift, delay_rise=delay_rise, delay_fall=delay_fall,
                              rail_slope=gate_slope, gate_slope=gate_slope)


def slope_for(share):
    """The gate slope whose current into GATES is the given share of an LSB."""
    return share * LSB / GATES


def failed_checks(points):
    return [check.name for check in quiet_rail.checks(points) if not check.passed]


def with_point(bad):
    return [bad if item == bad.corner else point(item) for item in CORNERS]


def tau_resistance(tau, capacitor=5e-12):
    return tau / (capacitor + 6.5e-15)


def test_quiet_devices_match_the_template():
    rendered = netlists.sink_dac().splitlines()
    lines = benches.quiet_devices(vss="vss")
    assert len(lines) == 2 + 4 * SIZES.bits + SIZES.bits + 2
    for line in lines:
        assert line in rendered, line

    # Every device on vq18 in the template is in the bench
    on_rail = [line for line in rendered if " vq18" in line and line.startswith("x")]
    assert sorted(on_rail) == sorted(line for line in lines if " vq18" in line)


def test_second_copy_keeps_its_own_nets():
    lines = benches.quiet_devices(prefix="step_", vdd18="vdd18_step", vss="0")
    assert lines[0].startswith("xstep_qfilter step_vq18 0 vdd18_step vdd18_step ")
    nets = {net for line in lines for net in line.split()[1:5]}
    assert nets <= {"0", "vdd18_step"} | {net for net in nets if net.startswith("step_")}


def test_good_points_pass():
    assert failed_checks([point(item) for item in CORNERS]) == []


def test_just_inside_each_limit_passes():
    cases = {"tau": point(FAST, resistance=tau_resistance(1.001e-6)),
             "rise": point(SLOW, delay_rise=9.99e-9), "fall": point(SLOW, delay_fall=9.99e-9),
             "gate current": point(FAST, gate_slope=slope_for(0.0499)), "drift": point(FAST, drift=0.99e-4)}
    for name, good in cases.items():
        assert failed_checks(with_point(good)) == [], name


def test_just_past_each_limit_fails():
    cases = {"rail time constant": point(FAST, resistance=tau_resistance(0.999e-6)),
             "buffer delay, rising": point(SLOW, delay_rise=10.01e-9),
             "buffer delay, falling": point(SLOW, delay_fall=10.01e-9),
             "gate current": point(FAST, gate_slope=slope_for(0.0501)),
             "rail settled": point(FAST, drift=1.01e-4)}
    for name, bad in cases.items():
        failed = failed_checks(with_point(bad))
        print(f"just past {name}: {failed}")
        assert len(failed) == 1 and name in failed[0] and bad.corner.name in failed[0], (name, failed)


def test_worst_picked_in_both_orders():
    low = point(SLOW, resistance=tau_resistance(2.1e-6), delay_rise=2e-9, delay_fall=3e-9,
                gate_slope=slope_for(0.010), drift=2e-5, sag=0.070, recovery=12e-6)
    high = point(FAST, resistance=tau_resistance(2.0e-6), delay_rise=2.1e-9, delay_fall=3.1e-9,
                 gate_slope=slope_for(0.011), drift=3e-5, sag=0.071, recovery=13e-6)
    for pair in ([low, high], [high, low]):
        names = [check.name for check in quiet_rail.checks(pair)]
        assert all(f"({FAST.name})" in name for name in names), names
        assert quiet_rail.highest(pair, lambda item: item.sag) is high
        assert quiet_rail.highest(pair, lambda item: item.recovery) is high


def test_missing_figures_fail():
    assert failed_checks(with_point(point(SLOW, delay_rise=math.inf))) == [f"buffer delay, rising ({SLOW.name})"]
    assert failed_checks(with_point(point(SLOW, gate_slope=math.nan))) == [
        f"gate current under the vdd18 step ({SLOW.name})"]
    assert failed_checks(with_point(point(SLOW, resistance=math.nan))) == [f"rail time constant ({SLOW.name})"]


def test_capacitance_for_one_microsecond():
    item = point(FAST, resistance=500e3)
    assert quiet_rail.capacitance_for(item) == pytest.approx(2e-12 - 6.5e-15)


def quiet_output(tag="k0"):
    values = {"vq18": 1.79998, "drop_open": 1.8e-5, "drop_closed": 1.9e-5, "leakage": 2.7e-11,
              "resistance": 6.86e5, "capacitor": 5.0e-12, "held": 6.5e-15, "gates": 2.05e-13}
    return "\n".join(f"{tag}_{name} = {value:e}" for name, value in values.items())


def wave_times():
    """A coarse grid over the transient, fine around each edge."""
    fine = [np.arange(edge - 5e-9, edge + 30e-9, 0.01e-9) for edge in (benches.RISE, benches.FALL)]
    fine.append(np.arange(benches.STEP - 5e-9, benches.STEP + 50e-9, 0.1e-9))
    return np.unique(np.concatenate([np.linspace(0.0, benches.STOP, 40001), *fine]))


def quiet_wave(level=1.8, sag=0.06, tau=3e-6, delay=1e-9, closed=True, held=True, coupling=0.001):
    """Both copies' nodes: codes rising and falling with a known gate delay, the rail dipping, then the step."""
    time = wave_times()
    after = time > benches.RISE
    rail = np.full_like(time, level)
    rail[after] -= sag * np.exp(-(time[after] - benches.RISE) / tau)
    code = level * np.clip((time - benches.RISE) / benches.EDGE, 0, 1)
    code -= level * np.clip((time - benches.FALL) / benches.EDGE, 0, 1)
    # Cross half the rail exactly one delay after the code's midpoint
    middle = benches.EDGE / 2
    gate = np.interp(time, [benches.RISE + middle + delay - 0.1e-9, benches.RISE + middle + delay + 0.1e-9,
                            benches.FALL + middle + delay - 0.1e-9, benches.FALL + middle + delay + 0.1e-9],
                     [0.0, 1.0, 1.0, 0.0]) * rail
    if not closed:
        gate = np.zeros_like(time)

    # Step the second copy: a jump of coupling in the 10 ns ramp, then an RC approach
    ramp = np.clip((time - benches.STEP) / benches.STEP_EDGE, 0, 1)
    settle = np.where(time > benches.STEP + benches.STEP_EDGE,
                      1 - np.exp(-(time - benches.STEP - benches.STEP_EDGE) / tau), 0.0)
    step_rail = level + coupling * ramp + (benches.STEP_HEIGHT - coupling) * settle
    step_gate = step_rail.copy() if held else np.where(time > benches.STEP + 1e-6, 0.0, step_rail)
    return {"time": time, "v(vq18)": rail, "v(code5)": code, "v(gate5)": gate, "v(step_vq18)": step_rail,
            "v(step_gate5)": step_gate}


def write_wave(path, wave):
    np.savetxt(path, np.column_stack([wave[name] for name in benches.WAVE_COLUMNS]),
               header=" ".join(benches.WAVE_COLUMNS), comments="")


def test_figures_from_a_known_wave(tmp_path):
    write_wave(tmp_path / benches.wave_name("k0"), quiet_wave())
    parsed = benches.quiet_points(spice.figures(quiet_output()), [NOMINAL], tmp_path)[0]
    assert parsed.resistance == 6.86e5 and parsed.gates == 2.05e-13 and parsed.drop == 1.9e-5
    assert parsed.time_constant == pytest.approx(6.86e5 * 5.0065e-12)
    assert parsed.sag == pytest.approx(0.06, abs=1e-4)
    assert parsed.recovery == pytest.approx(3e-6 * math.log(0.06 / benches.RECOVERY_BAND), rel=1e-3)
    assert parsed.delay_rise == pytest.approx(1e-9, abs=0.02e-9)
    assert parsed.delay_fall == pytest.approx(1e-9, abs=0.02e-9)

    # Take the ramp's coupling slope, 1 mV in 10 ns, over the RC slope after it
    assert parsed.rail_slope == pytest.approx(0.1e6, rel=0.02)
    assert parsed.gate_slope == pytest.approx(0.1e6, rel=0.02)
    assert parsed.displacement == pytest.approx(0.1e6 * 2.05e-13, rel=0.02)


def test_slow_recovery_reads_none():
    wave = quiet_wave(tau=40e-6)
    sag, recovery, drift = benches.sag_figures(wave["time"], wave["v(vq18)"], wave["v(gate5)"])
    assert sag == pytest.approx(0.06, abs=1e-4) and math.isinf(recovery) and drift == 0.0


def test_open_gate_reads_no_sag_and_no_delay():
    wave = quiet_wave(closed=False)
    sag, recovery, _ = benches.sag_figures(wave["time"], wave["v(vq18)"], wave["v(gate5)"])
    assert math.isnan(sag) and math.isnan(recovery)
    rise, fall = benches.buffer_delays(wave["time"], wave["v(code5)"], wave["v(gate5)"], wave["v(vq18)"], 1.8)
    assert math.isinf(rise) and math.isinf(fall)


def test_gate_not_held_reads_no_slope():
    wave = quiet_wave(held=False)
    rail, gate = benches.step_figures(wave["time"], wave["v(step_vq18)"], wave["v(step_gate5)"])
    assert rail == pytest.approx(0.1e6, rel=0.02) and math.isnan(gate)


def test_missing_or_garbled_figure_fails(tmp_path):
    write_wave(tmp_path / benches.wave_name("k0"), quiet_wave())
    found = spice.figures(quiet_output().replace("k0_resistance", "k1_resistance"))
    with pytest.raises(RuntimeError, match="lacks k0_resistance"):
        benches.quiet_points(found, [NOMINAL], tmp_path)
    found = spice.figures(quiet_output().replace("6.860000e+05", "6.86x000e+05"))
    with pytest.raises(RuntimeError, match="lacks k0_resistance"):
        benches.quiet_points(found, [NOMINAL], tmp_path)


def test_missing_wave_fails(tmp_path):
    with pytest.raises(RuntimeError, match="missing"):
        benches.read_wave(tmp_path / "absent.txt")
    with pytest.raises(RuntimeError, match="missing"):
        benches.quiet_points(spice.figures(quiet_output()), [NOMINAL], tmp_path)


def test_garbled_or_short_wave_fails(tmp_path):
    path = tmp_path / "wave.txt"
    write_wave(path, quiet_wave())
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RuntimeError, match="garbled"):
        benches.read_wave(path)

    # Drop one column name
    write_wave(path, quiet_wave())
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("v(step_gate5)", "")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RuntimeError, match="does not hold"):
        benches.read_wave(path)

    # Cut the transient short
    wave = quiet_wave()
    keep = wave["time"] < benches.FALL
    write_wave(path, {name: values[keep] for name, values in wave.items()})
    with pytest.raises(RuntimeError, match="does not span"):
        benches.read_wave(path)


def test_deck_reads_every_corner_of_one_process():
    deck = benches.quiet_deck([item for item in CORNERS if item.process == "ss"])
    assert deck.count("\nop\n") == 4
    assert "xstep_qfilter step_vq18 0 vdd18_step vdd18_step" in deck
    assert "xqfilter vq18 0 vdd18 vdd18" in deck
    assert f"alter vvdd18 dc={SLOW.vdd18:g}" in deck
    with pytest.raises(ValueError, match="one process"):
        benches.quiet_deck([SLOW, FAST])


@pytest.fixture(scope="module")
def nominal():
    print("\nngspice: quiet rail at tt")
    return benches.run_quiet([NOMINAL], WORKDIR)[0]


def model_parameters(output, start, stop, names):
    """Parameters that showmod printed between two echoed marker lines."""
    _, found, rest = output.partition(start)
    text = rest.partition(stop)[0] if stop else rest
    values = {}
    for name in names:
        match = re.search(rf"^\s*{name}\s+([-+0-9.eE]+)\s*$", text, re.MULTILINE)
        if not found or not match:
            raise RuntimeError(f"showmod gave no {name} after {start}")
        values[name] = float(match.group(1))
    return values


@pytest.fixture(scope="module")
def hand(nominal):
    """Threshold and gds of the filter, and both devices' model cards, with the filter's drain at vq18."""
    print("ngspice: filter and capacitor model figures at tt")
    filter_model = "@m.xfilter.msky130_fd_pr__" + SIZES.quiet_filter.kind
    deck = "\n".join(["* Quiet rail hand figures", spice.header(NOMINAL.process, NOMINAL.temp).rstrip(),
                      f"vvdd18 vdd18 0 {NOMINAL.vdd18:g}", f"vrail rail 0 {nominal.vq18:.7g}",
                      f"xfilter rail 0 vdd18 vdd18 {netlists.device(SIZES.quiet_filter)}",
                      f"xcapacitor 0 rail 0 0 {netlists.device(SIZES.quiet_capacitor)}",
                      ".control", "op",
                      f"let filter_vth = abs({filter_model}[vth])",
                      f"let filter_gds = {filter_model}[gds]",
                      "print filter_vth filter_gds",
                      "echo filter card",
                      f"showmod m.xfilter.msky130_fd_pr__{SIZES.quiet_filter.kind} : u0 toxe epsrox",
                      "echo capacitor card",
                      f"showmod m.xcapacitor.msky130_fd_pr__{SIZES.quiet_capacitor.kind} : toxe epsrox",
                      ".endc", ".end"]) + "\n"
    output = spice.run(deck, WORKDIR / "hand", name="hand")
    found = spice.figures(output)
    filter_card = model_parameters(output, "filter card", "capacitor card", ("u0", "toxe", "epsrox"))
    capacitor_card = model_parameters(output, "capacitor card", None, ("toxe", "epsrox"))
    return {"vth": spice.value(found, "filter_vth"), "gds": spice.value(found, "filter_gds"),
            "filter": filter_card, "capacitor": capacitor_card}


def test_time_constant_against_hand_figure(nominal, hand):
    # R is the square law's triode resistance with the drawn W/L, the model's u0 and
    # toxe, and the model's threshold at the operating point. It leaves out the
    # mobility's fall under the vertical field, so it reads R about a quarter low.
    # C is the capacitor's drawn W L times Cox from toxe, with the two held switch gates.
    filter_device, capacitor = SIZES.quiet_filter, SIZES.quiet_capacitor
    card = hand["filter"]
    k_prime = card["u0"] * card["epsrox"] * EPSILON_0 / card["toxe"]
    overdrive = NOMINAL.vdd18 - hand["vth"]
    resistance = 1 / (k_prime * filter_device.total_w / filter_device.l * overdrive)
    cox = hand["capacitor"]["epsrox"] * EPSILON_0 / hand["capacitor"]["toxe"]
    area = capacitor.total_w * capacitor.l + 2 * SIZES.switch.total_w * SIZES.switch.l
    capacitance = cox * area * 1e-12
    tau = resistance * capacitance
    print(f"filter |vth| {hand['vth']:.3f} V, Vsg - |Vt| {overdrive:.3f} V, k' {1e6 * k_prime:.1f} uA/V2")
    print(f"R {1e-3 * nominal.resistance:.0f} kOhm, square law {1e-3 * resistance:.0f} kOhm, "
          f"1/gds {1e-3 / hand['gds']:.0f} kOhm")
    print(f"C {1e12 * nominal.capacitance:.3f} pF, W L Cox {1e12 * capacitance:.3f} pF "
          f"(Cox {1e3 * cox:.2f} fF/um2)")
    print(f"tau {1e6 * nominal.time_constant:.2f} us, hand {1e6 * tau:.2f} us")
    assert tau == pytest.approx(nominal.time_constant, rel=0.3)
    assert nominal.resistance == pytest.approx(1 / hand["gds"], rel=0.05)


def test_rail_at_tt_settles_and_closes_the_switches(nominal):
    print(f"drop {1e6 * nominal.drop:.1f} uV, sag {1e3 * nominal.sag:.1f} mV, "
          f"recovery {1e6 * nominal.recovery:.2f} us, delays {1e9 * nominal.delay_rise:.2f} ns and "
          f"{1e9 * nominal.delay_fall:.2f} ns, gate slope {1e-6 * nominal.gate_slope:.4f} V/us")
    assert nominal.drift <= quiet_rail.SETTLE_MAX
    assert 0 < nominal.drop < 1e-3
    assert 0 < nominal.sag < 0.2 and 0 < nominal.recovery < benches.RECOVERY_WINDOW

    # Share the gates' charge with the rail, within a fifth
    assert nominal.sag == pytest.approx(nominal.gates * NOMINAL.vdd18 / nominal.capacitance, rel=0.2)
    assert nominal.gate_slope < quiet_rail.UNFILTERED_SLOPE / 100
