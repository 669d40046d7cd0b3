# Crossings study report

import argparse
import csv
import dataclasses
import datetime
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

BENCHES = ("dnl", "bridge", "compliance", "quiescent", "charge", "supply", "residual")
CONFIG = Path("signoff/crossings.toml")
RUNS = Path("build/crossings")
LOCKED = Path("build/signoff/stim_channel/spec/values.csv")
REPORT = Path("doc/crossings.md")
HEADER = ["row", "where", "value", "unit", "netlist"]
CONDITIONS = ("process", "vdd", "temp", "res", "cap")


class StudyError(Exception):
    pass


@dataclasses.dataclass
class Row:
    name: str
    figure: str
    unit: str = ""
    about: str = ""
    min: float = None
    max: float = None
    samples: int = 0
    corners: tuple = ()
    stretch: bool = False

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]

    @property
    def limits(self):
        words = [f"at {word} {bar:g}" for word, bar in (("least", self.min), ("most", self.max)) if bar is not None]
        return ", ".join(words) or "no limit"

    def margin(self, value):
        """Distance inside the nearer limit, negative outside it."""
        bars = [sign * (value - bar) for sign, bar in ((1, self.min), (-1, self.max)) if bar is not None]
        return min(bars, default=0.0)


@dataclasses.dataclass
class Study:
    crossings: list
    locked: list
    rows: list


@dataclasses.dataclass
class Result:
    row: Row
    locked: tuple
    crossing: tuple = None
    at_corner: dict = dataclasses.field(default_factory=dict)
    missed: list = dataclasses.field(default_factory=list)

    @property
    def set_by_crossing(self):
        return self.crossing is not None and self.row.margin(self.crossing[0]) < self.row.margin(self.locked[0])


def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except FileNotFoundError:
        raise StudyError(f"{path}: missing") from None
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"{path}: {error}") from None


def entries(path):
    """The corners and rows of a configuration, included files first, each as (entry, file)."""
    data = read_toml(path)
    included = data.get("include", [])
    corners, rows = [], []
    for name in [included] if isinstance(included, str) else included:
        more_corners, more_rows = entries(Path(name))
        corners += more_corners
        rows += more_rows
    corners += [(entry, path) for entry in data.get("corner", [])]
    rows += [(entry, path) for entry in data.get("spec", [])]
    return corners, rows


def conditions(entry):
    """A corner's process, supplies, temperature and passives, with numbers compared as numbers."""
    def plain(value):
        return float(value) if isinstance(value, (int, float)) else value

    found = {key: plain(entry.get(key, "typ" if key in ("res", "cap") else None)) for key in CONDITIONS}
    found["params"] = tuple(sorted((name, plain(value)) for name, value in entry.get("params", {}).items()))
    return tuple(sorted(found.items()))


def study(config=CONFIG, benches=BENCHES):
    """The crossing corners (the configuration's own), the locked ones (its included files') and the rows of the benches."""
    corners, specs = entries(config)
    crossings = [entry for entry, path in corners if path == config]
    locked = [entry for entry, path in corners if path != config]
    if not crossings:
        raise StudyError(f"{config}: no [[corner]] of its own")
    names = [entry["name"] for entry, _ in corners]
    if twice := sorted({name for name in names if names.count(name) > 1}):
        raise StudyError(f"{config}: corners named twice: {', '.join(twice)}")

    # Refuse a crossing that repeats a locked corner's conditions
    held = {conditions(entry): entry["name"] for entry in locked}
    for entry in crossings:
        if conditions(entry) in held:
            raise StudyError(f"{config}: crossing {entry['name']} repeats locked corner {held[conditions(entry)]}")

    rows = []
    for entry, path in specs:
        row = Row(entry["name"], entry["figure"], entry.get("unit", ""), entry.get("about", ""), entry.get("min"),
                  entry.get("max"), entry.get("samples", 0), tuple(entry.get("corners", ())), entry.get("stretch", False))
        if row.bench in benches:
            rows.append(row)
    rows.sort(key=lambda row: benches.index(row.bench))
    missing = [bench for bench in benches if not any(row.bench == bench for row in rows)]
    if missing:
        raise StudyError(f"{config}: no row reads bench {', '.join(missing)}")
    return Study([entry["name"] for entry in crossings], [entry["name"] for entry in locked], rows)


def read_values(path):
    """The lines of a signoff values.csv as (row, where, value, unit); a garbled line fails with its number."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise StudyError(f"{path}: missing") from None
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != HEADER:
        raise StudyError(f"{path}: the first line is not {','.join(HEADER)}")
    found = []
    for number, fields in enumerate(lines[1:], start=2):
        try:
            value = float(fields[2]) if len(fields) == len(HEADER) and fields[0] and fields[1] else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise StudyError(f"{path}:{number}: cannot read {','.join(fields)!r}")
        found.append((fields[0], fields[1], value, fields[3]))
    return found


def values_of(row, found, path):
    """The row's (value, where) pairs, with the unit checked."""
    pairs = []
    for name, where, value, unit in found:
        if name == row.name:
            if unit != row.unit:
                raise StudyError(f"{path}: row {row.name} is in {unit!r}, the configuration says {row.unit!r}")
            pairs.append((value, where))
    return pairs


def corner_of(where):
    """The corner of a place such as "tt sample 3"."""
    return where.split()[0]


def worst(row, pairs):
    """The pair nearest to or furthest past a limit; the first of equals."""
    return min(pairs, key=lambda pair: row.margin(pair[0]))


def judge(current, runs=RUNS, locked=LOCKED):
    """One result for each row, from the crossing runs under runs/BENCH and the locked run's values."""
    locked_values = read_values(locked)
    crossing_values = {}
    results = []
    for row in current.rows:
        expected = list(row.corners) or current.locked
        held = values_of(row, locked_values, locked)
        short = sorted(set(expected) - {corner_of(where) for _, where in held}) if not row.samples else []
        if not held or short:
            raise StudyError(f"{locked}: row {row.name} has no value at {', '.join(short) or 'any corner'}")
        result = Result(row, worst(row, held))
        results.append(result)
        if row.samples:
            continue

        # Read each bench's run once
        path = runs / row.bench / "spec" / "values.csv"
        if not (runs / row.bench).is_dir():
            raise StudyError(f"{runs / row.bench}: missing")
        if path not in crossing_values:
            crossing_values[path] = read_values(path)
        pairs = values_of(row, crossing_values[path], path)
        short = sorted(set(current.crossings) - {corner_of(where) for _, where in pairs})
        if short:
            raise StudyError(f"{path}: row {row.name} has no value at {', '.join(short)}")
        if stray := sorted({corner_of(where) for _, where in pairs} - set(current.crossings)):
            raise StudyError(f"{path}: row {row.name} has values at {', '.join(stray)}, which is no crossing")
        result.crossing = worst(row, pairs)
        for corner in current.crossings:
            result.at_corner[corner] = worst(row, [pair for pair in pairs if corner_of(pair[1]) == corner])[0]
        result.missed = [corner for corner in current.crossings if row.margin(result.at_corner[corner]) < 0]
    return results


def cpu_seconds(runs=RUNS, benches=BENCHES):
    """ngspice's CPU summed over the runs' logs, and the number of runs."""
    total, count = 0.0, 0
    for bench in benches:
        for log in sorted((runs / bench / "spec" / bench).glob("*/run.log")):
            found = re.findall(r"^cpu_s\s*=\s*(\S+)", log.read_text(), re.M)
            if not found:
                raise StudyError(f"{log}: no cpu_s line")
            total += float(found[-1])
            count += 1
    return total, count


def git(*words):
    return subprocess.run(["git", *words], capture_output=True, text=True, check=True).stdout.strip()


def stamp(runs, jobs):
    """Record the command, commit and start of a run before its simulations."""
    runs.mkdir(parents=True, exist_ok=True)
    record = {
        "command": "make crossings" + f" JOBS={jobs}" * bool(jobs),
        "commit": git("rev-parse", "HEAD"),
        "clean": not git("status", "--porcelain", "--untracked-files=no"),
        "started": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
        "jobs": jobs,
    }
    (runs / "run.json").write_text(json.dumps(record, indent=1) + "\n")
    return record


def read_stamp(runs):
    path = runs / "run.json"
    try:
        record = json.loads(path.read_text())
    except FileNotFoundError:
        raise StudyError(f"{path}: missing; make crossings writes it before the simulations") from None
    except json.JSONDecodeError as error:
        raise StudyError(f"{path}: {error}") from None
    if missing := [key for key in ("command", "commit", "clean", "started", "jobs") if key not in record]:
        raise StudyError(f"{path}: no {', '.join(missing)}")
    return record


def number(value):
    return f"{value:.5g}"


def status(result):
    if result.crossing is None:
        return "not run"
    word = f"missed at {len(result.missed)}" if result.missed else "met"
    return word + " (stretch)" * result.row.stretch


def render(current, results, record, cpu, locked=LOCKED, config=CONFIG):
    """The report as Markdown."""
    finished = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    cores = f"-j {record['jobs']} " if record["jobs"] else ""
    template = f"signoff sim {config} BENCH --corner CROSSINGS --samples 0 {cores}--out build/crossings/BENCH"
    tree = "" if record["clean"] else " with uncommitted changes"
    benches = list(dict.fromkeys(result.row.bench for result in results))
    written = datetime.datetime.fromtimestamp(locked.stat().st_mtime, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = [
        "# Crossings study",
        "",
        f"This file is generated by `python -m gimstimlib.crossings` (gimstimlib/crossings.py), which `make crossings` "
        "runs after its simulations. Do not edit it by hand; run `make crossings` again.",
        "",
        "The study runs the channel's benches at the corners that the locked limits do not hold. These are the "
        "split supplies at every process and both temperatures, and ss and ff with the passives' res and cap both "
        f"low and both high. The {len(current.crossings)} crossings are the [[corner]] entries of {config}, which "
        "`signoff run` never reads. Each row is judged with the limits of signoff/stim_channel.toml and its "
        "locked limits, which this study does not change.",
        "",
        "## Run",
        "",
        "| Item | Value |",
        "|---|---|",
        f"| Command | `{record['command']}` |",
        f"| Simulations | `{template}` for each of {', '.join(benches)} |",
        f"| Commit | {record['commit']}{tree} |",
        f"| Started | {record['started']} |",
        f"| Report written | {finished} |",
        f"| ngspice CPU | {cpu[0]:.0f} s over {cpu[1]} runs |",
        f"| Locked corners' values | {locked}, written {written} |",
        "",
        "The crossing corners are " + ", ".join(current.crossings) + ".",
        "",
        "## Worst crossing against the locked corners",
        "",
        "Each row's worst value is the one nearest to its limit, or furthest past it. A row reads met when every "
        "crossing holds it. Set by names the crossing where a crossing is worse than every locked corner. The "
        "rows with mismatch samples are not run here, because `--samples 0` leaves them out. Their locked worst "
        "is that of their samples, and the rows without samples on the same figure stand for them at the crossings.",
        "",
        "| Row | Limit | Unit | Worst crossing | Crossing | Worst locked | Locked corner | Set by | Crossings |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        row = result.row
        crossing = [number(result.crossing[0]), result.crossing[1]] if result.crossing else ["", ""]
        set_by = result.crossing[1] if result.set_by_crossing else "" if result.crossing is None else "locked corner"
        lines.append(f"| {row.name} | {row.limits} | {row.unit} | {' | '.join(crossing)} | {number(result.locked[0])} "
                     f"| {result.locked[1]} | {set_by} | {status(result)} |")

    # Findings
    lines += ["", "## Findings", ""]
    findings = [(result.row, corner, result.at_corner[corner]) for result in results for corner in result.missed]
    if findings:
        lines += ["A crossing that misses a row is a finding. It stands in signoff/pending under "
                  "crossings:ROW:CORNER, and the lock is not changed.", "",
                  "| Key | Value | Limit |", "|---|---|---|"]
        lines += [f"| crossings:{row.name}:{corner} | {number(value)} {row.unit} | {row.limits}"
                  f"{' (stretch)' * row.stretch} |" for row, corner, value in findings]
    else:
        lines.append("Every crossing holds every row that it runs.")

    # Every figure at every crossing
    lines += ["", "## Figures at every crossing", "",
              "Each table gives one bench's rows at every crossing, in the rows' units. Where a run prints a row's "
              "figure more than once, the value nearest to the limit is given. A value past its limit is in bold."]
    for bench in benches:
        shown = [result for result in results if result.row.bench == bench and result.crossing]
        lines += ["", f"### {bench}", "", "| Crossing | " + " | ".join(result.row.name for result in shown) + " |",
                  "|---" * (len(shown) + 1) + "|"]
        for corner in current.crossings:
            cells = []
            for result in shown:
                text = number(result.at_corner[corner])
                cells.append(f"**{text}**" if corner in result.missed else text)
            lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def pending_keys(results):
    return [f"crossings:{result.row.name}:{corner}" for result in results for corner in result.missed]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Crossings study: the crossing corners, the run's record and its report")
    parser.add_argument("step", choices=["corners", "stamp", "report"])
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--runs", type=Path, default=RUNS)
    parser.add_argument("--locked", type=Path, default=LOCKED, help="values.csv of the locked run")
    parser.add_argument("--out", type=Path, default=REPORT)
    parser.add_argument("--jobs", help="the -j of the simulations, for the record")
    parser.add_argument("--benches", default=",".join(BENCHES), help="benches, with commas between them")
    args = parser.parse_args(argv)
    try:
        benches = tuple(args.benches.split(","))
        current = study(args.config, benches)
        if args.step == "corners":
            print(",".join(current.crossings))
            return 0
        if args.step == "stamp":
            record = stamp(args.runs, args.jobs)
            print(f"crossings: run of {record['commit'][:12]} started {record['started']}, "
                  f"{len(current.crossings)} corners, {len(current.rows)} rows")
            return 0

        # Judge the runs and write the report
        record = read_stamp(args.runs)
        print(f"crossings: reading {args.locked} and the runs in {args.runs}")
        results = judge(current, args.runs, args.locked)
        cpu = cpu_seconds(args.runs, benches)
        text = render(current, results, record, cpu, args.locked, args.config)
    except StudyError as error:
        print(f"crossings: {error}")
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    for result in results:
        print(f"crossings: {result.row.name:24} {status(result)}")
    print(f"crossings: wrote {args.out}; {len(pending_keys(results))} findings")
    for key in pending_keys(results):
        print(f"crossings: finding {key}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
