# Planted level shifter lag fault

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULT = Path(__file__).parent / "faults" / "level_shifter_lag.patch"
UNTOUCHED = ("top_e1", "top_e2", "bot_e1")


def run(command, folder, env=None):
    print("running " + " ".join(str(part) for part in command))
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, env=env)
    if result.stdout.strip():
        print(result.stdout.rstrip())
    if result.stderr.strip():
        print(result.stderr.rstrip())
    return result


def copy_package(folder):
    shutil.copytree(ROOT / "gimstimlib", folder / "gimstimlib", ignore=shutil.ignore_patterns("__pycache__"))
    return folder


def hbridge_netlist(folder):
    """The hbridge schematic that the package copy in folder writes."""
    out = folder / "hbridge.spice"
    env = {**os.environ, "PYTHONPATH": str(folder)}
    result = run([sys.executable, "-m", "gimstimlib.netlists", "hbridge", "--out", str(out)], folder, env)
    assert result.returncode == 0, f"the netlist writer failed in {folder}"
    return out.read_text()


def shifter_lines(netlist, enable):
    return [line for line in netlist.splitlines() if line.startswith(f"x{enable}_")]


def test_fault_patch_says_it_is_a_test_bug():
    first = FAULT.read_text().splitlines()[0]
    print(f"first line of {FAULT.name}: {first}")
    assert first.startswith("Deliberate test bug")


def test_lag_stage_feeds_only_the_bot_e2_shifter(tmp_path):
    patch = shutil.which("patch")
    if patch is None:
        pytest.fail("patch is not on the PATH; install it (apt-get install patch)")

    print("\nclean copy of gimstimlib/: no lag stage")
    clean = hbridge_netlist(copy_package(tmp_path / "clean"))
    assert "xlag_" not in clean
    assert re.search(r"^xbot_e2_pdb bot_e2_latchb bot_e2 ", clean, re.MULTILINE)

    print(f"\ncopy of gimstimlib/ with {FAULT.name}: the bot_e2 shifter's input comes from the lag stage")
    faulted = copy_package(tmp_path / "faulted")
    applied = run([patch, "-p1", "--forward", "--batch", "-i", str(FAULT)], faulted)
    assert applied.returncode == 0, "the fault patch does not apply"
    lagged = hbridge_netlist(faulted)
    assert re.search(r"^xlag_pu bot_e2_slow bot_e2_lag_inb vdd18 vdd18 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ",
                     lagged, re.MULTILINE)
    assert re.search(r"^xlag_cap vss bot_e2_slow vss vss sky130_fd_pr__nfet_01v8 ", lagged, re.MULTILINE)
    assert re.search(r"^xbot_e2_pdb bot_e2_latchb bot_e2_slow ", lagged, re.MULTILINE)
    assert re.search(r"^xbot_e2_inn bot_e2_inb bot_e2_slow ", lagged, re.MULTILINE)

    print(f"shifters of {', '.join(UNTOUCHED)} unchanged")
    for enable in UNTOUCHED:
        assert shifter_lines(lagged, enable) == shifter_lines(clean, enable)
