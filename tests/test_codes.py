# ----------------------------------------------------------------------
# test_codes.py  Code sampling, histogram and calibration length
# ----------------------------------------------------------------------
import numpy as np
import pytest

from measure import codes

PERIOD = 10e-9
STEP = 10e-12


def square(time, delay=5e-9):
    return np.where(((time - delay) % PERIOD) < PERIOD / 2, 1.8, 0.0) * (time >= delay)


def bit_waves(time, sequence, bits=6, delay=5e-9):
    """dout bits holding sequence[n] from clk rise n (plus 100 ps) to rise n+1."""
    index = np.clip(np.floor((time - delay - 100e-12) / PERIOD).astype(int), -1, len(sequence) - 1)
    value = np.where(index >= 0, np.asarray(sequence)[np.maximum(index, 0)], 0)
    return [((value >> (bits - 1 - b)) & 1) * 1.8 for b in range(bits)]


def test_crossings_rising_and_falling():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 2.0, 0.0, 2.0])
    assert codes.crossings(time, values, 1.0) == pytest.approx([0.5, 2.5])
    assert codes.crossings(time, values, 1.0, rising=False) == pytest.approx([1.5])


def test_sample_codes_reads_each_register_value():
    time = np.arange(0, 100e-9, STEP)
    sequence = [3, 60, 17, 42, 0, 63, 9, 33, 1]
    _, found = codes.sample_codes(time, square(time), bit_waves(time, sequence), 0.9)
    assert list(found[:8]) == sequence[:8]


def test_bit_order_msb_first():
    time = np.arange(0, 40e-9, STEP)
    bits = bit_waves(time, [1, 1, 1, 1])
    _, found = codes.sample_codes(time, square(time), bits, 0.9)
    assert found[0] == 1
    _, reversed_found = codes.sample_codes(time, square(time), bits[::-1], 0.9)
    assert reversed_found[0] == 32


def test_histogram_and_missing():
    found = [0, 1, 1, 3, 3, 3]
    assert list(codes.histogram(found, 4)) == [1, 2, 0, 3]
    assert codes.missing_codes(found, range(4)) == [2]
    assert codes.missing_codes(found, range(2)) == []


def test_histogram_out_of_range_fails():
    with pytest.raises(codes.CodeError):
        codes.histogram([0, 64])


def test_calibration_cycles_counts_rises_to_done():
    time = np.arange(0, 200e-9, STEP)
    clk = square(time)
    rst_n = np.where(time > 22.5e-9, 1.8, 0.0)
    # rises at 25, 35, ... 95 ns; done follows the 8th rise after release
    done = np.where(time > 95.05e-9, 1.8, 0.0)
    assert codes.calibration_cycles(time, clk, rst_n, done, 0.9) == 8
    later = np.where(time > 105.05e-9, 1.8, 0.0)
    assert codes.calibration_cycles(time, clk, rst_n, later, 0.9) == 9


def test_calibration_without_done_fails():
    time = np.arange(0, 100e-9, STEP)
    with pytest.raises(codes.CodeError):
        codes.calibration_cycles(time, square(time), np.full_like(time, 1.8) * (time > 1e-9),
                                 np.zeros_like(time), 0.9)


def test_check_calibrated_needs_done_before_the_first_hold():
    time = np.arange(0, 100e-9, STEP)
    done = np.where(time > 75.1e-9, 1.8, 0.0)
    codes.check_calibrated(time, done, 0.9, 80.025e-9)
    with pytest.raises(codes.CodeError):
        codes.check_calibrated(time, done, 0.9, 70.025e-9)
    with pytest.raises(codes.CodeError):
        codes.check_calibrated(time, np.zeros_like(time), 0.9, 80.025e-9)
