# Cell assembly and GDS writing

import argparse
from pathlib import Path

from gimstimlib.magic import run

DRC_REPORT = """
select top cell
drc style drc(full)
drc on
drc catchup
drc check
foreach {why boxes} [drc listall why] {
    foreach box $boxes { puts "DRC_ERROR $why :: $box" }
}
drc off
"""


def write(cells, out, workdir, drc=False):
    """Draw the cells in order (children first) and write the last one as GDS."""
    out = Path(out).resolve()
    out.parent.mkdir(parents=True, exist_ok=True)

    # Start from empty cells: Magic would load and paint over an old .mag
    for old in Path(workdir).glob("*.mag"):
        old.unlink()
    script = []
    for cell in cells:
        script.append(cell.tcl.text())
        script.append(f"save {cell.name}")
    top = cells[-1].name
    script.append(f"load {top}")
    if drc:
        script.append(DRC_REPORT)
    script.append("writeall force")
    script.append(f"gds write {out}")
    output = run("\n".join(script) + "\n", workdir, log_name=f"{top}.log")
    if not out.is_file():
        raise RuntimeError(f"Magic wrote no GDS for {top}")
    return [line for line in output.splitlines() if line.startswith("DRC_ERROR")]


def main(builders):
    parser = argparse.ArgumentParser(description="Draw a cell and write its GDS")
    parser.add_argument("cell", choices=sorted(builders))
    parser.add_argument("--out", required=True)
    parser.add_argument("--work", help="Magic's run folder (default build/mag/CELL)")
    parser.add_argument("--drc", action="store_true", help="print Magic's full DRC of the cell")
    args = parser.parse_args()
    print(f"drawing {args.cell}")
    workdir = Path(args.work or f"build/mag/{args.cell}")
    workdir.mkdir(parents=True, exist_ok=True)
    cells = builders[args.cell](workdir)
    errors = write(cells, args.out, workdir, drc=args.drc)
    print(f"wrote {args.out}")
    if args.drc:
        for line in errors[:40]:
            print(line)
        print(f"Magic DRC errors: {len(errors)}")
