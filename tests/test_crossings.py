# Crossings study report

import re
from pathlib import Path

import pytest

from gimstimlib import crossings

ROOT = Path(__file__).resolve().parent.parent

LOCKED_CONFIG = """
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
params = {vdd5 = 5.0}

[[corner]]
name = "ss_hot_low"
process = "ss"
vdd = 1.62
temp = 85
params = {vdd5 = 4.5}

[[spec]]
name = "dnl_max"
figure = "dnl.dnl_max"
max = 0.5
unit = "LSB"

[[spec]]
name = "dnl_min"
figure = "dnl.dnl_min"
min = -0.5
unit = "LSB"

[[spec]]
name = "dnl_max_mc"
figure = "dnl.dnl_max"
max = 0.5
unit = "LSB"
samples = 40
"""

CROSSINGS_CONFIG = """
include = "{locked}"

[[corner]]
name = "ss_hot_split18hi"
process = "ss"
vdd = 1.98
temp = 85
params = {{vdd5 = 4.5}}

[[corner]]
name = "ss_hot_low_rescap_low"
process = "ss"
vdd = 1.62
temp = 85
res = "low"
cap = "low"
params = {{vdd5 = 4.5}}
"""

LOCKED_VALUES = """row,where,value,unit,netlist
dnl_max,tt,0.10,LSB,layout
dnl_max,ss_hot_low,0.20,LSB,layout
dnl_min,tt,-0.10,LSB,layout
dnl_min,ss_hot_low,-0.20,LSB,layout
dnl_max_mc,tt sample 1,0.30,LSB,layout
dnl_max_mc,tt sample 2,0.25,LSB,layout
"""


def crossing_values(dnl_max, dnl_min):
    """A values.csv of the dnl bench at the two crossings, each pair in the order given."""
    lines = ["row,where,value,unit,netlist"]
    corners = ["ss_hot_split18hi", "ss_hot_low_rescap_low"]
    lines += [f"dnl_max,{corner},{value},LSB,layout" for corner, value in zip(corners, dnl_max)]
    lines += [f"dnl_min,{corner},{value},LSB,layout" for corner, value in zip(corners, dnl_min)]
    return "\n".join(lines) + "\n"


@pytest.fixture
def project(tmp_path):
    """A configuration of two locked corners and two crossings, with their runs."""
    locked = tmp_path / "limits.toml"
    locked.write_text(LOCKED_CONFIG)
    config = tmp_path / "crossings.toml"
    config.write_text(CROSSINGS_CONFIG.format(locked=locked))
    (tmp_path / "locked.csv").write_text(LOCKED_VALUES)
    (tmp_path / "runs" / "dnl" / "spec").mkdir(parents=True)
    return tmp_path


def run(project, dnl_max=(0.15, 0.35), dnl_min=(-0.15, -0.35)):
    (project / "runs" / "dnl" / "spec" / "values.csv").write_text(crossing_values(dnl_max, dnl_min))
    current = crossings.study(project / "crossings.toml", benches=("dnl",))
    results = crossings.judge(current, project / "runs", project / "locked.csv")
    for result in results:
        print(result.row.name, result.crossing, result.locked, crossings.status(result))
    return {result.row.name: result for result in results}


def test_study_of_the_project():
    current = crossings.study(ROOT / "signoff" / "crossings.toml")
    print(len(current.crossings), "crossings,", len(current.locked), "locked corners,", len(current.rows), "rows")
    assert len(current.crossings) == 26
    assert len(current.locked) == 23
    assert {row.bench for row in current.rows} == set(crossings.BENCHES)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_crossing_in_both_orders(project, order):
    results = run(project, (0.15, 0.35)[::order], (-0.15, -0.35)[::order])
    corner = ["ss_hot_split18hi", "ss_hot_low_rescap_low"][::order][1]
    assert results["dnl_max"].crossing == (0.35, corner)
    assert results["dnl_min"].crossing == (-0.35, corner)
    assert results["dnl_max"].set_by_crossing
    assert crossings.status(results["dnl_max"]) == "met"


@pytest.mark.parametrize("pairs", [[(0.2, "a"), (-0.45, "b")], [(-0.45, "b"), (0.2, "a")]])
def test_worst_of_a_two_sided_row_in_both_orders(pairs):
    row = crossings.Row("dac_model", "dnl.model_dev_lsb", "LSB", min=-0.5, max=0.5)
    assert crossings.worst(row, pairs) == (-0.45, "b")


def test_locked_corner_sets_the_worst(project):
    results = run(project, (0.12, 0.15), (-0.12, -0.15))
    assert results["dnl_max"].locked == (0.20, "ss_hot_low")
    assert not results["dnl_max"].set_by_crossing


def test_row_just_past_its_limit_is_missed(project):
    results = run(project, (0.5, 0.5001), (-0.5, -0.5001))
    for name in ("dnl_max", "dnl_min"):
        assert results[name].missed == ["ss_hot_low_rescap_low"]
        assert crossings.status(results[name]) == "missed at 1"
    assert crossings.pending_keys(results.values()) == ["crossings:dnl_max:ss_hot_low_rescap_low",
                                                       "crossings:dnl_min:ss_hot_low_rescap_low"]


def test_row_at_its_limit_is_met(project):
    results = run(project, (0.5, 0.4), (-0.5, -0.4))
    assert crossings.status(results["dnl_max"]) == "met"
    assert crossings.status(results["dnl_min"]) == "met"


def test_mismatch_row_is_not_run_at_the_crossings(project):
    results = run(project)
    assert results["dnl_max_mc"].crossing is None
    assert results["dnl_max_mc"].locked == (0.30, "tt sample 1")
    assert crossings.status(results["dnl_max_mc"]) == "not run"


def test_report_names_the_finding(project, capsys):
    (project / "runs" / "dnl" / "spec" / "values.csv").write_text(crossing_values((0.2, 0.6), (-0.2, -0.3)))
    crossings.stamp(project / "runs", "3")
    out = project / "crossings.md"
    status = crossings.main(["report", "--benches", "dnl", "--config", str(project / "crossings.toml"),
                             "--runs", str(project / "runs"), "--locked", str(project / "locked.csv"), "--out", str(out)])
    print(capsys.readouterr().out)
    assert status == 0
    text = out.read_text()
    assert "generated by `python -m gimstimlib.crossings`" in text
    assert "| crossings:dnl_max:ss_hot_low_rescap_low | 0.6 LSB | at most 0.5 |" in text
    for name in ("dnl_max", "dnl_min", "dnl_max_mc"):
        assert f"| {name} |" in text


@pytest.mark.parametrize("missing", ["runs/dnl", "runs/dnl/spec/values.csv", "locked.csv"])
def test_missing_input_fails_with_its_name(project, missing):
    (project / "runs" / "dnl" / "spec" / "values.csv").write_text(crossing_values((0.1, 0.1), (-0.1, -0.1)))
    path = project / missing
    if path.is_dir():
        for child in sorted(path.rglob("*"), reverse=True):
            child.unlink() if child.is_file() else child.rmdir()
        path.rmdir()
    else:
        path.unlink()
    current = crossings.study(project / "crossings.toml", benches=("dnl",))
    with pytest.raises(crossings.StudyError, match=re.escape(str(path))) as error:
        crossings.judge(current, project / "runs", project / "locked.csv")
    print(error.value)


@pytest.mark.parametrize("line", ["dnl_max,ss_hot_split18hi,nan,LSB,layout", "dnl_max,ss_hot_split18hi,0.1x,LSB,layout",
                                  "dnl_max,ss_hot_split18hi,0.1", "dnl_max,,0.1,LSB,layout"])
def test_garbled_values_line_fails(project, line):
    path = project / "runs" / "dnl" / "spec" / "values.csv"
    path.write_text(crossing_values((0.1, 0.1), (-0.1, -0.1)) + line + "\n")
    current = crossings.study(project / "crossings.toml", benches=("dnl",))
    with pytest.raises(crossings.StudyError, match=re.escape(f"{path}:6: cannot read")) as error:
        crossings.judge(current, project / "runs", project / "locked.csv")
    print(error.value)


def test_crossing_without_a_value_fails(project):
    path = project / "runs" / "dnl" / "spec" / "values.csv"
    path.write_text(crossing_values((0.1,), (-0.1, -0.1)))
    current = crossings.study(project / "crossings.toml", benches=("dnl",))
    with pytest.raises(crossings.StudyError, match="dnl_max has no value at ss_hot_low_rescap_low") as error:
        crossings.judge(current, project / "runs", project / "locked.csv")
    print(error.value)


@pytest.mark.parametrize("copy", [("vdd = 1.98", "vdd = 1.62", "ss_hot_low"),
                                  ('process = "ss"\nvdd = 1.98\ntemp = 85\nparams = {vdd5 = 4.5}',
                                   'process = "tt"\nvdd = 1.8\ntemp = 27\nparams = {vdd5 = 5}', "tt")])
def test_crossing_that_repeats_a_locked_corner_fails(project, copy):
    config = project / "crossings.toml"
    text = config.read_text()
    assert copy[0] in text
    config.write_text(text.replace(copy[0], copy[1]))
    with pytest.raises(crossings.StudyError, match=f"repeats locked corner {copy[2]}$") as error:
        crossings.study(config, benches=("dnl",))
    print(error.value)


def test_missing_stamp_fails_with_its_name(project, capsys):
    run(project)
    status = crossings.main(["report", "--benches", "dnl", "--config", str(project / "crossings.toml"),
                             "--runs", str(project / "runs"), "--locked", str(project / "locked.csv"),
                             "--out", str(project / "crossings.md")])
    output = capsys.readouterr().out
    print(output)
    assert status == 1
    assert str(project / "runs" / "run.json") in output
