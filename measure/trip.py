# ----------------------------------------------------------------------
# trip.py  Comparator trip points from a successive search
# ----------------------------------------------------------------------


class TripError(ValueError):
    pass


def search_trip(value, full_scale, bits=8, decisions=None):
    """Trip point from the final value of a search that ends below it.

    The search value steps by full_scale / 2**(bits - 1) and spans
    -full_scale .. full_scale - step. After all bits the trip lies half a
    step above the final value. A search stopped after fewer decisions still
    holds its next trial bit, which puts the value in the middle of the span
    left. A search pinned at either end has not found the trip.
    """
    decisions = bits if decisions is None else decisions
    if not 1 <= decisions <= bits:
        raise TripError(f"{decisions} decisions for a {bits}-bit search")
    if full_scale <= 0:
        raise TripError("full scale must be positive")
    step = full_scale / 2 ** (bits - 1)
    code = (value + full_scale) / step
    nearest = round(code)
    if abs(code - nearest) > 0.1:
        raise TripError(f"value {value:.6g} is not on the search grid of {step:.6g}")
    span = 2 ** (bits - decisions)
    decided = nearest - span // 2
    if decided % span:
        raise TripError(f"value {value:.6g} is not a code of a search of {decisions} decisions")
    if decided <= 0 or decided >= 2 ** bits - span:
        raise TripError(f"search pinned at {value:.6g}, beyond +-{full_scale:.6g}")
    return -full_scale + (decided + span / 2) * step
