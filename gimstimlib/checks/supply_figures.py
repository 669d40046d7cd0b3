# Supply figures

import argparse
import bisect
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from gimstimlib.checks import table
from gimstimlib.checks.table import DataError, run_folder

COLUMNS = ["time", "electrode", "rail5", "rail18"]
RAILS = {"vdd5": "rail5", "vdd18": "rail18"}
FILES = {"steps": "supply_steps.txt", "ripple": "supply_ripple.txt"}
FULL_SCALE_CODE = 63

# Steps
FLAT = 1e-6
MIN_STEP = 20e-3
FAST_EDGE = 50e-9
STEP_KINDS = ["step_vdd18_up", "step_vdd18_down", "step_vdd5_up", "step_vdd5_down",
              "fast_vdd5_up", "fast_vdd5_down"]

# Ripple
BAND = 1e-3
GAP_RATIO = 1.5
MIN_PERIODS = 3
RIPPLE_PEAK = 50e-3
TOLERANCE = 0.1
FREQUENCIES = {"100khz": 100e3, "1mhz": 1e6, "10mhz": 10e6}


@dataclass(frozen=True)
class Edge:
    """One step of one rail, with the largest deviation of the electrode current after it."""

    rail: str
    time: float
    duration: float
    change: float
    deviation: float

    @property
    def kind(self):
        if self.rail == "vdd5" and self.duration < FAST_EDGE:
            return f"fast_vdd5_{self.direction}"
        return f"step_{self.rail}_{self.direction}"

    @property
    def direction(self):
        return "up" if self.change > 0 else "down"


@dataclass(frozen=True)
class Burst:
    """One ripple burst on one rail, measured over whole periods."""

    rail: str
    start: float
    end: float
    periods: int
    frequency: float
    rail_amplitude: float
    amplitude: float
    lsb: float

    @property
    def name(self):
        return f"ripple_{self.rail}_{nearest_frequency(self.frequency, self.rail)}"

    @property
    def deviation(self):
        return self.amplitude / self.lsb


def read_waveform(path):
    """Columns of a supply bench's waveform file, each a list in time order."""
    return table.read_waveform(path, COLUMNS)


def rail_edges(time, rail, name):
    """Start and end sample of every edge of one rail.

    An edge is a run of samples that each move more than FLAT from the one
    before. It starts at the last flat sample, the corner of the source's ramp.
    """
    found = []
    index = 1
    while index < len(time):
        if abs(rail[index] - rail[index - 1]) <= FLAT:
            index += 1
            continue
        start = index - 1
        while index < len(time) and abs(rail[index] - rail[index - 1]) > FLAT:
            index += 1
        end = index - 1
        change = rail[end] - rail[start]
        if abs(change) <= MIN_STEP:
            raise DataError(f"{name} moves by {change * 1e3:+.3f} mV from {time[start] * 1e6:.4f} us "
                            f"to {time[end] * 1e6:.4f} us, which is not a clean 100 mV step")
        found.append((start, end))
    return found


def step_edges(waveform):
    """Full-scale current and every edge of both rails, in time order."""
    time, electrode = waveform["time"], waveform["electrode"]
    spans = sorted((start, end, name) for name, column in RAILS.items()
                   for start, end in rail_edges(time, waveform[column], name))
    if not spans:
        raise DataError("neither rail has an edge")

    # Refuse edges of the two rails that overlap
    for (start, end, name), (after, _, other) in zip(spans, spans[1:]):
        if after < end:
            raise DataError(f"the {other} edge at {time[after] * 1e6:.4f} us starts inside "
                            f"the {name} edge at {time[start] * 1e6:.4f} us")

    full_scale = electrode[spans[0][0]]
    if full_scale <= 0:
        raise DataError(f"full-scale current {full_scale:g} A at the first edge is not positive")
    lsb = full_scale / FULL_SCALE_CODE

    # Measure each edge until the next edge of either rail starts
    edges = []
    for number, (start, end, name) in enumerate(spans):
        stop = spans[number + 1][0] if number + 1 < len(spans) else len(time)
        window = electrode[start + 1:stop]
        if not window:
            raise DataError(f"the {name} edge at {time[start] * 1e6:.4f} us has no sample before the next edge")
        baseline = electrode[start]
        deviation = max((value - baseline for value in window), key=abs) / lsb
        rail = waveform[RAILS[name]]
        edges.append(Edge(name, time[start], time[end] - time[start], rail[end] - rail[start], deviation))
    return full_scale, edges


def step_figures(edges):
    """The largest deviation of each kind of edge, the two row figures and the largest vdd18 step."""
    worst = {}
    for edge in edges:
        worst[edge.kind] = max(worst.get(edge.kind, 0.0), abs(edge.deviation))
    missing = [kind for kind in STEP_KINDS if kind not in worst]
    if missing:
        raise DataError(f"no {', '.join(missing)} edge")
    figures = {f"{kind}_lsb": worst[kind] for kind in STEP_KINDS}
    figures["step_dev_lsb"] = max(worst[kind] for kind in STEP_KINDS if kind.startswith("step_"))
    figures["step_fast_lsb"] = max(worst[kind] for kind in STEP_KINDS if kind.startswith("fast_"))
    figures["step_vdd18_lsb"] = max(worst[kind] for kind in STEP_KINDS if kind.startswith("step_vdd18_"))
    return figures


def upward_crossings(time, deviation):
    """Upward zero crossings of a rail's deviation, in groups split where the rail rests.

    A crossing counts once the deviation has gone below -BAND before it and
    goes above +BAND after it. The state is forgotten where two samples in a
    row lie within FLAT of nominal. Without that, the end of a burst would be
    confirmed as a crossing by the rise that starts the next burst.
    """
    groups, current = [], []
    state, pending = 0, None
    for index in range(1, len(time)):
        before, after = deviation[index - 1], deviation[index]
        if abs(before) <= FLAT and abs(after) <= FLAT:
            state, pending = 0, None
            if current:
                groups.append(current)
                current = []
            continue
        if state == -1 and before < 0 <= after:
            pending = time[index - 1] + before / (before - after) * (time[index] - time[index - 1])
        if after > BAND:
            if pending is not None:
                current.append(pending)
                pending = None
            state = 1
        elif after < -BAND:
            state, pending = -1, None
    if current:
        groups.append(current)
    return groups


def split_bursts(groups):
    """Crossing times split into bursts where a gap exceeds GAP_RATIO times the one before."""
    bursts = []
    for group in groups:
        burst = [group[0]]
        for crossing in group[1:]:
            if len(burst) > 1 and crossing - burst[-1] > GAP_RATIO * (burst[-1] - burst[-2]):
                bursts.append(burst)
                burst = [crossing]
            else:
                burst.append(crossing)
        bursts.append(burst)
    return bursts


def value_at(time, signal, at):
    """Linear interpolation of signal at a time inside the waveform."""
    index = bisect.bisect_left(time, at)
    if index < len(time) and time[index] == at:
        return signal[index]
    if index == 0 or index == len(time):
        raise DataError(f"time {at:g} s lies outside the waveform")
    span = time[index] - time[index - 1]
    return signal[index - 1] + (signal[index] - signal[index - 1]) * (at - time[index - 1]) / span


def window_points(time, signal, start, end):
    """Samples strictly inside start to end, with both ends interpolated."""
    inside = range(bisect.bisect_right(time, start), bisect.bisect_left(time, end))
    return ([(start, value_at(time, signal, start))] + [(time[index], signal[index]) for index in inside]
            + [(end, value_at(time, signal, end))])


def trapezoid(points, weight=lambda t: 1.0):
    return sum((t2 - t1) * (s1 * weight(t1) + s2 * weight(t2)) / 2
               for (t1, s1), (t2, s2) in zip(points, points[1:]))


def single_bin(time, signal, start, end, frequency):
    """Amplitude of signal at frequency over start to end, and its mean there.

    The mean is taken out first. On uneven samples the trapezoidal sum of the
    cosine over whole periods is not exactly zero, and in the test cases, with
    about 16 samples a period, 504 uA of full-scale current leaked up to 2 uA
    into the bin.
    """
    points = window_points(time, signal, start, end)
    span = end - start
    mean = trapezoid(points) / span
    centred = [(t, value - mean) for t, value in points]
    omega = 2 * math.pi * frequency
    cosine = trapezoid(centred, lambda t: math.cos(omega * (t - start))) * 2 / span
    sine = trapezoid(centred, lambda t: math.sin(omega * (t - start))) * 2 / span
    return math.hypot(cosine, sine), mean


def nearest_frequency(frequency, rail):
    """Name of the plan's ripple frequency within TOLERANCE of frequency."""
    name, nominal = min(FREQUENCIES.items(), key=lambda item: abs(math.log(frequency / item[1])))
    if abs(frequency / nominal - 1) > TOLERANCE:
        raise DataError(f"{rail} ripple at {frequency / 1e6:.4f} MHz is not within {TOLERANCE:.0%} "
                        f"of 100 kHz, 1 MHz or 10 MHz")
    return name


def ripple_bursts(waveform):
    """Every ripple burst of both rails, in time order."""
    time, electrode = waveform["time"], waveform["electrode"]
    deviations = {name: [value - waveform[column][0] for value in waveform[column]]
                  for name, column in RAILS.items()}
    found = []
    for name in RAILS:
        for crossings in split_bursts(upward_crossings(time, deviations[name])):
            periods = len(crossings) - 1
            start, end = crossings[0], crossings[-1]
            if periods < MIN_PERIODS:
                raise DataError(f"{name} ripple near {start * 1e6:.4f} us has too few periods "
                                f"({periods} whole periods between crossings, fewer than {MIN_PERIODS})")
            frequency = periods / (end - start)

            # Refuse a frequency that the plan does not give
            nearest_frequency(frequency, name)

            # Demand the plan's ripple on this rail and a quiet other rail
            rail_amplitude, _ = single_bin(time, deviations[name], start, end, frequency)
            if abs(rail_amplitude / RIPPLE_PEAK - 1) > TOLERANCE:
                raise DataError(f"{name} ripple near {start * 1e6:.4f} us has {rail_amplitude * 1e3:.3f} mV "
                                f"amplitude, not within {TOLERANCE:.0%} of {RIPPLE_PEAK * 1e3:g} mV")
            inside = range(bisect.bisect_left(time, start), bisect.bisect_right(time, end))
            for other, deviation in deviations.items():
                if other != name and any(abs(deviation[index]) > BAND for index in inside):
                    raise DataError(f"{other} moves during the {name} ripple near {start * 1e6:.4f} us")

            amplitude, mean = single_bin(time, electrode, start, end, frequency)
            if mean <= 0:
                raise DataError(f"mean electrode current {mean:g} A during the {name} ripple "
                                f"near {start * 1e6:.4f} us is not positive")
            found.append(Burst(name, start, end, periods, frequency, rail_amplitude, amplitude,
                               mean / FULL_SCALE_CODE))
    return sorted(found, key=lambda burst: burst.start)


def ripple_figures(bursts):
    """The electrode amplitude of each rail and frequency, and the largest."""
    names = [f"ripple_{rail}_{frequency}" for rail in RAILS for frequency in FREQUENCIES]
    counts = {name: sum(burst.name == name for burst in bursts) for name in names}
    wrong = [f"{name} {count} times" for name, count in counts.items() if count != 1]
    if wrong:
        raise DataError(f"each rail and frequency must have one burst: {', '.join(wrong)}")
    deviations = {burst.name: burst.deviation for burst in bursts}
    figures = {f"{name}_lsb": deviations[name] for name in names}
    figures["ripple_lsb"] = max(figures.values())
    return figures


def measure_steps(waveform, label):
    full_scale, edges = step_edges(waveform)
    print(f"{label}: full scale {full_scale * 1e6:.4f} uA, LSB {full_scale / FULL_SCALE_CODE * 1e6:.4f} uA")
    for edge in edges:
        print(f"{label}: {edge.rail} {edge.direction} at {edge.time * 1e6:.4f} us, "
              f"{edge.duration * 1e9:.1f} ns, {edge.change * 1e3:+.2f} mV, {edge.deviation:+.4f} LSB ({edge.kind})")
    return {**step_figures(edges), "full_scale_ua": full_scale * 1e6}


def measure_ripple(waveform, label):
    bursts = ripple_bursts(waveform)
    for burst in bursts:
        print(f"{label}: {burst.rail} {burst.frequency / 1e6:.5f} MHz, {burst.periods} periods "
              f"from {burst.start * 1e6:.4f} us to {burst.end * 1e6:.4f} us, rail {burst.rail_amplitude * 1e3:.3f} mV, "
              f"electrode {burst.amplitude * 1e6:.4f} uA, {burst.deviation:.4f} LSB")
    return ripple_figures(bursts)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the supply step and ripple benches")
    parser.add_argument("bench", choices=sorted(FILES), help="the bench whose waveform to read")
    parser.add_argument("--data", help="a waveform file (default: the bench's file in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    label = f"supply {args.bench}"

    # Read the waveform and measure it
    try:
        path = Path(args.data) if args.data else run_folder() / FILES[args.bench]
        print(f"{label}: reading {path}", flush=True)
        waveform = read_waveform(path)
        figures = (measure_steps if args.bench == "steps" else measure_ripple)(waveform, label)
    except (DataError, OSError, UnicodeDecodeError) as error:
        print(f"{label}: cannot decide: {error}", file=sys.stderr)
        return 2

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
