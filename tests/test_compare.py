# Side-by-side figures of two runs

import subprocess
import sys
from pathlib import Path

import pytest

from gimstimlib import compare

CASES = Path(__file__).resolve().parent / "cases" / "compare"


def read(name):
    return (CASES / name).read_text()


def test_both_runs_side_by_side():
    first = compare.figures(read("capacitance.txt"), "compliance", "tt")
    second = compare.figures(read("resistance.txt"), "compliance", "tt")
    rows = compare.compare(first, second)
    print("\n".join("  ".join(row) for row in rows))
    assert rows[0][0] == "figure"
    droop = next(row for row in rows if row[0] == "fs_droop_pct")
    assert droop[1:] == ("0.296", "0.301", "+0.005")


@pytest.mark.parametrize("case", ["garbled.txt", "nan.txt", "no_result.txt", "two_results.txt"])
def test_unreadable_output_fails(case):
    with pytest.raises(ValueError):
        compare.figures(read(case), "compliance", "tt")


def test_other_corner_is_not_taken():
    with pytest.raises(ValueError, match="0 result lines"):
        compare.figures(read("capacitance.txt"), "compliance", "ss_hot_low")


@pytest.mark.parametrize("order", ["first", "second"])
def test_figure_missing_from_either_run_fails(order):
    full = compare.figures(read("capacitance.txt"), "compliance", "tt")
    short = compare.figures(read("missing_figure.txt"), "compliance", "tt")
    pair = (full, short) if order == "first" else (short, full)
    with pytest.raises(ValueError, match="fs_droop_pct"):
        compare.compare(*pair)


def test_command_fails_on_a_missing_file(tmp_path):
    result = subprocess.run([sys.executable, "-m", "gimstimlib.compare", "compliance", str(CASES / "capacitance.txt"),
                             str(tmp_path / "absent.txt")], capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 1
    assert "compare:" in result.stdout


def test_runs_with_parameters_are_kept_apart():
    found = compare.runs(read("capacitance_two_runs.txt"), "charge", "tt")
    print(found)
    assert sorted(found) == ["tt", "tt use_10k=1"]
    assert found["tt use_10k=1"]["mismatch_10k_pct"] == 0.022197


def test_a_run_missing_from_either_output_fails():
    for pair in (("capacitance_two_runs.txt", "resistance_one_run.txt"),
                 ("resistance_one_run.txt", "capacitance_two_runs.txt")):
        result = subprocess.run([sys.executable, "-m", "gimstimlib.compare", "charge", str(CASES / pair[0]),
                                 str(CASES / pair[1])], capture_output=True, text=True)
        print(result.stdout)
        assert result.returncode == 1
        assert "the runs differ" in result.stdout
