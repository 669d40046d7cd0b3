# Bench runner outside signoff

import argparse
import subprocess
import sys
import tomllib
from pathlib import Path

from gimstimlib import netlists, spice

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "stim_channel.limits.toml"


def corners(limits=LIMITS):
    """Process, temperature and parameters of every corner of the locked limits, in order."""
    with open(limits, "rb") as handle:
        entries = tomllib.load(handle).get("corner", [])
    if not entries:
        raise KeyError(f"no corners in {limits}")
    found = {}
    for entry in entries:
        params = {"vdd": float(entry["vdd"])}
        params.update({key: float(value) for key, value in entry.get("params", {}).items()})
        found[entry["name"]] = {"process": entry["process"], "temp": float(entry["temp"]), "params": params}
    return found


def corner(name, limits=LIMITS):
    """Process, temperature and parameters of one corner of the locked limits."""
    found = corners(limits)
    if name not in found:
        raise KeyError(f"no corner {name!r} in {limits}")
    return found[name]


def compose(deck, netlist, process="tt", temp=27.0, params=None, mismatch=False):
    """The deck with models, corner and the cell's netlist after its title line."""
    title, _, body = deck.partition("\n")
    if not body.strip():
        raise ValueError("the deck has no lines after its title")
    header = spice.header(process, temp, mismatch, params)
    return f'{title}\n{header}.include "{Path(netlist).resolve()}"\n{body}'


def run_bench(deck, cell, workdir, process="tt", temp=27.0, params=None, mismatch=False,
              seed=1, netlist=None, name=None, timeout=600):
    """Run one deck against a cell in a folder of its own and return its figures.

    deck is a path or the deck's text. netlist is the cell's SPICE text; by
    default it is rendered from the current sizing.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    if isinstance(deck, Path) or "\n" not in deck:
        name, deck = name or Path(deck).stem, Path(deck).read_text()
    name = name or "deck"

    # Write the cell's netlist beside the deck
    if netlist is None:
        netlist = netlists.CELLS[cell]()
    path = workdir / f"{cell}.spice"
    path.write_text(netlist)

    # Compose, run and read the figures
    text = compose(deck, path, process, temp, params or {"vdd": 1.8, "vdd5": 5.0}, mismatch)
    output = spice.run(text, workdir, name=name, seed=seed, timeout=timeout)
    found = spice.figures(output)
    if not found:
        raise RuntimeError(f"{name} printed no figures; see {workdir / name}.out")
    return found


def require(found, names):
    """The named figures, or an error naming those that are missing."""
    missing = [name for name in names if name not in found]
    if missing:
        raise RuntimeError("missing figures: " + ", ".join(missing))
    return {name: found[name] for name in names}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a bench deck outside signoff")
    parser.add_argument("deck", help="for example benches/dnl.sp")
    parser.add_argument("--cell", required=True, choices=sorted(netlists.CELLS))
    parser.add_argument("--corner", default="tt", help="a corner of the locked limits")
    parser.add_argument("--workdir", required=True)
    parser.add_argument("--netlist", help="the cell's netlist instead of the rendered schematic")
    parser.add_argument("--mismatch", action="store_true")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)

    print(f"running {args.deck} on {args.cell} at {args.corner} in {args.workdir}", flush=True)
    try:
        settings = corner(args.corner)
        netlist = Path(args.netlist).read_text() if args.netlist else None
        found = run_bench(Path(args.deck), args.cell, args.workdir, settings["process"],
                          settings["temp"], settings["params"], args.mismatch, args.seed, netlist)
    except (OSError, KeyError, RuntimeError, ValueError, subprocess.SubprocessError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
