# Datasheet generator

import importlib.util
import re
import shutil
import struct
import subprocess
import sys
from pathlib import Path

import pytest

from gimstimlib import datasheet, runinfo

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"
CONFIGURATION = ["config.toml", "limits.toml", "pending"]
PLOTS = ["dnl.png", "inl.png", "compliance.png", "pulse_3k7.png", "pulse_10k.png", "supply_steps.png", "residual.png"]

# Load the case generator
SPEC = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
make_cases = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(make_cases)


@pytest.fixture
def case(tmp_path):
    """The case runs, written by make_cases, which a test may change."""
    make_cases.write_runs(tmp_path)
    return tmp_path


def generate(folder, *extra):
    """Run the generator as make datasheet does, on the runs in folder."""
    command = [sys.executable, "-m", "gimstimlib.datasheet", "--root", str(ROOT),
               "--config", str(CASES / "config.toml"), "--pending", str(CASES / "pending"),
               "--signoff", str(folder / "signoff"), "--mc", str(folder / "mc"), "--rc", str(folder / "rc"),
               "--ripple", str(folder / "ripple"), "--crossings", str(folder / "crossings"),
               "--crossings-report", str(folder / "crossings.md"),
               "--out", str(folder / "doc" / "datasheet.md"), "--plots", str(folder / "doc" / "datasheet"), *extra]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


def table_lines(path):
    """The body lines of signoff's table.md as dictionaries."""
    return datasheet.read_markdown_table(path, datasheet.TABLE_HEADER)


def datasheet_row(text, name):
    """The cells of the line of one row in the datasheet's section Specification."""
    section = text.split("\n## Specification\n")[1].split("\n## ")[0]
    lines = [line for line in section.splitlines() if line.startswith(f"| {name} |")]
    assert len(lines) == 1, f"{len(lines)} lines for row {name}"
    return [cell.strip() for cell in lines[0].strip("|").split("|")]


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n", f"{path} is not a PNG"
    return struct.unpack(">II", header[16:24])


def test_committed_configuration_is_the_generator_output(tmp_path):
    make_cases.write_configuration(tmp_path)
    assert sorted(path.name for path in tmp_path.iterdir()) == CONFIGURATION
    for name in CONFIGURATION:
        assert (tmp_path / name).read_bytes() == (CASES / name).read_bytes(), name


def test_case_writes_the_datasheet(case):
    result = generate(case)
    assert result.returncode == 0
    text = (case / "doc" / "datasheet.md").read_text()
    assert "CI does not repeat these runs" in text.split("\n\n")[1]
    for name in PLOTS:
        path = case / "doc" / "datasheet" / name
        assert f"(datasheet/{name})" in text
        assert png_size(path) == (600, 400)
        assert path.stat().st_size < 100_000


def test_each_table_row_appears_with_its_worst(case):
    assert generate(case).returncode == 0
    text = (case / "doc" / "datasheet.md").read_text()
    config = datasheet.read_config(CASES / "config.toml", ROOT)
    for line in table_lines(case / "signoff" / "spec" / "table.md"):
        row = next(row for row in config.rows if row.about == line["Row"])
        cells = datasheet_row(text, row.name)
        print(row.name, cells[3:5], "against", line["Worst"], line["Where"])
        assert cells[1] == line["Row"]
        assert float(cells[3]) == pytest.approx(float(line["Worst"]), rel=1e-4)
        assert cells[4] == line["Where"]
        assert cells[8] == line["Status"]


@pytest.mark.parametrize("row, minimum, maximum, worst, best", [
    ("dnl_max", None, 0.5, ("ss_hot_low", 0.0031), ("tt", 0.0012)),
    ("dnl_min", -0.5, None, ("ff_cold_high", -0.0042), ("tt", -0.001)),
])
@pytest.mark.parametrize("order", ["given", "reversed"])
def test_worst_of_two_corners_in_both_orders(row, minimum, maximum, worst, best, order):
    spec = datasheet.Row(row, f"dnl.{row}", minimum, maximum, "LSB", row, False, 0, ("tt", worst[0]), False)
    values = [datasheet.Value(row, where, value, "LSB", "layout") for where, value in (best, worst)]
    if order == "reversed":
        values.reverse()
    summary = datasheet.summarise(spec, values, "tt")
    print(row, order, summary.worst, summary.best)
    assert (summary.worst.where, summary.worst.value) == worst
    assert (summary.best.where, summary.best.value) == best
    assert summary.typical == best[1]


def test_worst_is_the_same_with_the_lines_reversed(case):
    path = case / "signoff" / "spec" / "values.csv"
    header, *lines = path.read_text().splitlines()
    path.write_text("\n".join([header, *reversed(lines)]) + "\n")
    assert generate(case).returncode == 0
    text = (case / "doc" / "datasheet.md").read_text()
    assert datasheet_row(text, "dnl_max")[3:5] == ["0.0031", "ss_hot_low"]
    assert datasheet_row(text, "dnl_min")[3:5] == ["-0.0042", "ff_cold_high"]


def test_nearest_limit_is_worst_for_a_two_sided_row():
    spec = datasheet.Row("pulse_cathodic", "pulse.cathodic_us", 159, 161, "us", "", False, 0, ("tt", "ss"), True)
    for values in ([160.95, 159.1], [159.1, 160.95]):
        summary = datasheet.summarise(spec, [datasheet.Value("pulse_cathodic", corner, value, "us", "layout")
                                             for corner, value in zip(("tt", "ss"), values)], "tt")
        assert summary.worst.value == 160.95


@pytest.mark.parametrize("row", ["dnl_min", "dnl_max_mc", "sink_top"])
def test_values_with_one_row_missing_fail(case, row):
    path = case / "signoff" / "spec" / "values.csv"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line for line in lines if not line.startswith(f"{row},")) + "\n")
    result = generate(case)
    assert result.returncode == 1
    assert f"no value of row {row}" in result.stderr or f"row {row} holds" in result.stderr


def test_values_with_one_corner_missing_fail(case):
    path = case / "signoff" / "spec" / "values.csv"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line for line in lines if not line.startswith("supply_step,sf_cold_split,")) + "\n")
    result = generate(case)
    assert result.returncode == 1
    assert "no value of row supply_step at sf_cold_split" in result.stderr


@pytest.mark.parametrize("garble", ["dnl_max,tt,0.0O12,LSB,layout", "dnl_max,tt,0.0012,LSB",
                                    "dnl_max,tt,nan,LSB,layout"])
def test_values_with_a_garbled_line_fail(case, garble):
    path = case / "signoff" / "spec" / "values.csv"
    text = path.read_text().replace("dnl_max,tt,0.0012,LSB,layout", garble)
    path.write_text(text)
    result = generate(case)
    assert result.returncode == 1
    assert "values.csv:2:" in result.stderr


def test_table_that_disagrees_fails(case):
    path = case / "signoff" / "spec" / "table.md"
    path.write_text(path.read_text().replace("| 0.0031 | LSB | ss_hot_low |", "| 0.0031 | LSB | fs_cold_low |"))
    result = generate(case)
    assert result.returncode == 1
    assert "row dnl_max is worst at 0.0031 (fs_cold_low)" in result.stderr


@pytest.mark.parametrize("run, words", [("mc", "the make mc run is missing"),
                                        ("rc", "the make rc run is missing"),
                                        ("ripple", "the make ripple run is missing"),
                                        ("signoff", "the signoff run is missing"),
                                        ("crossings", "the make crossings run is missing")])
def test_missing_run_fails_naming_it(case, run, words):
    shutil.rmtree(case / run)
    result = generate(case)
    assert result.returncode == 1
    assert words in result.stderr


def test_run_without_its_record_fails(case):
    (case / "ripple" / runinfo.FILE).unlink()
    result = generate(case)
    assert result.returncode == 1
    assert "the make ripple run is missing its record" in result.stderr


def test_failed_run_is_refused(case):
    path = case / "rc" / "quiescent.rc" / runinfo.FILE
    path.write_text(path.read_text().replace("exit = 0", "exit = 1"))
    result = generate(case)
    assert result.returncode == 1
    assert "ended with exit status 1" in result.stderr


def test_crossings_left_out_only_when_asked(case):
    shutil.rmtree(case / "crossings")
    result = generate(case, "--no-crossings")
    assert result.returncode == 0
    text = (case / "doc" / "datasheet.md").read_text()
    assert "crossings not run" in text
    assert "| Crossings | crossings not run |" in text


@pytest.mark.parametrize("missing, words", [
    ("signoff/spec/compliance/sf_cold_split", "no run folder"),
    ("signoff/spec/dnl/tt_sample_2/dnl_currents.txt", "dnl_currents.txt: no such file"),
    ("signoff/spec/residual/tt/charge_10k.txt", "charge_10k.txt: no such file"),
    ("signoff/spec/supply/ff_cold_high", "no run folder"),
])
def test_figure_whose_run_is_missing_fails(case, missing, words):
    path = case / missing
    shutil.rmtree(path) if path.is_dir() else path.unlink()
    result = generate(case)
    assert result.returncode == 1
    assert words in result.stderr
    assert "signoff run" in result.stderr


def test_currents_that_disagree_with_the_values_fail(case):
    path = case / "signoff" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("dnl_max_mc,tt sample 1,0.1,", "dnl_max_mc,tt sample 1,0.2,"))
    table = case / "signoff" / "spec" / "table.md"
    line = "| largest DNL, mismatch samples | at most 0.5 | {0} | LSB | tt sample 1 | 0.05 | {0} | met |"
    table.write_text(table.read_text().replace(line.format("0.1"), line.format("0.2")))
    result = generate(case)
    assert result.returncode == 1
    assert "gives a largest DNL of 0.1 LSB, values.csv 0.2 LSB" in result.stderr


def test_currents_that_disagree_with_the_largest_inl_fail(case):
    path = case / "signoff" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("inl_max_mc,tt sample 2,0.05,", "inl_max_mc,tt sample 2,0.06,"))
    table = case / "signoff" / "spec" / "table.md"
    table.write_text(table.read_text().replace("| 0.1 | LSB | tt sample 1 | 0.05 | 0.1 | met (stretch) |",
                                               "| 0.1 | LSB | tt sample 1 | 0.06 | 0.1 | met (stretch) |"))
    result = generate(case)
    assert result.returncode == 1
    assert "gives a largest INL of 0.05 LSB, values.csv 0.06 for tt sample 2" in result.stderr


def test_run_record_round_trip(tmp_path):
    status = runinfo.main([str(tmp_path / "run"), "--command", "make ripple", "--", sys.executable, "-c", "pass"])
    fields = runinfo.read(tmp_path / "run")
    print(fields)
    assert status == 0
    assert fields["command"] == "make ripple"
    assert re.fullmatch(r"[0-9a-f]{40}", fields["commit"])
    assert fields["exit"] == "0"


def test_garbled_run_record_fails(tmp_path):
    (tmp_path / runinfo.FILE).write_text("command = make rc\ncommit\n")
    with pytest.raises(runinfo.RunInfoError, match="not a run record line"):
        runinfo.read(tmp_path)


def operating_conditions(text):
    """The first paragraph of the section Operating conditions."""
    assert text.count("## Operating conditions\n\n") == 1
    return text.split("## Operating conditions\n\n")[1].split("\n\n")[0]


def test_case_states_the_supply_order_after_the_ranges(case):
    assert generate(case).returncode == 0
    paragraph = operating_conditions((case / "doc" / "datasheet.md").read_text())
    print(paragraph)
    assert "vdd5 from" in paragraph
    assert paragraph.endswith(" V. " + datasheet.SUPPLY_ORDER)


def test_committed_datasheet_states_the_supply_order_after_the_ranges():
    paragraph = operating_conditions((ROOT / "doc" / "datasheet.md").read_text())
    assert paragraph.endswith("vdd5 from 4.5 V to 5.5 V. " + datasheet.SUPPLY_ORDER)


def test_committed_datasheet_names_its_runs_and_links_small_plots():
    path = ROOT / "doc" / "datasheet.md"
    text = path.read_text()
    assert "CI does not repeat these runs" in text.split("\n\n")[1]
    links = re.findall(r"!\[[^\]]*\]\((datasheet/[\w.]+\.png)\)", text)
    assert sorted(Path(link).name for link in links) == sorted(PLOTS)
    for link in links:
        width, height = png_size(path.parent / link)
        assert (width, height) == (600, 400)
        assert (path.parent / link).stat().st_size < 100_000
    assert text.count("Made by `make signoff") == len(PLOTS)
