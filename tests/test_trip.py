# ----------------------------------------------------------------------
# test_trip.py  Trip point from a successive search
# ----------------------------------------------------------------------
import pytest

from measure import trip


def search(trip_point, full_scale, bits=8, decisions=None):
    """The search of bench/trip_search.sv on an ideal comparator, stopped after some decisions."""
    step = full_scale / 2 ** (bits - 1)
    code = 0
    for position in range(bits - 1, bits - 1 - (decisions or bits), -1):
        trial = code | (1 << position)
        if -full_scale + trial * step <= trip_point:
            code = trial
    if decisions and decisions < bits:
        code |= 1 << (bits - 1 - decisions)
    return -full_scale + code * step


@pytest.mark.parametrize("true_trip", [12.3e-3, -12.3e-3, 0.1e-3, -47.1e-3])
def test_recovers_trip_within_half_step(true_trip):
    found = trip.search_trip(search(true_trip, 64e-3), 64e-3)
    assert abs(found - true_trip) <= 0.25e-3


def test_fine_scale_resolution():
    found = trip.search_trip(search(1.23e-3, 8e-3), 8e-3)
    assert abs(found - 1.23e-3) <= 0.032e-3
    # read on the wrong scale the figure is eight times off
    assert abs(trip.search_trip(search(1.23e-3, 8e-3) * 8, 64e-3) - 1.23e-3) > 5e-3


def test_pinned_search_fails():
    with pytest.raises(trip.TripError):
        trip.search_trip(search(9e-3, 8e-3), 8e-3)
    with pytest.raises(trip.TripError):
        trip.search_trip(search(-9e-3, 8e-3), 8e-3)


def test_value_off_grid_fails():
    with pytest.raises(trip.TripError):
        trip.search_trip(1.234567e-3, 8e-3)
    with pytest.raises(trip.TripError):
        trip.search_trip(0.0, 0.0)


@pytest.mark.parametrize("true_trip", [12.3e-3, -12.3e-3, 0.1e-3, -47.1e-3])
def test_six_decisions_within_one_millivolt(true_trip):
    found = trip.search_trip(search(true_trip, 64e-3, decisions=6), 64e-3, decisions=6)
    assert abs(found - true_trip) <= 1.0e-3
    # read as a full search it is off by half a step
    assert trip.search_trip(search(true_trip, 64e-3, decisions=6), 64e-3) - found == pytest.approx(0.25e-3)


def test_six_decisions_pinned_and_off_pattern_fail():
    with pytest.raises(trip.TripError):
        trip.search_trip(search(70e-3, 64e-3, decisions=6), 64e-3, decisions=6)
    with pytest.raises(trip.TripError):
        trip.search_trip(search(-70e-3, 64e-3, decisions=6), 64e-3, decisions=6)
    with pytest.raises(trip.TripError):
        trip.search_trip(search(12.3e-3, 64e-3), 64e-3, decisions=6)
    with pytest.raises(trip.TripError):
        trip.search_trip(0.0, 64e-3, decisions=9)
