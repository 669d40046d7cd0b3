# Compliance check cases

"""Writes the sweep files of tests/test_compliance.py into this folder.

Every .txt file here except empty.txt is written by this script. Run it from
the repository root with `.venv/bin/python tests/cases/compliance/make_cases.py`.
"""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
HEADER = " v-sweep           sink              current          \n"
STEP = 0.05

# Sink node from 2.7 V down to 0.8 V in 0.1 V steps: 20 points at or above 0.8 V
IN_RANGE = [round(2.7 - 0.1 * index, 4) for index in range(20)]
TAIL = [0.7, 0.6, 0.5, 0.4]


def row(values):
    """One line in the form that ngspice's wrdata writes."""
    return "".join(f"{value: .10e} " for value in values) + "\n"


def sweep(sinks, currents):
    """A data file as the deck writes it, the forced voltage in equal steps."""
    rows = [row((index * STEP, sink, current))
            for index, (sink, current) in enumerate(zip(sinks, currents, strict=True))]
    return HEADER + "".join(rows)


def descending(top, bottom, count):
    return [top - (top - bottom) * index / (count - 1) for index in range(count)]


def flat(sinks, current=500e-6):
    return [current] * len(sinks)


def cases():
    """Each case file's name and text."""
    found = {}

    # Point count at the limit
    found["count_20.txt"] = sweep(IN_RANGE + TAIL, flat(IN_RANGE + TAIL))
    found["count_19.txt"] = sweep(IN_RANGE[:-1] + [0.7999] + TAIL, flat(IN_RANGE + TAIL))

    # Lowest sink voltage on either side of 0.8 V and of 0.6 V
    found["lowest_above_08.txt"] = sweep(IN_RANGE[:-1] + [0.8001], flat(IN_RANGE))
    found["lowest_below_08.txt"] = sweep(IN_RANGE + [0.7999], flat(IN_RANGE + [0]))
    found["lowest_above_06.txt"] = sweep(IN_RANGE + [0.7, 0.6001], flat(IN_RANGE + [0, 0]))
    found["lowest_below_06.txt"] = sweep(IN_RANGE + [0.7, 0.5999], flat(IN_RANGE + [0, 0]))

    # Spread just inside and just past 1 %, largest current first or last
    sinks = descending(2.5, 0.8, 20) + TAIL
    found["inside_limit.txt"] = sweep(sinks, [500e-6] * 19 + [495.05e-6] + [500e-6] * 2 + [300e-6] * 2)
    found["past_limit.txt"] = sweep(sinks, [500e-6] * 19 + [494.95e-6] + [500e-6] * 2 + [300e-6] * 2)
    found["max_first.txt"] = sweep(sinks, [505e-6] + [502e-6] * 18 + [500e-6] * 3 + [300e-6] * 2)
    found["max_last.txt"] = sweep(sinks, [500e-6] + [502e-6] * 18 + [505e-6] * 3 + [300e-6] * 2)

    # Bounds of the three ranges, a point just inside and one just outside each
    bound_25 = [3.0, 2.5001, 2.5] + IN_RANGE[3:] + TAIL
    found["bound_25.txt"] = sweep(bound_25, [500e-6, 480e-6, 490e-6] + flat(IN_RANGE[3:] + TAIL))
    bound_08 = IN_RANGE[:-1] + [0.8, 0.7999] + TAIL
    found["bound_08.txt"] = sweep(bound_08, flat(IN_RANGE[:-1]) + [496e-6, 450e-6] + flat(TAIL))
    bound_06 = IN_RANGE + [0.7, 0.6, 0.5999, 0.5]
    found["bound_06.txt"] = sweep(bound_06, flat(IN_RANGE + [0]) + [470e-6, 300e-6, 200e-6])

    # Bad files
    good = sweep(IN_RANGE + TAIL, flat(IN_RANGE + TAIL))
    lines = good.splitlines(keepends=True)
    found["truncated.txt"] = good[:-12]
    found["garbled.txt"] = "".join(lines[:8] + [lines[8].replace("e-04", "x-04")] + lines[9:])
    found["nan.txt"] = "".join(lines[:8] + [lines[8].replace(" 5.0000000000e-04", " nan")] + lines[9:])
    found["missing_row.txt"] = "".join(lines[:8] + lines[9:])
    found["no_header.txt"] = "".join(lines[1:])
    two_scales = [row((float(force), float(sink), float(force), float(current)))
                  for force, sink, current in (line.split() for line in lines[1:])]
    found["two_scales.txt"] = (" v-sweep           sink              v-sweep           current          \n"
                               + "".join(two_scales))
    found["reversed_current.txt"] = sweep(IN_RANGE + TAIL, flat(IN_RANGE + TAIL, -500e-6))
    return found


def main(folder=HERE):
    for name, text in cases().items():
        (Path(folder) / name).write_text(text)
        print(f"wrote {name}")


if __name__ == "__main__":
    main(*sys.argv[1:])
