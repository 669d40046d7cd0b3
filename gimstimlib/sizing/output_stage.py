# Output stage sizing study

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from gimstimlib.sizing import output_benches as benches
from gimstimlib.sizing.hbridge import BRIDGE_SIZES
from gimstimlib.sizing.study import Check, cpu_seconds, judge, options, progress, table, timed, WORKDIR
from gimstimlib.sizing.targets import (DELAY_MAX, OFF_DELAY_MAX, ON_DIFFERENCE_MAX, SHIFTER_RATIO_MIN,
                                       SHIFTER_STEP, SHIFTER_STEP_RATIO_MIN, SINK_VOLTAGE,
                                       SWITCH_CURRENT, SWITCH_DROP_MAX)


def run(sizes=BRIDGE_SIZES, workdir=WORKDIR / "output_stage", jobs=1):
    """One ngspice run per process for the corners, and one for the flip sweep."""
    workdir = Path(workdir)
    by_process = {}
    for item in benches.CORNERS:
        by_process.setdefault(item.process, []).append(item)

    # Queue the runs
    tasks = [(f"output stage {process}", benches.run_stage, corners, workdir, sizes)
             for process, corners in by_process.items()]
    tasks.append(("shifter flip sweep", benches.run_flip, workdir, sizes))
    progress(f"output stage: {len(tasks)} ngspice runs, {jobs} at a time, in {workdir}")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(timed, label, function, *args) for label, function, *args in tasks]
        results = [future.result() for future in futures]

    # Sort the corner points back into the list order
    *corner_lists, sweep = results
    points = {point.corner: point for corner_list in corner_lists for point in corner_list}
    return [points[item] for item in benches.CORNERS], sweep


def highest(points, figure):
    """The point with the highest figure; a NaN figure counts as the highest."""
    return max(points, key=lambda point: math.inf if math.isnan(figure(point)) else figure(point))


def lowest(points, figure):
    """The point with the lowest figure; a NaN figure counts as the lowest."""
    return min(points, key=lambda point: -math.inf if math.isnan(figure(point)) else figure(point))


def worst_delay(points, edge):
    """The corner, switch and delay of the longest delay of one edge."""
    point = highest(points, lambda item: item.delays.worst(edge)[1])
    switch, delay = point.delays.worst(edge)
    return point.corner, switch, delay


def nanoseconds(delay):
    return "none" if math.isinf(delay) else f"{1e9 * delay:.2f} ns"


def checks(points, sweep):
    top = highest(points, lambda point: point.top_drop)
    bottom = highest(points, lambda point: point.bottom_drop)
    ratio = lowest(points, lambda point: point.ratio)
    step = lowest(points, lambda point: point.ratio_step)
    on_corner, on_switch, on_delay = worst_delay(points, "on")
    off_corner, off_switch, off_delay = worst_delay(points, "off")
    difference = highest(points, lambda point: point.delays.difference)
    flip_limit = round(sweep.corner.vdd18 - SHIFTER_STEP, 4)
    return [
        Check(f"top switch drop ({top.corner.name})", f"{1e3 * top.top_drop:.1f} mV",
              f"<= {1e3 * SWITCH_DROP_MAX:g} mV", top.top_drop <= SWITCH_DROP_MAX),
        Check(f"bottom switch drop ({bottom.corner.name})", f"{1e3 * bottom.bottom_drop:.1f} mV",
              f"<= {1e3 * SWITCH_DROP_MAX:g} mV", bottom.bottom_drop <= SWITCH_DROP_MAX),
        Check(f"shifter ratio ({ratio.corner.name})", f"{ratio.ratio:.2f}",
              f">= {SHIFTER_RATIO_MIN:g}", ratio.ratio >= SHIFTER_RATIO_MIN),
        Check(f"shifter ratio, vdd18 {1e3 * SHIFTER_STEP:g} mV lower ({step.corner.name})",
              f"{step.ratio_step:.2f}", f"> {SHIFTER_STEP_RATIO_MIN:g}",
              step.ratio_step > SHIFTER_STEP_RATIO_MIN),
        Check(f"lowest flipping vdd18 ({sweep.corner.name})",
              "none" if sweep.lowest is None else f"{sweep.lowest:.2f} V", f"<= {flip_limit:g} V",
              sweep.lowest is not None and sweep.lowest <= flip_limit),
        Check(f"on-delay ({on_switch}, {on_corner.name})", nanoseconds(on_delay),
              f"<= {1e9 * DELAY_MAX:g} ns", on_delay <= DELAY_MAX),
        Check(f"off-delay ({off_switch}, {off_corner.name})", nanoseconds(off_delay),
              f"<= {1e9 * OFF_DELAY_MAX:g} ns", off_delay <= OFF_DELAY_MAX),
        Check(f"path on-delay difference ({difference.corner.name})", nanoseconds(difference.delays.difference),
              f"<= {1e9 * ON_DIFFERENCE_MAX:g} ns", difference.delays.difference <= ON_DIFFERENCE_MAX),
    ]


def number(value, scale, digits):
    return "none" if math.isinf(value) else f"{scale * value:.{digits}f}"


def report(sizes, points, sweep):
    print()
    print("Output stage devices (BRIDGE_SIZES)")
    devices = [("top switch", sizes.top), ("bottom switch", sizes.bottom),
               ("shifter input n", sizes.shifter.input_n), ("shifter input p", sizes.shifter.input_p),
               ("shifter pull-down", sizes.shifter.pull_down), ("shifter pull-up", sizes.shifter.pull_up),
               ("output inverter n", sizes.shifter.output_n), ("output inverter p", sizes.shifter.output_p)]
    table(["device", "kind", "W um", "L um", "fingers"],
          [[name, device.kind, f"{device.total_w:g}", f"{device.l:g}", device.nf] for name, device in devices])

    print()
    print(f"Output stage at the corners. Drop across one closed switch at {1e6 * SWITCH_CURRENT:g} uA, "
          f"bottom switch source at {SINK_VOLTAGE:g} V. Ratio is pull-down over pull-up current")
    print(f"with both drains at vdd5/2, the pull-down gate at vdd18 (step: vdd18 - {1e3 * SHIFTER_STEP:g} mV) "
          "and the pull-up gate at vss. Delays run from the enable pin")
    print("at vdd18/2 to the switch gate at vdd5/2. Top and bottom columns are the later of the e1 and e2 "
          "switches; cathodic is bot_e1 with top_e2, anodic top_e1 with bot_e2.")
    table(["corner", "top mV", "bottom mV", "ratio", "ratio step", "on top ns", "on bottom ns",
           "off top ns", "off bottom ns", "cathodic on ns", "anodic on ns", "on difference ns"],
          [[point.corner.name, f"{1e3 * point.top_drop:.1f}", f"{1e3 * point.bottom_drop:.1f}",
            f"{point.ratio:.2f}", f"{point.ratio_step:.2f}"]
           + [number(max(point.delays.on[name] for name in kind), 1e9, 2) for kind in
              (("top_e1", "top_e2"), ("bot_e1", "bot_e2"))]
           + [number(max(point.delays.off[name] for name in kind), 1e9, 2) for kind in
              (("top_e1", "top_e2"), ("bot_e1", "bot_e2"))]
           + [number(point.delays.cathodic_on, 1e9, 2), number(point.delays.anodic_on, 1e9, 2),
              number(point.delays.difference, 1e9, 3)]
           for point in points])

    # Name the worst of each figure
    top = highest(points, lambda point: point.top_drop)
    bottom = highest(points, lambda point: point.bottom_drop)
    ratio = lowest(points, lambda point: point.ratio)
    step = lowest(points, lambda point: point.ratio_step)
    on_corner, on_switch, on_delay = worst_delay(points, "on")
    off_corner, off_switch, off_delay = worst_delay(points, "off")
    difference = highest(points, lambda point: point.delays.difference)
    split = next(point for point in points if point.corner == sweep.corner)
    print(f"  worst top switch drop {1e3 * top.top_drop:.1f} mV at {top.corner.name}")
    print(f"  worst bottom switch drop {1e3 * bottom.bottom_drop:.1f} mV at {bottom.corner.name}")
    print(f"  lowest ratio {ratio.ratio:.2f} at {ratio.corner.name}, "
          f"with the step {step.ratio_step:.2f} at {step.corner.name}")
    print(f"  ratio at {split.corner.name} {split.ratio:.2f}, with the step {split.ratio_step:.2f}")
    print(f"  worst on-delay {nanoseconds(on_delay)}, {on_switch} at {on_corner.name}")
    print(f"  worst off-delay {nanoseconds(off_delay)}, {off_switch} at {off_corner.name}")
    print(f"  worst path on-delay difference {nanoseconds(difference.delays.difference)} at {difference.corner.name}")

    print()
    item = sweep.corner
    print(f"Level shifter flip sweep, rendered level_shifter at {item.process}, {item.temp:g} C, "
          f"vdd5 {item.vdd5:g} V, vdd18 from {sweep.levels[0]:g} V down to {sweep.levels[-1]:g} V "
          f"in {1e3 * benches.FLIP_STEP:g} mV steps")
    print(f"  The enable goes high, low and high, each held {1e6 * benches.FLIP_HOLD:g} us, and the shifter "
          "flips if its output ends each state beyond 90 % of the swing.")
    if sweep.lowest is None:
        print(f"  it does not flip at {sweep.levels[0]:g} V")
    elif sweep.first_failure is None:
        print(f"  it flips at every step down to {sweep.lowest:.2f} V, the end of the sweep")
    else:
        print(f"  lowest flipping vdd18 {sweep.lowest:.2f} V; it does not flip at {sweep.first_failure:.2f} V")


def study(args):
    """Simulate, report and judge the committed BRIDGE_SIZES; 0 if every check passes."""
    start = cpu_seconds()
    points, sweep = run(BRIDGE_SIZES, Path(args.workdir) / "output_stage", args.jobs)
    report(BRIDGE_SIZES, points, sweep)

    # Judge the committed sizes
    return judge("BRIDGE_SIZES", checks(points, sweep), "ngspice CPU time of the output stage",
                 cpu_seconds() - start)


def main(argv=None):
    return study(options("python -m gimstimlib.sizing.output_stage",
                         "Size the output stage and check the committed sizes").parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
