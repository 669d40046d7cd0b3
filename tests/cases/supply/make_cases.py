# Supply figures cases
# Writes the waveform files of this folder, or of the folder given as its argument.

import math
import random
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
HEADER = "time electrode rail5 rail18"
FULL_SCALE = 504e-6
LSB = FULL_SCALE / 63
NOMINAL = {"vdd5": 5.0, "vdd18": 1.8}

# Step bench: rail, direction, start and edge time of each step
STEPS = [("vdd18", 1, 10e-6, 10e-9), ("vdd18", -1, 20e-6, 10e-9),
         ("vdd5", 1, 30e-6, 100e-9), ("vdd5", -1, 40e-6, 100e-9),
         ("vdd5", 1, 50e-6, 10e-9), ("vdd5", -1, 60e-6, 10e-9)]
KINDS = ["step_vdd18_up", "step_vdd18_down", "step_vdd5_up", "step_vdd5_down", "fast_vdd5_up", "fast_vdd5_down"]
STEPS_END = 70e-6
STEP = 0.1
SPIKE_DECAY = 150e-9
COARSE = 300e-9

# Ripple bench: rail, frequency and periods of each burst
BURSTS = [("vdd5", 100e3, 5), ("vdd18", 100e3, 5), ("vdd5", 1e6, 10), ("vdd18", 1e6, 10),
          ("vdd5", 10e6, 20), ("vdd18", 10e6, 20)]
RIPPLE_PEAK = 50e-3
RIPPLE_GAP = 5e-6
COUPLING_PHASE = 1.0
BOXCAR = 1e-6


def rounded(t):
    """A time as the file holds it, so that every value is computed at the written time."""
    return float(f"{t:.10e}")


def grid(rng, breakpoints, end, step):
    """Uneven time points from 0 to end that hit every breakpoint, with step(t) the local mean step."""
    times = [0.0]
    for stop in sorted({rounded(point) for point in breakpoints}) + [rounded(end)]:
        while times[-1] < stop:
            size = step(times[-1]) * rng.uniform(0.5, 1.5)
            t = times[-1] + size
            times.append(rounded(stop if t > stop - 0.3 * size else t))
    return times


# Steps

def step_timing(t):
    """Mean step near the edges: a few points on each ramp, then growing steps after it."""
    for _, _, start, edge in STEPS:
        if start <= t < start + edge:
            return edge / 5
    after = [t - start - edge for _, _, start, edge in STEPS if t >= start + edge]
    return min(1e-9 + 0.15 * min(after), COARSE) if after else COARSE


def steps(deviations=None, held=None, ringing=None, spans=STEPS, seed=1):
    """The step bench's waveform.

    deviations gives each kind of edge a spike of the electrode current, in
    LSB with its sign, that rises over the ramp and decays after it. held
    gives a kind a step of the current, in A, that stays until the next edge.
    ringing gives the fast vdd5 up edge a decaying ring of that many volts at
    100 MHz.
    """
    deviations, held = deviations or {}, held or {}
    rng = random.Random(seed)
    times = grid(rng, [point for _, _, start, edge in spans for point in (start, start + edge)], STEPS_END,
                 step_timing)
    rows = []
    for t in times:
        rails = dict(NOMINAL)
        current = FULL_SCALE
        for rail, direction, start, edge in spans:
            kind = f"{'fast' if rail == 'vdd5' and edge < 50e-9 else 'step'}_{rail}_{'up' if direction > 0 else 'down'}"
            ramp = min(max((t - start) / edge, 0.0), 1.0)
            rails[rail] += direction * STEP * ramp
            peak = deviations.get(kind, 0.0) * LSB
            if t > start + edge:
                current += peak * math.exp(-(t - start - edge) / SPIKE_DECAY)
            else:
                current += peak * ramp
            if t > start:
                current += held.get(kind, 0.0)
            if ringing and kind == "fast_vdd5_up" and t > start + edge:
                rails[rail] += ringing * math.exp(-(t - start - edge) / 100e-9) * math.sin(2 * math.pi * 100e6 * (t - start - edge))
        rows.append((t, current, rails["vdd5"], rails["vdd18"]))
    return rows


# Ripple

def burst_times(bursts, gaps):
    """Start and end of each burst, with the given flat time before each."""
    found, t = [], 0.0
    for (rail, frequency, periods), gap in zip(bursts, gaps):
        start = rounded(t + gap)
        end = rounded(start + periods / frequency)
        found.append((rail, frequency, start, end))
        t = end
    return found


def boxcar(t, start, end, frequency, amplitude):
    """The coupled sine of one burst averaged over the BOXCAR before t."""
    low, high = max(t - BOXCAR, start), min(t, end)
    if low >= high:
        return 0.0
    omega = 2 * math.pi * frequency
    phase = lambda s: omega * (s - start) + COUPLING_PHASE
    return amplitude * (math.cos(phase(low)) - math.cos(phase(high))) / (omega * BOXCAR)


def ripple(coupling=None, bursts=BURSTS, gaps=None, peaks=None, averaged=False, seed=2):
    """The ripple bench's waveform.

    coupling gives the electrode current's sine in each burst, in LSB, keyed
    by rail and frequency name. peaks gives a burst's rail amplitude other
    than RIPPLE_PEAK. averaged passes the current through a 1 us boxcar.
    """
    coupling, peaks = coupling or {}, peaks or {}
    gaps = gaps or [RIPPLE_GAP] * len(bursts)
    spans = burst_times(bursts, gaps)
    end = spans[-1][3] + RIPPLE_GAP
    rng = random.Random(seed)

    def timing(t):
        for _, frequency, start, stop in spans:
            if start <= t < stop:
                return 1 / (16 * frequency)
        return 400e-9

    rows = []
    for t in grid(rng, [point for _, _, start, stop in spans for point in (start, stop)], end, timing):
        rails = dict(NOMINAL)
        current = FULL_SCALE
        for (rail, frequency, start, stop), (_, _, periods) in zip(spans, bursts):
            key = f"{rail}_{name_of(frequency)}"
            amplitude = coupling.get(key, 0.0) * LSB
            if averaged:
                current += boxcar(t, start, stop, frequency, amplitude)
            elif start < t < stop:
                current += amplitude * math.sin(2 * math.pi * frequency * (t - start) + COUPLING_PHASE)
            if start <= t <= stop:
                rails[rail] += peaks.get(key, RIPPLE_PEAK) * math.sin(2 * math.pi * frequency * (t - start))
        rows.append((t, current, rails["vdd5"], rails["vdd18"]))
    return rows


def name_of(frequency):
    return {100e3: "100khz", 1e6: "1mhz", 10e6: "10mhz"}.get(frequency, f"{frequency:g}hz")


def write(folder, name, rows, header=HEADER, end="\n"):
    lines = [header] + [" ".join(f"{value: .10e}" for value in row) for row in rows]
    (folder / name).write_text("\n".join(lines) + end)


def main(folder=HERE):
    folder = Path(folder)

    # Steps with a different spike on each kind of edge
    base = {"step_vdd18_up": 0.20, "step_vdd18_down": -0.15, "step_vdd5_up": 0.10, "step_vdd5_down": -0.08,
            "fast_vdd5_up": 0.40, "fast_vdd5_down": -0.35}
    write(folder, "steps_base.txt", steps(base))
    write(folder, "steps_8ua.txt", steps(held={"step_vdd5_up": 8e-6, "step_vdd5_down": -8e-6}))

    # Spikes of 0.499 LSB and 0.501 LSB, either side of the 0.5 LSB row
    write(folder, "steps_inside_limit.txt", steps({**base, "step_vdd5_down": -0.499}))
    write(folder, "steps_past_limit.txt", steps({**base, "step_vdd5_down": -0.501}))

    # vdd18 spikes of 0.0499 LSB and 0.0501 LSB, either side of the own row on the vdd18 steps
    quiet = {**base, "step_vdd18_up": 0.03, "step_vdd18_down": -0.02}
    write(folder, "steps_vdd18_inside_row.txt", steps({**quiet, "step_vdd18_down": -0.0499}))
    write(folder, "steps_vdd18_past_row.txt", steps({**quiet, "step_vdd18_up": 0.0501}))

    # Unequal deviations in both orders
    write(folder, "steps_up_worse.txt", steps({**base, "step_vdd18_up": 0.30, "step_vdd18_down": -0.20,
                                               "step_vdd5_up": 0.30, "step_vdd5_down": -0.20}))
    write(folder, "steps_down_worse.txt", steps({**base, "step_vdd18_up": 0.20, "step_vdd18_down": -0.30,
                                                 "step_vdd5_up": 0.20, "step_vdd5_down": -0.30}))
    write(folder, "steps_vdd5_worse.txt", steps({**base, "step_vdd18_up": 0.20, "step_vdd18_down": -0.20,
                                                 "step_vdd5_up": 0.30, "step_vdd5_down": -0.30}))
    write(folder, "steps_vdd18_worse.txt", steps({**base, "step_vdd18_up": 0.30, "step_vdd18_down": -0.30,
                                                  "step_vdd5_up": 0.20, "step_vdd5_down": -0.20}))
    write(folder, "steps_fast_large.txt", steps({**base, "fast_vdd5_up": 3.0, "fast_vdd5_down": -2.5}))

    # Step files that must fail
    write(folder, "steps_no_fast_down.txt", steps(base, spans=STEPS[:-1]))
    write(folder, "steps_small_step.txt", [(t, i, r5, r18 + (10e-3 if t > 65e-6 else 0.0))
                                           for t, i, r5, r18 in steps(base)])
    write(folder, "steps_no_edge.txt", steps(base, spans=[]))
    write(folder, "steps_ringing.txt", steps(base, ringing=20e-3))
    write(folder, "steps_no_current.txt", [(t, 0.0, r5, r18) for t, _, r5, r18 in steps(base)])
    write(folder, "steps_touching.txt", [(0.0, FULL_SCALE, 5.0, 1.8), (1e-6, FULL_SCALE, 5.0, 1.8),
                                         (2e-6, FULL_SCALE, 5.0, 1.8), (2.01e-6, FULL_SCALE, 5.1, 1.8),
                                         (2.02e-6, FULL_SCALE, 5.1, 1.9), (3e-6, FULL_SCALE, 5.1, 1.9)])
    write(folder, "steps_overlap.txt", steps(base, spans=[STEPS[0], ("vdd18", -1, 30.05e-6, 10e-9), *STEPS[2:]]))

    # Ripple with an ideal 8 uA sine at 1 MHz, raw and through a 1 us boxcar
    write(folder, "ripple_8ua.txt", ripple({"vdd18_1mhz": 1.0}))
    write(folder, "ripple_8ua_boxcar.txt", ripple({"vdd18_1mhz": 1.0}, averaged=True))

    # Unequal ripple in both orders, over rails and over frequencies
    spread = {"vdd5_100khz": 0.10, "vdd18_100khz": 0.12, "vdd5_1mhz": 0.20, "vdd18_1mhz": 0.22,
              "vdd5_10mhz": 0.30, "vdd18_10mhz": 0.32}
    write(folder, "ripple_vdd5_worse.txt", ripple({**spread, "vdd5_10mhz": 0.40}))
    write(folder, "ripple_vdd18_worse.txt", ripple(spread))
    write(folder, "ripple_100khz_worse.txt", ripple({**spread, "vdd5_100khz": 0.50}))
    write(folder, "ripple_1mhz_worse.txt", ripple({**spread, "vdd18_1mhz": 0.50}))

    # Bursts on one rail 2 us apart, 100 kHz before 10 MHz
    order = [BURSTS[0], BURSTS[4], BURSTS[1], BURSTS[2], BURSTS[3], BURSTS[5]]
    write(folder, "ripple_close_bursts.txt", ripple(spread, bursts=order, gaps=[5e-6, 2e-6, 5e-6, 5e-6, 5e-6, 5e-6]))

    # Ripple files that must fail
    write(folder, "ripple_too_few_periods.txt", ripple(spread, bursts=[*BURSTS[:5], ("vdd18", 10e6, 4)]))
    write(folder, "ripple_rail_low.txt", ripple(spread, peaks={"vdd5_1mhz": 44e-3}))
    write(folder, "ripple_off_frequency.txt", ripple(spread, bursts=[*BURSTS[:2], ("vdd5", 2e6, 10), *BURSTS[3:]]))
    write(folder, "ripple_missing_burst.txt", ripple(spread, bursts=BURSTS[:5]))
    write(folder, "ripple_no_current.txt", [(t, 0.0, r5, r18) for t, _, r5, r18 in ripple(spread)])
    write(folder, "ripple_twice.txt", ripple(spread, bursts=[*BURSTS, BURSTS[2]]))
    write(folder, "ripple_both_rails.txt", ripple(spread, gaps=[5e-6] * 5 + [-1.5e-6]))

    # Files that no reader may accept
    rows = steps(base)[:40]
    write(folder, "empty.txt", [], header="", end="")
    write(folder, "wrong_header.txt", rows, header="time electrode rail5 vdd18")
    write(folder, "short_row.txt", rows[:20] + [rows[20][:3]] + rows[21:])
    write(folder, "garbled.txt", rows)
    lines = (folder / "garbled.txt").read_text().splitlines()
    lines[20] = lines[20].replace("e-", "x-", 1)
    (folder / "garbled.txt").write_text("\n".join(lines) + "\n")
    write(folder, "nan.txt", rows[:20] + [(rows[20][0], math.nan, *rows[20][2:])] + rows[21:])
    write(folder, "time_back.txt", rows[:20] + [(rows[18][0], *rows[20][1:])] + rows[21:])
    text = (folder / "steps_base.txt").read_text()
    (folder / "truncated.txt").write_text(text[: len(text) // 2].rstrip("\n")[:-3])
    print(f"wrote the cases in {folder}")


if __name__ == "__main__":
    main(*sys.argv[1:])
