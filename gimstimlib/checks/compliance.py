# Compliance figures

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from gimstimlib.checks.table import DataError, read_table, run_folder

DATA_FILE = "compliance.txt"
COLUMNS = ["v-sweep", "sink", "current"]
SINK_LIMIT = 0.8
SINK_LOW = 0.6
SINK_HIGH = 2.5
MIN_POINTS = 20
STEP_TOLERANCE = 1e-6


@dataclass(frozen=True)
class Point:
    force: float
    sink: float
    current: float


@dataclass(frozen=True)
class Result:
    fs_droop_pct: float
    droop_06_pct: float
    droop_25_pct: float
    sink_low_v: float
    sink_top_v: float
    points_in_range: int
    current_max: float
    current_min: float


def read_sweep(path):
    """The sweep points of the compliance bench's data file, in sweep order."""
    points = [Point(*row) for row in read_table(path, COLUMNS)]
    if len(points) < 2:
        raise DataError(f"{path}: {len(points)} sweep points")

    # Demand a sweep from 0 V in equal steps, so that no row is lost or moved
    step = points[1].force - points[0].force
    if points[0].force != 0 or step <= 0:
        raise DataError(f"{path}: the sweep does not start at 0 V and rise")
    for index, point in enumerate(points):
        if abs(point.force - index * step) > STEP_TOLERANCE:
            raise DataError(f"{path}:{index + 2}: sweep value {point.force:g} V out of step "
                            f"(expected {index * step:g} V)")
    return points


def spread_pct(currents):
    """100 (Imax - Imin) / Imax."""
    if not currents:
        raise DataError("no sweep point in the range")
    largest = max(currents)
    if largest <= 0:
        raise DataError(f"largest current {largest!r} is not positive")
    return 100 * (largest - min(currents)) / largest


def figures(points):
    """The spreads and the sink range of one sweep."""
    sinks = [point.sink for point in points]
    low = min(sinks)
    if low > SINK_LIMIT:
        raise DataError(f"the sink node never reaches {SINK_LIMIT} V (lowest {low:.6g} V)")
    in_range = [point.current for point in points if point.sink >= SINK_LIMIT]
    if len(in_range) < MIN_POINTS:
        raise DataError(f"{len(in_range)} points at or above {SINK_LIMIT} V, fewer than {MIN_POINTS}")
    if low > SINK_LOW:
        raise DataError(f"the sink node never reaches {SINK_LOW} V (lowest {low:.6g} V)")

    # Spreads over the three sink ranges
    fs_droop = spread_pct(in_range)
    droop_06 = spread_pct([point.current for point in points if point.sink >= SINK_LOW])
    droop_25 = spread_pct([point.current for point in points
                           if SINK_LIMIT <= point.sink <= SINK_HIGH])
    return Result(fs_droop, droop_06, droop_25, low, max(sinks), len(in_range),
                  max(in_range), min(in_range))


def check_file(path):
    return figures(read_sweep(path))


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Print the full-scale current spread of the compliance bench's sweep")
    parser.add_argument("--data", help=f"the bench's data file (default: $SIGNOFF_DIR/{DATA_FILE})")
    args = parser.parse_args(argv)

    # Read the bench's sweep and print the figures
    try:
        data = Path(args.data) if args.data else run_folder() / DATA_FILE
        print(f"compliance: reading {data}", flush=True)
        result = check_file(data)
    except (DataError, OSError, UnicodeDecodeError) as error:
        print(f"compliance: cannot decide: {error}", file=sys.stderr)
        return 2
    print(f"compliance: current {result.current_max * 1e6:.4f} uA to "
          f"{result.current_min * 1e6:.4f} uA from {SINK_LIMIT} V up")
    print(f"fs_droop_pct = {result.fs_droop_pct:.6f}")
    print(f"droop_06_pct = {result.droop_06_pct:.6f}")
    print(f"droop_25_pct = {result.droop_25_pct:.6f}")
    print(f"sink_low_v = {result.sink_low_v:.6f}")
    print(f"sink_top_v = {result.sink_top_v:.6f}")
    print(f"points_in_range = {result.points_in_range}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
