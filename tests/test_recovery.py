# Recovery bench against hand figures

import math
import shutil
import subprocess
from pathlib import Path

import pytest

from gimstimlib.compare import runs

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/stim_channel.toml"
OUT = ROOT / "build" / "test" / "recovery"

# Each top switch drops 25.7 mV at 504 uA at tt (gimstimlib/sizing/README.md)
TOP_SWITCH = 25.7e-3 / 504e-6

# Loads (plan, Electrode loads) and the codes of the reset scenarios
LOADS = {1: (3.7e3, 240e-9, 63), 2: (10e3, 100e-9, 38)}
UNIT = 8e-6

# Windows in clock periods of 1 us, and the cathodic phase up to the reset
SHORTING = 1000e-6
RESET_SHORTING = 5000e-6
CATHODIC = 159.8e-6
PRESET = 0.1


@pytest.fixture(scope="module")
def results():
    if not shutil.which("signoff"):
        pytest.fail("signoff is not on the PATH")
    if not (ROOT / "build" / "dcosim" / "sequencer.so").is_file():
        pytest.fail("build/dcosim/sequencer.so is missing; run make sequencer")
    command = ["signoff", "sim", CONFIG, "recovery", "--corner", "tt", "--schematic", "--out", str(OUT)]
    print("running " + " ".join(command))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=1800)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    found = runs(result.stdout, "recovery", "tt")
    assert sorted(found) == ["tt scenario=0", "tt scenario=1", "tt scenario=2"], f"runs found: {sorted(found)}"
    return {int(label.split("=")[1]): figures for label, figures in found.items()}


def test_preset_left_is_the_load_rc(results):
    figures = results[0]
    time_constant = (3.7e3 + 2 * TOP_SWITCH) * 240e-9
    expected = PRESET * math.exp(-SHORTING / time_constant) * 1e3
    print(f"preset: {figures['preset_start_mv']:.3f} mV at the start, {figures['preset_left_mv']:.3f} mV left, "
          f"{expected:.3f} mV by hand (time constant {time_constant * 1e3:.4f} ms), window {figures['window_us']:g} us")
    assert figures["preset_start_mv"] == pytest.approx(PRESET * 1e3, rel=0.001)
    assert figures["window_us"] == pytest.approx(SHORTING * 1e6, abs=0.01)
    assert figures["preset_left_mv"] == pytest.approx(expected, rel=0.03)


@pytest.mark.parametrize("scenario", [1, 2])
def test_reset_start_is_the_cathodic_charge(results, scenario):
    resistance, capacitance, code = LOADS[scenario]
    expected = code * UNIT * CATHODIC / capacitance * 1e3
    figures = results[scenario]
    print(f"scenario {scenario}: {figures['reset_start_mv']:.2f} mV after the reset, {expected:.2f} mV by hand")
    assert figures["reset_start_mv"] == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("scenario", [1, 2])
def test_reset_left_is_the_load_rc(results, scenario):
    # The 10 MOhm across the 10 kOhm load's capacitor shortens its time constant by 0.1 %
    resistance, capacitance, _ = LOADS[scenario]
    time_constant = (resistance + 2 * TOP_SWITCH) * capacitance
    figures = results[scenario]
    expected = figures["reset_start_mv"] * math.exp(-RESET_SHORTING / time_constant)
    print(f"scenario {scenario}: {figures['reset_left_mv']:.4f} mV left, {expected:.4f} mV by hand "
          f"(time constant {time_constant * 1e3:.4f} ms), window {figures['window_us']:g} us")
    assert figures["window_us"] == pytest.approx(RESET_SHORTING * 1e6, abs=0.01)
    assert figures["reset_left_mv"] == pytest.approx(expected, rel=0.05)
