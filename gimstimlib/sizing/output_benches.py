# Output stage benches

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from gimstimlib import netlists, spice
from gimstimlib.sizing import corners as locked_corners
from gimstimlib.sizing.hbridge import BRIDGE_SIZES
from gimstimlib.sizing.targets import SHIFTER_STEP, SINK_VOLTAGE, SWITCH_CURRENT

SWITCHES = ("top_e1", "top_e2", "bot_e1", "bot_e2")
CATHODIC = ("bot_e1", "top_e2")
ANODIC = ("top_e1", "bot_e2")
START = 100e-9
PHASE = 300e-9
STOP = START + 4 * PHASE
EDGE = 1e-9
MAX_STEP = 0.5e-9
SINK_KNEE = 0.1
LOAD = 3.7e3
FLIP_CORNER = "fs_cold_split"
FLIP_HOLD = 1e-6
FLIP_STEP = 0.01
FLIP_FLOOR = 0.9

# Thin-oxide inverter pair on the vdd18 rail, the drivers of every bench
DRIVER = (Path(__file__).resolve().parents[2] / "benches" / "driver.sp").read_text().rstrip("\n")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd5: float
    vdd18: float


# Take the corners of the locked specification, in its order
CORNERS = tuple(Corner(name, item["process"], item["temp"], item["params"]["vdd5"], item["params"]["vdd"])
                for name, item in locked_corners.locked().items())


def corner_named(name, corners=CORNERS):
    for item in corners:
        if item.name == name:
            return item
    raise KeyError(f"no corner {name} in the locked limits")


@dataclass(frozen=True)
class Delays:
    """Enable-to-gate delays of the four switches in seconds; math.inf where a gate never crossed."""

    on: dict
    off: dict

    def path_on(self, path):
        return max(self.on[switch] for switch in path)

    @property
    def cathodic_on(self):
        return self.path_on(CATHODIC)

    @property
    def anodic_on(self):
        return self.path_on(ANODIC)

    @property
    def difference(self):
        if math.isinf(self.cathodic_on) or math.isinf(self.anodic_on):
            return math.inf
        return abs(self.cathodic_on - self.anodic_on)

    def worst(self, edge):
        """The switch with the longest delay of one edge, and that delay."""
        delays = self.on if edge == "on" else self.off
        switch = max(SWITCHES, key=lambda name: delays[name])
        return switch, delays[switch]


@dataclass(frozen=True)
class StagePoint:
    """Drop, shifter currents and delays of the output stage at one corner."""

    corner: Corner
    top_drop: float
    bottom_drop: float
    pull_down: float
    pull_down_step: float
    pull_up: float
    delays: Delays

    @property
    def ratio(self):
        return self.pull_down / self.pull_up

    @property
    def ratio_step(self):
        return self.pull_down_step / self.pull_up


def rendered(workdir, sizes):
    """Write the schematics that the decks include."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "switch_quad.spice").write_text(netlists.switch_quad(sizes))
    (workdir / "hbridge.spice").write_text(netlists.hbridge(sizes))
    (workdir / "level_shifter.spice").write_text(netlists.level_shifter(sizes))


def rail_devices(sizes=BRIDGE_SIZES, vgate="vgate", vss="0", prefix="xrail_", diode_drain=None):
    """The gate rail's devices on the nets of the hbridge template.

    diode_drain, when given, is the diode's drain net, so that a meter can sit
    between it and vgate. A second rail in one deck takes its own prefix.
    """
    rail = sizes.rail
    if rail.bias_count < 1:
        raise ValueError("the gate rail needs at least one bias device")
    chain = [vgate] + [f"{prefix[1:]}chain{index}" for index in range(1, rail.bias_count)] + [vss]
    lines = [f"{prefix}diode {diode_drain or vgate} {vgate} vdd5 vdd5 {netlists.device(rail.diode)}"]
    lines += [f"{prefix}bias{index} {chain[index]} vdd18 {chain[index + 1]} {vss} {netlists.device(rail.bias)}"
              for index in range(rail.bias_count)]
    lines += [f"{prefix}capacitor{index} {vss} {vgate} {vss} {vss} {netlists.device(rail.capacitor)}"
              for index in range(rail.capacitor_count)]
    lines += [f"{prefix}mim{index} {vss} {vgate} sky130_fd_pr__cap_mim_m3_1 w={rail.mim.w:g} l={rail.mim.l:g}"
              for index in range(rail.mim.count)]
    return lines


def enable_pulse(name, delay):
    """A 0 to 1 V control pulse scaled to the vdd18 rail, so that every enable follows the corner's rail."""
    width = PHASE - EDGE
    return [f"vphase_{name} phase_{name} 0 pulse(0 1 {delay:g} {EDGE:g} {EDGE:g} {width:g} 1)",
            f"bcontrol_{name} control_{name} 0 v=v(vdd18)*v(phase_{name})"]


def stage_deck(corners, sizes=BRIDGE_SIZES, transient=True):
    """Drop and ratio operating points and the bridge transient at each corner of one process."""
    processes = {item.process for item in corners}
    if len(processes) != 1:
        raise ValueError("one deck covers one process corner")
    first = corners[0]
    shifter = sizes.shifter
    lines = ["* Output stage sizing benches", spice.header(first.process, first.temp).rstrip(),
             ".include switch_quad.spice", ".include hbridge.spice", DRIVER,
             f"vvdd5 vdd5 0 {first.vdd5:g}", f"vvdd18 vdd18 0 {first.vdd18:g}"]

    # Close the cathodic path of a quad, force the load current, hold the sink
    lines += ["* Switch drop: top_e2 and bot_e1 closed, top gate at vss, bottom gate on the gate rail",
              *rail_devices(sizes),
              "xquad qe1 qe2 qsink vdd5 0 vgate 0 vdd5 0 switch_quad",
              f"iquad qe2 qe1 {SWITCH_CURRENT:g}",
              f"vquad qsink 0 {SINK_VOLTAGE:g}"]

    # Bias one pull-down and one pull-up at the flip point
    lines += ["* Shifter flip point: both drains at vdd5/2, pull-down gate at vdd18, pull-up gate at vss",
              "emid mid 0 vdd5 0 0.5",
              "vpull_down mid pd 0",
              f"xpull_down pd vdd18 0 0 {netlists.device(shifter.pull_down)}",
              f"vstep vdd18 gstep {SHIFTER_STEP:g}",
              "vpull_down_step mid pds 0",
              f"xpull_down_step pds gstep 0 0 {netlists.device(shifter.pull_down)}",
              "vpull_up pu mid 0",
              f"xpull_up pu 0 vdd5 vdd5 {netlists.device(shifter.pull_up)}"]

    # Add the bridge with its load and sink, enables through inverter pairs on vdd18
    if transient:
        # An ideal current source would pull the sink far below vss while both bottom
        # switches are open, so the bench sink falls off below SINK_KNEE like a real DAC.
        lines += ["* Bridge: cathodic then anodic phase, full-scale sink, resistive load",
                  "xbridge e1 e2 sink top_e1 top_e2 bot_e1 bot_e2 vdd5 vdd18 0 hbridge",
                  f"rload e1 e2 {LOAD:g}",
                  f"bsink sink 0 i={SWITCH_CURRENT:g}*tanh(v(sink)/{SINK_KNEE:g})"]
        lines += enable_pulse("cathodic", START) + enable_pulse("anodic", START + 2 * PHASE)
        for switch in SWITCHES:
            phase = "cathodic" if switch in CATHODIC else "anodic"
            lines.append(f"xdrive_{switch} control_{phase} {switch} vdd18 0 driver")

    # Step the corners
    lines.append(".control")
    lines += ["set wr_singlescale", "set wr_vecnames"]
    for index, item in enumerate(corners):
        tag = f"k{index}"
        lines += [f"option temp={item.temp:g}", f"alter vvdd5 dc={item.vdd5:g}",
                  f"alter vvdd18 dc={item.vdd18:g}", "op",
                  f"let {tag}_top_drop = v(vdd5) - v(qe2)",
                  f"let {tag}_bottom_drop = v(qe1) - v(qsink)",
                  f"let {tag}_pull_down = i(vpull_down)",
                  f"let {tag}_pull_down_step = i(vpull_down_step)",
                  f"let {tag}_pull_up = i(vpull_up)",
                  f"print {tag}_top_drop {tag}_bottom_drop {tag}_pull_down {tag}_pull_down_step {tag}_pull_up"]
        if transient:
            vectors = " ".join([f"v({switch})" for switch in SWITCHES]
                               + [f"v(xbridge.gate_{switch})" for switch in SWITCHES])
            lines += [f"tran 0.1n {STOP:g} 0 {MAX_STEP:g}", f"wrdata {wave_name(tag)} {vectors}"]
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def wave_name(tag):
    return f"bridge_{tag}.txt"


def read_wave(path):
    """Time and the enable and gate columns of one bridge transient."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"bridge waveform missing: {path}")
    with open(path) as handle:
        names = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise RuntimeError(f"bridge waveform {path} is garbled: {error}") from None
    wanted = ["time"] + [f"v({switch})" for switch in SWITCHES] + [f"v(xbridge.gate_{switch})" for switch in SWITCHES]
    if names != wanted or data.shape[1] != len(wanted) or len(data) < 10:
        raise RuntimeError(f"bridge waveform {path} does not hold {' '.join(wanted)}")
    columns = {name: data[:, column] for column, name in enumerate(wanted)}
    time = columns["time"]
    if not np.all(np.diff(time) > 0) or not np.all(np.isfinite(data)):
        raise RuntimeError(f"bridge waveform {path} is garbled")
    return time, {switch: columns[f"v({switch})"] for switch in SWITCHES}, \
        {switch: columns[f"v(xbridge.gate_{switch})"] for switch in SWITCHES}


def crossing(time, signal, level, rising, start, stop):
    """First time in [start, stop) at which the signal crosses the level in one direction, or math.inf."""
    inside = np.nonzero((time >= start) & (time < stop))[0]
    if len(inside) < 2:
        return math.inf
    values = signal[inside] - level
    if not rising:
        values = -values
    found = np.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
    if len(found) == 0:
        return math.inf
    first, second = inside[found[0]], inside[found[0] + 1]
    share = (level - signal[first]) / (signal[second] - signal[first])
    return time[first] + share * (time[second] - time[first])


def delays(time, enables, gates, vdd5, vdd18):
    """On- and off-delay of each switch, from its enable at vdd18/2 to its gate at vdd5/2.

    A top switch is a pfet, so it turns on when its gate falls. The gate's crossing
    is searched for one phase after the enable's, and math.inf stands for none.
    """
    on, off = {}, {}
    for switch in SWITCHES:
        start = START if switch in CATHODIC else START + 2 * PHASE
        for edge, result, enable_rising in (("on", on, True), ("off", off, False)):
            begin = start if edge == "on" else start + PHASE
            enable = crossing(time, enables[switch], vdd18 / 2, enable_rising, begin - EDGE, begin + PHASE)
            gate_rising = enable_rising != switch.startswith("top")
            gate = crossing(time, gates[switch], vdd5 / 2, gate_rising, enable, enable + PHASE)
            result[switch] = float(gate - enable)
    return Delays(on, off)


def stage_points(found, corners, workdir, transient=True):
    """Points of one deck, in corner order."""
    result = []
    for index, item in enumerate(corners):
        tag = f"k{index}"
        if transient:
            time, enables, gates = read_wave(Path(workdir) / wave_name(tag))
            timing = delays(time, enables, gates, item.vdd5, item.vdd18)
        else:
            timing = None
        result.append(StagePoint(item, *(spice.value(found, f"{tag}_{name}") for name in
                                        ("top_drop", "bottom_drop", "pull_down", "pull_down_step", "pull_up")),
                                 timing))
    return result


def run_stage(corners, workdir, sizes=BRIDGE_SIZES, transient=True):
    """Output stage points at the corners of one process, in one ngspice run."""
    process = corners[0].process
    workdir = Path(workdir) / process
    rendered(workdir, sizes)
    for stale in workdir.glob(wave_name("*")):
        stale.unlink()
    output = spice.run(stage_deck(corners, sizes, transient), workdir, name=process)
    return stage_points(spice.figures(output), corners, workdir, transient)


def flip_levels(start, floor=FLIP_FLOOR, step=FLIP_STEP):
    count = int(round((start - floor) / step))
    return [round(start - index * step, 4) for index in range(count + 1)]


def flip_deck(levels, item, sizes=BRIDGE_SIZES):
    """The rendered shifter at one corner, one transient per vdd18 level.

    The enable goes high, low and high again, each state held FLIP_HOLD, and the
    output is read at the end of each state.
    """
    hold = FLIP_HOLD
    width = hold - EDGE
    lines = ["* Level shifter flip sweep", spice.header(item.process, item.temp).rstrip(),
             ".include level_shifter.spice", DRIVER,
             f"vvdd5 vdd5 0 {item.vdd5:g}", f"vvdd18 vdd18 0 {levels[0]:g}",
             f"vphase phase 0 pulse(0 1 {START:g} {EDGE:g} {EDGE:g} {width:g} {2 * hold:g})",
             "bcontrol control 0 v=v(vdd18)*v(phase)",
             "xdrive control in vdd18 0 driver",
             "xshifter in out vdd5 vdd18 0 level_shifter",
             "* The bottom switch's gate as the load",
             f"xload 0 out 0 0 {netlists.device(sizes.bottom)}"]
    stop = START + 3 * hold
    lines += [".control", f"option temp={item.temp:g}"]
    for index, level in enumerate(levels):
        lines += [f"alter vvdd18 dc={level:g}", f"tran 1n {stop:g} 0 5n"]
        for state, name in enumerate(("high", "low", "again")):
            lines.append(f"meas tran s{index}_{name} find v(out) at={START + (state + 1) * hold - 2 * EDGE:g}")
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def flips(found, index, vdd5):
    """Whether the output followed all three enable states."""
    high = spice.value(found, f"s{index}_high")
    low = spice.value(found, f"s{index}_low")
    again = spice.value(found, f"s{index}_again")
    return high > 0.9 * vdd5 and low < 0.1 * vdd5 and again > 0.9 * vdd5


def lowest_flip(levels, flipped):
    """The lowest level from which every higher level flipped, and the first level that did not."""
    lowest, failed = None, None
    for level, result in zip(levels, flipped):
        if not result:
            failed = level
            break
        lowest = level
    return lowest, failed


@dataclass(frozen=True)
class FlipSweep:
    corner: Corner
    levels: tuple
    flipped: tuple

    @property
    def lowest(self):
        return lowest_flip(self.levels, self.flipped)[0]

    @property
    def first_failure(self):
        return lowest_flip(self.levels, self.flipped)[1]


def run_flip(workdir, sizes=BRIDGE_SIZES, item=None, floor=FLIP_FLOOR, step=FLIP_STEP):
    """Sweep vdd18 down from the corner's own level at fixed steps."""
    item = item or corner_named(FLIP_CORNER)
    workdir = Path(workdir) / "flip"
    rendered(workdir, sizes)
    levels = flip_levels(item.vdd18, floor, step)
    found = spice.figures(spice.run(flip_deck(levels, item, sizes), workdir, name="flip"))
    return FlipSweep(item, tuple(levels), tuple(flips(found, index, item.vdd5) for index in range(len(levels))))
