# Gate rail benches

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from gimstimlib import netlists, spice
from gimstimlib.sizing.hbridge import BRIDGE_SIZES
from gimstimlib.sizing.output_benches import LOAD, SINK_KNEE, Corner, rail_devices
from gimstimlib.sizing.targets import SINK_VOLTAGE, SWITCH_CURRENT

# Load of benches/bridge.sp, which sets the sink node there
BRIDGE_LOAD = 7.2e3
LOAD_HEADROOM = 0.5
SAG_START = 200e-9
SAG_WINDOW = 1e-6
SAG_STOP = SAG_START + SAG_WINDOW
EDGE = 1e-9
# The sag peaks within 2 ns of the edge. A 5 ns step missed 2 mV of that peak at ff_hot_high, and
# 0.2 ns came within 2 mV of a 0.05 ns run at every ff corner.
MAX_STEP = 0.2e-9
SINK_CAPACITANCE = 0.3e-12
# Share of the rail below which the switch's gate counts as never closed
GATE_CLOSED = 0.9
WAVE_COLUMNS = ("time", "v(sag_gate)", "v(sag_switch_gate)")
OP_FIGURES = ("vgate", "bias", "capacitance", "top_drop", "sink_top", "vth", "gm", "id", "vdsat", "drop",
              "bridge_drop")


def bridge_sink(item):
    """The bridge bench's sink node, vdd5 less the full-scale current through its load."""
    return item.vdd5 - SWITCH_CURRENT * BRIDGE_LOAD


@dataclass(frozen=True)
class RailPoint:
    """The gate rail and the bottom switch at one corner; volts, amperes, farads.

    The switch figures are the kit model's at the sink-top op point, and the
    square-law overdrive is 2 Id / gm there.
    """

    corner: Corner
    vgate: float
    bias: float
    capacitance: float
    top_drop: float
    sink_top: float
    switch_vth: float
    switch_vdsat: float
    switch_square_law: float
    drop: float
    bridge_drop: float
    sag: float
    drift: float

    @property
    def rail_drop(self):
        return self.corner.vdd5 - self.vgate

    @property
    def bridge_sink(self):
        return bridge_sink(self.corner)


def switch_figures(instance, kind):
    """Threshold, gm, current and Vdsat of one bottom switch from the kit's model at the op point."""
    device = f"@m.{instance}.msky130_fd_pr__{kind}"
    return {name: f"{device}[{name}]" for name in ("vth", "gm", "id", "vdsat")}


def rail_deck(corners, sizes=BRIDGE_SIZES):
    """Rail, sink top, switch drops and the rail's sag at each corner of one process."""
    processes = {item.process for item in corners}
    if len(processes) != 1:
        raise ValueError("one deck covers one process corner")
    first = corners[0]
    bottom, top, shifter = (netlists.device(sizes.bottom), netlists.device(sizes.top), sizes.shifter)
    lines = ["* Gate rail sizing benches", spice.header(first.process, first.temp).rstrip(),
             f"vvdd5 vdd5 0 {first.vdd5:g}", f"vvdd18 vdd18 0 {first.vdd18:g}"]

    # Build the rail with a meter between the diode's drain and vgate
    lines += ["* Gate rail", *rail_devices(sizes, diode_drain="rail_meter"), "vrail_meter rail_meter vgate 0"]

    # Hang the bottom switch below a closed top switch and pull the load current from its source
    lines += ["* Sink top: closed top switch, bottom switch gate on vgate, 504 uA from its source",
              f"xsink_top sink_drain 0 vdd5 vdd5 {top}",
              f"xsink_bottom sink_drain vgate sink_top 0 {bottom}",
              f"isink_top sink_top 0 {SWITCH_CURRENT:g}"]

    # Force the load current into a bottom switch with its source held
    lines += [f"* Switch drop at a {SINK_VOLTAGE:g} V sink and at the bridge bench's sink",
              f"idrop vdd5 drop_drain {SWITCH_CURRENT:g}",
              f"xdrop drop_drain vgate drop_sink 0 {bottom}",
              f"vdrop drop_sink 0 {SINK_VOLTAGE:g}",
              f"ibridge_drop vdd5 bridge_drain {SWITCH_CURRENT:g}",
              f"xbridge_drop bridge_drain vgate bridge_sink 0 {bottom}",
              f"vbridge_sink bridge_sink 0 {bridge_sink(first):g}"]

    # Close a bottom switch from a second rail through the shifter's output inverter
    # The sink falls off below SINK_KNEE, as in the output stage bench, so that the
    # open switch's source is not pulled far below vss before the edge.
    width = SAG_STOP
    lines += ["* Sag: a second rail drives a bottom switch's gate through the output inverter",
              *rail_devices(sizes, vgate="sag_gate", prefix="xsag_rail_"),
              f"vsag_phase sag_phase 0 pulse(1 0 {SAG_START:g} {EDGE:g} {EDGE:g} {width:g} {2 * width:g})",
              "bsag_in sag_in 0 v=v(vdd5)*v(sag_phase)",
              f"xsag_outn sag_switch_gate sag_in 0 0 {netlists.device(shifter.output_n)}",
              f"xsag_outp sag_switch_gate sag_in sag_gate vdd5 {netlists.device(shifter.output_p)}",
              f"vsag_headroom vdd5 sag_supply {LOAD_HEADROOM:g}",
              f"rsag_load sag_supply sag_drain {LOAD:g}",
              f"xsag_switch sag_drain sag_switch_gate sag_sink 0 {bottom}",
              f"bsag_sink sag_sink 0 i={SWITCH_CURRENT:g}*tanh(v(sag_sink)/{SINK_KNEE:g})",
              f"csag_sink sag_sink 0 {SINK_CAPACITANCE:g}"]

    # Step the corners
    figures = switch_figures("xsink_bottom", sizes.bottom.kind)
    lines.append(".control")
    lines += ["set wr_singlescale", "set wr_vecnames"]
    for index, item in enumerate(corners):
        tag = f"k{index}"
        lines += [f"option temp={item.temp:g}", f"alter vvdd5 dc={item.vdd5:g}",
                  f"alter vvdd18 dc={item.vdd18:g}", f"alter vbridge_sink dc={bridge_sink(item):g}", "op",
                  f"let {tag}_vgate = v(vgate)",
                  f"let {tag}_bias = i(vrail_meter)",
                  f"let {tag}_capacitance = "
                  + " + ".join([f"@m.xrail_capacitor{index}.msky130_fd_pr__{sizes.rail.capacitor.kind}[cgg]"
                                for index in range(sizes.rail.capacitor_count)]
                               + [f"@c.xrail_mim{index}.c1[capacitance]" for index in range(sizes.rail.mim.count)]),
                  f"let {tag}_top_drop = v(vdd5) - v(sink_drain)",
                  f"let {tag}_sink_top = v(sink_top)",
                  f"let {tag}_vth = {figures['vth']}",
                  f"let {tag}_gm = {figures['gm']}",
                  f"let {tag}_id = {figures['id']}",
                  f"let {tag}_vdsat = {figures['vdsat']}",
                  f"let {tag}_drop = v(drop_drain) - v(drop_sink)",
                  f"let {tag}_bridge_drop = v(bridge_drain) - v(bridge_sink)",
                  f"print {' '.join(f'{tag}_{name}' for name in OP_FIGURES)}",
                  f"tran 1n {SAG_STOP:g} 0 {MAX_STEP:g}",
                  f"wrdata {wave_name(tag)} v(sag_gate) v(sag_switch_gate)",
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def wave_name(tag):
    return f"rail_{tag}.txt"


def read_wave(path):
    """Time, the second rail and the switch gate of one sag transient."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"rail waveform missing: {path}")
    with open(path) as handle:
        names = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise RuntimeError(f"rail waveform {path} is garbled: {error}") from None
    if names != list(WAVE_COLUMNS) or data.shape[1] != len(WAVE_COLUMNS) or len(data) < 10:
        raise RuntimeError(f"rail waveform {path} does not hold {' '.join(WAVE_COLUMNS)}")
    time = data[:, 0]
    if not np.all(np.diff(time) > 0) or not np.all(np.isfinite(data)):
        raise RuntimeError(f"rail waveform {path} is garbled")
    if time[0] > 0 or time[-1] < SAG_STOP * (1 - 1e-6):
        raise RuntimeError(f"rail waveform {path} does not span 0 to {SAG_STOP:g} s")
    return time, data[:, 1], data[:, 2]


def sag_figures(time, rail, gate):
    """The rail's sag after the edge and its drift before it, in volts.

    The sag is the rail at the last step before the edge less its lowest value
    within SAG_WINDOW after it. It reads as NaN if the switch's gate never reached
    GATE_CLOSED of the rail, because then nothing drew charge from the rail.
    """
    settling = rail[time <= SAG_START]
    before = float(settling[-1])
    drift = float(settling.max() - settling.min())
    after = (time >= SAG_START) & (time <= SAG_START + SAG_WINDOW)
    if not after.any() or gate[after].max() < GATE_CLOSED * before:
        return math.nan, drift
    return before - float(rail[after].min()), drift


def rail_points(found, corners, workdir):
    """Points of one deck, in corner order."""
    result = []
    for index, item in enumerate(corners):
        tag = f"k{index}"
        figures = {name: spice.value(found, f"{tag}_{name}") for name in OP_FIGURES}
        sag, drift = sag_figures(*read_wave(Path(workdir) / wave_name(tag)))
        square_law = 2 * figures["id"] / figures["gm"] if figures["gm"] > 0 else math.nan
        result.append(RailPoint(item, vgate=figures["vgate"], bias=figures["bias"],
                                capacitance=figures["capacitance"], top_drop=figures["top_drop"],
                                sink_top=figures["sink_top"], switch_vth=figures["vth"],
                                switch_vdsat=figures["vdsat"], switch_square_law=square_law, drop=figures["drop"],
                                bridge_drop=figures["bridge_drop"], sag=sag, drift=drift))
    return result


def run_rail(corners, workdir, sizes=BRIDGE_SIZES):
    """Rail points at the corners of one process, in one ngspice run."""
    process = corners[0].process
    workdir = Path(workdir) / process
    workdir.mkdir(parents=True, exist_ok=True)
    for stale in workdir.glob(wave_name("*")):
        stale.unlink()
    output = spice.run(rail_deck(corners, sizes), workdir, name=process)
    return rail_points(spice.figures(output), corners, workdir)
