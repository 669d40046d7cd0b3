# Charge bench against hand figures

import math
import shutil
import subprocess
from pathlib import Path

import pytest

from gimstimlib.compare import runs

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/stim_channel.toml"

# 504 uA and 256 uA for 160 us (plan, Current and charge)
FULL_SCALE_NC = 80.64
CODE_32_NC = 40.96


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
    assert sorted(found) == ["tt", "tt use_10k=1"], f"runs found: {sorted(found)}"
    return found


def test_full_scale_charges(results):
    figures = results["tt"]
    print(f"3.7 kOhm: {figures['q_cathodic_nc']:g} nC and {figures['q_anodic_nc']:g} nC")
    assert figures["q_cathodic_nc"] == pytest.approx(FULL_SCALE_NC, rel=0.01)
    assert figures["q_anodic_nc"] == pytest.approx(FULL_SCALE_NC, rel=0.01)


def test_code_32_charges(results):
    figures = results["tt use_10k=1"]
    print(f"10 kOhm: {figures['q_cathodic_10k_nc']:g} nC and {figures['q_anodic_10k_nc']:g} nC")
    assert figures["q_cathodic_10k_nc"] == pytest.approx(CODE_32_NC, rel=0.01)
    assert figures["q_anodic_10k_nc"] == pytest.approx(CODE_32_NC, rel=0.01)


@pytest.mark.parametrize("run, suffix", [("tt", ""), ("tt use_10k=1", "_10k")])
def test_mismatch_is_the_printed_charges(results, run, suffix):
    figures = results[run]
    cathodic, anodic = figures[f"q_cathodic{suffix}_nc"], figures[f"q_anodic{suffix}_nc"]
    expected = 100 * abs(cathodic - anodic) / ((cathodic + anodic) / 2)

    # signoff prints five significant digits, so each charge is rounded by up to half of the fifth
    rounding = 10 ** (math.floor(math.log10(cathodic)) - 4) / 2
    tolerance = 100 * 2 * rounding / ((cathodic + anodic) / 2)
    print(f"{run}: {figures[f'mismatch{suffix}_pct']:g} % printed, {expected:g} % from the printed charges, "
          f"within {tolerance:.4f} %")
    assert figures[f"mismatch{suffix}_pct"] == pytest.approx(expected, abs=tolerance)


@pytest.mark.parametrize("run, suffix, capacitance", [("tt", "", 240e-9), ("tt use_10k=1", "_10k", 100e-9)])
def test_capacitor_ends_the_cathodic_phase_at_its_charge(results, run, suffix, capacitance):
    # The load starts discharged, so the cathodic phase leaves -Q/C on it
    figures = results[run]
    expected = -figures[f"q_cathodic{suffix}_nc"] * 1e-9 / capacitance
    print(f"{run}: {figures[f'capacitor_cathodic{suffix}_v']:g} V against {expected:g} V")
    assert figures[f"capacitor_cathodic{suffix}_v"] == pytest.approx(expected, rel=0.01)


def test_plateau_times_phase_is_the_charge(results):
    # 160 us of the plateau current, within the charge of the edges
    figures = results["tt"]
    assert figures["cathodic_ua"] * 160e-3 == pytest.approx(figures["q_cathodic_nc"], rel=0.002)
    assert figures["anodic_ua"] * 160e-3 == pytest.approx(figures["q_anodic_nc"], rel=0.002)


def test_cross_check_ran_on_both_loads(results):
    for run in ("tt", "tt use_10k=1"):
        assert 0 <= results[run]["crosscheck_dev_pct"] < 0.005
