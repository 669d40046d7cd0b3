# Quiescent bench against the plan's quiescent table

import itertools
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/stim_channel.toml"
DECK = ROOT / "benches" / "quiescent.sp"
LINE = re.compile(r"^quiescent tt: (.*)$", re.MULTILINE)
FIGURE = re.compile(r"(\w+)=([-+\d.eE]+)")
WINDOWS = ["idle", "cathodic", "interphase", "anodic"]

# Plan, Quiescent current: the reference counted once at 8 uA. The bias
# stack reads 4.06 uA at tt, 27 C, nominal rails in the sizing study's
# corner table (make sizing, bias uA column), and the bridge's gate rail
# 0.274 uA in the gate rail's table (bias nA column).
REFERENCE_UA = 8.0
BIAS_STACK_UA = 4.06
RAIL_BIAS_UA = 0.274
FULL_SCALE_UA = 63 * 8.0

# Half a unit of the fifth significant digit that signoff prints, on each
# of three added figures
PRINTED_UA = 0.002


@pytest.fixture(scope="module")
def figures():
    if not shutil.which("signoff"):
        pytest.fail("signoff is not on the PATH")
    if not (ROOT / "build" / "dcosim" / "sequencer.so").is_file():
        pytest.fail("build/dcosim/sequencer.so is missing; run make sequencer")
    if not (ROOT / "build" / "netlists" / "stim_channel.spice").is_file():
        pytest.fail("build/netlists/stim_channel.spice is missing; run make netlists")
    command = ["signoff", "sim", CONFIG, "quiescent", "--corner", "tt", "--schematic", "--samples", "0"]
    print("running " + " ".join(command))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    print(result.stdout)
    lines = LINE.findall(result.stdout)
    assert len(lines) == 1, f"quiescent tt lines found: {len(lines)}\n{result.stdout}{result.stderr}"
    found = {name: float(value) for name, value in FIGURE.findall(lines[0])}
    found["returncode"] = result.returncode
    return found


def test_row_holds_at_tt(figures):
    # signoff sim exits non-zero when the row fails; the branch tests below
    # still read the figures, so that a miscount shows where it is
    assert figures["returncode"] == 0, f"signoff sim exit {figures['returncode']}"


def test_reference_counted_once(figures):
    print(f"reference branch {figures['iq_ref_ua']:g} uA against {REFERENCE_UA:g} uA")
    assert figures["iq_ref_ua"] == pytest.approx(REFERENCE_UA, abs=0.01)


def test_vdd5_branch_is_the_bias_stack_and_the_gate_rail(figures):
    # Counted twice reads 8.7 uA, the electrode current left in reads 0.5 mA
    expected = BIAS_STACK_UA + RAIL_BIAS_UA
    print(f"vdd5 branch {figures['iq_vdd5_ua']:g} uA against the bias stack's and the gate rail's {expected:g} uA")
    assert figures["iq_vdd5_ua"] == pytest.approx(expected, abs=0.2)


def test_vdd18_branch_is_static(figures):
    # Only gates and the level shifters' input inverters hang on vdd18
    print(f"vdd18 branch {figures['iq_vdd18_ua']:g} uA")
    assert abs(figures["iq_vdd18_ua"]) < 0.05


@pytest.mark.parametrize("window", WINDOWS)
def test_window_is_the_hand_sum(figures, window):
    # An electrode current counted with its sign reads about 1 mA in one phase
    total = figures[f"iq_{window}_ua"]
    expected = REFERENCE_UA + BIAS_STACK_UA + RAIL_BIAS_UA
    print(f"{window} window {total:g} uA against {expected:g} uA")
    assert total == pytest.approx(expected, abs=0.3)


@pytest.mark.parametrize("phase", ["cathodic", "anodic"])
def test_pulse_ran_at_full_scale(figures, phase):
    electrode_ua = figures[f"{phase}_electrode"] * 1e6
    print(f"{phase} electrode current {electrode_ua:g} uA")
    assert electrode_ua == pytest.approx(FULL_SCALE_UA, rel=0.03)


def test_windows_follow_the_enables(figures):
    starts = [figures[f"{state}_start"] * 1e6 for state in WINDOWS] + [figures["anodic_end"] * 1e6]
    print("state changes at " + ", ".join(f"{start:.3f}" for start in starts) + " us")
    assert starts[0] == pytest.approx(100.0, abs=0.5)
    assert [b - a for a, b in zip(starts[1:], starts[2:])] == pytest.approx([160, 100, 160], abs=0.01)


def test_iq_is_the_largest_window(figures):
    largest = max(figures[f"iq_{window}_ua"] for window in WINDOWS)
    print(f"iq {figures['iq_ua']:g} uA, largest window {largest:g} uA")
    assert figures["iq_ua"] == pytest.approx(largest, abs=PRINTED_UA)


def test_iq_is_the_sum_of_its_branches(figures):
    branches = figures["iq_vdd5_ua"] + figures["iq_vdd18_ua"] + figures["iq_ref_ua"]
    print(f"iq {figures['iq_ua']:g} uA, branches add to {branches:g} uA")
    assert figures["iq_ua"] == pytest.approx(branches, abs=PRINTED_UA)


def test_cpu_time_printed(figures):
    print(f"cpu {figures['cpu_s']:g} s")
    assert figures["cpu_s"] > 0


# The deck's own control blocks, run by ngspice on set values

def deck_block(first, last):
    lines = DECK.read_text().splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith(first)]
    if len(starts) != 1:
        raise ValueError(f"{len(starts)} lines of {DECK.name} begin with {first!r}")
    ends = [index for index in range(starts[0], len(lines)) if lines[index].startswith(last)]
    if not ends:
        raise ValueError(f"no line of {DECK.name} after {first!r} begins with {last!r}")
    return lines[starts[0]:ends[0] + 1]


def run_control(values, block, workdir):
    deck = ["Quiescent control block on set values", "vdummy a 0 1", "rdummy a 0 1k", ".control", "op"]
    deck += [f"let {name} = {value!r}" for name, value in values.items()]
    deck += block + [".endc", ".end"]
    path = workdir / "block.sp"
    path.write_text("\n".join(deck) + "\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=workdir, capture_output=True, text=True,
                            timeout=60, env=environment)
    output = result.stdout + result.stderr
    printed = {name: float(value) for name, value in re.findall(r"^(\w+) = ([-+\d.eE]+)$", output, re.MULTILINE)}
    return result.returncode, output, printed


def selection_values(totals_ua):
    # Give each window its own vdd18 and reference figures, so that a
    # branch taken from the wrong window shows
    values = {}
    for index, (window, total) in enumerate(zip(WINDOWS, totals_ua)):
        vdd18 = 0.001 * (index + 1)
        reference = 8.0 + 0.01 * (index + 1)
        values[f"{window}_vdd5"] = (total - vdd18 - reference) * 1e-6
        values[f"{window}_vdd18"] = vdd18 * 1e-6
        values[f"{window}_ref"] = reference * 1e-6
    return values


SELECTION_CASES = [list(order) for order in itertools.permutations([12.0, 12.5, 13.0, 14.0])]
SELECTION_CASES += [[12.0, 12.001, 12.0, 12.0], [12.001, 12.0, 12.0, 12.0],
                    [12.0, 12.0, 12.0, 12.001], [12.0, 12.0, 12.001, 12.0]]


@pytest.mark.parametrize("totals", SELECTION_CASES, ids=lambda totals: "-".join(f"{t:g}" for t in totals))
def test_selection_takes_the_largest_window(tmp_path, totals):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on the PATH")
    block = deck_block("* Window totals in uA", "print iq_ua")
    values = selection_values(totals)
    code, output, printed = run_control(values, block, tmp_path)
    assert code == 0 and "rror" not in output, output
    window = WINDOWS[totals.index(max(totals))]
    print(f"totals {totals}: picked {printed['iq_ua']:g} uA, expected the {window} window")
    assert printed["iq_ua"] == pytest.approx(max(totals), abs=1e-9)
    for branch in ["vdd5", "vdd18", "ref"]:
        assert printed[f"iq_{branch}_ua"] == pytest.approx(values[f"{window}_{branch}"] * 1e6, abs=1e-9)
    for name, total in zip(WINDOWS, totals):
        assert printed[f"iq_{name}_ua"] == pytest.approx(total, abs=1e-9)


def test_selection_fails_on_a_missing_branch(tmp_path):
    block = deck_block("* Window totals in uA", "print iq_ua")
    values = selection_values([12.0, 13.0, 12.0, 12.0])
    del values["anodic_ref"]
    code, output, printed = run_control(values, block, tmp_path)
    print(output[-400:])
    assert re.search(r"^Error", output, re.MULTILINE)


GOOD_TIMES = {"idle_from": 105.05e-6, "cathodic_start": 120.5e-6, "cathodic_from": 125.5e-6,
              "interphase_start": 280.5e-6, "interphase_from": 285.5e-6, "anodic_start": 380.5e-6,
              "anodic_from": 385.5e-6, "anodic_end": 540.5e-6}
WINDOW_EDGES = [("idle_from", "cathodic_start"), ("cathodic_from", "interphase_start"),
                ("interphase_from", "anodic_start"), ("anodic_from", "anodic_end")]


def test_ordered_windows_pass(tmp_path):
    block = deck_block("* Stop on an empty window", "end")
    code, output, _ = run_control(GOOD_TIMES, block, tmp_path)
    assert code == 0 and "rror" not in output, output


@pytest.mark.parametrize("edges", WINDOW_EDGES, ids=[edges[0] for edges in WINDOW_EDGES])
def test_window_just_open_passes(tmp_path, edges):
    block = deck_block("* Stop on an empty window", "end")
    times = dict(GOOD_TIMES)
    times[edges[0]] = times[edges[1]] - 1e-9
    code, output, _ = run_control(times, block, tmp_path)
    print(f"{edges[0]} 1 ns before {edges[1]}: exit {code}")
    assert code == 0 and "rror" not in output, output


@pytest.mark.parametrize("edges", WINDOW_EDGES, ids=[edges[0] for edges in WINDOW_EDGES])
def test_empty_window_fails(tmp_path, edges):
    block = deck_block("* Stop on an empty window", "end")
    times = dict(GOOD_TIMES)
    times[edges[0]] = times[edges[1]]
    code, output, _ = run_control(times, block, tmp_path)
    print(f"{edges[0]} at {edges[1]}: exit {code}")
    assert code != 0
    assert "empty quiescent window" in output


@pytest.mark.parametrize("label", ["* Window totals in uA", "* Stop on an empty window"])
def test_deck_block_missing_fails(label):
    with pytest.raises(ValueError):
        deck_block(label + " garbled", "end")
