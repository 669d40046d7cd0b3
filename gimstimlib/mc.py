# Extended Monte Carlo of the DNL bench

import argparse
import statistics
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from gimstimlib import benches

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "dnl.sp"
WORKDIR = ROOT / "build" / "work" / "mc"
FIGURES = ("dnl_max", "dnl_min", "inl_max", "inl_min")
EXTREMES = ("ss_hot_low", "ff_cold_high", "sf_cold_split", "fs_cold_low")
FIRST_SEED = 1001


@dataclass(frozen=True)
class Summary:
    """The spread of one figure over the samples of one corner."""

    figure: str
    count: int
    lowest: float
    highest: float
    mean: float
    sigma: float
    inside: int


def limits(path=benches.LIMITS):
    """The bounds of the binding rows on the DNL bench's figures."""
    with open(path, "rb") as handle:
        rows = tomllib.load(handle).get("spec", [])
    bounds = {}
    for row in rows:
        bench, _, figure = row["figure"].partition(".")
        if bench == "dnl" and not row.get("stretch") and "samples" not in row:
            bounds[figure] = (row.get("min"), row.get("max"))
    if not bounds:
        raise RuntimeError(f"no DNL rows in {path}")
    return bounds


def summarise(figure, values, bound=(None, None)):
    if not values:
        raise ValueError(f"no samples of {figure}")
    low, high = bound
    inside = sum(1 for v in values if (low is None or v >= low) and (high is None or v <= high))
    sigma = statistics.stdev(values) if len(values) > 1 else 0.0
    return Summary(figure, len(values), min(values), max(values), statistics.fmean(values), sigma, inside)


def sample(corner, seed, netlist):
    """One mismatch sample of the DNL bench at one corner; netlist is SPICE text or None."""
    setting = benches.corner(corner)
    found = benches.run_bench(DECK, "sink_dac", WORKDIR / f"{corner}_{seed}", mismatch=True,
                              seed=seed, netlist=netlist, **setting)
    return benches.require(found, FIGURES)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Monte Carlo of the DNL bench beyond the CI rows")
    parser.add_argument("--samples", type=int, default=200, help="samples at tt")
    parser.add_argument("--corner-samples", type=int, default=50, help="samples at each extreme corner")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--netlist", help="an extracted netlist of sink_dac instead of the schematic")
    args = parser.parse_args(argv)

    plan = [("tt", FIRST_SEED + i) for i in range(args.samples)]
    plan += [(corner, FIRST_SEED + i) for corner in EXTREMES for i in range(args.corner_samples)]
    print(f"running {len(plan)} samples of {DECK.name} on {args.jobs} jobs")
    results = {}
    netlist = Path(args.netlist).read_text() if args.netlist else None

    def job(item):
        return item, sample(*item, netlist)

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for done, (item, figures) in enumerate(pool.map(job, plan), start=1):
            results[item] = figures
            if done % 10 == 0 or done == len(plan):
                print(f"  {done} of {len(plan)} samples done", flush=True)

    # Print the spread of each figure at each corner
    bounds = limits()
    print(f"{'corner':<14}{'figure':<9}{'samples':>8}{'lowest':>10}{'highest':>10}"
          f"{'mean':>10}{'sigma':>10}{'inside':>8}")
    failed = False
    for corner in ("tt",) + EXTREMES:
        for figure in FIGURES:
            values = [f[figure] for (c, _), f in results.items() if c == corner]
            if not values:
                continue
            s = summarise(figure, values, bounds.get(figure, (None, None)))
            failed |= s.inside < s.count
            print(f"{corner:<14}{figure:<9}{s.count:>8}{s.lowest:>10.4f}{s.highest:>10.4f}"
                  f"{s.mean:>10.4f}{s.sigma:>10.4f}{s.inside:>8}")
    print("every sample within the DNL rows" if not failed else "some samples outside the DNL rows")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
