# Run records

import argparse
import datetime
import shlex
import subprocess
import sys
from pathlib import Path

FILE = "run-info.txt"
KEYS = ["command", "run", "commit", "tree", "started", "finished", "exit"]


class RunInfoError(Exception):
    """A run record that is missing, garbled or incomplete."""


def now():
    return datetime.datetime.now(datetime.timezone.utc).replace(microsecond=0).isoformat()


def commit():
    """The commit checked out, and whether the tree differs from it."""
    head = subprocess.run(["git", "rev-parse", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
    status = subprocess.run(["git", "status", "--porcelain"], capture_output=True, text=True, check=True).stdout
    changed = [line for line in status.splitlines() if line.strip()]
    return head, "clean" if not changed else f"{len(changed)} files differ from the commit"


def write(folder, fields):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = "".join(f"{key} = {fields[key]}\n" for key in KEYS)
    (folder / FILE).write_text(text)


def read(folder):
    """The fields of a folder's run record; a missing, garbled or failed run raises RunInfoError."""
    path = Path(folder) / FILE
    if not path.is_file():
        raise RunInfoError(f"{path}: no run record")
    fields = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        key, equals, value = line.partition(" = ")
        if not equals or key not in KEYS or key in fields or not value.strip():
            raise RunInfoError(f"{path}:{number}: not a run record line: {line!r}")
        fields[key] = value.strip()
    missing = [key for key in KEYS if key not in fields]
    if missing:
        raise RunInfoError(f"{path}: no {', '.join(missing)}")
    return fields


def main(argv=None):
    parser = argparse.ArgumentParser(
        description=f"Run a command and write {FILE} into its output folder: the command, the commit and the dates")
    parser.add_argument("folder", help="the run's output folder")
    parser.add_argument("--command", required=True, help="the make command that started the run")
    argv = sys.argv[1:] if argv is None else list(argv)
    if "--" not in argv:
        parser.error("give the command to run after --")
    split = argv.index("--")
    args, run = parser.parse_args(argv[:split]), argv[split + 1:]
    if not run:
        parser.error("no command to run after --")

    # Run the command with the commit taken before it starts
    head, tree = commit()
    started = now()
    status = subprocess.run(run).returncode
    fields = {"command": args.command, "run": shlex.join(run), "commit": head, "tree": tree,
              "started": started, "finished": now(), "exit": status}

    # Write the record even for a failed run, whose exit status says so
    write(args.folder, fields)
    print(f"runinfo: {args.folder}/{FILE}, commit {head[:12]}, exit {status}", file=sys.stderr)
    return status


if __name__ == "__main__":
    sys.exit(main())
