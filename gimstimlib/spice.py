# ngspice runner

import os
import re
import subprocess
from pathlib import Path

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
FAILURE = re.compile(r"(?i)(^error|fatal|singular matrix|timestep too small|"
                     r"could not find a valid modelname|unknown subckt|no such vector|"
                     r"simulation\(s\) aborted|failed|can't find)")


def model_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise RuntimeError(f"model library missing: {path}")
    return path


def section_lines(section):
    """The lines of one .lib section of the kit's library, with absolute include paths.

    Including the section's files directly loads the models in a fraction of
    the time that ngspice takes to scan the whole library for one section.
    """
    library = model_library()
    lines, inside = [], False
    for line in library.read_text().splitlines():
        words = line.split()
        if words[:2] == [".lib", section]:
            inside = True
        elif words[:2] == [".endl", section]:
            return lines
        elif inside and words and words[0] == ".include":
            lines.append(f'.include "{library.parent / words[1].strip(chr(34))}"')
        elif inside and words and words[0] == ".param":
            lines.append(line)
    raise RuntimeError(f"section {section} not found in {library}")


def header(process="tt", temp=27.0, mismatch=False, params=None):
    """Model, temperature and parameter lines for one corner."""
    if process not in PROCESSES:
        raise ValueError(f"unknown process corner {process!r}")
    section = f"{process}_mm" if mismatch else process
    lines = section_lines(section) + [f".temp {temp:g}", f".option temp={temp:g} tnom=27"]
    for name, value in (params or {}).items():
        lines.append(f".param {name}={value:g}")
    return "\n".join(lines) + "\n"


def run(deck, workdir, name="deck", seed=1, timeout=600):
    """Run one deck in batch mode on one thread and return its output."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(
        f"set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset rndseed={seed}\n")
    # Seed the model draws in the deck, since rndseed does not reach them
    title, _, body = deck.partition("\n")
    path = workdir / f"{name}.sp"
    path.write_text(f"{title}\n.option seed={seed}\n{body}")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, env=env,
                            capture_output=True, text=True, timeout=timeout,
                            stdin=subprocess.DEVNULL)
    output = result.stdout + result.stderr
    (workdir / f"{name}.out").write_text(output)
    bad = [line for line in output.splitlines() if FAILURE.search(line)]
    if result.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed on {path}: " + "; ".join(bad[:5] or [f"exit {result.returncode}"]))
    return output


def figures(output):
    """Every 'name = number' line of an ngspice output, last value kept."""
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def value(found, name):
    """One figure of a run, or an error naming it."""
    if name not in found:
        raise RuntimeError(f"ngspice output lacks {name}")
    return found[name]
