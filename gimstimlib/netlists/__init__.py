# Schematic netlists from jinja2 templates

import argparse
from dataclasses import dataclass
from pathlib import Path

import jinja2

from gimstimlib.sizing import SIZES
from gimstimlib.sizing.hbridge import BRIDGE_SIZES

TEMPLATES = Path(__file__).parent


@dataclass(frozen=True)
class Unit:
    drain: str
    gate: str
    device: object


@dataclass(frozen=True)
class Shifter:
    """One level shifter of the bridge: its enable, instance prefix and nets."""

    enable: str
    prefix: str
    nets: dict


@dataclass(frozen=True)
class Branch:
    name: str
    enable: str
    output: str
    switch: object
    cascode: object


def device(transistor):
    """A kit transistor call: total width, length and fingers."""
    return (f"sky130_fd_pr__{transistor.kind} w={transistor.total_w:g} "
            f"l={transistor.l:g} nf={transistor.nf}")


def array_units(sizes, gate):
    units = []
    for net, count in sizes.array_counts().items():
        drain, unit_gate = ("vss", "vss") if net == "dummy" else (net, gate)
        units += [Unit(drain, unit_gate, sizes.unit)] * count
    return units


def render(template, **context):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return environment.get_template(template).render(device=device, **context)


def sink_dac(sizes=SIZES):
    branches = [Branch(str(bit), f"gate{bit}", "sink", sizes.switch_of(bit), sizes.cascode_of(bit))
                for bit in range(sizes.bits)]
    branches.append(Branch("ref", "vq18", "iref", sizes.switch, sizes.cascode))
    return render("sink_dac.spice.j2", sizes=sizes, units=array_units(sizes, "iref"),
                  branches=branches)


def mirror_array(sizes=SIZES):
    ports = [f"d{bit}" for bit in range(sizes.bits)] + ["dref", "vbias", "vss"]
    return render("mirror_array.spice.j2", ports=ports, units=array_units(sizes, "vbias"))


def tap_ring(sizes=SIZES):
    return render("tap_ring.spice.j2", sizes=sizes)


def nwell_ring(sizes=SIZES):
    return render("nwell_ring.spice.j2", sizes=sizes)


def matched_pair(sizes=SIZES):
    return render("matched_pair.spice.j2", sizes=sizes)


def bias_route(sizes=SIZES):
    return render("bias_route.spice.j2", sizes=sizes)


def shifter_nets(enable, out, inverting, prefix="", supply="vdd5"):
    """Nets of one shifter; an inverting one drives its output inverter from the latch node that follows the input.

    supply is the rail of the output inverter's p-channel source.
    """
    nets = {"in": enable, "inb": f"{prefix}inb", "latch": f"{prefix}latch",
            "latchb": f"{prefix}latchb", "out": out, "supply": supply}
    nets["drive"] = nets["latch"] if inverting else nets["latchb"]
    return nets


def bridge_shifters():
    """The four shifters of the bridge.

    A top switch is a pfet, so its gate is the inverse of its enable. A bottom
    switch's output inverter runs from the gate rail vgate.
    """
    return [Shifter(enable, f"{enable}_",
                    shifter_nets(enable, f"gate_{enable}", enable.startswith("top"), f"{enable}_",
                                 "vdd5" if enable.startswith("top") else "vgate"))
            for enable in ("top_e1", "top_e2", "bot_e1", "bot_e2")]


def level_shifter(sizes=BRIDGE_SIZES, name="level_shifter", inverting=False):
    return render("level_shifter.spice.j2", sizes=sizes, name=name, prefix="",
                  nets=shifter_nets("in", "out", inverting))


def switch_quad(sizes=BRIDGE_SIZES):
    return render("switch_quad.spice.j2", sizes=sizes)


def hbridge(sizes=BRIDGE_SIZES):
    return render("hbridge.spice.j2", sizes=sizes, shifters=bridge_shifters())


CHANNEL_PORTS = ["e1", "e2", "code5", "code4", "code3", "code2", "code1", "code0",
                 "top_e1", "top_e2", "bot_e1", "bot_e2", "iref", "vdd5", "vdd18", "vss"]


def stim_channel():
    return render("stim_channel.spice.j2", ports=CHANNEL_PORTS)


CELLS = {"sink_dac": sink_dac, "mirror_array": mirror_array, "tap_ring": tap_ring,
         "nwell_ring": nwell_ring, "level_shifter": level_shifter, "switch_quad": switch_quad,
         "hbridge": hbridge, "matched_pair": matched_pair, "bias_route": bias_route,
         "stim_channel": stim_channel}


def main():
    parser = argparse.ArgumentParser(description="Write a cell's schematic netlist")
    parser.add_argument("cell", choices=sorted(CELLS))
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(CELLS[args.cell]())
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
