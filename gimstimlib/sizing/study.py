# Sink DAC sizing study

import argparse
import resource
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from gimstimlib.sizing import headroom, matching
from gimstimlib.sizing.sink_dac import SIZES
from gimstimlib.sizing.targets import (BIAS_MAX, LEFT_MIN, MARGIN_MIN, MARGIN_TT,
                                       MARGIN_TT_TOLERANCE, OVERDRIVE_MAX, SIGMA_LIMIT,
                                       SIGMA_TARGET, SINK_VOLTAGE, SWITCH_L_MIN)

WORKDIR = Path(__file__).resolve().parents[2] / "build" / "work" / "sizing"
DIODE_WIDTHS = (0.45, 0.55, 0.65)
GRID = 0.05
PRINT_LOCK = threading.Lock()


@dataclass(frozen=True)
class Check:
    name: str
    value: str
    limit: str
    passed: bool


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def progress(text):
    with PRINT_LOCK:
        sys.stdout.write(text + "\n")
        sys.stdout.flush()


def timed(label, function, *args):
    progress(f"  {label}: running ngspice")
    start = time.monotonic()
    result = function(*args)
    progress(f"  {label}: done in {time.monotonic() - start:.1f} s")
    return result


def run(sizes=SIZES, workdir=WORKDIR, samples=100, seed=1, jobs=1):
    """Every simulation of the study: Monte Carlo, diode sweep, corners."""
    workdir = Path(workdir)
    candidates = matching.CANDIDATES
    if sizes.unit not in candidates:
        candidates = candidates + (sizes.unit,)
    by_process = {}
    for item in headroom.CORNERS:
        by_process.setdefault(item.process, []).append(item)

    # Queue one ngspice run per study item
    tasks = [("unit pair Monte Carlo", matching.run, workdir / "matching", candidates, samples,
              sizes.unit_current, seed),
             ("replica diode sweep", headroom.sweep_diode, sizes, DIODE_WIDTHS, workdir)]
    tasks += [(f"corners {process}", headroom.run_process, sizes, corners, workdir / "corners")
              for process, corners in by_process.items()]
    progress(f"sizing study: {len(tasks)} ngspice runs, {jobs} at a time, in {workdir}")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(timed, label, function, *args) for label, function, *args in tasks]
        results = [future.result() for future in futures]

    # Sort the corner points back into the list order
    units, diode_points, *corner_lists = results
    points = {point.corner: point for corner_list in corner_lists for point in corner_list}
    return units, diode_points, [points[item] for item in headroom.CORNERS]


def checks(sizes, units, points):
    by_unit = {result.unit: result for result in units}
    chosen = matching.choose(units)
    committed = by_unit[sizes.unit]
    by_corner = {point.corner: point for point in points}
    nominal = by_corner[headroom.NOMINAL]
    low, high = MARGIN_TT - MARGIN_TT_TOLERANCE, MARGIN_TT + MARGIN_TT_TOLERANCE
    worst_margin = min(points, key=lambda point: point.worst_margin)
    worst_left = min(points, key=lambda point: point.worst_left)
    worst_bias = max(points, key=lambda point: point.bias_current)
    return [
        Check("unit is the Monte Carlo choice", matching.label(sizes.unit),
              matching.label(chosen.unit) if chosen else "none passes", chosen is not None and chosen.unit == sizes.unit),
        Check("unit sigma_u", f"{100 * committed.sigma_u:.2f} %",
              f"<= {100 * SIGMA_TARGET:g} % (limit {100 * SIGMA_LIMIT:g} %)", committed.sigma_u <= SIGMA_TARGET),
        Check("unit overdrive at tt", f"{committed.overdrive:.3f} V", f"<= {OVERDRIVE_MAX:g} V",
              committed.overdrive <= OVERDRIVE_MAX),
        Check("code switch length", f"{sizes.switch.l:g} um", f">= {SWITCH_L_MIN:g} um",
              sizes.switch.l >= SWITCH_L_MIN),
        Check("mirror margin at tt, MSB", f"{nominal.msb.mirror_margin:.3f} V", f"{low:.2f} V to {high:.2f} V",
              low <= nominal.msb.mirror_margin <= high),
        Check(f"mirror margin, worst bit ({worst_margin.corner.name})", f"{worst_margin.worst_margin:.3f} V",
              f">= {MARGIN_MIN:g} V", worst_margin.worst_margin >= MARGIN_MIN),
        Check(f"left of {SINK_VOLTAGE:g} V, worst bit ({worst_left.corner.name})", f"{worst_left.worst_left:.3f} V",
              f">= {LEFT_MIN:g} V", worst_left.worst_left >= LEFT_MIN),
        Check(f"bias stack current ({worst_bias.corner.name})", f"{1e6 * worst_bias.bias_current:.2f} uA",
              f"<= {1e6 * BIAS_MAX:g} uA", worst_bias.bias_current <= BIAS_MAX),
    ]


def table(header, rows):
    widths = [max(len(str(row[column])) for row in [header] + rows) for column in range(len(header))]
    for row in [header] + rows:
        print("  " + "  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip())


def report(sizes, units, diode_points, points, samples, seed):
    print()
    print(f"Unit pair Monte Carlo, tt_mm, 27 C, {1e6 * sizes.unit_current:g} uA, {samples} pairs per size, "
          f"seed {seed}")
    print("  sigma_u is the relative sigma of the pair current difference over sqrt 2. "
          "Pelgrom is gm/ID * 8.2 mV um / sqrt(W L).")
    table(["W/L um", "nf", "area um2", "Vgs V", "Vgs-Vth V", "Vdsat V", "gm/ID 1/V",
           "sigma_u %", "90 % interval", "Pelgrom %", "meets"],
          [[matching.label(result.unit), result.unit.nf, f"{result.area:g}", f"{result.vgs:.3f}",
            f"{result.overdrive:.3f}", f"{result.vdsat:.3f}", f"{result.gm_id:.2f}",
            f"{100 * result.sigma_u:.2f}", f"{100 * result.sigma_low:.2f} to {100 * result.sigma_high:.2f}",
            f"{100 * result.pelgrom:.2f}", "yes" if result.passes else "no"] for result in units])
    chosen = matching.choose(units)
    if chosen:
        print(f"  chosen unit {matching.label(chosen.unit)} um, {chosen.unit.nf} fingers of "
              f"{chosen.unit.w:g} um, sigma_u {100 * chosen.sigma_u:.2f} %")
    else:
        print("  no candidate meets the sigma_u target and the overdrive limit")

    print()
    print(f"Replica diode sweep, tt, 27 C, code 63, sink at {SINK_VOLTAGE:g} V, xrd L {sizes.diode.l:g} um")
    table(["xrd W um", "vcasc V", "MSB mirror Vds V", "margin V", "sink uA"],
          [[f"{width:g}", f"{point.vcasc:.3f}", f"{point.msb.mirror_vds:.3f}",
            f"{point.msb.mirror_margin:.3f}", f"{1e6 * point.sink_current:.1f}"]
           for width, point in zip(DIODE_WIDTHS, diode_points)])
    width = headroom.diode_for_margin(DIODE_WIDTHS, [point.msb.mirror_margin for point in diode_points],
                                      MARGIN_TT)
    if width is None:
        print(f"  no width in the sweep gives a {MARGIN_TT:g} V margin")
    else:
        print(f"  {MARGIN_TT:g} V margin at xrd W {width:.3f} um, "
              f"{GRID:g} um grid {round(width / GRID) * GRID:.2f} um, committed {sizes.diode.w:g} um")

    by_corner = {point.corner: point for point in points}
    columns = [by_corner[item] for item in (headroom.NOMINAL, headroom.SLOW_HOT, headroom.SLOW_COLD)]
    print()
    print(f"Sink headroom at full scale, MSB branch, sink at {SINK_VOLTAGE:g} V (design review finding 6)")
    rows = [("Mirror Vdsat", lambda bit: bit.mirror_vdsat),
            ("Mirror margin Vds - Vdsat", lambda bit: bit.mirror_margin),
            ("Code switch drop", lambda bit: bit.switch_drop),
            ("Cascode Vdsat", lambda bit: bit.cascode_vdsat),
            (f"Left of {SINK_VOLTAGE:g} V", lambda bit: bit.left)]
    table(["V"] + [point.corner.name for point in columns],
          [[label] + [f"{figure(point.msb):.3f}" for point in columns] for label, figure in rows]
          + [["Full-scale current uA"] + [f"{1e6 * point.sink_current:.1f}" for point in columns]])

    print()
    print(f"Corners, code 63, sink at {SINK_VOLTAGE:g} V, margin and left of the worst bit")
    table(["corner", "sink uA", "vcasc V", "mirror margin V", f"left of {SINK_VOLTAGE:g} V", "bias uA"],
          [[point.corner.name, f"{1e6 * point.sink_current:.1f}", f"{point.vcasc:.3f}",
            f"{point.worst_margin:.3f}", f"{point.worst_left:.3f}", f"{1e6 * point.bias_current:.2f}"]
           for point in points])


def options(prog, description):
    parser = argparse.ArgumentParser(prog=prog, description=description)
    parser.add_argument("--workdir", default=str(WORKDIR))
    parser.add_argument("--samples", type=int, default=100)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--jobs", type=int, choices=(1, 2, 3), default=1)
    return parser


def study(args):
    """Simulate, report and judge the committed SIZES; 0 if every check passes."""
    start = cpu_seconds()
    units, diode_points, points = run(SIZES, args.workdir, args.samples, args.seed, args.jobs)
    report(SIZES, units, diode_points, points, args.samples, args.seed)

    # Judge the committed sizes
    return judge("SIZES", checks(SIZES, units, points), "ngspice CPU time", cpu_seconds() - start)


def judge(label, results, cpu_label, seconds):
    """Print the check table of the committed sizes; 0 when every check passes."""
    print()
    print(f"Committed {label} against the targets")
    table(["check", "value", "target", "result"],
          [[check.name, check.value, check.limit, "pass" if check.passed else "FAIL"] for check in results])
    print(f"\n{cpu_label} {seconds:.1f} s")
    if all(check.passed for check in results):
        print(f"The committed {label} meet the targets.")
        return 0
    print(f"The committed {label} do not meet the targets.")
    return 1


def main(argv=None):
    return study(options("python -m gimstimlib.sizing.study",
                         "Size the sink DAC and check the committed sizes").parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
