# ----------------------------------------------------------------------
# trip.py  Comparator trip points from a strobed ramp
# ----------------------------------------------------------------------
import numpy as np


class TripError(ValueError):
    pass


def trip_point(ramp, decisions):
    """Input where decisions change from low to high, midway between strobes.

    ramp holds the input at each strobe, rising; decisions the outcome (0 or 1).
    The last low strobe before the first high that stays high sets the edge.
    """
    ramp = np.asarray(ramp, dtype=float)
    decisions = np.asarray(decisions, dtype=int)
    if len(ramp) != len(decisions) or len(ramp) < 2:
        raise TripError("ramp and decisions differ in length or are too short")
    if np.any(np.diff(ramp) <= 0):
        raise TripError("ramp is not rising")
    if decisions[0] == 1:
        raise TripError(f"high already at the start of the ramp ({ramp[0]:.4g})")
    if decisions[-1] == 0:
        raise TripError(f"still low at the end of the ramp ({ramp[-1]:.4g})")
    last_low = np.nonzero(decisions == 0)[0][-1]
    return 0.5 * (ramp[last_low] + ramp[last_low + 1])
