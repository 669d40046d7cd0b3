# Pulse bench against hand figures

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/stim_channel.toml"
LINE = re.compile(r"^pulse tt amplitude=(\d+)(?:\.0)?: (.*)$", re.MULTILINE)

# LSB 8 uA; 63 x 8 uA for 160 us is 80.64 nC
LSB_UA = 8.0
FULL_SCALE_CHARGE_NC = 80.64


@pytest.fixture(scope="module")
def pulses():
    if not shutil.which("signoff"):
        pytest.fail("signoff is not on the PATH")
    if not (ROOT / "build" / "dcosim" / "sequencer.so").is_file():
        pytest.fail("build/dcosim/sequencer.so is missing; run make sequencer")
    command = ["signoff", "sim", CONFIG, "pulse", "--corner", "tt", "--schematic", "--samples", "0",
               "--at", "amplitude=1,32,63"]
    print("running " + " ".join(command))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    found = {}
    for amplitude, figures in LINE.findall(result.stdout):
        found[int(amplitude)] = {name: float(value) for name, value in re.findall(r"(\w+)=([-+\d.eE]+)", figures)}
    assert sorted(found) == [1, 32, 63], f"runs found: {sorted(found)}"
    return found


@pytest.mark.parametrize("amplitude", [1, 32])
def test_amplitude_gives_its_current(pulses, amplitude):
    # A reversed bit order reads 256 uA for amplitude 1 and 8 uA for 32
    figures = pulses[amplitude]
    print(f"amplitude {amplitude}: {figures['cathodic_ua']:g} uA cathodic, {figures['anodic_ua']:g} uA anodic")
    assert figures["amplitude"] == amplitude
    assert figures["cathodic_ua"] == pytest.approx(amplitude * LSB_UA, rel=0.03)
    assert figures["anodic_ua"] == pytest.approx(amplitude * LSB_UA, rel=0.03)


def test_full_scale_charge(pulses):
    figures = pulses[63]
    print(f"full scale: {figures['q_cathodic_nc']:g} nC cathodic, {figures['q_anodic_nc']:g} nC anodic")
    assert figures["q_cathodic_nc"] == pytest.approx(FULL_SCALE_CHARGE_NC, rel=0.01)
    assert figures["q_anodic_nc"] == pytest.approx(FULL_SCALE_CHARGE_NC, rel=0.01)


@pytest.mark.parametrize("amplitude", [1, 32, 63])
def test_phase_widths(pulses, amplitude):
    figures = pulses[amplitude]
    print(f"amplitude {amplitude}: {figures['cathodic_us']:g} us, {figures['interphase_us']:g} us, "
          f"{figures['anodic_us']:g} us")
    assert figures["cathodic_us"] == pytest.approx(160, abs=1)
    assert figures["interphase_us"] == pytest.approx(100, abs=1)
    assert figures["anodic_us"] == pytest.approx(160, abs=1)
