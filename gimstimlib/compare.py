# Figures of two signoff sim runs side by side

import argparse
import math
import sys
from pathlib import Path


def runs(text, bench, corner):
    """The runs that `signoff sim` printed for one bench at one corner, each under its label.

    A row with parameters adds runs labelled with them, such as "tt use_10k=1".
    """
    found = {}
    for line in text.splitlines():
        label, colon, body = line.partition(": ")
        if colon and (label == f"{bench} {corner}" or label.startswith(f"{bench} {corner} ")):
            run = label.removeprefix(f"{bench} ")
            if run in found:
                raise ValueError(f"two result lines for {bench} {run}")
            found[run] = parse(body, f"{bench} {run}")
    if not found:
        raise ValueError(f"0 result lines for {bench} at {corner}")
    return found


def figures(text, bench, corner):
    """The figures that `signoff sim` printed for one bench at one corner."""
    lines = [line for line in text.splitlines() if line.startswith(f"{bench} {corner}: ")]
    if len(lines) != 1:
        raise ValueError(f"{len(lines)} result lines for {bench} at {corner}, not 1")
    return parse(lines[0].split(": ", 1)[1], f"{bench} {corner}")


def parse(body, where):
    """The name=number items of one result line."""
    found = {}
    for item in body.split(", "):
        name, equals, value = item.partition("=")
        try:
            number = float(value) if equals and name.isidentifier() else math.nan
        except ValueError:
            number = math.nan
        if not math.isfinite(number):
            raise ValueError(f"{where}: cannot read {item!r} as name=number")
        found[name] = number
    return found


def compare(first, second, names=("capacitance only", "wiring resistance")):
    """Rows of name, first value, second value and their difference; a figure missing from either fails."""
    missing = sorted(set(first) ^ set(second))
    if missing:
        raise ValueError("figures printed by one run only: " + ", ".join(missing))
    rows = [("figure", *names, "difference")]
    for name, value in first.items():
        rows.append((name, f"{value:.6g}", f"{second[name]:.6g}", f"{second[name] - value:+.4g}"))
    return rows


def main():
    parser = argparse.ArgumentParser(description="Print one bench's figures from two signoff sim outputs side by side")
    parser.add_argument("bench")
    parser.add_argument("first", type=Path, help="output of the capacitance-only run")
    parser.add_argument("second", type=Path, help="output of the run with wiring resistance")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    try:
        first = runs(args.first.read_text(), args.bench, args.corner)
        second = runs(args.second.read_text(), args.bench, args.corner)
        if sorted(first) != sorted(second):
            raise ValueError(f"the runs differ: {sorted(first)} against {sorted(second)}")
        tables = {run: compare(first[run], second[run]) for run in first}
    except (OSError, ValueError) as error:
        print(f"compare: {error}")
        return 1
    for run, rows in tables.items():
        widths = [max(len(row[column]) for row in rows) for column in range(4)]
        print(f"{args.bench} at {run}")
        for row in rows:
            print("  " + "  ".join(cell.ljust(width) for cell, width in zip(row, widths)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
