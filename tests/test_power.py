# ----------------------------------------------------------------------
# test_power.py  Average power over a window
# ----------------------------------------------------------------------
import numpy as np
import pytest

from measure import power


def test_constant_rails_add():
    time = np.linspace(0, 100e-9, 1001)
    rails = [(np.full_like(time, 1.8), np.full_like(time, 1e-3)),
             (np.full_like(time, 1.5), np.full_like(time, 100e-6))]
    assert power.average_power(time, rails, 10e-9, 90e-9) == pytest.approx(1.95e-3)


def test_window_selects_pulse():
    time = np.linspace(0, 100e-9, 10001)
    current = np.where(time < 50e-9, 2e-3, 0.0)
    rails = [(np.full_like(time, 1.0), current)]
    assert power.average_power(time, rails, 0, 50e-9) == pytest.approx(2e-3, rel=1e-3)
    assert power.average_power(time, rails, 50e-9, 100e-9) == pytest.approx(0, abs=1e-6)


def test_sign_of_returned_current():
    time = np.linspace(0, 1e-9, 11)
    rails = [(np.full_like(time, 0.5), np.full_like(time, -1e-3))]
    assert power.average_power(time, rails, 0, 1e-9) == pytest.approx(-0.5e-3)


def test_window_outside_record_fails():
    time = np.linspace(0, 1e-9, 11)
    rails = [(np.ones_like(time), np.ones_like(time))]
    with pytest.raises(ValueError):
        power.average_power(time, rails, 0, 2e-9)
    with pytest.raises(ValueError):
        power.average_power(time, rails, 0.5e-9, 0.5e-9)
