# Charge bench against hand figures

import shutil
import subprocess
from pathlib import Path

import pytest

from charge_figures import check_capacitor, check_mismatch, check_plateau
from gimstimlib.compare import runs

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/stim_channel.toml"

# 504 uA for 160 us (plan, Current and charge)
FULL_SCALE_NC = 80.64


@pytest.fixture(scope="module")
def results():
    if not shutil.which("signoff"):
        pytest.fail("signoff is not on the PATH")
    if not (ROOT / "build" / "dcosim" / "sequencer.so").is_file():
        pytest.fail("build/dcosim/sequencer.so is missing; run make sequencer")
    command = ["signoff", "sim", CONFIG, "charge", "--corner", "tt", "--schematic", "--samples", "0"]
    print("running " + " ".join(command))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=900)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    found = runs(result.stdout, "charge", "tt")
    assert sorted(found) == ["tt"], f"runs found: {sorted(found)}"
    return found["tt"]


def test_full_scale_charges(results):
    print(f"3.7 kOhm: {results['q_cathodic_nc']:g} nC and {results['q_anodic_nc']:g} nC")
    assert results["q_cathodic_nc"] == pytest.approx(FULL_SCALE_NC, rel=0.01)
    assert results["q_anodic_nc"] == pytest.approx(FULL_SCALE_NC, rel=0.01)


def test_mismatch_is_the_printed_charges(results):
    check_mismatch(results, "")


def test_capacitor_ends_the_cathodic_phase_at_its_charge(results):
    check_capacitor(results, "", 240e-9)


def test_plateau_times_phase_is_the_charge(results):
    check_plateau(results, "")


def test_cross_check_ran(results):
    assert 0 <= results["crosscheck_dev_pct"] < 0.005
