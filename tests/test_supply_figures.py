# Supply figures

import importlib.util
import math
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from gimstimlib.checks import supply_figures as supply
from gimstimlib.checks.table import DataError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "supply"
LIMITS = ROOT / "signoff" / "stim_channel.limits.toml"
OWN = ROOT / "signoff" / "stim_channel.toml"

BAD_FILES = ["absent.txt", "empty.txt", "wrong_header.txt", "short_row.txt", "garbled.txt", "nan.txt",
             "time_back.txt", "truncated.txt"]


def step_limit():
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    row = next(row for row in rows if row["name"] == "supply_step")
    assert row["figure"] == "supply.step_dev_lsb"
    return row["max"]


def vdd18_row_limit():
    rows = tomllib.loads(OWN.read_text())["spec"]
    row = next(row for row in rows if row["name"] == "supply_step_vdd18")
    assert row["figure"] == "supply.step_vdd18_lsb"
    return row["max"]


def step_figures(case):
    full_scale, edges = supply.step_edges(supply.read_waveform(CASES / case))
    for edge in edges:
        print(f"{case}: {edge.kind} at {edge.time * 1e6:.4f} us, {edge.duration * 1e9:.1f} ns, "
              f"{edge.deviation:+.6f} LSB")
    figures = supply.step_figures(edges)
    print(f"{case}: step_dev_lsb {figures['step_dev_lsb']:.6f}, step_fast_lsb {figures['step_fast_lsb']:.6f}")
    return figures


def ripple_figures(case):
    bursts = supply.ripple_bursts(supply.read_waveform(CASES / case))
    for burst in bursts:
        print(f"{case}: {burst.name} {burst.frequency / 1e6:.5f} MHz, {burst.periods} periods, "
              f"rail {burst.rail_amplitude * 1e3:.3f} mV, {burst.deviation:.6f} LSB")
    return supply.ripple_figures(bursts)


def run_main(capsys, *arguments):
    status = supply.main(list(arguments))
    output = capsys.readouterr()
    print(output.out + output.err)
    figures = dict(line.split(" = ") for line in output.out.splitlines() if " = " in line)
    return status, {name: float(value) for name, value in figures.items()}, output.err


def test_committed_cases_are_the_generator_output(tmp_path):
    spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    module.main(tmp_path)
    written = sorted(path.name for path in tmp_path.iterdir())
    assert written == sorted(path.name for path in CASES.glob("*.txt"))
    for name in written:
        assert (tmp_path / name).read_bytes() == (CASES / name).read_bytes(), name


# Steps

def test_each_edge_is_found_and_classed():
    figures = step_figures("steps_base.txt")
    assert figures == pytest.approx({"step_vdd18_up_lsb": 0.20, "step_vdd18_down_lsb": 0.15,
                                     "step_vdd5_up_lsb": 0.10, "step_vdd5_down_lsb": 0.08,
                                     "fast_vdd5_up_lsb": 0.40, "fast_vdd5_down_lsb": 0.35,
                                     "step_dev_lsb": 0.20, "step_fast_lsb": 0.40,
                                     "step_vdd18_lsb": 0.20}, abs=1e-6)
    _, edges = supply.step_edges(supply.read_waveform(CASES / "steps_base.txt"))
    assert [round(edge.duration * 1e9, 3) for edge in edges] == [10, 10, 100, 100, 10, 10]
    assert [round(edge.change * 1e3, 3) for edge in edges] == [100, -100, 100, -100, 100, -100]


def test_an_8ua_step_reads_one_lsb():
    figures = step_figures("steps_8ua.txt")
    assert figures["step_vdd5_up_lsb"] == pytest.approx(1.0, abs=1e-6)
    assert figures["step_vdd5_down_lsb"] == pytest.approx(1.0, abs=1e-6)
    assert figures["step_dev_lsb"] == pytest.approx(1.0, abs=1e-6)
    assert figures["step_vdd18_up_lsb"] < 1e-6


def test_just_inside_and_just_past_the_step_row():
    limit = step_limit()
    assert step_figures("steps_inside_limit.txt")["step_dev_lsb"] < limit
    assert step_figures("steps_past_limit.txt")["step_dev_lsb"] > limit


def test_just_inside_and_just_past_the_vdd18_row():
    limit = vdd18_row_limit()
    inside = step_figures("steps_vdd18_inside_row.txt")
    past = step_figures("steps_vdd18_past_row.txt")
    print(f"vdd18 row {limit} LSB: inside {inside['step_vdd18_lsb']:.6f}, past {past['step_vdd18_lsb']:.6f}")
    assert inside["step_vdd18_lsb"] == pytest.approx(0.0499, abs=1e-6) and inside["step_vdd18_lsb"] < limit
    assert past["step_vdd18_lsb"] == pytest.approx(0.0501, abs=1e-6) and past["step_vdd18_lsb"] > limit


@pytest.mark.parametrize("case, worse", [
    ("steps_up_worse.txt", ["step_vdd18_up_lsb", "step_vdd5_up_lsb"]),
    ("steps_down_worse.txt", ["step_vdd18_down_lsb", "step_vdd5_down_lsb"]),
    ("steps_vdd5_worse.txt", ["step_vdd5_up_lsb", "step_vdd5_down_lsb"]),
    ("steps_vdd18_worse.txt", ["step_vdd18_up_lsb", "step_vdd18_down_lsb"]),
])
def test_the_worse_step_sets_the_figure(case, worse):
    figures = step_figures(case)
    assert figures["step_dev_lsb"] == pytest.approx(0.30, abs=1e-6)
    vdd18 = 0.30 if any(name.startswith("step_vdd18_") for name in worse) else 0.20
    assert figures["step_vdd18_lsb"] == pytest.approx(vdd18, abs=1e-6)
    for name in worse:
        assert figures[name] == pytest.approx(0.30, abs=1e-6)
    others = ["step_vdd18_up_lsb", "step_vdd18_down_lsb", "step_vdd5_up_lsb", "step_vdd5_down_lsb"]
    for name in set(others) - set(worse):
        assert figures[name] == pytest.approx(0.20, abs=1e-6)


def test_fast_vdd5_edges_stay_out_of_the_row():
    figures = step_figures("steps_fast_large.txt")
    assert figures["step_fast_lsb"] == pytest.approx(3.0, abs=1e-6)
    assert figures["step_dev_lsb"] == pytest.approx(0.20, abs=1e-6)


@pytest.mark.parametrize("case, message", [
    ("steps_no_fast_down.txt", "no fast_vdd5_down edge"),
    ("steps_small_step.txt", "not a clean 100 mV step"),
    ("steps_no_edge.txt", "neither rail has an edge"),
    ("steps_overlap.txt", "starts inside"),
    ("steps_touching.txt", "no sample before the next edge"),
    ("steps_no_current.txt", "full-scale current 0 A"),
])
def test_bad_steps_fail(case, message):
    with pytest.raises(DataError, match=message):
        step_figures(case)


def test_a_ringing_fast_edge_is_refused():
    # A ring after the 10 ns vdd5 edge keeps the rail moving for about 1.1 us,
    # so the edge reads as a slow one and the fast kind is missing
    with pytest.raises(DataError, match="no fast_vdd5_up edge"):
        step_figures("steps_ringing.txt")


# Ripple

def test_an_8ua_sine_at_1mhz_reads_one_lsb():
    figures = ripple_figures("ripple_8ua.txt")
    assert figures["ripple_vdd18_1mhz_lsb"] == pytest.approx(1.0, abs=0.1)
    assert figures["ripple_lsb"] == figures["ripple_vdd18_1mhz_lsb"]
    for name, value in figures.items():
        if name not in ("ripple_vdd18_1mhz_lsb", "ripple_lsb"):
            assert value < 0.01, name


def test_a_1us_boxcar_reads_zero_at_1mhz():
    # Finding 2 of the design review: the same 1 LSB current through a 1 us
    # moving average prints about 0, so the check must read the raw current
    figures = ripple_figures("ripple_8ua_boxcar.txt")
    print(f"1 LSB at 1 MHz through a 1 us boxcar reads {figures['ripple_vdd18_1mhz_lsb']:.6f} LSB")
    assert figures["ripple_vdd18_1mhz_lsb"] < 0.05


def test_bursts_cover_whole_periods_without_their_ends():
    bursts = supply.ripple_bursts(supply.read_waveform(CASES / "ripple_8ua.txt"))
    assert [(burst.name, burst.periods) for burst in bursts] == [
        ("ripple_vdd5_100khz", 3), ("ripple_vdd18_100khz", 3), ("ripple_vdd5_1mhz", 8),
        ("ripple_vdd18_1mhz", 8), ("ripple_vdd5_10mhz", 18), ("ripple_vdd18_10mhz", 18)]
    for burst in bursts:
        assert burst.frequency * (burst.end - burst.start) == pytest.approx(burst.periods, rel=1e-9)
        assert burst.rail_amplitude == pytest.approx(50e-3, rel=0.01)


@pytest.mark.parametrize("dip, expected", [(-0.5e-3, [1.5e-6, 2.5e-6]), (-2e-3, [0.5e-6, 1.5e-6, 2.5e-6])])
def test_only_a_dip_past_the_band_arms_a_crossing(dip, expected):
    # A half-sine dip from 0.4 us runs straight into 3 periods of 1 MHz ripple
    # from 0.5 us, then the rail rests; the dip arms the burst's start only when
    # it goes below -1 mV
    time = [index * 5e-9 for index in range(1000)]
    deviation = []
    for t in time:
        if 0.4e-6 < t < 0.5e-6:
            deviation.append(dip * math.sin(2 * math.pi * 5e6 * (t - 0.4e-6)))
        elif 0.5e-6 <= t <= 3.5e-6:
            deviation.append(50e-3 * math.sin(2 * math.pi * 1e6 * (t - 0.5e-6)))
        else:
            deviation.append(0.0)
    groups = supply.upward_crossings(time, deviation)
    print(f"dip {dip * 1e3:.1f} mV: crossings at {[round(t * 1e6, 6) for group in groups for t in group]} us")
    assert len(groups) == 1
    assert groups[0] == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("crossings, expected", [
    ([1.0, 2.0, 3.0, 4.0, 5.4, 6.4], [[1.0, 2.0, 3.0, 4.0, 5.4, 6.4]]),
    ([1.0, 2.0, 3.0, 4.0, 5.6, 6.6], [[1.0, 2.0, 3.0, 4.0], [5.6, 6.6]]),
    ([0.1, 0.2, 0.3, 0.4, 1.4, 2.4, 3.4], [[0.1, 0.2, 0.3, 0.4], [1.4, 2.4, 3.4]]),
])
def test_a_long_gap_starts_a_new_burst(crossings, expected):
    assert supply.split_bursts([crossings]) == expected


@pytest.mark.xfail(strict=True, reason="without a rest between them, the gap rule joins a fast burst to a slow "
                                       "one that ends less than half a slow period before it; the bench's ideal "
                                       "rails rest between bursts, and the rest splits them")
def test_a_fast_burst_right_after_a_slow_one_without_rest():
    crossings = [1.0, 2.0, 3.0, 4.0, 5.2, 5.3, 5.4, 5.5]
    assert supply.split_bursts([crossings]) == [[1.0, 2.0, 3.0, 4.0], [5.2, 5.3, 5.4, 5.5]]


@pytest.mark.parametrize("case, worst, value", [
    ("ripple_vdd5_worse.txt", "ripple_vdd5_10mhz_lsb", 0.40),
    ("ripple_vdd18_worse.txt", "ripple_vdd18_10mhz_lsb", 0.32),
    ("ripple_100khz_worse.txt", "ripple_vdd5_100khz_lsb", 0.50),
    ("ripple_1mhz_worse.txt", "ripple_vdd18_1mhz_lsb", 0.50),
])
def test_the_worse_ripple_sets_the_figure(case, worst, value):
    figures = ripple_figures(case)
    assert figures[worst] == pytest.approx(value, abs=0.005)
    assert figures["ripple_lsb"] == figures[worst]


def test_bursts_close_together_on_one_rail_stay_apart():
    # 2 us after a 100 kHz burst a 10 MHz burst starts on the same rail; the
    # gap rule alone would join its first crossing to the slow burst
    figures = ripple_figures("ripple_close_bursts.txt")
    assert figures["ripple_vdd5_100khz_lsb"] == pytest.approx(0.10, abs=0.005)
    assert figures["ripple_vdd5_10mhz_lsb"] == pytest.approx(0.30, abs=0.005)


@pytest.mark.parametrize("case, message", [
    ("ripple_too_few_periods.txt", "too few periods"),
    ("ripple_rail_low.txt", "amplitude, not within 10%"),
    ("ripple_off_frequency.txt", "2.0000 MHz is not within 10%"),
    ("ripple_missing_burst.txt", "ripple_vdd18_10mhz 0 times"),
    ("ripple_twice.txt", "ripple_vdd5_1mhz 2 times"),
    ("ripple_both_rails.txt", "vdd18 moves during the vdd5 ripple"),
    ("ripple_no_current.txt", "is not positive"),
])
def test_bad_ripple_fails(case, message):
    with pytest.raises(DataError, match=message):
        ripple_figures(case)


# Files and the command

@pytest.mark.parametrize("case", BAD_FILES)
def test_bad_file_is_refused(case):
    with pytest.raises(DataError):
        supply.read_waveform(CASES / case)


@pytest.mark.parametrize("bench", ["steps", "ripple"])
@pytest.mark.parametrize("case", BAD_FILES)
def test_bad_file_returns_2(capsys, bench, case):
    status, figures, error = run_main(capsys, bench, "--data", str(CASES / case))
    assert status == 2
    assert error.startswith(f"supply {bench}: cannot decide:")
    assert not figures


@pytest.mark.parametrize("bench, case", [
    ("steps", "steps_no_fast_down.txt"), ("steps", "steps_small_step.txt"), ("steps", "steps_ringing.txt"),
    ("ripple", "ripple_too_few_periods.txt"), ("ripple", "ripple_rail_low.txt"),
    ("ripple", "ripple_off_frequency.txt"), ("ripple", "ripple_missing_burst.txt"),
])
def test_undecided_waveform_returns_2(capsys, bench, case):
    status, figures, error = run_main(capsys, bench, "--data", str(CASES / case))
    assert status == 2
    assert "cannot decide" in error
    assert not figures


def test_steps_command_prints_the_figures(capsys):
    status, figures, _ = run_main(capsys, "steps", "--data", str(CASES / "steps_base.txt"))
    assert status == 0
    assert list(figures) == [*(f"{kind}_lsb" for kind in supply.STEP_KINDS), "step_dev_lsb", "step_fast_lsb",
                             "step_vdd18_lsb", "full_scale_ua"]
    assert figures["step_dev_lsb"] == 0.2
    assert figures["full_scale_ua"] == 504.0


def test_ripple_command_prints_the_figures(capsys):
    status, figures, _ = run_main(capsys, "ripple", "--data", str(CASES / "ripple_8ua.txt"))
    assert status == 0
    assert len(figures) == 7
    assert figures["ripple_lsb"] == pytest.approx(1.0, abs=0.1)


def test_no_data_and_no_run_folder_returns_2(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    for bench in ("steps", "ripple"):
        status, figures, error = run_main(capsys, bench)
        assert status == 2
        assert "no --data and no SIGNOFF_DIR" in error


@pytest.mark.parametrize("bench, case, row", [("steps", "steps_base.txt", "step_dev_lsb"),
                                             ("ripple", "ripple_8ua.txt", "ripple_lsb")])
def test_post_script_reads_the_run_folder(tmp_path, bench, case, row):
    (tmp_path / supply.FILES[bench]).write_text((CASES / case).read_text())
    result = subprocess.run([sys.executable, "-m", "gimstimlib.checks.supply_figures", bench], cwd=ROOT,
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)), capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert all(line.startswith(f"supply {bench}: ") or " = " in line for line in lines)
    assert row in [line.split(" = ")[0] for line in lines if " = " in line]


def test_run_folder_without_the_file_returns_2(capsys, monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status, figures, error = run_main(capsys, "steps")
    assert status == 2
    assert "supply_steps.txt: no such file" in error
