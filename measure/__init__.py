# Smira measurement code

from .errors import MeasureError
from .raw import Waveforms, read_raw
from .edges import (crossings, cycle_counts, duty, frequency, period,
                    phase_error, phase_spacing, worst_spacing_error)

__all__ = [
    "MeasureError", "Waveforms", "read_raw", "crossings", "period",
    "frequency", "duty", "phase_spacing", "worst_spacing_error",
    "phase_error", "cycle_counts",
]
