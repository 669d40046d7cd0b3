# Sink headroom and bias current over corners

from dataclasses import dataclass, replace
from pathlib import Path

from gimstimlib import netlists, spice
from gimstimlib.sizing import corners as locked_corners
from gimstimlib.sizing.sink_dac import Transistor
from gimstimlib.sizing.targets import SINK_VOLTAGE

VDD5 = 5.0
VDD18 = 1.8


@dataclass(frozen=True)
class Corner:
    process: str
    temp: float
    vdd5: float
    vdd18: float

    @property
    def name(self):
        def rail(value, nominal):
            step = round(100 * (value / nominal - 1))
            return "nom" if step == 0 else f"{step:+d}%"

        return (f"{self.process} {self.temp:g}C vdd5 {rail(self.vdd5, VDD5)} "
                f"vdd18 {rail(self.vdd18, VDD18)}")


def corner(process, temp, vdd5_step=0.0, vdd18_step=0.0):
    return Corner(process, temp, round(VDD5 * (1 + vdd5_step), 4), round(VDD18 * (1 + vdd18_step), 4))


NOMINAL = corner("tt", 27)
SLOW_HOT = corner("ss", 85, -0.1, -0.1)
SLOW_COLD = corner("ss", -40, -0.1, -0.1)

# Take the corners of the locked specification, in its order
CORNERS = tuple(Corner(item["process"], item["temp"], item["params"]["vdd5"], item["params"]["vdd"])
                for item in locked_corners.locked().values())


@dataclass(frozen=True)
class Bit:
    """Operating point of one bit at full scale."""

    mirror_vds: float
    mirror_vdsat: float
    switch_drop: float
    cascode_vdsat: float
    sink: float

    @property
    def mirror_margin(self):
        return self.mirror_vds - self.mirror_vdsat

    @property
    def left(self):
        return self.sink - self.mirror_vds - self.switch_drop - self.cascode_vdsat


@dataclass(frozen=True)
class Point:
    """Full-scale operating point of the sink DAC at one corner."""

    corner: Corner
    sink_current: float
    bias_current: float
    vcasc: float
    bits: tuple

    @property
    def msb(self):
        return self.bits[-1]

    @property
    def worst_margin(self):
        return min(bit.mirror_margin for bit in self.bits)

    @property
    def worst_left(self):
        return min(bit.left for bit in self.bits)


def first_units(sizes):
    """Index of the first mirror unit on each bit's drain net."""
    units = netlists.array_units(sizes, "iref")
    return [next(index for index, unit in enumerate(units) if unit.drain == f"d{bit}")
            for bit in range(sizes.bits)]


def netlist(sizes, name):
    text = netlists.sink_dac(sizes)
    heading = ".subckt sink_dac "
    if text.count(heading) != 1:
        raise RuntimeError("the sink_dac template no longer opens with one .subckt sink_dac line")
    return text.replace(heading, f".subckt {name} ")


def deck(variants, corners, sink=SINK_VOLTAGE):
    """Full-scale op of each variant's rendered schematic at each corner of one process.

    variants maps a subcircuit name to its sizes, and each variant gets its own
    reference source and sink source so that the currents can be told apart.
    """
    processes = {item.process for item in corners}
    if len(processes) != 1:
        raise ValueError("one deck covers one process corner")
    first = corners[0]
    lines = ["* Sink DAC full-scale operating points",
             spice.header(first.process, first.temp).rstrip()]
    lines += [f".include {name}.spice" for name in variants]
    lines += [f"vvdd5 vdd5 0 {first.vdd5:g}", f"vvdd18 vdd18 0 {first.vdd18:g}"]

    # Add bench sources per variant, code bits at the vdd18 level
    for name, sizes in variants.items():
        lines += [f"iref_{name} 0 iref_{name} {sizes.unit_current:g}",
                  f"vsink_{name} sink_{name} 0 {sink:g}",
                  f"vbias_{name} vdd5 vdd5_{name} 0",
                  f"x{name} sink_{name} iref_{name} " + "vdd18 " * 6 + f"vdd5_{name} vdd18 0 {name}"]

    # Step the corners and read the operating points
    lines.append(".control")
    for index, item in enumerate(corners):
        lines += [f"option temp={item.temp:g}", f"alter vvdd5 dc={item.vdd5:g}",
                  f"alter vvdd18 dc={item.vdd18:g}", "op"]
        for name, sizes in variants.items():
            tag = f"k{index}_{name}"
            lines += [f"let {tag}_isink = -i(vsink_{name})",
                      f"let {tag}_ibias = i(vbias_{name})",
                      f"let {tag}_vcasc = v(x{name}.vcasc)"]
            names = [f"{tag}_isink", f"{tag}_ibias", f"{tag}_vcasc"]
            for bit, unit in enumerate(first_units(sizes)):
                prefix = f"{tag}_b{bit}"
                mirror = f"@m.x{name}.xu{unit}.msky130_fd_pr__{sizes.unit.kind}"
                cascode = f"@m.x{name}.xc{bit}.msky130_fd_pr__{sizes.cascode.kind}"
                lines += [f"let {prefix}_vds = v(x{name}.d{bit})",
                          f"let {prefix}_vdsat = {mirror}[vdsat]",
                          f"let {prefix}_drop = v(x{name}.c{bit}) - v(x{name}.d{bit})",
                          f"let {prefix}_cvdsat = {cascode}[vdsat]"]
                names += [f"{prefix}_{figure}" for figure in ("vds", "vdsat", "drop", "cvdsat")]
            lines.append("print " + " ".join(names))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def points(found, variants, corners, sink=SINK_VOLTAGE):
    """Points per variant name, in corner order."""
    result = {}
    for name, sizes in variants.items():
        result[name] = []
        for index, item in enumerate(corners):
            tag = f"k{index}_{name}"
            bits = tuple(Bit(*(spice.value(found, f"{tag}_b{bit}_{figure}")
                               for figure in ("vds", "vdsat", "drop", "cvdsat")), sink)
                         for bit in range(sizes.bits))
            result[name].append(Point(item, spice.value(found, f"{tag}_isink"),
                                      spice.value(found, f"{tag}_ibias"),
                                      spice.value(found, f"{tag}_vcasc"), bits))
    return result


def simulate(variants, corners, workdir, name, sink=SINK_VOLTAGE):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    for variant, sizes in variants.items():
        (workdir / f"{variant}.spice").write_text(netlist(sizes, variant))
    output = spice.run(deck(variants, corners, sink), workdir, name=name)
    return points(spice.figures(output), variants, corners, sink)


def run_process(sizes, corners, workdir):
    """Full-scale points of one size set at the corners of one process."""
    process = corners[0].process
    return simulate({"dut": sizes}, corners, Path(workdir) / process, process)["dut"]


def sweep_diode(sizes, widths, workdir, item=NOMINAL):
    """Full-scale point at one corner for each replica diode width, in one run."""
    variants = {f"w{index}": replace(sizes, diode=Transistor(sizes.diode.kind, width,
                                                             sizes.diode.l, sizes.diode.nf))
                for index, width in enumerate(widths)}
    found = simulate(variants, [item], Path(workdir) / "diode", "diode")
    return [found[f"w{index}"][0] for index in range(len(widths))]


def diode_for_margin(widths, margins, target):
    """Replica diode width for the target mirror margin, interpolated linearly."""
    pairs = sorted(zip(margins, widths))
    for (low_margin, low_width), (high_margin, high_width) in zip(pairs, pairs[1:]):
        if low_margin <= target <= high_margin:
            share = (target - low_margin) / (high_margin - low_margin)
            return low_width + share * (high_width - low_width)
    return None
