# Charge cross-check cases
# Writes the waveform files of this folder, or of the folder given as its argument.

import math
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
STEP = 2e-6
END = 466e-6
LOGIC = 1.8
HEADER = "time electrode capacitor bottom_e1 bottom_e2"

# Phase edges of the pulse on the time grid, so that the current is linear
# between samples and the trapezoidal integral is exact
CATHODIC = (40e-6, 200e-6)
ANODIC = (300e-6, 460e-6)


def level(t, window):
    """1 inside window, 0 outside, with a linear edge one step wide at each end."""
    start, end = window
    rise = min(max((t - start) / STEP, 0.0), 1.0)
    fall = min(max((t - end) / STEP, 0.0), 1.0)
    return rise - fall


def waveform(current, capacitance, faradaic, cathodic_scale=1.0, anodic_scale=1.0):
    """A pulse of the given current into the load, with the capacitor voltage solved in fine steps.

    The written electrode current is scaled in each phase after the capacitor
    is solved, so that a scale other than 1 gives that phase a known deviation.
    """
    rows, voltage, substeps = [], 0.0, 200
    times = [index * STEP for index in range(int(round(END / STEP)) + 1)]
    for index, t in enumerate(times):
        if index:
            # Integrate C dV/dt = -i - V/R_F across the step
            for sub in range(substeps):
                tau = times[index - 1] + (sub + 0.5) * STEP / substeps
                flow = current * (level(tau, CATHODIC) - level(tau, ANODIC))
                leak = voltage / faradaic if math.isfinite(faradaic) else 0.0
                voltage += -(flow + leak) * (STEP / substeps) / capacitance
        written = current * (cathodic_scale * level(t, CATHODIC) - anodic_scale * level(t, ANODIC))
        rows.append((t, written, voltage, LOGIC * level(t, CATHODIC), LOGIC * level(t, ANODIC)))
    return rows


def write(folder, name, rows, header=HEADER, end="\n"):
    lines = [header] + [" ".join(f"{value: .10e}" for value in row) for row in rows]
    (folder / name).write_text("\n".join(lines) + end)


def main(folder=HERE):
    folder = Path(folder)
    full_scale, half_scale = 504e-6, 256e-6
    write(folder, "exact_3k7.txt", waveform(full_scale, 240e-9, math.inf))
    write(folder, "exact_10k.txt", waveform(half_scale, 100e-9, 10e6))

    # Deviations of 0.0049 % and 0.0051 % in the cathodic phase, either side of the 0.005 % row
    write(folder, "inside_bound.txt", waveform(full_scale, 240e-9, math.inf, cathodic_scale=1 + 0.0049e-2))
    write(folder, "past_bound.txt", waveform(full_scale, 240e-9, math.inf, cathodic_scale=1 + 0.0051e-2))

    # Unequal deviations in both orders
    write(folder, "cathodic_worse.txt", waveform(full_scale, 240e-9, math.inf, 1 + 0.004e-2, 1 + 0.002e-2))
    write(folder, "anodic_worse.txt", waveform(full_scale, 240e-9, math.inf, 1 + 0.002e-2, 1 + 0.004e-2))

    # Files that must fail
    rows = waveform(full_scale, 240e-9, math.inf)
    write(folder, "empty.txt", [], header="", end="")
    text = (folder / "exact_3k7.txt").read_text()
    (folder / "truncated.txt").write_text(text[: len(text) // 2].rstrip("\n")[:-3])
    (folder / "truncated_at_line_end.txt").write_text("\n".join(text.splitlines()[:180]) + "\n")
    write(folder, "garbled.txt", rows)
    lines = (folder / "garbled.txt").read_text().splitlines()
    lines[100] = lines[100].replace("e-", "x-", 1)
    (folder / "garbled.txt").write_text("\n".join(lines) + "\n")
    write(folder, "no_header.txt", rows, header="time electrode capacitor")
    write(folder, "nan.txt", rows[:100] + [(rows[100][0], math.nan, *rows[100][2:])] + rows[101:])
    write(folder, "time_back.txt", rows[:100] + [(rows[98][0], *rows[100][1:])] + rows[101:])
    write(folder, "no_anodic.txt", [(t, i if e1 else 0.0, v, e1, 0.0) for t, i, v, e1, e2 in rows])
    write(folder, "short_row.txt", rows[:100] + [rows[100][:4]] + rows[101:])
    print(f"wrote the cases in {folder}")


if __name__ == "__main__":
    main(*sys.argv[1:])
