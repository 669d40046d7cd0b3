# Residual bench against hand figures

import shutil
import subprocess
from pathlib import Path

import pytest

from charge_figures import check_capacitor, check_mismatch, check_plateau
from gimstimlib.compare import runs

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/stim_channel.toml"

# 256 uA for 160 us into the 10 kOhm load (plan, Current and charge)
CODE_32_NC = 40.96
LIMIT_MV = 5


@pytest.fixture(scope="module")
def results():
    if not shutil.which("signoff"):
        pytest.fail("signoff is not on the PATH")
    if not (ROOT / "build" / "dcosim" / "sequencer.so").is_file():
        pytest.fail("build/dcosim/sequencer.so is missing; run make sequencer")
    command = ["signoff", "sim", CONFIG, "residual", "--corner", "tt", "--schematic"]
    print("running " + " ".join(command))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=900)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    found = runs(result.stdout, "residual", "tt")
    assert sorted(found) == ["tt"], f"runs found: {sorted(found)}"
    return found["tt"]


def test_each_analysis_ran_its_load(results):
    # Full scale in the first analysis, code 32 in the second
    print(f"3.7 kOhm at {results['cathodic_3k7_ua']:g} uA, 10 kOhm at {results['cathodic_10k_ua']:g} uA")
    assert results["cathodic_3k7_ua"] == pytest.approx(63 * 8.0, rel=0.01)
    assert results["cathodic_10k_ua"] == pytest.approx(32 * 8.0, rel=0.01)


def test_residuals_are_small(results):
    # A pulse balanced to 0.03 % leaves about 0.1 mV, which shorting takes lower still
    for load in ("3k7", "10k"):
        print(f"{load}: {results[f'residual_{load}_mv']:g} mV")
        assert 0 <= results[f"residual_{load}_mv"] < LIMIT_MV


def test_code_32_charges(results):
    print(f"10 kOhm: {results['q_cathodic_10k_nc']:g} nC and {results['q_anodic_10k_nc']:g} nC")
    assert results["q_cathodic_10k_nc"] == pytest.approx(CODE_32_NC, rel=0.01)
    assert results["q_anodic_10k_nc"] == pytest.approx(CODE_32_NC, rel=0.01)


def test_mismatch_is_the_printed_charges(results):
    check_mismatch(results, "_10k")


def test_capacitor_ends_the_cathodic_phase_at_its_charge(results):
    check_capacitor(results, "_10k", 100e-9)


def test_plateau_times_phase_is_the_charge(results):
    check_plateau(results, "_10k")


def test_cross_check_ran(results):
    assert 0 <= results["crosscheck_dev_pct"] < 0.005
