# Charge cross-check

import importlib.util
import math
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from gimstimlib.checks import charge_crosscheck as crosscheck

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "charge_crosscheck"


def row_bound(name):
    rows = tomllib.loads((ROOT / "signoff" / "stim_channel.toml").read_text())["spec"]
    return next(row["max"] for row in rows if row["name"] == name)


def deviations(case, load="3k7"):
    found = crosscheck.phases(crosscheck.read_waveform(CASES / case), crosscheck.LOADS[load])
    for phase in found:
        print(f"{case}: {phase.name} {phase.integral * 1e9:.5f} nC from the current, "
              f"{phase.capacitor * 1e9:.5f} nC from the capacitor, {phase.deviation_pct:.6f} %")
    return {phase.name: phase.deviation_pct for phase in found}


def run(*arguments, env=None):
    result = subprocess.run([sys.executable, "-m", "gimstimlib.checks.charge_crosscheck", *arguments],
                            cwd=ROOT, capture_output=True, text=True, env=env)
    print(result.stdout + result.stderr)
    return result


def test_committed_cases_are_the_generator_output(tmp_path):
    spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    module.main(tmp_path)
    written = sorted(path.name for path in tmp_path.iterdir())
    assert written == sorted(path.name for path in CASES.glob("*.txt"))
    for name in written:
        assert (tmp_path / name).read_bytes() == (CASES / name).read_bytes(), name


def test_exact_pulse_agrees():
    for phase, value in deviations("exact_3k7.txt").items():
        assert value < 1e-4, phase


def test_hand_charge_of_the_exact_pulse():
    # 504 uA for 160 us; the linear edge that starts a phase adds what the one that ends it takes
    found = crosscheck.phases(crosscheck.read_waveform(CASES / "exact_3k7.txt"), crosscheck.LOADS["3k7"])
    for phase in found:
        assert phase.integral == pytest.approx(504e-6 * 160e-6, rel=1e-9)


def test_faradaic_term_is_needed_for_the_10k_load():
    bound = row_bound("charge_crosscheck_10k")
    with_term = deviations("exact_10k.txt", "10k")
    assert max(with_term.values()) < 1e-4
    without = crosscheck.phases(crosscheck.read_waveform(CASES / "exact_10k.txt"),
                                crosscheck.Load(100e-9, math.inf))
    worst = max(phase.deviation_pct for phase in without)
    print(f"10 kOhm load without its 10 MOhm: {worst:.6f} % against the row's {bound} %")
    assert worst > bound


def test_just_inside_and_just_past_the_bound():
    bound = row_bound("charge_crosscheck")
    assert max(deviations("inside_bound.txt").values()) < bound
    assert max(deviations("past_bound.txt").values()) > bound


@pytest.mark.parametrize("case, worse", [("cathodic_worse.txt", "cathodic"), ("anodic_worse.txt", "anodic")])
def test_the_worse_phase_sets_the_figure(case, worse):
    result = run("--data", str(CASES / case), "--load", "3k7")
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures["crosscheck_dev_pct"]) == pytest.approx(0.004, abs=1e-6)
    assert float(figures[f"crosscheck_{worse}_pct"]) == pytest.approx(0.004, abs=1e-6)


@pytest.mark.parametrize("case", ["empty.txt", "truncated.txt", "truncated_at_line_end.txt", "garbled.txt",
                                  "no_header.txt", "nan.txt", "time_back.txt", "no_anodic.txt", "short_row.txt",
                                  "absent.txt"])
def test_bad_waveform_fails(case):
    result = run("--data", str(CASES / case), "--load", "3k7")
    assert result.returncode == 2
    assert "cannot decide" in result.stderr
    assert "crosscheck_dev_pct" not in result.stdout


@pytest.mark.parametrize("names", [[], ["charge_3k7.txt", "charge_10k.txt"]])
def test_run_folder_needs_exactly_one_waveform(tmp_path, names):
    for name in names:
        (tmp_path / name).write_text((CASES / "exact_3k7.txt").read_text())
    result = run(env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert result.returncode == 2


def test_run_folder_names_the_load(tmp_path):
    (tmp_path / "charge_10k.txt").write_text((CASES / "exact_10k.txt").read_text())
    result = run(env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert result.returncode == 0
    assert "10k load" in result.stdout


def test_data_without_load_fails():
    assert run("--data", str(CASES / "exact_3k7.txt")).returncode == 2


def test_anodic_window_ends_before_a_shorting_window():
    # The residual bench's waveform runs on through shorting; current after the
    # anodic window's end must not count, and a file that stops short of it fails
    waveform = crosscheck.read_waveform(CASES / "exact_3k7.txt")
    clean = crosscheck.phases(waveform, crosscheck.LOADS["3k7"])
    extended = {name: list(column) for name, column in waveform.items()}
    for step in range(1, 101):
        extended["time"].append(waveform["time"][-1] + step * 2e-6)
        extended["electrode"].append(-50e-6)
        extended["capacitor"].append(waveform["capacitor"][-1] + step * 2e-6 * 50e-6 / 240e-9)
        extended["bottom_e1"].append(0.0)
        extended["bottom_e2"].append(0.0)
    found = crosscheck.phases(extended, crosscheck.LOADS["3k7"])
    for before, after in zip(clean, found):
        print(f"{before.name}: {before.integral * 1e9:.6f} nC, {after.integral * 1e9:.6f} nC with shorting after it")
        assert after.integral == pytest.approx(before.integral, rel=1e-12)

    # The exact pulse's anodic enable falls at 461 us and the file ends at 466 us
    short = {name: [value for time, value in zip(waveform["time"], column) if time <= 465e-6]
             for name, column in waveform.items()}
    with pytest.raises(crosscheck.DataError):
        crosscheck.phases(short, crosscheck.LOADS["3k7"])
