# Sink DAC sizes

import math
from dataclasses import dataclass


@dataclass(frozen=True)
class Transistor:
    """A drawn transistor: width per finger, length and finger count, in um."""

    kind: str
    w: float
    l: float
    nf: int = 1

    @property
    def total_w(self):
        return self.w * self.nf

    @property
    def finger(self):
        """One finger of the transistor, drawn as a device of its own."""
        return Transistor(self.kind, self.w, self.l)


@dataclass(frozen=True)
class SinkDacSizes:
    """Every device size of the sink DAC; layout and schematic both read this."""

    weights: tuple
    unit_current: float
    unit: Transistor
    cascode: Transistor
    switch: Transistor
    diode: Transistor
    leg: Transistor
    pmos: Transistor
    decap: Transistor
    buffer_n: Transistor
    buffer_p: Transistor
    quiet_filter: Transistor
    quiet_capacitor: Transistor
    array_rows: int = 8
    array_cols: int = 8
    cascode_finger_max: float = 8.0
    switch_finger_max: float = 6.0

    @property
    def bits(self):
        return len(self.weights)

    def array_counts(self):
        """Units per drain net in the mirror array, dummies last."""
        counts = {f"d{bit}": weight for bit, weight in enumerate(self.weights)}
        counts["dref"] = 1
        slots = (self.array_rows + 2) * (self.array_cols + 2)
        counts["dummy"] = slots - sum(counts.values())
        if sum(counts.values()) - counts["dummy"] > self.array_rows * self.array_cols:
            raise ValueError("the weights do not fit the array")
        return counts

    def branch(self, device, bit, finger_max):
        """The device of one bit: units in parallel, folded into fingers of at most finger_max um."""
        total = device.total_w * self.weights[bit]
        nf = max(1, math.ceil(total / finger_max - 1e-9))
        return Transistor(device.kind, round(total / nf, 2), device.l, nf)

    def cascode_of(self, bit):
        return self.branch(self.cascode, bit, self.cascode_finger_max)

    def switch_of(self, bit):
        return self.branch(self.switch, bit, self.switch_finger_max)


SIZES = SinkDacSizes(
    weights=(1, 2, 4, 8, 16, 32),
    unit_current=8e-6,
    unit=Transistor("nfet_g5v0d10v5", 5.0, 4.0, 2),
    cascode=Transistor("nfet_g5v0d10v5", 4.0, 1.0),
    switch=Transistor("nfet_01v8", 1.5, 0.3),
    diode=Transistor("nfet_g5v0d10v5", 0.55, 4.0),
    leg=Transistor("nfet_g5v0d10v5", 2.5, 4.0),
    pmos=Transistor("pfet_g5v0d10v5", 1.0, 4.0, 2),
    # About 4.7 pF on vcasc. A 100 mV step on vdd5 lifts the sink node, whose
    # cascode overlap capacitance pulled vcasc 14 mV up at tt without it. The
    # disturbance then reached the mirror gate through the cascodes and the
    # array, and the electrode current moved 0.99 LSB at ff, -40 C.
    decap=Transistor("nfet_g5v0d10v5", 70.0, 8.0, 3),
    # The code bits are buffered again on vq18, which a long pfet filters from
    # vdd18 into a MOS capacitor, so that a step on the digital core's rail
    # reaches the switch gates only as a slow ramp
    buffer_n=Transistor("nfet_01v8", 1.0, 0.5),
    buffer_p=Transistor("pfet_01v8", 2.0, 0.5),
    quiet_filter=Transistor("pfet_01v8", 0.42, 20.0),
    # 999 um2 of gate, as long as the room right of the filter allows under
    # the sink DAC's top edge
    quiet_capacitor=Transistor("nfet_01v8", 9.25, 13.5, 8),
)
