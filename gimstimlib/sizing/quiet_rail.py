# Quiet rail sizing study

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from gimstimlib.sizing import quiet_rail_benches as benches
from gimstimlib.sizing.output_benches import CORNERS
from gimstimlib.sizing.output_stage import highest, lowest
from gimstimlib.sizing.sink_dac import SIZES
from gimstimlib.sizing.study import Check, cpu_seconds, judge, options, progress, table, timed, WORKDIR
from gimstimlib.sizing.targets import BUFFER_DELAY_MAX, QUIET_DISPLACEMENT_MAX, QUIET_TIME_CONSTANT_MIN

# Bench limit, not a target: a fiftieth of the recovery band
SETTLE_MAX = 1e-4
# Slope of the unfiltered rail under the supply step, 100 mV in 10 ns
UNFILTERED_SLOPE = benches.STEP_HEIGHT / benches.STEP_EDGE


def run(sizes=SIZES, workdir=WORKDIR / "quiet_rail", jobs=1):
    """One ngspice run per process for the corners, points in the list order."""
    workdir = Path(workdir)
    by_process = {}
    for item in CORNERS:
        by_process.setdefault(item.process, []).append(item)

    # Queue the runs
    tasks = [(f"quiet rail {process}", benches.run_quiet, corners, workdir, sizes)
             for process, corners in by_process.items()]
    progress(f"quiet rail: {len(tasks)} ngspice runs, {jobs} at a time, in {workdir}")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(timed, label, function, *args) for label, function, *args in tasks]
        results = [future.result() for future in futures]

    # Sort the corner points back into the list order
    points = {point.corner: point for corner_list in results for point in corner_list}
    return [points[item] for item in CORNERS]


def lsb(current, sizes=SIZES):
    return current / sizes.unit_current


def nanoseconds(delay):
    return "none" if math.isinf(delay) else f"{1e9 * delay:.2f} ns"


def microseconds(time):
    return "none" if math.isinf(time) else f"{1e6 * time:.2f}"


def checks(points, sizes=SIZES):
    tau = lowest(points, lambda point: point.time_constant)
    rise = highest(points, lambda point: point.delay_rise)
    fall = highest(points, lambda point: point.delay_fall)
    displacement = highest(points, lambda point: point.displacement)
    drift = highest(points, lambda point: point.drift)
    current = lsb(displacement.displacement, sizes)
    return [
        Check(f"rail time constant ({tau.corner.name})", f"{1e6 * tau.time_constant:.2f} us",
              f">= {1e6 * QUIET_TIME_CONSTANT_MIN:g} us", tau.time_constant >= QUIET_TIME_CONSTANT_MIN),
        Check(f"buffer delay, rising ({rise.corner.name})", nanoseconds(rise.delay_rise),
              f"<= {1e9 * BUFFER_DELAY_MAX:g} ns", rise.delay_rise <= BUFFER_DELAY_MAX),
        Check(f"buffer delay, falling ({fall.corner.name})", nanoseconds(fall.delay_fall),
              f"<= {1e9 * BUFFER_DELAY_MAX:g} ns", fall.delay_fall <= BUFFER_DELAY_MAX),
        Check(f"gate current under the vdd18 step ({displacement.corner.name})", f"{current:.4f} LSB",
              f"< {QUIET_DISPLACEMENT_MAX:g} LSB", current < QUIET_DISPLACEMENT_MAX),
        Check(f"rail settled before the edge ({drift.corner.name})", f"{1e3 * drift.drift:.4f} mV",
              f"<= {1e3 * SETTLE_MAX:g} mV", drift.drift <= SETTLE_MAX),
    ]


def capacitance_for(point, time_constant=QUIET_TIME_CONSTANT_MIN):
    """The capacitor's gate capacitance that gives the time constant at the point's resistance."""
    return time_constant / point.resistance - point.held


def report(sizes, points):
    print()
    print("Quiet rail devices (SIZES)")
    devices = [("filter (xqfilter)", sizes.quiet_filter, 1), ("capacitor (xqcap)", sizes.quiet_capacitor, 1),
               ("buffer n (xbn*a, xbn*b)", sizes.buffer_n, 2 * sizes.bits),
               ("buffer p (xbp*a, xbp*b)", sizes.buffer_p, 2 * sizes.bits),
               ("MSB code switch (xs5)", sizes.switch_of(sizes.bits - 1), 1),
               ("reference and replica switches (xsref, xrs)", sizes.switch, 2)]
    rows = [[name, device.kind, f"{device.total_w:g}", f"{device.l:g}", device.nf, count]
            for name, device, count in devices]
    table(["device", "kind", "W um", "L um", "fingers", "count"], rows)

    print()
    print(f"Quiet rail at the corners. R is the filter's, from its current with the drain held "
          f"{1e3 * benches.PROBE:g} mV either side of vq18. C is the capacitor's cgg at vq18")
    print("plus the reference and replica switch gates, and tau is R C. Gates is the six code switches' cgg, "
          "closed. The drop is vdd18 less vq18, the larger of codes low and high,")
    print("and the leakage is the filter's current with the codes high.")
    print(f"The sag and the recovery to within {1e3 * benches.RECOVERY_BAND:g} mV follow the six switches closing. "
          f"Delays run from code{benches.MSB} at vdd18/2 to gate{benches.MSB} at vq18/2.")
    print(f"Slopes are the largest within {1e6 * benches.STEP_WINDOW:g} us of a {1e3 * benches.STEP_HEIGHT:g} mV, "
          f"{1e9 * benches.STEP_EDGE:g} ns step on vdd18 with the codes high, against "
          f"{1e-6 * UNFILTERED_SLOPE:g} V/us unfiltered. I gate is the gate{benches.MSB} slope times the six gates, "
          f"in LSB of {1e6 * sizes.unit_current:g} uA.")
    table(["corner", "vdd18 V", "R kOhm", "C pF", "tau us", "gates fF", "drop uV", "leakage pA", "sag mV",
           "recovery us", "rise ns", "fall ns", "vq18 V/us", f"gate{benches.MSB} V/us", "I gate LSB"],
          [[point.corner.name, f"{point.corner.vdd18:g}", f"{1e-3 * point.resistance:.0f}",
            f"{1e12 * point.capacitance:.3f}", f"{1e6 * point.time_constant:.2f}", f"{1e15 * point.gates:.1f}",
            f"{1e6 * point.drop:.1f}", f"{1e12 * point.leakage:.1f}", f"{1e3 * point.sag:.1f}",
            microseconds(point.recovery), f"{1e9 * point.delay_rise:.2f}", f"{1e9 * point.delay_fall:.2f}",
            f"{1e-6 * point.rail_slope:.4f}", f"{1e-6 * point.gate_slope:.4f}",
            f"{lsb(point.displacement, sizes):.4f}"]
           for point in points])

    # Name the worst of each figure
    tau = lowest(points, lambda point: point.time_constant)
    longest = highest(points, lambda point: point.time_constant)
    low_r = lowest(points, lambda point: point.resistance)
    high_r = highest(points, lambda point: point.resistance)
    low_c = lowest(points, lambda point: point.capacitance)
    drop = highest(points, lambda point: point.drop)
    sag = highest(points, lambda point: point.sag)
    recovery = highest(points, lambda point: point.recovery)
    rise = highest(points, lambda point: point.delay_rise)
    fall = highest(points, lambda point: point.delay_fall)
    rail = highest(points, lambda point: point.rail_slope)
    gate = highest(points, lambda point: point.gate_slope)
    current = highest(points, lambda point: point.displacement)
    print(f"  time constant {1e6 * tau.time_constant:.2f} us at {tau.corner.name} to "
          f"{1e6 * longest.time_constant:.2f} us at {longest.corner.name}")
    print(f"  filter resistance {1e-3 * low_r.resistance:.0f} kOhm at {low_r.corner.name} to "
          f"{1e-3 * high_r.resistance:.0f} kOhm at {high_r.corner.name}, "
          f"least capacitance {1e12 * low_c.capacitance:.3f} pF at {low_c.corner.name}")
    print(f"  largest DC drop {1e6 * drop.drop:.1f} uV at {drop.corner.name}")
    print(f"  largest sag {1e3 * sag.sag:.1f} mV at {sag.corner.name}, longest recovery "
          f"{microseconds(recovery.recovery)} us at {recovery.corner.name}")
    print(f"  longest buffer delay {nanoseconds(rise.delay_rise)} rising at {rise.corner.name}, "
          f"{nanoseconds(fall.delay_fall)} falling at {fall.corner.name}")
    print(f"  largest slope {1e-6 * rail.rail_slope:.4f} V/us on vq18 at {rail.corner.name}, "
          f"{1e-6 * gate.gate_slope:.4f} V/us on gate{benches.MSB} at {gate.corner.name}, "
          f"{lsb(current.displacement, sizes):.4f} LSB into the gates at {current.corner.name}")

    # Size the capacitor for the least time constant
    needed = capacitance_for(tau)
    area = sizes.quiet_capacitor.total_w * sizes.quiet_capacitor.l
    print(f"  {1e6 * QUIET_TIME_CONSTANT_MIN:g} us at {tau.corner.name} needs {1e12 * needed:.2f} pF of capacitor, "
          f"about {area * needed / tau.capacitor:.0f} um2 against {area:g} um2 "
          f"({1e12 * tau.capacitor:.2f} pF) now")


def study(args):
    """Simulate, report and judge the committed quiet rail; 0 if every check passes."""
    start = cpu_seconds()
    points = run(SIZES, Path(args.workdir) / "quiet_rail", args.jobs)
    report(SIZES, points)

    # Judge the committed sizes
    return judge("SIZES", checks(points), "ngspice CPU time of the quiet rail", cpu_seconds() - start)


def main(argv=None):
    return study(options("python -m gimstimlib.sizing.quiet_rail",
                         "Size the sink DAC's quiet rail and check the committed sizes").parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
