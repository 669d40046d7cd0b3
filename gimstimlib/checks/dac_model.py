# DAC model check

import argparse
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from gimstimlib import benches
from gimstimlib.sizing import SIZES

ROOT = Path(__file__).resolve().parent.parent.parent
DNL_DECK = ROOT / "benches" / "dnl.sp"
DATA_FILE = "dnl_currents.txt"
CODES = 64

# Half of one unit, the smallest count or wiring fault (one unit short reads
# -1 LSB, a swapped bit pair 8 LSB). The unit model's own residue at tt lies
# far below it.
LIMIT_LSB = 0.5

UNIT_DECK = """\
Output current of one unit of the sink DAC

xdut out iref vdd5 vdd18 vss unit_mirror

* Supplies
vsupply5 vdd5 0 {vdd5}
vsupply18 vdd18 0 {vdd}
vground vss 0 0

* Output held at 1.5 V, as in the DNL bench
vout out 0 1.5

* Reference current from its own source
iref 0 iref 8u
.nodeset v(iref)=1.0

.control
op
let unit_ua = -i(vout) * 1e6
print unit_ua
.endc
.end
"""


class DataError(Exception):
    """A data file that cannot be read as one current per code."""


@dataclass(frozen=True)
class Result:
    unit: float
    worst_lsb: float
    worst_code: int
    limit: float

    @property
    def passed(self):
        return abs(self.worst_lsb) <= self.limit


def kit_device(transistor):
    return (f"sky130_fd_pr__{transistor.kind} w={transistor.total_w:g} "
            f"l={transistor.l:g} nf={transistor.nf}")


def unit_mirror(sizes=SIZES):
    """One unit of the DAC with its own reference and cascode bias, as a SPICE subcircuit.

    It is written here from the sizes alone and shares no template with the
    sink_dac netlist, so that a fault in either shows as a difference.
    """
    lines = [
        "* One unit of the sink DAC with its reference and cascode bias",
        ".subckt unit_mirror out iref vdd5 vdd18 vss",
        "",
        "* Reference stack",
        f"xrefcascode iref vcasc refswitch vss {kit_device(sizes.cascode)}",
        f"xrefswitch refswitch vdd18 refdrain vss {kit_device(sizes.switch)}",
        f"xrefunit refdrain iref vss vss {kit_device(sizes.unit)}",
        "",
        "* Output branch of one unit",
        f"xcascode out vcasc switch vss {kit_device(sizes.cascode)}",
        f"xswitch switch vdd18 drain vss {kit_device(sizes.switch)}",
        f"xunit drain iref vss vss {kit_device(sizes.unit)}",
        "",
        "* Replica stack for vcasc",
        f"xreplicadiode vcasc vcasc replicaswitch vss {kit_device(sizes.diode)}",
        f"xreplicaswitch replicaswitch vdd18 replicaunit vss {kit_device(sizes.switch)}",
        f"xreplicaunit replicaunit iref vss vss {kit_device(sizes.unit)}",
        "",
        "* P-channel leg feeding the replica stack",
        f"xlegn leggate iref vss vss {kit_device(sizes.leg)}",
        f"xlegdiode leggate leggate vdd5 vdd5 {kit_device(sizes.pmos)}",
        f"xlegmirror vcasc leggate vdd5 vdd5 {kit_device(sizes.pmos)}",
        ".ends unit_mirror",
    ]
    return "\n".join(lines) + "\n"


def read_currents(path, codes=CODES):
    """One current per code from the DNL bench's data file, indexed by code."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise DataError(f"{path}: empty")
    if lines[0] != ["code", "current"]:
        raise DataError(f"{path}: first line is not 'code current'")

    # Parse every row, refusing anything but two finite numbers
    currents = {}
    for number, fields in enumerate(lines[1:], start=2):
        try:
            code, current = (float(field) for field in fields)
        except ValueError:
            raise DataError(f"{path}:{number}: not two numbers: {' '.join(fields)}") from None
        if not (math.isfinite(code) and math.isfinite(current)) or code != int(code):
            raise DataError(f"{path}:{number}: bad code or current: {' '.join(fields)}")
        if int(code) in currents:
            raise DataError(f"{path}:{number}: code {int(code)} given twice")
        currents[int(code)] = current

    # Demand every code once
    if sorted(currents) != list(range(codes)):
        raise DataError(f"{path}: {len(currents)} codes instead of 0 to {codes - 1}")
    return [currents[code] for code in range(codes)]


def compare(currents, unit, limit=LIMIT_LSB):
    """The largest error of current against unit times code, in units of the unit current."""
    if not (math.isfinite(unit) and unit > 0):
        raise DataError(f"unit current {unit!r} is not a positive number")
    errors = [(current - code * unit) / unit for code, current in enumerate(currents)]

    # Round before ranking, so that errors equal but for rounding go to the lowest code
    worst = max(range(len(errors)), key=lambda code: round(abs(errors[code]), 9))
    return Result(unit, errors[worst], worst, limit)


def check_file(path, unit, limit=LIMIT_LSB):
    return compare(read_currents(path), unit, limit)


def simulate_dac(workdir):
    """The DNL bench on the sink_dac schematic at tt; its figures and data file."""

    # Remove the last run's data, which a failed run would otherwise leave to be read
    data = Path(workdir) / DATA_FILE
    data.unlink(missing_ok=True)

    found = benches.run_bench(DNL_DECK, "sink_dac", workdir)
    return found, data


def simulate_unit(workdir):
    """The unit mirror at tt; its output current in A."""
    found = benches.run_bench(UNIT_DECK, "unit_mirror", workdir, netlist=unit_mirror(),
                               name="unit")
    return benches.require(found, ["unit_ua"])["unit_ua"] * 1e-6


def run(workdir, limit=LIMIT_LSB):
    """Both simulations side by side on two cores, then the comparison."""
    workdir = Path(workdir)
    print(f"simulating the DAC and one unit at tt in {workdir}", flush=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        dac = pool.submit(simulate_dac, workdir / "dnl")
        unit = pool.submit(simulate_unit, workdir / "unit")
        found, data = dac.result()
        unit_current = unit.result()
    print(f"unit current {unit_current * 1e6:.4f} uA, DAC LSB {found.get('lsb_ua', math.nan):.4f} uA",
          flush=True)
    return check_file(data, unit_current, limit), found


def report(result):
    verdict = "PASS" if result.passed else "FAIL"
    print(f"worst error {result.worst_lsb:+.4f} LSB at code {result.worst_code}, "
          f"limit {result.limit:g} LSB: {verdict}")


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Compare each code's current with unit current times code")
    parser.add_argument("--workdir", default=str(ROOT / "build" / "checks" / "dac_model"))
    parser.add_argument("--currents", help="check this data file instead of simulating")
    parser.add_argument("--unit-ua", type=float, help="unit current for --currents, in uA")
    args = parser.parse_args(argv)
    if (args.currents is None) != (args.unit_ua is None):
        parser.error("--currents and --unit-ua go together")

    try:
        if args.currents:
            print(f"reading {args.currents}", flush=True)
            result = check_file(args.currents, args.unit_ua * 1e-6)
        else:
            result, _ = run(args.workdir)
    except (DataError, OSError, RuntimeError, ValueError, subprocess.SubprocessError) as error:
        print(f"dac_model: cannot decide: {error}", file=sys.stderr)
        print("FAIL")
        return 2
    report(result)
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())
