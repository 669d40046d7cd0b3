# DAC model check tests

import os
import re
import shlex
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from gimstimlib.checks import dac_model

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "dac_model"
CONFIG = ROOT / "signoff" / "stim_channel.toml"
FIGURE = re.compile(r"^model_dev_lsb = (\S+)$", re.MULTILINE)


def configuration():
    with open(CONFIG, "rb") as handle:
        return tomllib.load(handle)


def row_bounds():
    """The bounds of the dac_model row in signoff/stim_channel.toml."""
    row = next(row for row in configuration()["spec"] if row["name"] == "dac_model")
    return row["min"], row["max"]


def post_command():
    bench = next(bench for bench in configuration()["bench"] if bench["name"] == "dnl")
    return shlex.split(bench["post"])


def run_post(workdir):
    """The DNL bench's post script as signoff starts it: from the root, with SIGNOFF_DIR set."""
    command = post_command()
    if command[0] == "python3":
        command[0] = sys.executable
    env = dict(os.environ, SIGNOFF_DIR=str(workdir))
    return subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)


def figure_of(name, tmp_path):
    """Copy a case to a run folder, run the post script on it and return its figure."""
    shutil.copy(CASES / name, tmp_path / dac_model.DATA_FILE)
    result = run_post(tmp_path)
    print(f"{name}: exit {result.returncode}, {result.stdout.strip()} {result.stderr.strip()}")
    assert result.returncode == 0
    return float(FIGURE.search(result.stdout).group(1))


def within(value):
    low, high = row_bounds()
    return low <= value <= high


# Limit of the row

def test_just_inside_limit_passes(tmp_path):
    value = figure_of("inside_limit.txt", tmp_path)
    assert value == pytest.approx(0.49, abs=1e-6)
    assert within(value)


def test_just_past_limit_fails(tmp_path):
    value = figure_of("past_limit.txt", tmp_path)
    assert value == pytest.approx(0.51, abs=1e-6)
    assert not within(value)


def test_just_past_limit_below_zero_fails(tmp_path):
    value = figure_of("past_limit_low.txt", tmp_path)
    assert value == pytest.approx(-0.51, abs=1e-6)
    assert not within(value)


# Worst error in both orders

def test_worst_error_first():
    result = dac_model.check_file(CASES / "worst_first.txt")
    assert (result.worst_code, round(result.worst_lsb, 6)) == (20, -0.45)


def test_worst_error_last():
    result = dac_model.check_file(CASES / "worst_last.txt")
    assert (result.worst_code, round(result.worst_lsb, 6)) == (45, -0.45)


# Swapped bits

@pytest.mark.parametrize("name", ["swapped_bits_3_4.txt", "swapped_bits_3_4_reversed.txt"])
def test_swapped_bits_fail(name, tmp_path):
    result = dac_model.check_file(CASES / name)
    assert (result.worst_code, round(result.worst_lsb, 6)) == (8, 8.0)
    assert not within(figure_of(name, tmp_path))


# Bad inputs

@pytest.mark.parametrize("name", ["missing.txt", "empty.txt", "garbled.txt", "nan.txt", "short.txt",
                                  "two_columns.txt", "unit_zero.txt"])
def test_bad_data_file_fails(name, tmp_path):
    with pytest.raises(dac_model.DataError):
        dac_model.check_file(CASES / name)
    if (CASES / name).exists():
        shutil.copy(CASES / name, tmp_path / dac_model.DATA_FILE)
    result = run_post(tmp_path)
    print(f"{name}: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode == 2
    assert not FIGURE.search(result.stdout)


@pytest.mark.parametrize("unit", [0.0, -8e-6, float("nan")])
def test_bad_unit_current_fails(unit):
    currents, units = dac_model.read_currents(CASES / "inside_limit.txt")
    units[5] = unit
    with pytest.raises(dac_model.DataError):
        dac_model.compare(currents, units)


def test_no_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert dac_model.main([]) == 2
    assert "model_dev_lsb" not in capsys.readouterr().out


# Bench at tt against the hand calculation

@pytest.fixture(scope="module")
def bench_at_tt():
    if not shutil.which("signoff"):
        pytest.fail("signoff is not on the PATH")
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), "dnl", "--corner", "tt",
               "--schematic", "--samples", "0"]
    print("running " + " ".join(command))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    folder = re.search(r"runs in (\S+)", result.stdout)
    assert folder, "signoff sim named no run folder"
    data = ROOT / folder.group(1) / "dnl" / "tt" / dac_model.DATA_FILE
    line = next((line for line in result.stdout.splitlines() if line.startswith("dnl tt:")), "")
    figures = dict(re.findall(r"(\w+)=([-+\d.eE]+)", line))
    return {name: float(value) for name, value in figures.items()}, dac_model.read_currents(data)


def test_bench_matches_hand_calculation(bench_at_tt):
    # LSB 8 uA and full scale 63 x 8 uA = 504 uA. A 3 % window catches a
    # factor of 2, and the single-bit codes catch a swapped bit.
    figures, (currents, units) = bench_at_tt
    print(f"lsb_ua = {figures['lsb_ua']:g}, fs_ua = {figures['fs_ua']:g}, unit = {units[0] * 1e6:g} uA")
    assert figures["lsb_ua"] == pytest.approx(8.0, rel=0.03)
    assert figures["fs_ua"] == pytest.approx(504.0, rel=0.03)
    for bit in range(6):
        assert currents[1 << bit] == pytest.approx((1 << bit) * 8e-6, rel=0.03), f"bit {bit}"
    assert abs(currents[0]) < 0.01 * 8e-6
    assert all(unit == pytest.approx(8e-6, rel=0.03) for unit in units)


def test_bench_prints_the_model_figure(bench_at_tt):
    figures, (currents, units) = bench_at_tt
    result = dac_model.compare(currents, units)
    assert figures["model_dev_lsb"] == pytest.approx(result.worst_lsb, abs=1e-5)
    assert within(figures["model_dev_lsb"])
