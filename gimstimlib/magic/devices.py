# Device cells from Magic's generators

import json
import re
from dataclasses import dataclass, asdict
from pathlib import Path

from gimstimlib.magic import Rect, run

LAMBDA = 0.01

MODEL = {
    "nfet_g5v0d10v5": "sky130_fd_pr__nfet_g5v0d10v5",
    "pfet_g5v0d10v5": "sky130_fd_pr__pfet_g5v0d10v5",
    "nfet_01v8": "sky130_fd_pr__nfet_01v8",
    "pfet_01v8": "sky130_fd_pr__pfet_01v8",
}


def model(transistor):
    return MODEL[transistor.kind]


def params(transistor):
    """Generator parameters: width per finger, gate contacts on top only."""
    return (f"w {transistor.w:g} l {transistor.l:g} nf {transistor.nf} m 1 guard 0 "
            "topc 1 botc 0 full_metal 1")


def key(transistor):
    return f"{transistor.kind}_w{transistor.w:g}_l{transistor.l:g}_nf{transistor.nf}"


@dataclass
class Shape:
    """Where a placed device's metal 1 terminals lie, relative to its lower-left corner."""

    width: float
    height: float
    gates: list
    strips: list

    def at(self, x, y):
        return Shape(self.width, self.height,
                     [g.moved(x, y) for g in self.gates],
                     [s.moved(x, y) for s in self.strips])


def gencell(transistor, instance):
    return f"magic::gencell sky130::{model(transistor)} {instance} {params(transistor)}"


def mag_unit(text):
    """Size of one .mag coordinate in um: a lambda of 0.01 um over its magscale."""
    scale = re.search(r"^magscale (\d+) (\d+)", text, re.M)
    return LAMBDA * int(scale.group(1)) / int(scale.group(2)) if scale else LAMBDA


def _mag_rects(path, layer):
    text = Path(path).read_text()
    unit = mag_unit(text)
    rects, current = [], None
    for line in text.splitlines():
        heading = re.match(r"<< (\S+) >>", line)
        if heading:
            current = heading.group(1)
        elif current == layer and line.startswith("rect "):
            x1, y1, x2, y2 = (int(v) * unit for v in line.split()[1:5])
            rects.append(Rect(x1, y1, x2, y2))
    return rects


def _touching(a, b):
    return a.x1 <= b.x2 and b.x1 <= a.x2 and a.y1 <= b.y2 and b.y1 <= a.y2


def merge(rects):
    """Bounding boxes of the connected groups of rectangles."""
    groups = []
    for rect in rects:
        joined = [g for g in groups if any(_touching(rect, r) for r in g)]
        merged = [rect]
        for g in joined:
            merged += g
            groups.remove(g)
        groups.append(merged)
    boxes = []
    for g in groups:
        box = g[0]
        for r in g[1:]:
            box = box.union(r)
        boxes.append(box)
    return sorted(boxes, key=lambda b: (b.x1, b.y1))


def probe(devices, workdir):
    """Draw each device once and read back its size and metal 1 terminals."""
    workdir = Path(workdir)
    cache = workdir / "devices.json"
    known = json.loads(cache.read_text()) if cache.exists() else {}
    missing = [d for d in devices if key(d) not in known]
    if missing:
        lines = ["cellname rename (UNNAMED) probe", "load probe", "snap internal"]
        for index, device in enumerate(missing):
            lines.append(f"box {index * 100}um 0 {index * 100}um 0")
            lines.append(gencell(device, f"probe{index}"))
        lines.append("writeall force")
        run("\n".join(lines) + "\n", workdir, log_name="probe.log")
        parent = (workdir / "probe.mag").read_text()
        unit = mag_unit(parent)
        uses = re.findall(r"use (\S+)\s+probe(\d+)\n.*?\ntransform.*?\nbox (-?\d+) (-?\d+) (-?\d+) (-?\d+)",
                          parent, re.S)
        if len(uses) != len(missing):
            raise RuntimeError(f"probe drew {len(uses)} of {len(missing)} devices")
        for cell, index, bx1, by1, bx2, by2 in uses:
            device = missing[int(index)]
            box = Rect(*(int(v) * unit for v in (bx1, by1, bx2, by2)))
            metal = [m.moved(-box.x1, -box.y1) for m in merge(_mag_rects(workdir / f"{cell}.mag", "metal1"))]
            top = max(m.y2 for m in metal)
            gates = [m for m in metal if m.y2 == top and m.width > m.height]
            strips = [m for m in metal if m not in gates]
            known[key(device)] = {
                "width": box.width, "height": box.height,
                "gates": [asdict(g) for g in gates], "strips": [asdict(s) for s in strips],
            }
        cache.write_text(json.dumps(known, indent=1, sort_keys=True))
    shapes = {}
    for device in devices:
        entry = known[key(device)]
        shapes[device] = Shape(entry["width"], entry["height"],
                               [Rect(**g) for g in entry["gates"]],
                               sorted((Rect(**s) for s in entry["strips"]), key=lambda r: r.x1))
    return shapes
