# Gate rail sizing study

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from gimstimlib.sizing import gate_rail_benches as benches
from gimstimlib.sizing.hbridge import BRIDGE_SIZES
from gimstimlib.sizing.output_benches import CORNERS, LOAD
from gimstimlib.sizing.output_stage import highest, lowest
from gimstimlib.sizing.study import Check, cpu_seconds, judge, options, progress, table, timed, WORKDIR
from gimstimlib.sizing.targets import (BOTTOM_WIRING, RAIL_BIAS_MAX, RAIL_SAG_MAX, SINK_TOP_MAX, SINK_VOLTAGE,
                                       SWITCH_CURRENT, SWITCH_DROP_MAX)

# Bench limit, not a target. The sag is read only from a rail that is flat before the edge.
SETTLE_MAX = 1e-3


def run(sizes=BRIDGE_SIZES, workdir=WORKDIR / "gate_rail", jobs=1):
    """One ngspice run per process for the corners, points in the list order."""
    workdir = Path(workdir)
    by_process = {}
    for item in CORNERS:
        by_process.setdefault(item.process, []).append(item)

    # Queue the runs
    tasks = [(f"gate rail {process}", benches.run_rail, corners, workdir, sizes)
             for process, corners in by_process.items()]
    progress(f"gate rail: {len(tasks)} ngspice runs, {jobs} at a time, in {workdir}")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(timed, label, function, *args) for label, function, *args in tasks]
        results = [future.result() for future in futures]

    # Sort the corner points back into the list order
    points = {point.corner: point for corner_list in results for point in corner_list}
    return [points[item] for item in CORNERS]


def drop_limit():
    return SWITCH_DROP_MAX - BOTTOM_WIRING


def checks(points):
    top = highest(points, lambda point: point.sink_top)
    drop = highest(points, lambda point: point.drop)
    bridge = highest(points, lambda point: point.bridge_drop)
    sag = highest(points, lambda point: point.sag)
    bias = highest(points, lambda point: point.bias)
    drift = highest(points, lambda point: point.drift)
    limit = drop_limit()
    return [
        Check(f"sink top ({top.corner.name})", f"{top.sink_top:.3f} V", f"<= {SINK_TOP_MAX:g} V",
              top.sink_top <= SINK_TOP_MAX),
        Check(f"bottom switch drop, sink {SINK_VOLTAGE:g} V ({drop.corner.name})", f"{1e3 * drop.drop:.1f} mV",
              f"<= {1e3 * limit:g} mV", drop.drop <= limit),
        Check(f"bottom switch drop, bridge sink ({bridge.corner.name})", f"{1e3 * bridge.bridge_drop:.1f} mV",
              f"<= {1e3 * limit:g} mV", bridge.bridge_drop <= limit),
        Check(f"rail sag ({sag.corner.name})", f"{1e3 * sag.sag:.1f} mV", f"<= {1e3 * RAIL_SAG_MAX:g} mV",
              sag.sag <= RAIL_SAG_MAX),
        Check(f"rail bias current ({bias.corner.name})", f"{1e9 * bias.bias:.0f} nA", f"<= {1e9 * RAIL_BIAS_MAX:g} nA",
              bias.bias <= RAIL_BIAS_MAX),
        Check(f"rail settled before the edge ({drift.corner.name})", f"{1e3 * drift.drift:.3f} mV",
              f"<= {1e3 * SETTLE_MAX:g} mV", drift.drift <= SETTLE_MAX),
    ]


def report(sizes, points):
    rail = sizes.rail
    print()
    print("Gate rail devices (BRIDGE_SIZES)")
    devices = [("rail diode", rail.diode, 1), ("rail bias chain", rail.bias, rail.bias_count),
               ("rail capacitor", rail.capacitor, rail.capacitor_count),
               ("bottom switch", sizes.bottom, 1),
               ("top switch", sizes.top, 1), ("output inverter p", sizes.shifter.output_p, 1),
               ("output inverter n", sizes.shifter.output_n, 1)]
    rows = [[name, device.kind, f"{device.total_w:g}", f"{device.l:g}", device.nf, count]
            for name, device, count in devices]
    rows.append(["rail MIM capacitor", "cap_mim_m3_1", f"{rail.mim.w:g}", f"{rail.mim.l:g}", 1, rail.mim.count])
    table(["device", "kind", "W um", "L um", "fingers", "count"], rows)

    print()
    print(f"Gate rail at the corners. Bias is the diode's current. Sink top is the bottom switch's source with its "
          f"gate on vgate, its drain below a closed top switch")
    print(f"and {1e6 * SWITCH_CURRENT:g} uA pulled from its source; vth is that switch's threshold there. Drops are "
          f"the bottom switch's at {1e6 * SWITCH_CURRENT:g} uA with its source held at {SINK_VOLTAGE:g} V and at "
          f"vdd5 - {1e6 * SWITCH_CURRENT:g} uA * {1e-3 * benches.BRIDGE_LOAD:g} kOhm.")
    print(f"Sag is the rail's fall within {1e6 * benches.SAG_WINDOW:g} us after the output inverter closes a bottom "
          f"switch whose drain hangs from vdd5 - {benches.LOAD_HEADROOM:g} V through {1e-3 * LOAD:g} kOhm.")
    table(["corner", "vdd5 V", "vgate V", "rail drop V", "bias nA", "sink top V", "vth V",
           f"drop {SINK_VOLTAGE:g} V mV", "bridge sink V", "drop bridge mV", "sag mV"],
          [[point.corner.name, f"{point.corner.vdd5:g}", f"{point.vgate:.3f}", f"{point.rail_drop:.3f}",
            f"{1e9 * point.bias:.0f}", f"{point.sink_top:.3f}", f"{point.switch_vth:.3f}",
            f"{1e3 * point.drop:.1f}", f"{point.bridge_sink:.3f}", f"{1e3 * point.bridge_drop:.1f}",
            f"{1e3 * point.sag:.1f}"]
           for point in points])

    # Name the worst of each figure
    top = highest(points, lambda point: point.sink_top)
    drop = highest(points, lambda point: point.drop)
    bridge = highest(points, lambda point: point.bridge_drop)
    bias = highest(points, lambda point: point.bias)
    sag = highest(points, lambda point: point.sag)
    least = lowest(points, lambda point: point.rail_drop)
    most = highest(points, lambda point: point.rail_drop)
    print(f"  highest sink top {top.sink_top:.3f} V at {top.corner.name}")
    print(f"  largest drop {1e3 * drop.drop:.1f} mV at {drop.corner.name} with the sink at {SINK_VOLTAGE:g} V, "
          f"{1e3 * bridge.bridge_drop:.1f} mV at {bridge.corner.name} at the bridge sink")
    print(f"  largest bias current {1e9 * bias.bias:.0f} nA at {bias.corner.name}")
    print(f"  largest sag {1e3 * sag.sag:.1f} mV at {sag.corner.name}")
    print(f"  rail drop {least.rail_drop:.3f} V at {least.corner.name} to {most.rail_drop:.3f} V at {most.corner.name}")
    if not math.isnan(sag.sag) and sag.sag > RAIL_SAG_MAX:
        # Scale the capacitance by charge sharing, with the sag inverse to it
        scale = sag.sag / RAIL_SAG_MAX
        print(f"  a {1e3 * RAIL_SAG_MAX:g} mV sag at {sag.corner.name} needs about {1e12 * scale * sag.capacitance:.1f} pF "
              f"by charge sharing, against {1e12 * sag.capacitance:.2f} pF there now")


def study(args):
    """Simulate, report and judge the committed rail; 0 if every check passes."""
    start = cpu_seconds()
    points = run(BRIDGE_SIZES, Path(args.workdir) / "gate_rail", args.jobs)
    report(BRIDGE_SIZES, points)

    # Judge the committed sizes
    return judge("BRIDGE_SIZES", checks(points), "ngspice CPU time of the gate rail", cpu_seconds() - start)


def main(argv=None):
    return study(options("python -m gimstimlib.sizing.gate_rail",
                         "Size the gate rail and the bottom switch and check the committed sizes").parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
