# Hand sizing as code

from gimstimlib.sizing.sink_dac import SIZES, SinkDacSizes, Transistor

__all__ = ["SIZES", "SinkDacSizes", "Transistor"]
