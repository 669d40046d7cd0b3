# Datasheet of stim_channel

import argparse
import csv
import json
import math
import os
import re
import statistics
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from gimstimlib import compare, runinfo
from gimstimlib.checks import table
from gimstimlib.netlists import CHANNEL_PORTS

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
PIN_HEADER = ["Number", "Pin", "Side", "Direction", "Function"]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")

# Corners of the plots and the Monte Carlo run, tt and the four extreme corners of make mc
EXTREME_CORNERS = ["tt", "ss_hot_low", "ff_cold_high", "sf_cold_split", "fs_cold_low"]
MC_BENCHES = ["dnl", "charge"]
MC_FIGURES = {"dnl": ["lsb_ua", "fs_ua", "dnl_max", "dnl_min", "inl_max", "inl_min"],
              "charge": ["q_cathodic_nc", "q_anodic_nc", "mismatch_pct", "cathodic_ua", "anodic_ua"]}
RC_BENCHES = ["compliance", "quiescent", "charge"]
RC_LEFT_OUT = ["cpu_s"]
RIPPLE_FIGURES = ["ripple_vdd5_100khz_lsb", "ripple_vdd5_1mhz_lsb", "ripple_vdd5_10mhz_lsb",
                  "ripple_vdd18_100khz_lsb", "ripple_vdd18_1mhz_lsb", "ripple_vdd18_10mhz_lsb", "ripple_lsb"]
LAYOUT_FIGURES = ("area_um2", "width_um", "height_um")

# Supply order, fixed text of the operating conditions
SUPPLY_ORDER = ("vdd18 must be within its range before vdd5 starts to rise, and must stay there until vdd5 has "
                "fallen. While vdd18 is absent the cascode bias vcasc rises to vdd5, and the 1.8 V switches of "
                "sink_dac's reference and replica stacks (xsref, xrs) see most of vdd5. Give vdd18 a lead of at "
                "least 60 us, so that the quiet rail vq18, which gates xsref and xrs through a filter whose time "
                "constant is up to 8.21 us (ss_hot_low, in the sizing study's quiet-rail run), is within 1 % of "
                "vdd18 before vdd5 rises.")

CODES = 64
FULL_SCALE_CODE = 63
LOADS = {"3k7": 3.7e3, "10k": 10e3}
PLOT_SIZE = (6.0, 4.0)
PLOT_DPI = 100
PLOT_COLOURS = 64
EDGE_US = 2

VIEWS = [("stim_channel.sym", "xschem symbol", "gimstimlib.views.symbol"),
         ("tb_stim_channel.sch", "xschem testbench, one cathodic phase at codes 1 and 32",
          "gimstimlib.views.testbench"),
         ("stim_channel.lef", "LEF abstract of the signed-off layout", "gimstimlib.views.lef"),
         ("stim_channel.va", "behavioural Verilog-A model, fitted at tt", "written by hand, compiled by OpenVAF")]


class DatasheetError(Exception):
    """An input that the datasheet cannot be written from: a missing run, a garbled file, a disagreement."""


# Configuration

@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str
    about: str
    stretch: bool
    samples: int
    corners: tuple
    own: bool

    @property
    def layout(self):
        """A figure of the drawn cell, such as stim_channel.area_um2, which has one value and no corner."""
        return self.figure.rpartition(".")[2] in LAYOUT_FIGURES

    @property
    def limit(self):
        parts = []
        if self.minimum is not None:
            parts.append(f"at least {self.minimum:g}")
        if self.maximum is not None:
            parts.append(f"at most {self.maximum:g}")
        return ", ".join(parts)

    def severity(self, value):
        """Larger for a value nearer its limit or past it."""
        if self.minimum is not None and self.maximum is not None:
            return -min(self.maximum - value, value - self.minimum)
        if self.maximum is not None:
            return value
        return -value

    def meets(self, value):
        return ((self.minimum is None or value >= self.minimum)
                and (self.maximum is None or value <= self.maximum))


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd18: float
    vdd5: float


@dataclass(frozen=True)
class Config:
    corners: list
    rows: list
    limits_path: Path


def load_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def read_rows(entries, own, all_corners, path):
    rows = []
    for entry in entries:
        try:
            rows.append(Row(entry["name"], entry["figure"], entry.get("min"), entry.get("max"), entry.get("unit", ""),
                            entry.get("about", entry["name"]), bool(entry.get("stretch", False)),
                            int(entry.get("samples", 0)), tuple(entry.get("corners", all_corners)), own))
        except (KeyError, TypeError, ValueError) as error:
            raise DatasheetError(f"{path}: spec entry {entry.get('name', '?')} is incomplete: {error}") from None
    return rows


def read_config(path, root):
    """Corners and spec rows of a signoff configuration and its included limits."""
    own = load_toml(path)
    include = own.get("include")
    if not isinstance(include, str):
        raise DatasheetError(f"{path}: no include of the locked limits")
    limits_path = Path(root) / include
    limits = load_toml(limits_path)
    try:
        corners = [Corner(entry["name"], entry["process"], float(entry["temp"]), float(entry["vdd"]),
                          float(entry["params"]["vdd5"])) for entry in limits["corner"]]
    except (KeyError, TypeError, ValueError) as error:
        raise DatasheetError(f"{limits_path}: a corner lacks {error}") from None
    names = [corner.name for corner in corners]
    rows = (read_rows(limits.get("spec", []), False, names, limits_path)
            + read_rows(own.get("spec", []), True, names, path))
    if not rows:
        raise DatasheetError(f"{path}: no spec row")
    seen = set()
    for row in rows:
        if row.name in seen:
            raise DatasheetError(f"{path}: row {row.name} twice")
        seen.add(row.name)
    return Config(corners, rows, limits_path)


# Run records

@dataclass(frozen=True)
class Run:
    label: str
    folder: Path
    command: str
    run: str
    commit: str
    tree: str
    started: str
    finished: str

    @property
    def short_commit(self):
        short = self.commit[:7]
        return short if self.tree == "clean" else f"{short} ({self.tree})"

    @property
    def date(self):
        if self.finished:
            return f"finished {stamp(self.finished)}"
        return f"started {stamp(self.started)}"

    def caption(self):
        return f"`{self.command}` at {self.short_commit}, {self.date}"

    def footer(self):
        return f"{self.command}, {self.short_commit}, {self.date}"


def stamp(text):
    """An ISO date and time as YYYY-MM-DD HH:MM UTC."""
    return text.replace("T", " ")[:16] + " UTC"


def read_run(label, folder, exits=(0,)):
    """The run record of a folder. A missing record or a failed run raises an error that names the run."""
    folder = Path(folder)
    if not folder.is_dir():
        raise DatasheetError(f"the {label} run is missing: no folder {folder}")
    try:
        info = runinfo.read(folder)
    except runinfo.RunInfoError as error:
        raise DatasheetError(f"the {label} run is missing its record: {error}") from None
    if int(info["exit"]) not in exits:
        raise DatasheetError(f"the {label} run in {folder} ended with exit status {info['exit']}")
    return Run(label, folder, info["command"], info["run"], info["commit"], info["tree"], info["started"],
               info["finished"])


def read_crossings_record(folder):
    """The record that make crossings writes before its simulations, build/crossings/run.json."""
    path = Path(folder) / "run.json"
    if not path.is_file():
        raise DatasheetError(f"the make crossings run is missing: no {path} "
                             "(run make crossings, or pass --no-crossings)")
    try:
        record = json.loads(path.read_text())
        return Run("make crossings", Path(folder), str(record["command"]), str(record["command"]),
                   str(record["commit"]), "clean" if record["clean"] else "files differ from the commit",
                   str(record["started"]), "")
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: not a run record: {error}") from None


# Values and the table

@dataclass(frozen=True)
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str

    @property
    def corner(self):
        return self.where.split()[0]

    @property
    def sample(self):
        words = self.where.split()
        return int(words[2]) if len(words) >= 3 and words[1] == "sample" else None


def read_values(path):
    """The lines of a values.csv that signoff wrote, refusing a garbled or empty file."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    lines = list(csv.reader(path.read_text().splitlines()))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: first line is not '{','.join(VALUES_HEADER)}'")
    values = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER) or not all(field.strip() for field in fields[:3]):
            raise DatasheetError(f"{path}:{number}: not {len(VALUES_HEADER)} fields: {','.join(fields)}")
        try:
            value = float(fields[2])
        except ValueError:
            raise DatasheetError(f"{path}:{number}: not a number: {fields[2]!r}") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: not a finite number: {fields[2]!r}")
        values.append(Value(fields[0], fields[1], value, fields[3], fields[4]))
    return values


def read_markdown_table(path, header):
    """The body rows of the first markdown table in a file whose header is header."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    cells = lambda line: [cell.strip() for cell in line.strip().strip("|").split("|")]
    lines = path.read_text().splitlines()
    for index, line in enumerate(lines):
        if line.startswith("|") and cells(line) == header:
            break
    else:
        raise DatasheetError(f"{path}: no table with the columns {', '.join(header)}")
    rows = []
    for number, line in enumerate(lines[index + 2:], start=index + 3):
        if not line.startswith("|"):
            break
        row = cells(line)
        if len(row) != len(header):
            raise DatasheetError(f"{path}:{number}: not {len(header)} cells: {line}")
        rows.append(dict(zip(header, row)))
    return rows


@dataclass(frozen=True)
class Summary:
    row: Row
    values: list
    worst: Value
    best: Value
    typical: float | None
    status: str


def summarise(row, values, typical_corner):
    """Worst, best and typical value of one row. Ties go to the first in file order."""
    worst = max(values, key=lambda value: row.severity(value.value))
    best = min(values, key=lambda value: row.severity(value.value))
    at_typical = [value for value in values if value.corner == typical_corner]
    if row.samples:
        typical = statistics.fmean(value.value for value in values)
    elif row.layout:
        typical = values[0].value
    elif at_typical:
        typical = max(at_typical, key=lambda value: row.severity(value.value)).value
    else:
        typical = None
    return Summary(row, values, worst, best, typical, "")


def check_coverage(config, values, path):
    """Each row's values by row, requiring every row at each of its corners or with each of its samples."""
    known = {row.name for row in config.rows}
    unknown = sorted({value.row for value in values} - known)
    if unknown:
        raise DatasheetError(f"{path}: values of rows the configuration does not hold: {', '.join(unknown)}")
    typical = config.corners[0].name
    grouped = {}
    for row in config.rows:
        found = [value for value in values if value.row == row.name]
        if not found:
            raise DatasheetError(f"{path}: no value of row {row.name}")
        if row.layout:
            if len(found) != 1:
                raise DatasheetError(f"{path}: row {row.name} of the layout has {len(found)} values, not 1")
        elif row.samples:
            samples = sorted(value.sample for value in found if value.sample is not None and value.corner == typical)
            if samples != list(range(1, row.samples + 1)) or len(found) != row.samples:
                raise DatasheetError(f"{path}: row {row.name} holds {len(found)} values, not samples 1 to "
                                     f"{row.samples} at {typical}")
        else:
            corners = {value.corner for value in found}
            missing = [corner for corner in row.corners if corner not in corners]
            extra = sorted(corners - set(row.corners))
            if missing:
                raise DatasheetError(f"{path}: no value of row {row.name} at {', '.join(missing)}")
            if extra:
                raise DatasheetError(f"{path}: row {row.name} has values at {', '.join(extra)}, not among its corners")
        grouped[row.name] = found
    return grouped


def same_figure(printed, value):
    """A figure as table.md prints it, to five significant digits, against the full value."""
    try:
        number = float(printed)
    except ValueError:
        return False
    return math.isclose(number, value, rel_tol=1e-4, abs_tol=1e-12)


def check_table(summaries, table_rows, path):
    """Each row's worst, place, least and greatest against the line of table.md that signoff wrote."""
    by_about = {}
    for line in table_rows:
        by_about.setdefault(line["Row"], []).append(line)
    abouts = [summary.row.about for summary in summaries]
    extra = sorted(set(by_about) - set(abouts))
    if extra:
        raise DatasheetError(f"{path}: lines of rows the configuration does not hold: {'; '.join(extra)}")
    checked = []
    for summary in summaries:
        lines = by_about.get(summary.row.about, [])
        if len(lines) != 1:
            raise DatasheetError(f"{path}: {len(lines)} lines for row {summary.row.name} ({summary.row.about})")
        line = lines[0]
        numbers = [value.value for value in summary.values]
        places = {value.where for value in summary.values if value.value == summary.worst.value}
        if not same_figure(line["Worst"], summary.worst.value) or line["Where"] not in places:
            raise DatasheetError(f"{path}: row {summary.row.name} is worst at {line['Worst']} ({line['Where']}), "
                                 f"but values.csv gives {summary.worst.value:.5g} at {summary.worst.where}")
        if not (same_figure(line["Least"], min(numbers)) and same_figure(line["Greatest"], max(numbers))):
            raise DatasheetError(f"{path}: row {summary.row.name} spans {line['Least']} to {line['Greatest']}, "
                                 f"but values.csv gives {min(numbers):.5g} to {max(numbers):.5g}")
        checked.append(Summary(summary.row, summary.values, summary.worst, summary.best, summary.typical,
                               line["Status"]))
    return checked


# Waveforms and printed figures

def read_columns(path, columns, label):
    try:
        rows = table.read_table(path, columns)
    except table.DataError as error:
        raise DatasheetError(f"{label}: {error}") from None
    if len(rows) < 2:
        raise DatasheetError(f"{label}: {path} holds {len(rows)} rows")
    return dict(zip(columns, (list(column) for column in zip(*rows))))


def printed_figures(paths, names, label):
    """Figures printed as 'name = number' in a run's logs, each exactly once."""
    found = {}
    for path in paths:
        if not Path(path).is_file():
            raise DatasheetError(f"{label}: no {path}")
        for line in Path(path).read_text().splitlines():
            match = FIGURE.match(line)
            if match and match.group(1) in names:
                if match.group(1) in found:
                    raise DatasheetError(f"{label}: {match.group(1)} printed twice in {path}")
                found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise DatasheetError(f"{label}: {', '.join(missing)} not printed in {', '.join(str(p) for p in paths)}")
    return found


def bench_folder(run, bench, where):
    folder = run.folder / "spec" / bench / where.replace(" ", "_")
    if not folder.is_dir():
        raise DatasheetError(f"the {run.label} run in {run.folder} has no run folder {folder}")
    return folder


def dnl_inl(currents):
    """Per-code DNL and INL with the bench's endpoint fit."""
    lsb = (currents[-1] - currents[0]) / (len(currents) - 1)
    dnl = [(currents[code] - currents[code - 1]) / lsb - 1 for code in range(1, len(currents))]
    inl = [(currents[code] - currents[0]) / lsb - code for code in range(len(currents))]
    return dnl, inl


def crossing_time(time, signal, level, falling):
    for index in range(1, len(time)):
        before, after = signal[index - 1], signal[index]
        if (before > level >= after) if falling else (before < level <= after):
            return time[index - 1] + (level - before) / (after - before) * (time[index] - time[index - 1])
    raise DatasheetError(f"no {'falling' if falling else 'rising'} crossing of {level:g}")


# Plots

def new_plot(rows=1):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    figure, axes = pyplot.subplots(rows, 1, figsize=PLOT_SIZE, dpi=PLOT_DPI, sharex=True, squeeze=False)
    return figure, [axis for (axis,) in axes]


def save_plot(figure, path, run):
    """Write the figure with its run in the corner, as a PNG of PLOT_COLOURS colours.

    Forty translucent curves drawn with antialiasing gave 160 kB in full
    colour, and the palette brings each plot down to a few tens of kB.
    """
    from matplotlib import pyplot
    from PIL import Image
    figure.text(0.99, 0.005, run.footer(), ha="right", va="bottom", fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.canvas.draw()
    image = Image.frombuffer("RGBA", figure.canvas.get_width_height(), figure.canvas.buffer_rgba(), "raw", "RGBA", 0, 1)
    image.convert("RGB").quantize(colors=PLOT_COLOURS).save(path, optimize=True)
    pyplot.close(figure)


@dataclass(frozen=True)
class Plot:
    name: str
    title: str
    run: Run
    sources: str
    note: str


def plot_dnl_inl(run, values, inl_values, plots):
    """DNL and INL against code for every mismatch sample of the DNL bench.

    values are the samples' largest DNL and inl_values their largest INL,
    which the currents must give again. inl_values may be empty where the
    configuration has no such row.
    """
    samples = sorted(values, key=lambda value: value.sample)
    inl_by_sample = {value.where: value.value for value in inl_values}
    curves = []
    for value in samples:
        folder = bench_folder(run, "dnl", value.where)
        data = read_columns(folder / "dnl_currents.txt", ["code", "current", "unit"], f"{run.label} run")
        if data["code"] != [float(code) for code in range(CODES)]:
            raise DatasheetError(f"{folder}/dnl_currents.txt does not hold codes 0 to {CODES - 1}")
        dnl, inl = dnl_inl(data["current"])

        # Require the currents to give the figure that the bench printed
        if not math.isclose(max(dnl), value.value, abs_tol=1e-6):
            raise DatasheetError(f"{folder}/dnl_currents.txt gives a largest DNL of {max(dnl):.6g} LSB, "
                                 f"values.csv {value.value:.6g} LSB for {value.where}")
        if inl_values and not math.isclose(max(inl), inl_by_sample.get(value.where, math.nan), abs_tol=1e-6):
            raise DatasheetError(f"{folder}/dnl_currents.txt gives a largest INL of {max(inl):.6g} LSB, "
                                 f"values.csv {inl_by_sample.get(value.where, 'nothing')} for {value.where}")
        curves.append((dnl, inl))

    checked = {"dnl": "Each sample's largest DNL equals its value in values.csv within 1e-6 LSB.",
               "inl": ("Each sample's largest INL equals its value in values.csv within 1e-6 LSB." if inl_values
                       else "values.csv holds no largest INL of the samples to compare with.")}
    made = []
    for name, index, label in (("dnl", 0, "DNL"), ("inl", 1, "INL")):
        figure, (axis,) = new_plot()
        codes = range(1, CODES) if index == 0 else range(CODES)
        for curve in curves:
            axis.plot(codes, curve[index], color="tab:blue", alpha=0.35, linewidth=0.8)
        axis.axhline(0, color="0.5", linewidth=0.6)
        axis.set_xlabel("code")
        axis.set_ylabel(f"{label} (LSB)")
        axis.set_xlim(0, CODES - 1)
        axis.set_title(f"{label} of the sink DAC, {len(curves)} mismatch samples at tt")
        axis.grid(alpha=0.3)
        save_plot(figure, plots / f"{name}.png", run)
        made.append(Plot(f"{name}.png", f"{label} against code, {len(curves)} mismatch samples at tt", run,
                         "spec/dnl/tt_sample_*/dnl_currents.txt",
                         "The DNL bench writes each code's current, and the plot applies the bench's endpoint fit "
                         f"from code 0 to code 63. {checked[name]}"))
    return made


def plot_compliance(run, plots):
    figure, (axis,) = new_plot()
    for corner in EXTREME_CORNERS:
        folder = bench_folder(run, "compliance", corner)
        data = read_columns(folder / "compliance.txt", ["v-sweep", "sink", "current"], f"{run.label} run")
        axis.plot(data["sink"], [current * 1e6 for current in data["current"]], label=corner, linewidth=1)
    axis.axvline(0.8, color="0.5", linestyle="--", linewidth=0.8)
    axis.set_xlabel("sink-node voltage (V)")
    axis.set_ylabel("full-scale current (uA)")
    axis.set_title("Full-scale current against sink-node voltage")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    save_plot(figure, plots / "compliance.png", run)
    return Plot("compliance.png", "Full-scale current against the sink-node voltage", run,
                "spec/compliance/CORNER/compliance.txt",
                f"Code 63, cathodic path, a source in place of the load swept from 0 V up, at "
                f"{', '.join(EXTREME_CORNERS)}. The dashed line is the 0.8 V from which the row fs_droop holds the "
                f"spread.")


def load_waveform(run, bench, file, label):
    folder = bench_folder(run, bench, "tt")
    data = read_columns(folder / file, ["time", "electrode", "capacitor", "bottom_e1", "bottom_e2"],
                        f"{run.label} run")
    return folder, data


def electrode_voltage(data, resistance):
    """e1 less e2: the load capacitor's voltage less the series resistor's drop."""
    return [capacitor - resistance * current for capacitor, current in zip(data["capacitor"], data["electrode"])]


def plot_pulses(run, plots):
    made = []
    sources = {"3k7": ("charge", "charge_3k7.txt", "code 63 into 3.7 kOhm and 240 nF, charge bench"),
               "10k": ("residual", "charge_10k.txt", "code 32 into 10 kOhm, 100 nF and 10 MOhm, residual bench")}
    for load, (bench, file, words) in sources.items():
        _, data = load_waveform(run, bench, file, words)
        end = crossing_time(data["time"], data["bottom_e2"], max(data["bottom_e2"]) / 2, falling=True) + 20e-6
        keep = [index for index, time in enumerate(data["time"]) if time <= end]
        time = [data["time"][index] * 1e6 for index in keep]
        voltage = electrode_voltage(data, LOADS[load])
        figure, (top, bottom) = new_plot(2)
        top.plot(time, [data["electrode"][index] * 1e6 for index in keep], linewidth=1)
        top.set_ylabel("current (uA)")
        top.set_title(f"One pulse, {words.split(',')[0]}")
        bottom.plot(time, [voltage[index] for index in keep], linewidth=1, label="e1 less e2")
        bottom.plot(time, [data["capacitor"][index] for index in keep], linewidth=1, label="load capacitor")
        bottom.set_ylabel("voltage (V)")
        bottom.set_xlabel("time (us)")
        bottom.legend(fontsize=7)
        for axis in (top, bottom):
            axis.grid(alpha=0.3)
        save_plot(figure, plots / f"pulse_{load}.png", run)
        made.append(Plot(f"pulse_{load}.png", f"One pulse, {words}, at tt", run, f"spec/{bench}/tt/{file}",
                         "The current is positive from e2 through the load into e1. The bench writes the load "
                         "capacitor's voltage, and the electrode voltage e1 less e2 is that voltage less the "
                         f"drop of the {LOADS[load] / 1e3:g} kOhm series resistor."))
    return made


def plot_supply_steps(run, worst_corner, plots):
    figure, (top, bottom) = new_plot(2)
    corners = ["tt"] + ([worst_corner] if worst_corner != "tt" else [])
    for corner in corners:
        folder = bench_folder(run, "supply", corner)
        data = read_columns(folder / "supply_steps.txt", ["time", "electrode", "rail5", "rail18"], f"{run.label} run")
        time = data["time"]
        start = next(index for index, t in enumerate(time) if t >= 20e-6)
        baseline = data["electrode"][start]
        lsb = baseline / FULL_SCALE_CODE
        keep = range(start, len(time))
        top.plot([time[i] * 1e6 for i in keep], [(data["electrode"][i] - baseline) / lsb for i in keep],
                 linewidth=0.8, label=corner)
        if corner == "tt":
            bottom.plot([time[i] * 1e6 for i in keep], [(data["rail18"][i] - data["rail18"][0]) * 1e3 for i in keep],
                        linewidth=1, label="vdd18")
            bottom.plot([time[i] * 1e6 for i in keep], [(data["rail5"][i] - data["rail5"][0]) * 1e3 for i in keep],
                        linewidth=1, label="vdd5")
    top.set_ylabel("current change (LSB)")
    top.set_title("Electrode current under 100 mV supply steps, code 63")
    top.legend(fontsize=7)
    bottom.set_ylabel("rail step (mV)")
    bottom.set_xlabel("time (us)")
    bottom.legend(fontsize=7)
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    save_plot(figure, plots / "supply_steps.png", run)
    return Plot("supply_steps.png", f"Electrode current under each supply step at {' and '.join(corners)}", run,
                "spec/supply/CORNER/supply_steps.txt",
                "The current is shown from 20 us, 1 us before the first step, as its change from its value there in "
                "LSBs of that value divided by 63. The steps are vdd18 with 10 ns edges at 21 us and 41 us, vdd5 with "
                "100 ns edges at 61 us and 81 us, and vdd5 with 10 ns edges at 101 us and 121 us."
                + (f" {worst_corner} is the corner where the row of the step deviation is worst."
                   if worst_corner != "tt" else ""))


def plot_residual(run, plots):
    folder, data = load_waveform(run, "residual", "charge_10k.txt", "residual")
    printed = printed_figures([folder / "run.log"], ["shorting_end_10k_us"], f"{run.label} run")
    shorting_end = printed["shorting_end_10k_us"]
    anodic_end = crossing_time(data["time"], data["bottom_e2"], max(data["bottom_e2"]) / 2, falling=True)
    shorting_start = anodic_end * 1e6 + 1
    voltage = electrode_voltage(data, LOADS["10k"])
    time = [t * 1e6 for t in data["time"]]
    keep = [index for index, t in enumerate(time) if t >= anodic_end * 1e6 + 0.5]

    # Scale to the decay, leaving out the switching edges at both ends of the window
    quiet = [index for index in keep
             if all(abs(time[index] - edge) > EDGE_US for edge in (shorting_start, shorting_end))]
    levels = [voltage[i] * 1e3 for i in quiet] + [data["capacitor"][i] * 1e3 for i in quiet]
    margin = 0.1 * (max(levels) - min(levels)) or 0.01

    figure, (axis,) = new_plot()
    axis.plot([time[i] for i in keep], [voltage[i] * 1e3 for i in keep], linewidth=1, label="e1 less e2")
    axis.plot([time[i] for i in keep], [data["capacitor"][i] * 1e3 for i in keep], linewidth=1, label="load capacitor")
    axis.axvspan(shorting_start, shorting_end, color="0.9", label="shorting window")
    axis.axvline(shorting_end + 50, color="0.4", linestyle="--", linewidth=0.8, label="residual read, 50 us after")
    axis.set_ylim(min(levels) - margin, max(levels) + margin)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("voltage (mV)")
    axis.set_title("Residual after one pulse into 10 kOhm, 100 nF and 10 MOhm")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    save_plot(figure, plots / "residual.png", run)
    return Plot("residual.png", "Electrode voltage from the end of the anodic phase through the shorting window, "
                "10 kOhm load at tt", run, "spec/residual/tt/charge_10k.txt and run.log",
                "While the top switches short the electrodes, e1 less e2 stays near zero and the load capacitor "
                "discharges through the series resistor. Once every switch is open the electrodes show what is left "
                "on it. The window starts 1 us after the anodic enables fall and ends where the bench prints "
                f"shorting_end_10k_us ({shorting_end:.6g} us). The switching spikes within {EDGE_US:g} us of either "
                "end run off the scale. The residual bench writes a waveform only for its 10 kOhm analysis "
                "(code 32), so the 3.7 kOhm load's decay is not plotted.")


# Runs of make mc, make rc, make ripple and make crossings

@dataclass(frozen=True)
class McSet:
    bench: str
    corner: str
    run: Run
    samples: int
    spreads: dict
    rows: dict


def run_option(run, option):
    words = run.run.split()
    if option not in words or words.index(option) + 1 >= len(words):
        raise DatasheetError(f"the {run.label} run's record names no {option}: {run.run}")
    return words[words.index(option) + 1]


def corner_order(corner):
    """The corners of make mc in its order, then any other in name order."""
    return (EXTREME_CORNERS.index(corner), "") if corner in EXTREME_CORNERS else (len(EXTREME_CORNERS), corner)


def spread(numbers):
    return {"mean": statistics.fmean(numbers), "sigma": statistics.stdev(numbers) if len(numbers) > 1 else 0.0,
            "least": min(numbers), "greatest": max(numbers)}


def read_mc(folder, config):
    """Spreads of each bench and corner of make mc, with the rows over their samples."""
    folder = Path(folder)
    if not folder.is_dir():
        raise DatasheetError(f"the make mc run is missing: no folder {folder}")
    sets = []
    sample_rows = {row.name: row for row in config.rows if row.samples}
    for bench in MC_BENCHES:
        corners = sorted((path.name.split(".", 1)[1] for path in folder.glob(f"{bench}.*") if path.is_dir()),
                         key=corner_order)
        if "tt" not in corners:
            raise DatasheetError(f"the make mc run is missing: no folder {folder}/{bench}.tt")
        for corner in corners:
            run = read_run(f"make mc {bench} {corner}", folder / f"{bench}.{corner}")
            samples = int(run_option(run, "--samples"))
            values = read_values(run.folder / "spec" / "values.csv")
            figures = {}
            for value in values:
                if value.sample is None or value.row not in sample_rows:
                    continue
                if value.corner != corner:
                    raise DatasheetError(f"{run.folder}: value of {value.row} at {value.where}, not at {corner}")
                figures.setdefault(value.row, {})[value.sample] = value.value
            if not figures:
                raise DatasheetError(f"{run.folder}/spec/values.csv holds no row over samples")
            for name, found in figures.items():
                if sorted(found) != list(range(1, samples + 1)):
                    raise DatasheetError(f"{run.folder}: row {name} has {len(found)} samples, not {samples}")
            printed = {}
            for sample in range(1, samples + 1):
                where = f"{corner} sample {sample}"
                sample_folder = run.folder / "spec" / bench / where.replace(" ", "_")
                for name, number in printed_figures([sample_folder / "run.log"], MC_FIGURES[bench],
                                                    run.label).items():
                    printed.setdefault(name, []).append(number)
            spreads = {name: spread(numbers) for name, numbers in printed.items()}
            rows = {name: spread([found[k] for k in sorted(found)]) for name, found in figures.items()}
            sets.append(McSet(bench, corner, run, samples, spreads, rows))
    return sets


def read_rc(folder):
    """Each rc bench's figures at tt, capacitance only and with wiring resistance."""
    folder = Path(folder)
    if not folder.is_dir():
        raise DatasheetError(f"the make rc run is missing: no folder {folder}")
    results = []
    for bench in RC_BENCHES:
        pair = []
        for kind in ("c", "rc"):
            run = read_run(f"make rc {bench} {kind}", folder / f"{bench}.{kind}")
            output = folder / f"{bench}.{kind}.txt"
            if not output.is_file():
                raise DatasheetError(f"the make rc run is missing its output {output}")
            try:
                pair.append((run, compare.runs(output.read_text(), bench, "tt")))
            except ValueError as error:
                raise DatasheetError(f"{output}: {error}") from None
        (c_run, first), (rc_run, second) = pair
        if sorted(first) != sorted(second):
            raise DatasheetError(f"the make rc runs of {bench} differ: {sorted(first)} against {sorted(second)}")
        for label in first:
            try:
                rows = compare.compare(first[label], second[label])[1:]
            except ValueError as error:
                raise DatasheetError(f"make rc {bench} {label}: {error}") from None
            results.append((bench, label, c_run, rc_run, rows))
    return results


def read_ripple(folder):
    run = read_run("make ripple", folder)
    corners = run_option(run, "--corner").split(",")
    figures = {}
    for corner in corners:
        sub = bench_folder(run, "ripple", corner)
        figures[corner] = printed_figures([sub / "post.log"], RIPPLE_FIGURES, run.label)
    return run, figures


def read_crossings(folder, report, config):
    """Each row's worst over the crossing corners, from make crossings' runs of each bench."""
    run = read_crossings_record(folder)
    if not Path(report).is_file():
        raise DatasheetError(f"the crossings report {report} is missing")
    paths = sorted(Path(folder).glob("*/spec/values.csv"))
    if not paths:
        raise DatasheetError(f"the make crossings run is missing: no {folder}/BENCH/spec/values.csv")
    rows = {row.name: row for row in config.rows}
    worst = {}
    for path in paths:
        values = read_values(path)
        unknown = sorted({value.row for value in values} - set(rows))
        if unknown:
            raise DatasheetError(f"{path}: rows the configuration does not hold: {', '.join(unknown)}")
        for name in dict.fromkeys(value.row for value in values):
            if name in worst:
                raise DatasheetError(f"{path}: row {name} also has values in another bench's run")
            found = [value for value in values if value.row == name]
            worst[name] = max(found, key=lambda value: rows[name].severity(value.value))
    if not worst:
        raise DatasheetError(f"{folder}: the crossing runs hold no value")
    return run, {name: worst[name] for name in rows if name in worst}


# Pins, area, pending

def read_pins(readme):
    pins = read_markdown_table(readme, PIN_HEADER)
    names = [pin["Pin"] for pin in pins]
    if names != CHANNEL_PORTS:
        raise DatasheetError(f"{readme}: the pin table names {' '.join(names)}, "
                             f"not the subcircuit's ports {' '.join(CHANNEL_PORTS)}")
    return pins


def read_lef_size(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", path.read_text(), re.MULTILINE)
    if not match:
        raise DatasheetError(f"{path}: no SIZE line")
    return float(match.group(1)), float(match.group(2))


def read_pending(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    rows = []
    for line in path.read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            key, _, reason = line.strip().partition(" ")
            rows.append((key, reason.strip()))
    return rows


# Writing

def number(value):
    return "" if value is None else f"{value:.5g}"


def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def spec_table(summaries):
    rows = []
    for summary in summaries:
        typical = number(summary.typical) if summary.typical is not None else "not run"
        if summary.row.samples:
            typical = f"{typical} (mean)"
        rows.append((summary.row.name, summary.row.about, summary.row.limit, number(summary.worst.value),
                     summary.worst.where, typical, number(summary.best.value), summary.row.unit, summary.status))
    return markdown_table(["Row", "Condition", "Limit", "Worst", "Where", "tt", "Best", "Unit", "Status"], rows)


def figure_lines(plot, link_folder):
    return [f"![{plot.title}]({link_folder}/{plot.name})", "",
            f"*{plot.title}.* {plot.note} Made by {plot.run.caption()}, from {plot.sources} in {plot.run.folder}.", ""]


@dataclass
class Inputs:
    config: Config
    signoff: Run
    report: tuple
    summaries: list
    mc: list
    rc: list
    ripple: tuple
    crossings: tuple | None
    crossings_report: Path
    pins: list
    lef_size: tuple
    pending: list
    tt_figures: dict
    netlists: str


def write_markdown(inputs, plots, link_folder):
    config, signoff = inputs.config, inputs.signoff
    lines = ["# stim_channel datasheet", "",
             "This datasheet is a record of the named runs below, written from their output folders by "
             "`make datasheet` (gimstimlib/datasheet.py). CI does not repeat these runs, because their inputs are "
             "large run folders in build/ that are not committed. Each table and figure names the run that made it, "
             "with its command, the commit of the tree that ran it and the date it finished or started. To bring the "
             "datasheet up to date, you repeat the runs and `make datasheet`.", ""]

    # Runs
    lines += ["## Runs", ""]
    run_rows = [("signoff", f"`{signoff.command}`", signoff.short_commit, signoff.date, str(signoff.folder))]
    if inputs.mc:
        first = min(inputs.mc, key=lambda item: item.run.started).run
        last = max(inputs.mc, key=lambda item: item.run.finished).run
        commits = sorted({item.run.short_commit for item in inputs.mc})
        run_rows.append(("Monte Carlo", f"`{first.command}`", ", ".join(commits),
                         f"from {stamp(first.started)} to {stamp(last.finished)}",
                         str(first.folder.parent)))
    rc_runs = [run for _, _, c_run, rc_run, _ in inputs.rc for run in (c_run, rc_run)]
    rc_last = max(rc_runs, key=lambda run: run.finished)
    run_rows.append(("Wiring resistance", f"`{rc_last.command}`", ", ".join(sorted({r.short_commit for r in rc_runs})),
                     rc_last.date, str(rc_last.folder.parent)))
    ripple_run = inputs.ripple[0]
    run_rows.append(("Supply ripple", f"`{ripple_run.command}`", ripple_run.short_commit, ripple_run.date,
                     str(ripple_run.folder)))
    if inputs.crossings:
        crossing_run = inputs.crossings[0]
        run_rows.append(("Crossings", f"`{crossing_run.command}`", crossing_run.short_commit, crossing_run.date,
                         str(crossing_run.folder)))
    else:
        run_rows.append(("Crossings", "crossings not run", "", "", ""))
    lines += markdown_table(["Run", "Command", "Commit", "Date", "Folder"], run_rows)
    verdict, checks, _ = inputs.report
    lines += ["", f"The signoff run ended with SIGNOFF {verdict}, with these checks.", ""]
    lines += markdown_table(["Check", "Status"], list(checks.items()))
    lines += [""]

    # Description
    tt = inputs.tt_figures
    lines += ["## Description", "",
              "stim_channel is the output channel of a neural stimulator for an implant SoC on SKY130. A cascoded "
              "6-bit binary-weighted current-sink DAC with an LSB of 8 uA sets the pulse amplitude, and a "
              "bottom-sink H-bridge on the 5 V rail steers that current through the electrodes in both phases. "
              "The bridge's bottom switches are driven from a gate rail below vdd5, which holds the DAC's output "
              "node near 3 V at most, and the DAC's code bits are buffered again on a quiet rail filtered from vdd18. "
              "The project's phase sequencer, rtl/sequencer.v, sits outside the cell and drives the code and the "
              "four bridge enables. The benches run it at 1 MHz: 160 us cathodic, 100 us open interphase, 160 us "
              "anodic and a 1 ms shorting window with both top switches closed.", "",
              f"At tt the DNL bench reads an LSB of {tt['lsb_ua']:.4f} uA and a full-scale current of "
              f"{tt['fs_ua']:.2f} uA at code 63, with an 8 uA reference into iref. The benches load the electrodes "
              "with 3.7 kOhm in series with 240 nF at code 63, and with 10 kOhm in series with 100 nF and 10 MOhm "
              "at code 32.", ""]

    # Pins
    lines += ["## Pins", "",
              "The pins are the subcircuit's ports in order, as the symbol numbers them. The logic inputs are 1.8 V "
              "logic, and the electrodes and vdd5 are 5 V nets.", ""]
    lines += markdown_table(["Number", "Pin", "Direction", "Function"],
                            [(pin["Number"], pin["Pin"], pin["Direction"], pin["Function"]) for pin in inputs.pins])
    lines += [""]

    # Operating conditions
    processes = sorted({corner.process for corner in config.corners}, key=["tt", "ss", "ff", "sf", "fs"].index)
    temps = sorted({corner.temp for corner in config.corners})
    lines += ["## Operating conditions", "",
              f"Every row holds at the {len(config.corners)} corners of the locked limits "
              f"({config.limits_path.as_posix()}), unless it names fewer: the processes {', '.join(processes)}, "
              f"the temperatures {', '.join(f'{t:g}' for t in temps)} C, vdd18 from "
              f"{min(c.vdd18 for c in config.corners):g} V to {max(c.vdd18 for c in config.corners):g} V and vdd5 "
              f"from {min(c.vdd5 for c in config.corners):g} V to {max(c.vdd5 for c in config.corners):g} V. "
              + SUPPLY_ORDER, "",
              "In the kit's sections fs is the slow nfet with the fast pfet. The rows over mismatch samples run at tt.",
              ""]
    lines += markdown_table(["Corner", "Process", "Temperature (C)", "vdd18 (V)", "vdd5 (V)"],
                            [(c.name, c.process, f"{c.temp:g}", f"{c.vdd18:g}", f"{c.vdd5:g}") for c in config.corners])
    lines += [""]

    # Specification
    locked = [s for s in inputs.summaries if not s.row.own and not s.row.stretch]
    stretch = [s for s in inputs.summaries if not s.row.own and s.row.stretch]
    own = [s for s in inputs.summaries if s.row.own]
    lines += ["## Specification", "",
              f"The figures come from the signoff run named above, on {inputs.netlists}, and each row's worst, "
              "place and status equal those of signoff's spec/table.md. Worst is the value nearest the limit or "
              "furthest past it, Where is its corner or mismatch sample, tt the value at tt (the worst of several "
              "there) or the mean of the samples, and Best the value furthest inside the limit.", "",
              "### Binding rows", "", "These rows are the locked specification.", ""]
    lines += spec_table(locked) + ["", "### Stretch rows", "",
                                   "Stretch rows are locked goals that gate nothing.", ""]
    lines += spec_table(stretch) + ["", "### Own rows", "",
                                    "The project's own rows are in signoff/stim_channel.toml. They hold parts of the "
                                    "design that the locked rows do not reach.", ""]
    lines += spec_table(own) + [""]

    # Plots
    by_name = {plot.name: plot for plot in plots}
    lines += ["## Transfer characteristic", ""]
    lines += figure_lines(by_name["dnl.png"], link_folder) + figure_lines(by_name["inl.png"], link_folder)
    lines += ["## Compliance", ""] + figure_lines(by_name["compliance.png"], link_folder)
    lines += ["## Pulse", ""] + figure_lines(by_name["pulse_3k7.png"], link_folder)
    lines += figure_lines(by_name["pulse_10k.png"], link_folder)
    lines += ["## Supply steps", ""] + figure_lines(by_name["supply_steps.png"], link_folder)
    lines += ["## Residual", ""] + figure_lines(by_name["residual.png"], link_folder)

    # Monte Carlo
    lines += ["## Monte Carlo", ""]
    if inputs.mc:
        netlist = "the extracted layout" if "--schematic" not in inputs.mc[0].run.run.split() else "the schematic"
        lines += [f"`{inputs.mc[0].run.command}` runs the DNL and charge benches on {netlist} with "
                  f"mismatch samples at tt and at the extreme corners. Each line gives a figure's spread over the "
                  "samples of one run.", ""]
        rows = []
        for item in inputs.mc:
            for name, figures in item.spreads.items():
                rows.append((item.bench, item.corner, item.samples, name, number(figures["mean"]),
                             number(figures["sigma"]), number(figures["least"]), number(figures["greatest"])))
        lines += markdown_table(["Bench", "Corner", "Samples", "Figure", "Mean", "Sigma", "Least", "Greatest"], rows)
        lines += ["", "The table below holds each row over mismatch samples against the samples of every corner "
                  "of the run.", ""]
        rows = []
        for row in [row for row in config.rows if row.samples]:
            found = [(item, item.rows[row.name]) for item in inputs.mc if row.name in item.rows]
            if not found:
                continue
            worst_item, worst = max(found, key=lambda pair: max(row.severity(pair[1]["least"]),
                                                                row.severity(pair[1]["greatest"])))
            value = max((worst["least"], worst["greatest"]), key=row.severity)
            total = sum(item.samples for item, _ in found)
            rows.append((row.name, row.limit, number(value), worst_item.corner, total,
                         "met" if row.meets(value) else "not met", row.unit))
        lines += markdown_table(["Row", "Limit", "Worst", "Corner", "Samples", "Against the limit", "Unit"], rows)
        lines += ["", f"Made by `{first.command}` at {', '.join(commits)}, {len(inputs.mc)} runs from "
                  f"{stamp(first.started)} to {stamp(last.finished)}, in {first.folder.parent}.", ""]

    # Wiring resistance
    lines += ["## Wiring resistance", "",
              "`make rc` runs each channel bench once at tt on an extraction of stim_channel with wiring resistance, "
              "beside the capacitance-only extraction that signs the channel off. The table gives every figure "
              "that the benches print except their CPU time.", ""]
    rows = []
    for bench, label, _, _, figures in inputs.rc:
        for name, first, second, difference in figures:
            if name not in RC_LEFT_OUT:
                rows.append((bench, label, name, first, second, difference))
    lines += markdown_table(["Bench", "Run", "Figure", "Capacitance only", "Wiring resistance", "Difference"], rows)
    lines += ["", f"Made by {rc_last.caption()}, in {rc_last.folder.parent}.", ""]

    # Ripple
    ripple_run, ripple = inputs.ripple
    lines += ["## Supply ripple", "",
              "The ripple bench puts 100 mV bursts at 100 kHz, 1 MHz and 10 MHz on each rail during a full-scale "
              "cathodic phase, and reads the electrode current's amplitude at each frequency in LSBs. It holds no "
              "row.", ""]
    lines += markdown_table(["Corner"] + [name.removeprefix("ripple_").removesuffix("_lsb") or "largest"
                                          for name in RIPPLE_FIGURES],
                            [[corner] + [f"{figures[name]:.4f}" for name in RIPPLE_FIGURES]
                             for corner, figures in ripple.items()])
    lines += ["", f"Made by {ripple_run.caption()}, in {ripple_run.folder}.", ""]

    # Crossings
    lines += ["## Crossings", ""]
    if inputs.crossings:
        crossing_run, worst = inputs.crossings
        locked_worst = {s.row.name: s for s in inputs.summaries}
        rows = []
        for name, value in worst.items():
            row = next(row for row in config.rows if row.name == name)
            summary = locked_worst[name]
            rows.append((name, row.limit, number(value.value), value.where, number(summary.worst.value),
                         summary.worst.where, "met" if row.meets(value.value) else "not met", row.unit))
        lines += ["The crossings study runs the channel's benches at corners that the lock does not hold. Each row's "
                  "worst over the crossings stands beside its worst over the locked corners, and "
                  f"{inputs.crossings_report.as_posix()} gives every figure.", ""]
        lines += markdown_table(["Row", "Limit", "Worst of the crossings", "Crossing", "Worst of the lock", "Corner",
                                 "Crossings against the limit", "Unit"], rows)
        lines += ["", f"Made by {crossing_run.caption()}, in {crossing_run.folder}.", ""]
    else:
        lines += ["Crossings not run. This datasheet was written with --no-crossings, without the run of "
                  "`make crossings`, so it gives no figure at the corners that the lock does not hold.", ""]

    # Area
    area = next(s for s in inputs.summaries if s.row.figure == "stim_channel.area_um2")
    width, height = inputs.lef_size
    cells = ["stim_channel", "sink_dac", "hbridge"]
    cell_areas = [(cell, f"{inputs.report[2][f'{cell}.area_um2']:.0f}") for cell in cells
                  if f"{cell}.area_um2" in inputs.report[2]]
    outline = width * height
    same = ("the same box" if abs(outline - area.worst.value) < 1
            else f"{outline:.0f} um2, {outline - area.worst.value:+.0f} um2 from the row's figure")
    lines += ["## Area", "",
              f"The row {area.row.name} reads {number(area.worst.value)} um2 ({area.row.limit} um2), the bounding box "
              f"of the channel's layout. The LEF abstract's outline, {width:g} um by {height:g} um, is {same}. The "
              "channel places sink_dac and hbridge as instances.", ""]
    lines += markdown_table(["Cell", "Area (um2)"], cell_areas) + [""]

    # Views
    lines += ["## Views", "", "views/README.md describes each view and how `make views` rebuilds it.", ""]
    lines += markdown_table(["File", "View", "Made by"], [(f"views/{file}", view, made) for file, view, made in VIEWS])
    lines += [""]

    # Pending
    lines += ["## Not met or not built", "",
              "Every row of signoff/pending, quoted, is an item that is not met or not built yet.", ""]
    lines += markdown_table(["Item", "Reason"], [(f"`{key}`", reason) for key, reason in inputs.pending])
    return "\n".join(lines) + "\n"


# Main

def netlist_words(grouped):
    kinds = sorted({value.netlist for values in grouped.values() for value in values})
    words = {"layout": "the extracted netlists", "schematic": "the schematics"}
    return " and ".join(words.get(kind, f"the {kind} netlists") for kind in kinds)


def gather(args):
    config = read_config(args.config, args.root)
    signoff = read_run("signoff", args.signoff)
    report = read_report(signoff)
    spec = signoff.folder / "spec"
    values = read_values(spec / "values.csv")
    grouped = check_coverage(config, values, spec / "values.csv")
    typical = config.corners[0].name
    summaries = [summarise(row, grouped[row.name], typical) for row in config.rows]
    summaries = check_table(summaries, read_markdown_table(spec / "table.md", TABLE_HEADER), spec / "table.md")
    tt = printed_figures([bench_folder(signoff, "dnl", typical) / "run.log"], ["lsb_ua", "fs_ua"], signoff.label)
    return config, signoff, report, grouped, summaries, tt


def read_report(run):
    """Verdict, check statuses and layout figures of the signoff run's report.json."""
    path = run.folder / "report.json"
    if not path.is_file():
        raise DatasheetError(f"the signoff run in {run.folder} wrote no report.json")
    try:
        report = json.loads(path.read_text())
        verdict = str(report["verdict"])
        checks = {name: str(check["status"]) for name, check in report["checks"].items()}
        figures = {name: float(value) for name, value in report.get("figures", {}).items()}
    except (json.JSONDecodeError, KeyError, TypeError, AttributeError, ValueError) as error:
        raise DatasheetError(f"{path}: not a signoff report: {error}") from None
    return verdict, checks, figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet of stim_channel from named runs")
    parser.add_argument("--out", type=Path, default=Path("doc/datasheet.md"))
    parser.add_argument("--plots", type=Path, default=Path("doc/datasheet"))
    parser.add_argument("--root", type=Path, default=Path("."), help="the project's root")
    parser.add_argument("--config", type=Path, default=Path("signoff/stim_channel.toml"))
    parser.add_argument("--signoff", type=Path, default=Path("build/signoff/stim_channel"),
                        help="folder of a signoff run")
    parser.add_argument("--mc", type=Path, default=Path("build/mc"), help="folder of make mc")
    parser.add_argument("--rc", type=Path, default=Path("build/rc"), help="folder of make rc")
    parser.add_argument("--ripple", type=Path, default=Path("build/ripple"), help="folder of make ripple")
    parser.add_argument("--crossings", type=Path, default=Path("build/crossings"), help="folder of make crossings")
    parser.add_argument("--crossings-report", type=Path, default=Path("doc/crossings.md"))
    parser.add_argument("--no-crossings", action="store_true",
                        help="write the datasheet without the crossings run, saying that it was not run")
    parser.add_argument("--pending", type=Path, default=Path("signoff/pending"))
    parser.add_argument("--views", type=Path, default=Path("views"))
    args = parser.parse_args(argv)

    try:
        print(f"datasheet: reading the signoff run in {args.signoff}", flush=True)
        config, signoff, report, grouped, summaries, tt = gather(args)
        print(f"datasheet: {len(summaries)} rows agree with {args.signoff}/spec/table.md", flush=True)

        print(f"datasheet: reading make mc in {args.mc}", flush=True)
        mc = read_mc(args.mc, config)
        print(f"datasheet: reading make rc in {args.rc}", flush=True)
        rc = read_rc(args.rc)
        print(f"datasheet: reading make ripple in {args.ripple}", flush=True)
        ripple = read_ripple(args.ripple)
        if args.no_crossings:
            print("datasheet: crossings not run (--no-crossings)", flush=True)
            crossings = None
        else:
            print(f"datasheet: reading make crossings in {args.crossings}", flush=True)
            crossings = read_crossings(args.crossings, args.crossings_report, config)

        pins = read_pins(args.views / "README.md")
        lef_size = read_lef_size(args.views / "stim_channel.lef")
        missing_views = [file for file, _, _ in VIEWS if not (args.views / file).is_file()]
        if missing_views:
            raise DatasheetError(f"views missing from {args.views}: {', '.join(missing_views)}")
        pending = read_pending(args.pending)
        if not any(summary.row.figure == "stim_channel.area_um2" for summary in summaries):
            raise DatasheetError(f"{args.config}: no row of stim_channel.area_um2")

        # Draw the plots
        args.plots.mkdir(parents=True, exist_ok=True)
        sample_rows = [row for row in config.rows if row.samples and row.figure == "dnl.dnl_max"]
        inl_rows = [row for row in config.rows if row.samples and row.figure == "dnl.inl_max"]
        supply_rows = [summary for summary in summaries if summary.row.figure == "supply.step_dev_lsb"]
        if not sample_rows or not supply_rows:
            raise DatasheetError(f"{args.config}: no row of dnl.dnl_max over samples, or none of supply.step_dev_lsb")
        plots = plot_dnl_inl(signoff, grouped[sample_rows[0].name], grouped[inl_rows[0].name] if inl_rows else [],
                             args.plots)
        plots.append(plot_compliance(signoff, args.plots))
        plots += plot_pulses(signoff, args.plots)
        plots.append(plot_supply_steps(signoff, supply_rows[0].worst.corner, args.plots))
        plots.append(plot_residual(signoff, args.plots))
        for plot in plots:
            print(f"datasheet: wrote {args.plots / plot.name}", flush=True)

        inputs = Inputs(config, signoff, report, summaries, mc, rc, ripple, crossings, args.crossings_report, pins,
                        lef_size, pending, tt, netlist_words(grouped))
        link = Path(os.path.relpath(args.plots, args.out.parent)).as_posix()
        text = write_markdown(inputs, plots, link)
    except DatasheetError as error:
        print(f"datasheet: cannot write: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(f"datasheet: wrote {args.out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
