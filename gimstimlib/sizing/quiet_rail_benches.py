# Quiet rail benches

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from gimstimlib import netlists, spice
from gimstimlib.sizing.output_benches import DRIVER, Corner, crossing
from gimstimlib.sizing.sink_dac import SIZES

# The mirror drain sits near 0.33 V at full scale, and the closed switch drops about 10 mV.
SWITCH_SOURCE = 0.33
SWITCH_DRAIN = 0.34
EDGE = 1e-9
RISE = 200e-9
RECOVERY_WINDOW = 40e-6
FALL = RISE + RECOVERY_WINDOW
RECOVERY_BAND = 5e-3
STEP = 1e-6
STEP_HEIGHT = 0.1
STEP_EDGE = 10e-9
STEP_WINDOW = 5e-6
# The ramp is a PWL with a knot every nanosecond, because each knot is a solver
# breakpoint and the rail's steepest slope comes during the ramp itself.
STEP_KNOTS = 10
STOP = FALL + 300e-9
# The sag's trough comes about 7 ns after the edge. Against 0.1 ns runs at tt, ff_cold_high,
# ff_hot_high, ss_cold_low and sf_cold_low, a 20 ns step read the sag within 0.6 mV, the
# recovery within 0.04 us, the delays within 0.04 ns and the slopes within 0.2 %.
MAX_STEP = 20e-9
# Slopes come from the waves resampled on this grid, so that the solver's shortest
# steps do not turn microvolts of noise into slopes.
SLOPE_GRID = 1e-9
PROBE = 0.01
# Share of the rail below which a switch gate counts as not closed
GATE_CLOSED = 0.9
MSB = SIZES.bits - 1
WAVE_COLUMNS = ("time", "v(vq18)", f"v(code{MSB})", f"v(gate{MSB})", "v(step_vq18)", f"v(step_gate{MSB})")
OP_FIGURES = ("vq18", "drop_open", "drop_closed", "leakage", "resistance", "capacitor", "held", "gates")
DRAINS = tuple(f"c{bit}" for bit in range(SIZES.bits)) + ("cref", "rs")
SOURCES = tuple(f"d{bit}" for bit in range(SIZES.bits)) + ("dref", "rb")


@dataclass(frozen=True)
class QuietPoint:
    """The quiet rail at one corner; volts, amperes, ohms, farads, seconds.

    The op figures come from the copy whose codes are held high. The rail's
    capacitance is the MOS capacitor with the reference and replica switch
    gates, which hang on vq18 at every code. The six code switch gates are
    kept apart, because the buffers join them to the rail only while closed.
    """

    corner: Corner
    vq18: float
    drop_open: float
    drop_closed: float
    leakage: float
    resistance: float
    capacitor: float
    held: float
    gates: float
    sag: float
    recovery: float
    drift: float
    delay_rise: float
    delay_fall: float
    rail_slope: float
    gate_slope: float

    @property
    def capacitance(self):
        return self.capacitor + self.held

    @property
    def time_constant(self):
        return self.resistance * self.capacitance

    @property
    def drop(self):
        return max(self.drop_open, self.drop_closed)

    @property
    def delay(self):
        return max(self.delay_rise, self.delay_fall)

    @property
    def displacement(self):
        """Current into the six closed gates at the largest gate slope, in A."""
        return self.gate_slope * self.gates


def quiet_devices(sizes=SIZES, prefix="", vdd18="vdd18", vss="vss"):
    """The quiet rail, the code buffers and the switches on vq18, on the nets of the sink_dac template.

    Every net but vdd18 and vss takes the prefix, and so does every instance
    name after its leading x, so that a second copy in one deck stays apart.
    """
    def net(name):
        return prefix + name

    filter_device, capacitor = netlists.device(sizes.quiet_filter), netlists.device(sizes.quiet_capacitor)
    buffer_n, buffer_p = netlists.device(sizes.buffer_n), netlists.device(sizes.buffer_p)
    vq18 = net("vq18")
    lines = [f"x{prefix}qfilter {vq18} {vss} {vdd18} {vdd18} {filter_device}",
             f"x{prefix}qcap {vss} {vq18} {vss} {vss} {capacitor}"]
    for bit in range(sizes.bits):
        code, inverted, gate = net(f"code{bit}"), net(f"code{bit}_b"), net(f"gate{bit}")
        lines += [f"x{prefix}bn{bit}a {inverted} {code} {vss} {vss} {buffer_n}",
                  f"x{prefix}bp{bit}a {inverted} {code} {vq18} {vq18} {buffer_p}",
                  f"x{prefix}bn{bit}b {gate} {inverted} {vss} {vss} {buffer_n}",
                  f"x{prefix}bp{bit}b {gate} {inverted} {vq18} {vq18} {buffer_p}"]
    lines += [f"x{prefix}s{bit} {net(f'c{bit}')} {net(f'gate{bit}')} {net(f'd{bit}')} {vss} "
              f"{netlists.device(sizes.switch_of(bit))}" for bit in range(sizes.bits)]
    lines += [f"x{prefix}sref {net('cref')} {vq18} {net('dref')} {vss} {netlists.device(sizes.switch)}",
              f"x{prefix}rs {net('rs')} {vq18} {net('rb')} {vss} {netlists.device(sizes.switch)}"]
    return lines


def step_knots(count=STEP_KNOTS):
    """Time and value pairs of the supply step, a knot every STEP_EDGE / count along the ramp."""
    knots = [(0.0, 0.0)] + [(STEP + STEP_EDGE * index / count, index / count) for index in range(count + 1)]
    return " ".join(f"{time:g} {value:g}" for time, value in knots)


def bench_copy(sizes, prefix, vdd18, control):
    """One copy of the rail with its switch terminals held and each code pin driven from control."""
    lines = quiet_devices(sizes, prefix, vdd18, "0")
    lines += [f"v{prefix}{name} {prefix}{name} 0 {SWITCH_DRAIN:g}" for name in DRAINS]
    lines += [f"v{prefix}{name} {prefix}{name} 0 {SWITCH_SOURCE:g}" for name in SOURCES]
    lines += [f"x{prefix}drive{bit} {control} {prefix}code{bit} {vdd18} 0 driver" for bit in range(sizes.bits)]
    return lines


def model(instance, kind):
    return f"@m.{instance}.msky130_fd_pr__{kind}"


def quiet_deck(corners, sizes=SIZES):
    """Filter resistance, rail capacitance, sag, delays and step rejection at each corner of one process.

    Two copies of the rail share the deck. In the first the codes rise at RISE
    and fall at FALL. In the second, prefixed step_, the codes stay high and
    the copy's vdd18 steps up STEP_HEIGHT at STEP.
    """
    processes = {item.process for item in corners}
    if len(processes) != 1:
        raise ValueError("one deck covers one process corner")
    first = corners[0]
    lines = ["* Quiet rail sizing benches", spice.header(first.process, first.temp).rstrip(), DRIVER,
             f"vvdd18 vdd18 0 {first.vdd18:g}"]

    # Close and open the six code switches of the first copy
    lines += ["* Sag and delays: the codes rise from 0 to vdd18 and fall again",
              f"vrise_phase rise_phase 0 pulse(0 1 {RISE:g} {EDGE:g} {EDGE:g} {RECOVERY_WINDOW - EDGE:g} 1)",
              "bcontrol control 0 v=v(vdd18)*v(rise_phase)",
              *bench_copy(sizes, "", "vdd18", "control")]

    # Step the second copy's supply with its codes held high
    lines += ["* Step rejection: the codes stay high and the copy's vdd18 steps up",
              f"vstep_phase step_phase 0 pwl({step_knots()})",
              f"bvdd18_step vdd18_step 0 v=v(vdd18)+{STEP_HEIGHT:g}*v(step_phase)",
              "bstep_control step_control 0 v=v(vdd18_step)",
              *bench_copy(sizes, "step_", "vdd18_step", "step_control")]

    # Hold two copies of the filter 10 mV either side of the rail
    filter_device = netlists.device(sizes.quiet_filter)
    lines.append(f"* Filter resistance: drains held {1e3 * PROBE:g} mV either side of the rail")
    for side, sign in (("low", "-"), ("high", "+")):
        lines += [f"bprobe_{side} probe_{side} 0 v=v(step_vq18){sign}{PROBE:g}",
                  f"vprobe_{side}_meter probe_{side}_drain probe_{side} 0",
                  f"xprobe_{side} probe_{side}_drain 0 vdd18_step vdd18_step {filter_device}"]

    # Step the corners
    capacitor = model("xstep_qcap", sizes.quiet_capacitor.kind)
    switch = sizes.switch.kind
    held = [model("xstep_sref", switch), model("xstep_rs", switch)]
    gates = [model(f"xstep_s{bit}", sizes.switch_of(bit).kind) for bit in range(sizes.bits)]
    lines.append(".control")
    lines += ["set wr_singlescale", "set wr_vecnames"]
    for index, item in enumerate(corners):
        tag = f"k{index}"
        lines += [f"option temp={item.temp:g}", f"alter vvdd18 dc={item.vdd18:g}", "op",
                  f"let {tag}_vq18 = v(step_vq18)",
                  f"let {tag}_drop_open = v(vdd18) - v(vq18)",
                  f"let {tag}_drop_closed = v(vdd18_step) - v(step_vq18)",
                  f"let {tag}_leakage = abs({model('xstep_qfilter', sizes.quiet_filter.kind)}[id])",
                  f"let {tag}_resistance = {2 * PROBE:g} / (i(vprobe_low_meter) - i(vprobe_high_meter))",
                  f"let {tag}_capacitor = {capacitor}[cgg]",
                  f"let {tag}_held = " + " + ".join(f"{name}[cgg]" for name in held),
                  f"let {tag}_gates = " + " + ".join(f"{name}[cgg]" for name in gates),
                  f"print {' '.join(f'{tag}_{name}' for name in OP_FIGURES)}",
                  f"tran 1n {STOP:g} 0 {MAX_STEP:g}",
                  f"wrdata {wave_name(tag)} {' '.join(WAVE_COLUMNS[1:])}",
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def wave_name(tag):
    return f"quiet_{tag}.txt"


def read_wave(path):
    """Columns of one quiet rail transient by name."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"quiet rail waveform missing: {path}")
    with open(path) as handle:
        names = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise RuntimeError(f"quiet rail waveform {path} is garbled: {error}") from None
    if names != list(WAVE_COLUMNS) or data.shape[1] != len(WAVE_COLUMNS) or len(data) < 10:
        raise RuntimeError(f"quiet rail waveform {path} does not hold {' '.join(WAVE_COLUMNS)}")
    time = data[:, 0]
    if not np.all(np.diff(time) > 0) or not np.all(np.isfinite(data)):
        raise RuntimeError(f"quiet rail waveform {path} is garbled")
    if time[0] > 0 or time[-1] < STOP * (1 - 1e-6):
        raise RuntimeError(f"quiet rail waveform {path} does not span 0 to {STOP:g} s")
    return {name: data[:, column] for column, name in enumerate(WAVE_COLUMNS)}


def sag_figures(time, rail, gate):
    """Sag, recovery time and drift before the edge, in volts and seconds.

    The sag is the rail at the last step before RISE less its lowest value
    before FALL, and it reads as NaN if the MSB gate never reached GATE_CLOSED of
    the rail. The recovery runs from RISE until the rail stays within
    RECOVERY_BAND of its level before the edge, and math.inf stands for a rail
    still outside at FALL.
    """
    settling = rail[time <= RISE]
    before = float(settling[-1])
    drift = float(settling.max() - settling.min())
    after = np.nonzero((time >= RISE) & (time < FALL))[0]
    if len(after) < 2 or gate[after].max() < GATE_CLOSED * before:
        return math.nan, math.nan, drift
    sag = before - float(rail[after].min())

    # Find the last sample outside the band and interpolate its way back in
    outside = np.nonzero(np.abs(rail[after] - before) > RECOVERY_BAND)[0]
    if len(outside) == 0:
        return sag, 0.0, drift
    last = after[outside[-1]]
    if last == after[-1]:
        return sag, math.inf, drift
    level = before - RECOVERY_BAND if rail[last] < before else before + RECOVERY_BAND
    share = (level - rail[last]) / (rail[last + 1] - rail[last])
    return sag, float(time[last] + share * (time[last + 1] - time[last]) - RISE), drift


def buffer_delays(time, code, gate, rail, vdd18):
    """Code pin at vdd18/2 to the MSB gate at half the rail, rising and falling; math.inf for none."""
    result = []
    for begin, rising in ((RISE, True), (FALL, False)):
        start = crossing(time, code, vdd18 / 2, rising, begin - EDGE, begin + 100 * EDGE)
        if math.isinf(start):
            result.append(math.inf)
            continue
        end = crossing(time, gate - rail / 2, 0.0, rising, start, start + 100 * EDGE)
        result.append(float(end - start))
    return tuple(result)


def largest_slope(time, signal, start, stop, grid=SLOPE_GRID):
    """Largest magnitude of the signal's slope on a uniform grid in [start, stop], in V/s."""
    points = np.arange(start, stop + grid / 2, grid)
    values = np.interp(points, time, signal)
    return float(np.abs(np.diff(values)).max() / grid)


def step_figures(time, rail, gate):
    """Largest slopes of the rail and the held-high MSB gate after the supply step, in V/s.

    The gate's slope reads as NaN if it ever fell below GATE_CLOSED of the
    rail in the window, because then it was not held high.
    """
    window = (time >= STEP) & (time <= STEP + STEP_WINDOW)
    if window.sum() < 2 or np.any(gate[window] < GATE_CLOSED * rail[window]):
        return largest_slope(time, rail, STEP, STEP + STEP_WINDOW), math.nan
    return (largest_slope(time, rail, STEP, STEP + STEP_WINDOW),
            largest_slope(time, gate, STEP, STEP + STEP_WINDOW))


def quiet_points(found, corners, workdir):
    """Points of one deck, in corner order."""
    result = []
    for index, item in enumerate(corners):
        tag = f"k{index}"
        figures = {name: spice.value(found, f"{tag}_{name}") for name in OP_FIGURES}
        wave = read_wave(Path(workdir) / wave_name(tag))
        time = wave["time"]
        sag, recovery, drift = sag_figures(time, wave["v(vq18)"], wave[f"v(gate{MSB})"])
        rise, fall = buffer_delays(time, wave[f"v(code{MSB})"], wave[f"v(gate{MSB})"], wave["v(vq18)"], item.vdd18)
        rail_slope, gate_slope = step_figures(time, wave["v(step_vq18)"], wave[f"v(step_gate{MSB})"])
        result.append(QuietPoint(item, **figures, sag=sag, recovery=recovery, drift=drift, delay_rise=rise,
                                 delay_fall=fall, rail_slope=rail_slope, gate_slope=gate_slope))
    return result


def run_quiet(corners, workdir, sizes=SIZES):
    """Quiet rail points at the corners of one process, in one ngspice run."""
    process = corners[0].process
    workdir = Path(workdir) / process
    workdir.mkdir(parents=True, exist_ok=True)
    for stale in workdir.glob(wave_name("*")):
        stale.unlink()
    output = spice.run(quiet_deck(corners, sizes), workdir, name=process)
    return quiet_points(spice.figures(output), corners, workdir)
