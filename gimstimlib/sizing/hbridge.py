# H-bridge sizes

from dataclasses import dataclass

from gimstimlib.sizing.sink_dac import Transistor


@dataclass(frozen=True)
class ShifterSizes:
    """One 1.8-to-5 V level shifter with its 5 V output inverter."""

    input_n: Transistor
    input_p: Transistor
    pull_down: Transistor
    pull_up: Transistor
    output_n: Transistor
    output_p: Transistor


@dataclass(frozen=True)
class MimCapacitor:
    """A column of cap_mim_m3_1 units, each w by l um."""

    w: float
    l: float
    count: int


@dataclass(frozen=True)
class GateRailSizes:
    """The bottom switches' gate rail vgate below vdd5.

    A diode-connected p-channel device from vdd5 carries the current of a chain
    of long n-channel devices gated by vdd18, and a MOS capacitor with MIM
    capacitors over it holds vgate to vss while a bottom switch's gate charges
    from it.
    """

    diode: Transistor
    bias: Transistor
    bias_count: int
    capacitor: Transistor
    capacitor_count: int
    mim: MimCapacitor


@dataclass(frozen=True)
class BridgeSizes:
    """Every device size of the H-bridge; layout and schematic both read this."""

    top: Transistor
    bottom: Transistor
    shifter: ShifterSizes
    rail: GateRailSizes


BRIDGE_SIZES = BridgeSizes(
    top=Transistor("pfet_g5v0d10v5", 10.0, 0.5, 10),
    bottom=Transistor("nfet_g5v0d10v5", 5.0, 0.5, 12),
    shifter=ShifterSizes(
        # The input inverter has 0.5 um gates, as the bench drivers do. With 0.15 um
        # gates the nfet_01v8 at ff and tt, -40 C failed Newton, and every op point of
        # the extracted channel fell back to gmin stepping (85 s of CPU for one
        # compliance sweep at tt_cold_high instead of 8 s).
        input_n=Transistor("nfet_01v8", 1.0, 0.5),
        input_p=Transistor("pfet_01v8", 2.0, 0.5),
        pull_down=Transistor("nfet_g5v0d10v5", 5.0, 0.5),
        pull_up=Transistor("pfet_g5v0d10v5", 0.42, 2.0),
        output_n=Transistor("nfet_g5v0d10v5", 5.0, 0.5),
        output_p=Transistor("pfet_g5v0d10v5", 5.0, 0.5, 2),
    ),
    rail=GateRailSizes(
        diode=Transistor("pfet_g5v0d10v5", 1.0, 4.0),
        bias=Transistor("nfet_g5v0d10v5", 0.42, 20.0),
        bias_count=3,
        capacitor=Transistor("nfet_g5v0d10v5", 55.0, 8.0, 2),
        capacitor_count=2,
        mim=MimCapacitor(30.0, 26.0, 3),
    ),
)
