# Charge cross-check

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from gimstimlib.checks import table
from gimstimlib.checks.table import DataError, run_folder

COLUMNS = ["time", "electrode", "capacitor", "bottom_e1", "bottom_e2"]

# The cathodic window opens this long before the cathodic enable rises, and
# the anodic window closes this long after the anodic enable falls
LEAD = 1e-6
TAIL = 5e-6


@dataclass(frozen=True)
class Load:
    """An electrode load as the plan gives it: series R, double-layer C and faradaic R across C."""

    capacitance: float
    faradaic: float


LOADS = {"3k7": Load(240e-9, math.inf), "10k": Load(100e-9, 10e6)}


@dataclass(frozen=True)
class Phase:
    name: str
    integral: float
    capacitor: float

    @property
    def deviation_pct(self):
        return 100 * abs(self.integral - self.capacitor) / abs(self.integral)


def read_waveform(path):
    """Columns of the charge bench's waveform file, each a list in time order."""
    return table.read_waveform(path, COLUMNS)


def crossings(time, signal, level):
    """Times where signal crosses level, each with +1 for a rise and -1 for a fall."""
    found = []
    for index in range(1, len(time)):
        before, after = signal[index - 1] - level, signal[index] - level
        if (before < 0) != (after < 0):
            fraction = before / (before - after)
            found.append((time[index - 1] + fraction * (time[index] - time[index - 1]), 1 if after >= 0 else -1))
    return found


def edges(time, enable, level, name):
    """Rise and fall of an enable that is high once."""
    found = crossings(time, enable, level)
    if [sign for _, sign in found] != [1, -1]:
        raise DataError(f"{name} crosses {level:.3g} V as {found}, not once up and once down")
    return found[0][0], found[1][0]


def value_at(time, signal, at):
    """Linear interpolation of signal at a time inside the waveform."""
    if not time[0] <= at <= time[-1]:
        raise DataError(f"time {at:g} s lies outside the waveform")
    for index in range(1, len(time)):
        if time[index] >= at:
            span = time[index] - time[index - 1]
            return signal[index - 1] + (signal[index] - signal[index - 1]) * (at - time[index - 1]) / span
    return signal[-1]


def integral(time, signal, start, end):
    """Trapezoidal integral of signal from start to end, with the ends interpolated."""
    points = [(start, value_at(time, signal, start))]
    points += [(t, s) for t, s in zip(time, signal) if start < t < end]
    points.append((end, value_at(time, signal, end)))
    return sum((t2 - t1) * (s1 + s2) / 2 for (t1, s1), (t2, s2) in zip(points, points[1:]))


def phases(waveform, load):
    """Charge of each phase from the electrode current and from the load's capacitor.

    The electrode current is positive in the cathodic direction, from e2
    through the load to e1. It is the current out of the capacitor's e2 side,
    -C dV/dt, plus the current through the faradaic resistor, -V/R_F, with V
    the capacitor's voltage from its e1 side to e2.
    """
    time = waveform["time"]
    level = max(max(waveform["bottom_e1"]), max(waveform["bottom_e2"])) / 2
    cathodic_start, cathodic_end = edges(time, waveform["bottom_e1"], level, "bottom_e1")
    anodic_start, anodic_end = edges(time, waveform["bottom_e2"], level, "bottom_e2")
    if not (cathodic_start - LEAD > time[0] and cathodic_end < anodic_start
            and anodic_end + TAIL <= time[-1] + 1e-12):
        raise DataError("the enables do not give a cathodic phase, then an anodic one, inside the waveform")

    # Windows with both edges of each phase, split in the middle of the
    # interphase. The anodic one ends before the shorting window of a waveform
    # that runs on.
    middle = (cathodic_end + anodic_start) / 2
    windows = {"cathodic": (cathodic_start - LEAD, middle, 1),
               "anodic": (middle, min(anodic_end + TAIL, time[-1]), -1)}
    found = []
    for name, (start, end, sign) in windows.items():
        current = integral(time, waveform["electrode"], start, end)
        swing = value_at(time, waveform["capacitor"], end) - value_at(time, waveform["capacitor"], start)
        leak = integral(time, waveform["capacitor"], start, end) / load.faradaic
        from_capacitor = -load.capacitance * swing - leak
        if sign * current <= 0:
            raise DataError(f"the {name} phase carries no charge in its direction ({current:g} C)")
        found.append(Phase(name, sign * current, sign * from_capacitor))
    return found


def find_waveform(folder):
    """The bench's waveform in a run folder, and the load that its name gives."""
    present = {name: Path(folder) / f"charge_{name}.txt" for name in LOADS}
    present = {name: path for name, path in present.items() if path.exists()}
    if len(present) != 1:
        raise DataError(f"{folder}: {len(present)} of the files charge_3k7.txt and charge_10k.txt, not 1")
    (name, path), = present.items()
    return name, path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare each phase's charge with the load capacitor's")
    parser.add_argument("--data", help="a waveform file (default: the one in $SIGNOFF_DIR)")
    parser.add_argument("--load", choices=sorted(LOADS), help="the load of --data")
    args = parser.parse_args(argv)

    # Find the waveform and its load
    try:
        if args.data:
            if not args.load:
                raise DataError("--data needs --load")
            name, path = args.load, Path(args.data)
        else:
            name, path = find_waveform(run_folder())
        print(f"charge cross-check: reading {path}, {name} load", flush=True)
        found = phases(read_waveform(path), LOADS[name])
    except (DataError, OSError, UnicodeDecodeError) as error:
        print(f"charge cross-check: cannot decide: {error}", file=sys.stderr)
        return 2

    # Print each phase and the larger deviation
    for phase in found:
        print(f"charge cross-check: {phase.name} {phase.integral * 1e9:.5f} nC from the current, "
              f"{phase.capacitor * 1e9:.5f} nC from the capacitor")
        print(f"crosscheck_{phase.name}_pct = {phase.deviation_pct:.6f}")
    print(f"crosscheck_dev_pct = {max(phase.deviation_pct for phase in found):.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
