# ----------------------------------------------------------------------
# trip.py  Comparator trip points from a successive search
# ----------------------------------------------------------------------


class TripError(ValueError):
    pass


def search_trip(value, full_scale, bits=8):
    """Trip point from the final value of a search that ends below it.

    The search value steps by full_scale / 2**(bits - 1) and spans
    -full_scale .. full_scale - step, so the trip lies half a step above the
    final value. A search pinned at either end has not found the trip.
    """
    step = full_scale / 2 ** (bits - 1)
    if full_scale <= 0:
        raise TripError("full scale must be positive")
    code = (value + full_scale) / step
    nearest = round(code)
    if abs(code - nearest) > 0.1:
        raise TripError(f"value {value:.6g} is not on the search grid of {step:.6g}")
    if nearest <= 0 or nearest >= 2 ** bits - 1:
        raise TripError(f"search pinned at {value:.6g}, beyond +-{full_scale:.6g}")
    return value + step / 2
