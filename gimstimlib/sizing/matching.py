# Unit pair Monte Carlo

import math
from dataclasses import dataclass

import numpy as np
from scipy import stats

from gimstimlib import spice
from gimstimlib.sizing.sink_dac import SIZES, Transistor
from gimstimlib.sizing.targets import OVERDRIVE_MAX, SIGMA_TARGET

KIND = "nfet_g5v0d10v5"
MISMATCH_VTH = 8.2e-3
OPERATING_SAMPLES = 10
CANDIDATES = (
    Transistor(KIND, 4.0, 4.0, 2),
    Transistor(KIND, 5.0, 4.0, 2),
    Transistor(KIND, 6.0, 6.0, 2),
    Transistor(KIND, 7.5, 5.0, 2),
    Transistor(KIND, 10.0, 5.0, 2),
)


@dataclass(frozen=True)
class UnitResult:
    """Monte Carlo figures of one unit size."""

    unit: Transistor
    samples: int
    sigma_u: float
    sigma_low: float
    sigma_high: float
    vgs: float
    overdrive: float
    vdsat: float
    gm_id: float

    @property
    def area(self):
        return self.unit.total_w * self.unit.l

    @property
    def pelgrom(self):
        """Hand estimate, sigma_u = gm/ID * A_vth / sqrt(W L) with W the total width."""
        return self.gm_id * MISMATCH_VTH / math.sqrt(self.area)

    @property
    def passes(self):
        return self.sigma_u <= SIGMA_TARGET and self.overdrive <= OVERDRIVE_MAX


def label(unit):
    return f"{unit.total_w:g}/{unit.l:g}"


def deck(candidates, samples, current):
    """One op of every pair: A diode-connected on the reference current, B on A's gate.

    B's drain follows A's gate through a bench VCVS, so both devices run at the same
    Vds and the pair difference is mismatch only. Every sample is its own pair of
    instances, because ngspice draws AGAUSS per instance while it reads the deck.
    """
    lines = ["* Unit pair Monte Carlo", spice.header("tt", mismatch=True).rstrip()]
    for index, unit in enumerate(candidates):
        if unit.kind != KIND:
            raise ValueError(f"the mismatch figure is for {KIND}, not {unit.kind}")
        device = f"sky130_fd_pr__{unit.kind} w={unit.total_w:g} l={unit.l:g} nf={unit.nf}"
        for sample in range(samples):
            tag = f"{index}_{sample}"
            lines += [f"iref{tag} 0 g{tag} {current:g}",
                      f"xa{tag} g{tag} g{tag} 0 0 {device}",
                      f"ef{tag} f{tag} 0 g{tag} 0 1",
                      f"vm{tag} f{tag} db{tag} 0",
                      f"xb{tag} db{tag} g{tag} 0 0 {device}"]

    # Read every pair's current ratio, and the operating point of the first diodes
    # only, because each @device lookup searches the whole device list
    lines += [".control", "op"]
    for index in range(len(candidates)):
        for sample in range(samples):
            tag = f"{index}_{sample}"
            lines += [f"let ratio_{tag} = i(vm{tag}) / {current:g}", f"print ratio_{tag}"]
        for sample in range(min(samples, OPERATING_SAMPLES)):
            tag = f"{index}_{sample}"
            device = f"@m.xa{tag}.msky130_fd_pr__{KIND}"
            lines += [f"let vgs_{tag} = v(g{tag})",
                      f"let vth_{tag} = {device}[vth]",
                      f"let vdsat_{tag} = {device}[vdsat]",
                      f"let gmid_{tag} = {device}[gm] / {device}[id]",
                      f"print vgs_{tag} vth_{tag} vdsat_{tag} gmid_{tag}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def summarize(found, candidates, samples):
    results = []
    for index, unit in enumerate(candidates):
        def column(name, count=samples):
            return np.array([spice.value(found, f"{name}_{index}_{sample}") for sample in range(count)])

        ratio = column("ratio")
        operating = min(samples, OPERATING_SAMPLES)
        vgs, vth = column("vgs", operating), column("vth", operating)

        # Split the pair difference evenly between the two units
        sigma = ratio.std(ddof=1) / math.sqrt(2)

        # Bound sigma with a 90 % chi-square interval
        degrees = samples - 1
        low = sigma * math.sqrt(degrees / stats.chi2.ppf(0.95, degrees))
        high = sigma * math.sqrt(degrees / stats.chi2.ppf(0.05, degrees))
        results.append(UnitResult(unit, samples, sigma, low, high, vgs.mean(),
                                  (vgs - vth).mean(), column("vdsat", operating).mean(),
                                  column("gmid", operating).mean()))
    return results


def run(workdir, candidates=CANDIDATES, samples=100, current=SIZES.unit_current, seed=1):
    output = spice.run(deck(candidates, samples, current), workdir, name="matching", seed=seed)
    return summarize(spice.figures(output), candidates, samples)


def choose(results):
    """The smallest gate area that meets the sigma_u target and the overdrive limit."""
    passing = [result for result in results if result.passes]
    if not passing:
        return None
    return min(passing, key=lambda result: (result.area, result.overdrive))
