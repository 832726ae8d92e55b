"""ORTAF measurements"""

from .rawfile import RawFileError, Plot, read, plot_with, locate
from .spectrum import SpectrumError, Tone, thd, worst_thd
from .settle import SettleError, settling_time, final_value
from .loop import LoopError, Margin, phase_margin

__all__ = [
    "RawFileError", "Plot", "read", "plot_with", "locate",
    "SpectrumError", "Tone", "thd", "worst_thd",
    "SettleError", "settling_time", "final_value",
    "LoopError", "Margin", "phase_margin",
]
