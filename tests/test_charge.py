# Charge bench against hand figures

import math
import shutil
import subprocess
from pathlib import Path

import pytest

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
    cathodic, anodic = results["q_cathodic_nc"], results["q_anodic_nc"]
    expected = 100 * abs(cathodic - anodic) / ((cathodic + anodic) / 2)

    # signoff prints five significant digits, so each charge is rounded by up to half of the fifth
    rounding = 10 ** (math.floor(math.log10(cathodic)) - 4) / 2
    tolerance = 100 * 2 * rounding / ((cathodic + anodic) / 2)
    print(f"{results['mismatch_pct']:g} % printed, {expected:g} % from the printed charges, within {tolerance:.4f} %")
    assert results["mismatch_pct"] == pytest.approx(expected, abs=tolerance)


def test_capacitor_ends_the_cathodic_phase_at_its_charge(results):
    # The load starts discharged, so the cathodic phase leaves -Q/C on it
    expected = -results["q_cathodic_nc"] * 1e-9 / 240e-9
    print(f"{results['capacitor_cathodic_v']:g} V against {expected:g} V")
    assert results["capacitor_cathodic_v"] == pytest.approx(expected, rel=0.01)


def test_plateau_times_phase_is_the_charge(results):
    # 160 us of the plateau current, within the charge of the edges
    assert results["cathodic_ua"] * 160e-3 == pytest.approx(results["q_cathodic_nc"], rel=0.002)
    assert results["anodic_ua"] * 160e-3 == pytest.approx(results["q_anodic_nc"], rel=0.002)


def test_cross_check_ran(results):
    assert 0 <= results["crosscheck_dev_pct"] < 0.005
