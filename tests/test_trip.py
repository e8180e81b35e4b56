# ----------------------------------------------------------------------
# test_trip.py  Trip point of a strobed ramp
# ----------------------------------------------------------------------
import numpy as np
import pytest

from measure import trip


def test_trip_between_strobes():
    ramp = np.arange(-10, 10.5, 1.0)
    assert trip.trip_point(ramp, ramp > 3.2) == pytest.approx(3.5)
    assert trip.trip_point(ramp, ramp > -4.7) == pytest.approx(-4.5)


def test_sign_and_scale():
    ramp = np.linspace(-40e-3, 38.75e-3, 64)
    offset = 12e-3
    found = trip.trip_point(ramp, ramp > offset)
    assert abs(found - offset) <= 0.65e-3
    found = trip.trip_point(ramp, ramp > -offset)
    assert abs(found + offset) <= 0.65e-3


def test_last_low_sets_edge():
    ramp = np.arange(10.0)
    decisions = [0, 0, 1, 0, 0, 1, 1, 1, 1, 1]
    assert trip.trip_point(ramp, decisions) == pytest.approx(4.5)


def test_never_crossing_fails():
    ramp = np.arange(10.0)
    with pytest.raises(trip.TripError):
        trip.trip_point(ramp, np.zeros(10))
    with pytest.raises(trip.TripError):
        trip.trip_point(ramp, np.ones(10))


def test_bad_ramp_fails():
    with pytest.raises(trip.TripError):
        trip.trip_point([0, 1, 1, 2], [0, 0, 1, 1])
    with pytest.raises(trip.TripError):
        trip.trip_point([0, 1, 2], [0, 1])
