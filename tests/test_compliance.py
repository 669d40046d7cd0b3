# Compliance check tests

import importlib.util
import os
import re
import shlex
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from gimstimlib.checks import compliance
from gimstimlib.sizing import SIZES

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "compliance"
CONFIG = ROOT / "signoff" / "stim_channel.toml"
LIMITS = ROOT / "signoff" / "stim_channel.limits.toml"
DECK = ROOT / "benches" / "compliance.sp"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
POST_FIGURES = {"fs_droop_pct", "droop_06_pct", "droop_25_pct", "sink_low_v", "sink_top_v",
                "points_in_range"}

# Sizing study at tt, MSB branch, sink at 0.8 V (plan, Sink headroom)
STUDY_MIRROR_MARGIN = 0.104
STUDY_CASCODE_VDSAT = 0.155


def load(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def droop_limit():
    row = next(row for row in load(LIMITS)["spec"] if row["name"] == "fs_droop")
    assert row["figure"] == "compliance.fs_droop_pct"
    return row["max"]


def post_command():
    bench = next(bench for bench in load(CONFIG)["bench"] if bench["name"] == "compliance")
    assert bench["deck"] == "benches/compliance.sp"
    return shlex.split(bench["post"])


def run_post(workdir):
    """The compliance bench's post script as signoff starts it: from the root, with SIGNOFF_DIR set."""
    command = post_command()
    if command[0] == "python3":
        command[0] = sys.executable
    env = dict(os.environ, SIGNOFF_DIR=str(workdir))
    return subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)


def run_case(name, tmp_path):
    """Copy a case to a run folder and run the post script on it."""
    if (CASES / name).exists():
        shutil.copy(CASES / name, tmp_path / compliance.DATA_FILE)
    result = run_post(tmp_path)
    print(f"{name}: exit {result.returncode}, {result.stdout.strip()} {result.stderr.strip()}")
    return result


def figures_of(name, tmp_path):
    result = run_case(name, tmp_path)
    assert result.returncode == 0
    found = {key: float(value) for key, value in FIGURE.findall(result.stdout)}
    assert set(found) == POST_FIGURES
    return found


def refused(name, tmp_path, reason):
    """The post script must exit 2 with the reason and print no figure."""
    result = run_case(name, tmp_path)
    assert result.returncode == 2
    assert reason in result.stderr
    assert not FIGURE.search(result.stdout)


# Committed cases

def test_cases_match_their_generator(tmp_path):
    spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    for name, text in module.cases().items():
        assert (CASES / name).read_text() == text, f"{name} differs from make_cases.py"
    assert (CASES / "empty.txt").read_text() == ""


# Points in range and the sweep's lowest sink voltage

def test_twenty_points_pass(tmp_path):
    found = figures_of("count_20.txt", tmp_path)
    assert found["points_in_range"] == 20
    assert (found["sink_low_v"], found["sink_top_v"]) == (0.4, 2.7)


def test_nineteen_points_fail(tmp_path):
    refused("count_19.txt", tmp_path, "19 points at or above 0.8 V, fewer than 20")


def test_lowest_just_above_08_fails(tmp_path):
    refused("lowest_above_08.txt", tmp_path, "never reaches 0.8 V")


def test_lowest_just_below_08_passes_that_check(tmp_path):
    # It reaches 0.8 V but stops short of 0.6 V, and fails there
    refused("lowest_below_08.txt", tmp_path, "never reaches 0.6 V (lowest 0.7999 V)")


def test_lowest_just_above_06_fails(tmp_path):
    refused("lowest_above_06.txt", tmp_path, "never reaches 0.6 V (lowest 0.6001 V)")


def test_lowest_just_below_06_passes(tmp_path):
    found = figures_of("lowest_below_06.txt", tmp_path)
    assert found["sink_low_v"] == pytest.approx(0.5999)


# Limit of the row

def test_just_inside_limit_passes(tmp_path):
    found = figures_of("inside_limit.txt", tmp_path)
    assert found["fs_droop_pct"] == pytest.approx(0.99, abs=1e-6)
    assert found["fs_droop_pct"] <= droop_limit()


def test_just_past_limit_fails(tmp_path):
    found = figures_of("past_limit.txt", tmp_path)
    assert found["fs_droop_pct"] == pytest.approx(1.01, abs=1e-6)
    assert found["fs_droop_pct"] > droop_limit()


# Largest current before and after the smallest

@pytest.mark.parametrize("name", ["max_first.txt", "max_last.txt"])
def test_spread_in_either_order(name, tmp_path):
    found = figures_of(name, tmp_path)
    expected = 100 * (505 - 500) / 505
    for figure in ("fs_droop_pct", "droop_06_pct", "droop_25_pct"):
        assert found[figure] == pytest.approx(expected, abs=1e-6), figure


# Bounds of the ranges

def test_bound_25(tmp_path):
    # 490 uA at 2.5 V counts below 2.5 V, 480 uA at 2.5001 V only from 0.8 V up
    found = figures_of("bound_25.txt", tmp_path)
    assert found["droop_25_pct"] == pytest.approx(2.0, abs=1e-6)
    assert found["fs_droop_pct"] == pytest.approx(4.0, abs=1e-6)


def test_bound_08(tmp_path):
    # 496 uA at 0.8 V counts, 450 uA at 0.7999 V only down to 0.6 V
    found = figures_of("bound_08.txt", tmp_path)
    assert found["fs_droop_pct"] == pytest.approx(0.8, abs=1e-6)
    assert found["droop_25_pct"] == pytest.approx(0.8, abs=1e-6)
    assert found["droop_06_pct"] == pytest.approx(10.0, abs=1e-6)
    assert found["points_in_range"] == 20


def test_bound_06(tmp_path):
    # 470 uA at 0.6 V counts down to 0.6 V, 300 uA at 0.5999 V nowhere
    found = figures_of("bound_06.txt", tmp_path)
    assert found["droop_06_pct"] == pytest.approx(6.0, abs=1e-6)
    assert found["fs_droop_pct"] == 0


# Bad inputs

@pytest.mark.parametrize("name, reason", [
    ("missing.txt", "no such file"),
    ("empty.txt", "empty"),
    ("truncated.txt", "cut short"),
    ("garbled.txt", "not a number"),
    ("nan.txt", "not 3 finite numbers"),
    ("missing_row.txt", "out of step"),
    ("no_header.txt", "first line"),
    ("two_scales.txt", "first line"),
    ("reversed_current.txt", "not positive"),
])
def test_bad_data_file_fails(name, reason, tmp_path):
    if name != "missing.txt":
        with pytest.raises(compliance.DataError):
            compliance.check_file(CASES / name)
    refused(name, tmp_path, reason)


def test_no_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert compliance.main([]) == 2
    assert "fs_droop_pct" not in capsys.readouterr().out


# Replicas in the deck against the sizing

def deck_device(name):
    """Model, W and L of one device line of the deck, refusing a finger count other than 1."""
    line = next((line for line in DECK.read_text().splitlines() if line.split()[:1] == [name]), None)
    assert line, f"{name} is not in {DECK.name}"
    fields = line.split()
    parameters = dict(field.split("=") for field in fields if "=" in field)
    assert parameters.keys() <= {"w", "l", "nf"}, line
    assert float(parameters.get("nf", 1)) == 1, line
    model = next(field for field in fields if field.startswith("sky130_fd_pr__"))
    return model.removeprefix("sky130_fd_pr__"), float(parameters["w"]), float(parameters["l"])


def test_mirror_replica_is_one_unit_finger():
    finger = SIZES.unit.finger
    print(f"unit finger {finger}")
    assert deck_device("xmirror_replica") == (finger.kind, finger.w, finger.l)


def test_cascode_replica_is_one_msb_cascode_finger():
    finger = SIZES.cascode_of(SIZES.bits - 1).finger
    print(f"MSB cascode finger {finger}")
    assert deck_device("xcascode_replica") == (finger.kind, finger.w, finger.l)


def test_deck_probes_the_msb_branch():
    text = DECK.read_text()
    msb = SIZES.bits - 1
    assert f"v(xdut.xdac.d{msb})" in text and f"v(xdut.xdac.c{msb})" in text


# Bench at tt on the schematic

@pytest.fixture(scope="module")
def bench_at_tt():
    if not shutil.which("signoff"):
        pytest.fail("signoff is not on the PATH")
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), "compliance", "--corner", "tt",
               "--schematic", "--samples", "0"]
    print("running " + " ".join(command))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    folder = re.search(r"runs in (\S+)", result.stdout)
    assert folder, "signoff sim named no run folder"
    data = ROOT / folder.group(1) / "compliance" / "tt" / compliance.DATA_FILE
    line = next((line for line in result.stdout.splitlines() if line.startswith("compliance tt:")), "")
    figures = {name: float(value) for name, value in re.findall(r"(\w+)=([-+\d.eE]+)", line)}
    return figures, data


def test_bench_prints_every_figure(bench_at_tt):
    figures, data = bench_at_tt
    expected = POST_FIGURES | {"fs_droop_meas_pct", "mirror_margin_v", "cascode_margin_v",
                               "mirror_vdsat", "cascode_vdsat", "cpu_s"}
    assert expected <= set(figures)
    assert figures["points_in_range"] >= compliance.MIN_POINTS
    assert figures["sink_low_v"] < compliance.SINK_LOW
    result = compliance.check_file(data)
    assert figures["fs_droop_pct"] == pytest.approx(result.fs_droop_pct, abs=1e-5)


def test_bench_spread_agrees_with_meas(bench_at_tt):
    figures, _ = bench_at_tt
    print(f"fs_droop_pct = {figures['fs_droop_pct']}, fs_droop_meas_pct = {figures['fs_droop_meas_pct']}")
    assert abs(figures["fs_droop_pct"] - figures["fs_droop_meas_pct"]) <= 0.01


def test_bench_headroom_matches_sizing_study(bench_at_tt):
    # The study holds the same DAC at code 63 with its sink at 0.8 V from a
    # source. Its table is rounded to 1 mV, and the bench reads the node
    # voltages by interpolation across a 50 mV sweep step. 2 mV allows both
    # and still catches the 9 mV switch drop of a probe on c5 for d5.
    figures, _ = bench_at_tt
    print(f"mirror_margin_v = {figures['mirror_margin_v']}, cascode_vdsat = {figures['cascode_vdsat']}")
    assert figures["mirror_margin_v"] == pytest.approx(STUDY_MIRROR_MARGIN, abs=0.002)
    assert figures["cascode_vdsat"] == pytest.approx(STUDY_CASCODE_VDSAT, abs=0.002)
    assert figures["cascode_margin_v"] > 0
