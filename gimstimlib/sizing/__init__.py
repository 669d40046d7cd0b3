"""Hand sizing as code: the chosen sizes and the study that derives them."""

from gimstimlib.sizing.sink_dac import SIZES, SinkDacSizes, Transistor

__all__ = ["SIZES", "SinkDacSizes", "Transistor"]
