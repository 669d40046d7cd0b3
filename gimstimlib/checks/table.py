# Data files of the benches

import math
import os
from pathlib import Path


class DataError(Exception):
    """A data file that a check cannot read, or whose content cannot decide its figure."""


def read_table(path, columns):
    """The rows of a file that a deck wrote with wrdata under wr_vecnames, as lists of floats.

    The first line must name the columns, and every further line must hold one
    finite number for each of them. The file must end with a line end, because
    a last line cut short could still parse as numbers.
    """
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    text = path.read_text()
    if not text.strip():
        raise DataError(f"{path}: empty")
    if not text.endswith("\n"):
        raise DataError(f"{path}: last line has no line end, the file is cut short")
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if lines[0] != list(columns):
        raise DataError(f"{path}: first line is not '{' '.join(columns)}'")

    # Parse every row, refusing anything but finite numbers
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise DataError(f"{path}:{number}: not a number: {' '.join(fields)}") from None
        if len(values) != len(columns) or not all(math.isfinite(value) for value in values):
            raise DataError(f"{path}:{number}: not {len(columns)} finite numbers: {' '.join(fields)}")
        rows.append(values)
    return rows


def read_waveform(path, columns):
    """Columns of a transient's data file, each a list, with time rising strictly in the first."""
    rows = read_table(path, columns)
    for number, (before, after) in enumerate(zip(rows, rows[1:]), start=3):
        if after[0] <= before[0]:
            raise DataError(f"{path}:{number}: time {after[0]:g} s does not rise")
    if len(rows) < 3:
        raise DataError(f"{path}: {len(rows)} time points")
    return dict(zip(columns, (list(column) for column in zip(*rows))))


def run_folder():
    """The folder of the signoff run that started the post script."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise DataError("no --data and no SIGNOFF_DIR")
    return Path(folder)
