"""coreclk's measurements: what the benches compute from the waveforms that ngspice writes.

Every function raises MeasureError when its input is missing, garbled or holds no event, so a
bench that calls it fails rather than printing a figure that no simulation gave.
"""
from .signals import (MeasureError, read_wrdata, crossings, mean_frequency, freq_error_ppm,
                      phase_spread, average_power, spur_dbc, settle_time)

__all__ = ["MeasureError", "read_wrdata", "crossings", "mean_frequency", "freq_error_ppm",
           "phase_spread", "average_power", "spur_dbc", "settle_time"]
