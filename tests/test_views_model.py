# Behavioural model of the channel

import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from gimstimlib import spice
from gimstimlib.netlists import CHANNEL_PORTS

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "views" / "stim_channel.va"
CONFIG = ROOT / "signoff" / "stim_channel.toml"
BUILT = ROOT / "build" / "views" / "stim_channel.osdi"
MODEL_ROWS = {"model_charge": 0.5, "model_current": 0.25, "model_end_voltage": 10}
MODEL_CORNERS = ["tt", "ss_hot_low", "ff_cold_high"]
LOG_FIGURE = re.compile(r"^(\w+)\s*=\s*([-+]?\d[\d.]*(?:[eE][-+]?\d+)?)\b", re.MULTILINE)

# Cathodic path (bot_e1, top_e2) or anodic path (top_e1, bot_e2) at one
# code, into 3.7 kOhm, with the meter's current positive from the load into e1
ALONE = """Model alone
.model channel stim_channel
nmodel e1 e2 code5 code4 code3 code2 code1 code0 top_e1 top_e2 bot_e1 bot_e2 iref vdd5 vdd18 0 channel
vsupply5 vdd5 0 5
vsupply18 vdd18 0 1.8
iref 0 iref 8u
rload e2 load 3.7k
vmeter load e1 0
{sources}
.control
{load}
op
print i(vmeter)
.endc
.end
"""


def parameter(name):
    """A parameter's default in the model's source."""
    match = re.search(rf"parameter\s+real\s+{name}\s*=\s*([-+\deE.]+)", SOURCE.read_text())
    assert match, f"{SOURCE} has no parameter {name}"
    return float(match.group(1))


def sources(code, phase):
    on = {"cathodic": ("bot_e1", "top_e2"), "anodic": ("top_e1", "bot_e2")}[phase]
    lines = [f"vcode{bit} code{bit} 0 {1.8 * (code >> bit & 1):g}" for bit in range(6)]
    lines += [f"v{pin} {pin} 0 {1.8 if pin in on else 0:g}" for pin in ("top_e1", "top_e2", "bot_e1", "bot_e2")]
    return "\n".join(lines)


def current(osdi, workdir, code, phase):
    """The electrode current from the load into e1, from an op of the model alone."""
    load = f"pre_osdi {osdi}" if osdi else ""
    deck = ALONE.format(sources=sources(code, phase), load=load)
    output = spice.run(deck, workdir, name=f"code{code}_{phase}")
    match = re.search(r"i\(vmeter\)\s*=\s*([-+\deE.]+)", output)
    assert match, f"no meter current in the output of code {code}, {phase}"
    return float(match.group(1))


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    if not shutil.which("openvaf"):
        pytest.fail("openvaf is not on the PATH")
    path = tmp_path_factory.mktemp("views") / "stim_channel.osdi"
    print(f"compiling {SOURCE.name} into {path}")
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert path.is_file()
    return path


def test_ports_are_the_subcircuits():
    ports = re.search(r"module\s+stim_channel\s*\(([^)]*)\)", SOURCE.read_text())
    assert ports, "no module stim_channel"
    assert ports.group(1).replace(",", " ").split() == CHANNEL_PORTS


def test_model_compiles(osdi):
    assert osdi.stat().st_size > 0


@pytest.mark.parametrize("code", [1, 32])
def test_code_current_is_code_times_lsb(osdi, tmp_path, code):
    expected = code * parameter("lsb")
    measured = current(osdi, tmp_path, code, "cathodic")
    print(f"code {code}: {measured * 1e6:.4f} uA against {expected * 1e6:.4f} uA")
    assert measured == pytest.approx(expected, rel=0.01)


def test_cathodic_current_flows_from_e2_into_e1(osdi, tmp_path):
    cathodic = current(osdi, tmp_path, 32, "cathodic")
    anodic = current(osdi, tmp_path, 32, "anodic")
    print(f"from the load into e1: cathodic {cathodic * 1e6:.3f} uA, anodic {anodic * 1e6:.3f} uA")
    assert cathodic > 0
    assert anodic == pytest.approx(-cathodic, rel=1e-3)


def test_model_without_its_compiled_file_fails(tmp_path):
    with pytest.raises(RuntimeError):
        current(None, tmp_path, 32, "cathodic")


def test_rows_and_fault_name_the_model_bench():
    config = tomllib.loads(CONFIG.read_text())
    assert "build/views/stim_channel.osdi" in config["spice"]["osdi"]
    rows = {row["name"]: row for row in config["spec"] if row["name"] in MODEL_ROWS}
    assert sorted(rows) == sorted(MODEL_ROWS)
    for name, row in rows.items():
        assert row["figure"].startswith("model.")
        assert row["max"] == MODEL_ROWS[name]
        assert row["corners"] == MODEL_CORNERS
    fault = next(entry for entry in config["fault"] if entry["name"] == "model_anodic_polarity")
    assert fault["fails"].removeprefix("spec:") in MODEL_ROWS
    assert "deliberate test bug" in (ROOT / fault["patch"]).read_text().splitlines()[0].lower()


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    if not shutil.which("signoff"):
        pytest.fail("signoff is not on the PATH")
    if not BUILT.is_file():
        pytest.fail(f"{BUILT.relative_to(ROOT)} is missing; run make views")
    out = tmp_path_factory.mktemp("model_bench")
    command = ["signoff", "sim", "signoff/stim_channel.toml", "model", "--corner", "tt", "--schematic",
               "--samples", "0", "--out", str(out)]
    print("running " + " ".join(command))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    print(result.stdout)
    logs = list(out.glob("spec/model/tt/run.log"))
    assert len(logs) == 1, f"run logs found: {logs}\n{result.stdout}{result.stderr}"
    # Read each first number after a name, so that measures with from= and to= count too
    return {name: float(value) for name, value in LOG_FIGURE.findall(logs[0].read_text())}


def test_printed_differences_are_the_largest(bench):
    currents = [abs(bench[f"model_code{code}"] - bench[f"code{code}"]) / 8e-6 for code in (1, 31, 32, 63)]
    charges = [100 * abs(bench[f"model_q_{phase}_nc"] - bench[f"q_{phase}_nc"]) / bench[f"q_{phase}_nc"]
               for phase in ("cathodic", "anodic")]
    voltages = [1000 * abs(bench[f"model_{phase}_{pin}"] - bench[f"{phase}_{pin}"])
                for phase in ("cathodic", "anodic") for pin in ("e1", "e2")]
    print(f"currents {currents} LSB, charges {charges} %, voltages {voltages} mV")
    assert bench["current_diff_lsb"] == pytest.approx(max(currents), rel=1e-6)
    assert bench["charge_diff_pct"] == pytest.approx(max(charges), rel=1e-6)
    assert bench["end_voltage_diff_mv"] == pytest.approx(max(voltages), rel=1e-6)


def test_both_phases_carry_full_scale(bench):
    for prefix in ("", "model_"):
        for phase in ("cathodic", "anodic"):
            charge = bench[f"{prefix}q_{phase}_nc"]
            print(f"{prefix}q_{phase}_nc = {charge:g}")
            assert charge == pytest.approx(63 * 8e-6 * 160e-6 * 1e9, rel=0.01)
