# ----------------------------------------------------------------------
# power.py  Average power drawn from the supply and references
# ----------------------------------------------------------------------
import numpy as np


def average_power(time, rails, start, stop):
    """Mean of the sum of V x I over [start, stop].

    rails is a list of (voltage, current) waveforms, the current flowing out of
    the source into the circuit, so power drawn is positive.
    """
    if not start < stop:
        raise ValueError("empty window")
    if start < time[0] or stop > time[-1]:
        raise ValueError("window outside the record")
    grid = np.linspace(start, stop, 20001)
    total = np.zeros_like(grid)
    for voltage, current in rails:
        total += np.interp(grid, time, voltage) * np.interp(grid, time, current)
    return float(np.trapezoid(total, grid) / (stop - start))
