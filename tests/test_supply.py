# Supply bench against hand estimates

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from gimstimlib.compare import runs
from gimstimlib.netlists import device
from gimstimlib.sizing import SIZES

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/stim_channel.toml"
OUT = ROOT / "build" / "test" / "supply"

# Each step is 100 mV; vdd18 and the fast vdd5 edges take 10 ns (plan, Supply immunity)
STEP = 0.1
FAST_EDGE = 10e-9
SLOW_EDGE = 100e-9

# Node voltages in the phase at tt: the code switches sit near 0.33 V under
# 1.8 V gates, and e1 near 2.9 V (5 V less 1.86 V across 3.7 kOhm, the top
# switch and the load capacitor's charge by the fast steps)
SWITCH_NODE = 0.33
E1_NODE = 2.9

# Nets that a vdd5 step moves with e1: the other electrode, the rail, the open
# top switch's gate on e1, which sits at vdd5, and the DAC's p-channel gate,
# which follows it. The closed bottom switch's gate sits on the gate rail,
# which a 10 ns edge leaves still, so the switch holds the sink node too.
MOVING = {"e1", "e2", "vdd5", "xbridge_gate_top_e1", "xdac_pgate"}


@pytest.fixture(scope="module")
def bench():
    if not shutil.which("signoff"):
        pytest.fail("signoff is not on the PATH")
    command = ["signoff", "sim", CONFIG, "supply", "--corner", "tt", "--out", str(OUT)]
    print("running " + " ".join(command))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=900)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    found = runs(result.stdout, "supply", "tt")
    assert list(found) == ["tt"], f"runs found: {sorted(found)}"
    return found["tt"], OUT / "spec" / "supply" / "tt"


@pytest.fixture(scope="module")
def lsb(bench):
    figures, _ = bench
    return figures["full_scale_ua"] * 1e-6 / 63


@pytest.fixture(scope="module")
def electrode(bench):
    _, folder = bench
    return electrode_capacitance(folder)


def model_parameters(names):
    """Junction and overlap parameters of the 5 V nfet at tt, one value each over all bins."""
    path = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__nfet_g5v0d10v5__tt.pm3.spice"
    text = path.read_text()
    found = {}
    for name in names:
        values = set(re.findall(rf"^\+\s*{name}\s*=\s*(\S+)", text, re.M))
        assert len(values) == 1, f"{name}: {values}"
        found[name] = float(values.pop())
    return found


def channel_netlist(folder):
    text = (folder / "cells.spice").read_text()
    match = re.search(r"^\.subckt stim_channel .*?^\.ends", text, re.M | re.S)
    assert match, "no stim_channel in the run's cells"
    return match.group(0).splitlines()


def electrode_capacitance(folder):
    """Capacitance from e1 to nets that a fast vdd5 step leaves still, in F.

    Wiring from the extracted netlist, the n+ junctions on e1 at its voltage,
    and the gate overlap of nfets on e1 whose gates stay still.
    """
    kit = model_parameters(["cjs", "cjsws", "mjs", "mjsws", "pbs", "pbsws", "cgdo"])
    bottom = kit["cjs"] * (1 + E1_NODE / kit["pbs"]) ** -kit["mjs"]
    side = kit["cjsws"] * (1 + E1_NODE / kit["pbsws"]) ** -kit["mjsws"]
    wiring = junction = overlap = 0.0
    for line in channel_netlist(folder):
        fields = line.split()
        if line.startswith("C"):
            a, b, value = fields[1], fields[2], float(fields[3])
            if (a == "e1") != (b == "e1") and not {a, b} & (MOVING - {"e1"}):
                wiring += value
        elif line.startswith("X") and fields[5].endswith("nfet_g5v0d10v5"):
            drain, gate, source = fields[1:4]
            sizes = dict(field.split("=") for field in fields[6:] if "=" in field)
            for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
                if net == "e1":
                    junction += float(sizes[area]) * 1e-12 * bottom + float(sizes[perimeter]) * 1e-6 * side
                    if gate not in MOVING:
                        overlap += float(sizes["w"]) * 1e-6 * kit["cgdo"]
    print(f"e1: wiring {wiring * 1e15:.1f} fF, junctions {junction * 1e15:.1f} fF, overlap {overlap * 1e15:.1f} fF")
    return wiring + junction + overlap


def switch_gate_capacitance(folder):
    """Gate capacitance of the six code switches at tt, from an operating point, in F."""
    header = [line for line in (folder / "run.sp").read_text().splitlines()
              if line.startswith((".param MC", ".param corner", ".param process", ".param mismatch",
                                  ".include /", ".temp"))]
    deck = ["* code switch gate capacitance", *header, "vgate gate 0 1.8", f"vnode node 0 {SWITCH_NODE}"]
    for bit in range(SIZES.bits):
        deck.append(f"xs{bit} node gate node 0 {device(SIZES.switch_of(bit))}")
    deck += [".control", "op"]
    deck += [f"print @m.xs{bit}.msky130_fd_pr__nfet_01v8[cgg]" for bit in range(SIZES.bits)]
    deck += [".endc", ".end"]
    work = OUT / "gate"
    work.mkdir(parents=True, exist_ok=True)
    (work / "gate.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "gate.sp"], cwd=work, capture_output=True, text=True, timeout=300)
    values = [float(v) for v in re.findall(r"\[cgg\]\s*=\s*(\S+)", result.stdout)]
    assert result.returncode == 0 and len(values) == SIZES.bits, result.stdout + result.stderr
    print(f"code switches: cgg {', '.join(f'{v * 1e15:.1f}' for v in values)} fF, {sum(values) * 1e15:.1f} fF in all")
    return sum(values)


def compare(name, simulated, estimate, low, high):
    ratio = simulated / estimate
    print(f"{name}: {simulated:.4f} LSB simulated, {estimate:.4f} LSB by hand, ratio {ratio:.2f}, "
          f"allowed {low:g} to {high:g}")
    return low <= ratio <= high


def test_vdd18_step_is_the_code_switches_gate_charge(bench, lsb):
    # The gate charge flows through the cascodes into the sink node; the band
    # fails a bench that reads half or twice the estimate
    figures, folder = bench
    estimate = switch_gate_capacitance(folder) * STEP / FAST_EDGE / lsb
    for direction in ("up", "down"):
        assert compare(f"vdd18 {direction}", figures[f"step_vdd18_{direction}_lsb"], estimate, 0.7, 1.4)


def test_fast_vdd5_step_is_the_electrode_capacitance(bench, lsb, electrode):
    # The closed bottom switch works as a cascode with its gate on the gate
    # rail, so the sink node follows e1 by under a tenth (7 mV of 98 mV at tt in
    # a probe of the run) and the meter reads e1's own C dV/dt. The sink node's
    # share (a tenth of its 214 fF is 35 % of e1's 60 fF) and the bias path add
    # to it, so the bench must read more, but not 1.6 times as much.
    figures, _ = bench
    estimate = electrode * STEP / FAST_EDGE / lsb
    for direction in ("up", "down"):
        assert compare(f"fast vdd5 {direction}", figures[f"fast_vdd5_{direction}_lsb"], estimate, 1.0, 1.6)


@pytest.mark.xfail(reason="at 100 ns edges most of the deviation comes through the bias, not e1: the mirror gate "
                          "rises 0.06 mV at tt, about 0.3 uA through the mirror's 5.9 mS, and e1's C dV/dt "
                          "is a fifth of the simulated figure", strict=True)
def test_slow_vdd5_step_is_the_electrode_capacitance(bench, lsb, electrode):
    figures, _ = bench
    estimate = electrode * STEP / SLOW_EDGE / lsb
    for direction in ("up", "down"):
        assert compare(f"vdd5 {direction}", figures[f"step_vdd5_{direction}_lsb"], estimate, 0.7, 1.4)


def test_row_figures_are_the_largest(bench):
    figures, _ = bench
    steps = [figures[f"step_{rail}_{direction}_lsb"] for rail in ("vdd18", "vdd5") for direction in ("up", "down")]
    fast = [figures[f"fast_vdd5_{direction}_lsb"] for direction in ("up", "down")]
    assert figures["step_dev_lsb"] == pytest.approx(max(steps), abs=1e-4)
    assert figures["step_fast_lsb"] == pytest.approx(max(fast), abs=1e-4)
