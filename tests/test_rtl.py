# Sequencer RTL tests

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCHES = Path(__file__).parent / "rtl"
FAULT = Path(__file__).parent / "faults" / "sequencer_live_code.patch"
SHARED = ("sequencer_monitor.v", "sequencer_checker.v")
NAMES = ("pulse", "monitor", "checker", "amplitude", "start", "longest")
PASS_LINE = re.compile(r"^PASS: (\w+)$", re.MULTILINE)
FAIL_LINE = re.compile(r"^FAIL: .*$", re.MULTILINE)
WINDOW_LINE = re.compile(r"^reset window: (\d+) to (\d+) clock periods of shorting from rising edge (\d+) "
                         r"after the release of rst_n, in (\d+) recoveries; (\d+) start pulses in it ignored$",
                         re.MULTILINE)

# Durations in clock periods, and the longest that the 16-bit counter takes
DURATIONS = ("CATHODIC", "INTERPHASE", "ANODIC", "SHORTING", "RESET_SHORTING", "GAP")
RESET_SHORTING = 5000
LONGEST = 65536

# The RTL has no delays and no timescale of its own, so the warning that it
# inherits none is switched off; every bench file sets 1ns/1ps.
IVERILOG_FLAGS = ("-g2012", "-Wall", "-Wno-timescale")


def tool(name):
    """The path of a tool, or a failed test when it is not on the PATH."""
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on the PATH; install it (apt-get install {name})")
    return path


def run(command, folder):
    print("running " + " ".join(str(part) for part in command))
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if result.stdout.strip():
        print(result.stdout.rstrip())
    if result.stderr.strip():
        print(result.stderr.rstrip())
    return result


def overrides(top, parameters):
    return [f"-P{top}.{name}={value}" for name, value in (parameters or {}).items()]


def simulate(top, sources, folder, parameters=None):
    """Compile the sources with iverilog in a folder of their own and run them with vvp."""
    folder.mkdir(parents=True, exist_ok=False)
    image = folder / f"{top}.vvp"
    compiled = run([tool("iverilog"), *IVERILOG_FLAGS, *overrides(top, parameters), "-s", top, "-o", image,
                    *sources], folder)
    assert compiled.returncode == 0, f"iverilog failed on {top} (exit {compiled.returncode})"
    return run([tool("vvp"), "-n", image], folder)


def bench_sources(name, rtl):
    return [BENCHES / f"{name}_tb.v", *(BENCHES / shared for shared in SHARED), rtl / "sequencer.v"]


def run_bench(name, rtl, folder, parameters=None):
    return simulate(f"{name}_tb", bench_sources(name, rtl), folder, parameters)


def check_passed(result, top):
    """A bench passes only with a zero exit, its own PASS line and no FAIL line."""
    assert result.returncode == 0, f"{top} exited with {result.returncode}"
    assert PASS_LINE.findall(result.stdout) == [top], f"{top} printed no PASS line of its own"
    assert not FAIL_LINE.search(result.stdout), f"{top} printed a FAIL line"


# The benches on the clean RTL

@pytest.mark.parametrize("name", NAMES)
def test_bench(name, tmp_path):
    print(f"\nbench {name}_tb on rtl/sequencer.v")
    check_passed(run_bench(name, RTL, tmp_path / name), f"{name}_tb")


# The reset bench at the default reset window and at a short one. The
# window is counted from the release of rst_n after a reset in every state.

@pytest.mark.parametrize("reset_shorting", [RESET_SHORTING, 7])
def test_bench_reset_window(reset_shorting, tmp_path):
    parameters = {} if reset_shorting == RESET_SHORTING else {"RESET_SHORTING": reset_shorting}
    print(f"\nbench reset_tb on rtl/sequencer.v, RESET_SHORTING {reset_shorting}")
    result = run_bench("reset", RTL, tmp_path / "reset", parameters)
    check_passed(result, "reset_tb")
    windows = WINDOW_LINE.findall(result.stdout)
    assert len(windows) == 1, "reset_tb printed no reset window line"
    shortest, longest, edge, recoveries, ignored = (int(value) for value in windows[0])
    print(f"reset window {shortest} to {longest} periods from rising edge {edge} after the release, "
          f"{recoveries} recoveries, {ignored} ignored starts")
    assert shortest == longest == reset_shorting
    assert edge == 3
    assert recoveries >= 24 and ignored == 2 * recoveries


def test_lint():
    print("\nverilator --lint-only -Wall rtl/sequencer.v")
    result = run([tool("verilator"), "--lint-only", "-Wall", RTL / "sequencer.v"], ROOT)
    assert result.returncode == 0, f"verilator exited with {result.returncode}"
    assert "%Warning" not in result.stdout + result.stderr
    assert "%Error" not in result.stdout + result.stderr


# Durations that the counter cannot time are refused at elaboration

def iverilog_elaborates(name, value, folder):
    folder.mkdir(parents=True)
    command = [tool("iverilog"), *IVERILOG_FLAGS, *overrides("sequencer", {name: value}), "-s", "sequencer",
               "-o", folder / "sequencer.vvp", RTL / "sequencer.v"]
    return run(command, folder)


def verilator_elaborates(name, value, folder):
    return run([tool("verilator"), "--lint-only", "-Wall", f"-G{name}={value}", RTL / "sequencer.v"], ROOT)


ELABORATORS = {"iverilog": iverilog_elaborates, "verilator": verilator_elaborates}


@pytest.mark.parametrize("elaborator", ELABORATORS)
@pytest.mark.parametrize("name", DURATIONS)
@pytest.mark.parametrize("value", [0, LONGEST + 1])
def test_duration_refused(elaborator, name, value, tmp_path):
    print(f"\n{elaborator} on rtl/sequencer.v with {name} = {value}: must be refused")
    result = ELABORATORS[elaborator](name, value, tmp_path / "run")
    assert result.returncode != 0, f"{elaborator} elaborated {name} = {value}"
    assert f"sequencer: {name} must be 1 to {LONGEST} clock periods" in result.stdout + result.stderr


@pytest.mark.parametrize("elaborator", ELABORATORS)
@pytest.mark.parametrize("name", DURATIONS)
@pytest.mark.parametrize("value", [1, LONGEST])
def test_duration_accepted(elaborator, name, value, tmp_path):
    print(f"\n{elaborator} on rtl/sequencer.v with {name} = {value}: must elaborate")
    result = ELABORATORS[elaborator](name, value, tmp_path / "run")
    assert result.returncode == 0, f"{elaborator} refused {name} = {value}"
    assert "must be 1 to" not in result.stdout + result.stderr
    assert "%Warning" not in result.stdout + result.stderr


# The planted fault

def copy_rtl(folder):
    shutil.copytree(RTL, folder / "rtl")
    return folder / "rtl"


def test_live_code_fault(tmp_path):
    print("\nclean copy of rtl/: the amplitude bench must pass")
    clean = copy_rtl(tmp_path / "clean")
    check_passed(run_bench("amplitude", clean, tmp_path / "clean_run"), "amplitude_tb")

    print(f"\ncopy of rtl/ with {FAULT.name}: the amplitude bench must fail")
    faulted = copy_rtl(tmp_path / "faulted")
    applied = run([tool("patch"), "-p1", "--forward", "--batch", "-i", FAULT], tmp_path / "faulted")
    assert applied.returncode == 0, "the fault patch does not apply"
    assert (faulted / "sequencer.v").read_text() != (clean / "sequencer.v").read_text()
    result = run_bench("amplitude", faulted, tmp_path / "faulted_run")
    assert result.returncode != 0, "the amplitude bench exited with 0 on the faulted copy"
    assert not PASS_LINE.search(result.stdout), "the amplitude bench printed PASS on the faulted copy"
    assert re.search(r"^FAIL: amplitude_tb", result.stdout, re.MULTILINE)
    assert re.search(r"code \d+ in the (cathodic|anodic) phase .*, expected the captured amplitude", result.stdout)


def test_fault_patch_says_it_is_a_test_bug():
    first = FAULT.read_text().splitlines()[0]
    print(f"first line of {FAULT.name}: {first}")
    assert first.startswith("Deliberate test bug")


# The runner's own checks

BENCH_WITHOUT_PASS = """`timescale 1ns/1ps
module quiet_tb;
    initial begin
        $display("done");
        $finish;
    end
endmodule
"""

BENCH_PASS_THEN_FATAL = """`timescale 1ns/1ps
module fatal_tb;
    initial begin
        $display("PASS: fatal_tb");
        $fatal(1);
    end
endmodule
"""

BENCH_OTHER_PASS = """`timescale 1ns/1ps
module other_tb;
    initial begin
        $display("PASS: pulse_tb");
        $finish;
    end
endmodule
"""

BENCH_GARBLED = """`timescale 1ns/1ps
module garbled_tb;
    initial begin
        $display("PASS: garbled_tb")
    end
endmodule
"""


@pytest.mark.parametrize("top, source", [
    ("quiet_tb", BENCH_WITHOUT_PASS),
    ("fatal_tb", BENCH_PASS_THEN_FATAL),
    ("other_tb", BENCH_OTHER_PASS),
])
def test_runner_refuses(top, source, tmp_path):
    print(f"\n{top} must not pass")
    path = tmp_path / f"{top}.v"
    path.write_text(source)
    result = simulate(top, [path], tmp_path / "run")
    with pytest.raises(AssertionError):
        check_passed(result, top)


def test_runner_refuses_a_bench_that_does_not_compile(tmp_path):
    print("\ngarbled_tb has a syntax error and must not pass")
    path = tmp_path / "garbled_tb.v"
    path.write_text(BENCH_GARBLED)
    with pytest.raises(AssertionError):
        simulate("garbled_tb", [path], tmp_path / "run")


def test_missing_simulator_fails(monkeypatch, tmp_path):
    print("\nwith an empty PATH, a missing iverilog must fail the test rather than skip it")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="iverilog is not on the PATH"):
        run_bench("pulse", RTL, tmp_path / "run")
