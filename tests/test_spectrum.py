# ----------------------------------------------------------------------
# test_spectrum.py  SNDR of coherent records
# ----------------------------------------------------------------------
import numpy as np
import pytest

from measure import spectrum


def quantised_sine(bits, count=64, signal_bin=29, amplitude=0.999):
    n = np.arange(count)
    full = 2 ** bits
    analog = amplitude * np.sin(2 * np.pi * signal_bin * n / count + 0.3)
    return np.clip(np.floor((analog + 1) / 2 * full), 0, full - 1)


def test_ideal_converter_near_theory():
    # 6.02 N + 1.76 dB holds on average; 4096 samples keep the spread small
    sndr = spectrum.sndr_db(quantised_sine(6, 4096, 1451), 1451)
    assert sndr == pytest.approx(37.9, abs=0.6)


def test_one_bit_less_loses_six_db():
    six = spectrum.sndr_db(quantised_sine(6, 4096, 1451), 1451)
    five = spectrum.sndr_db(quantised_sine(5, 4096, 1451), 1451)
    assert six - five == pytest.approx(6.0, abs=1.0)


def test_known_noise_ratio():
    n = np.arange(64)
    signal = np.sin(2 * np.pi * 29 * n / 64)
    tone = 0.1 * np.sin(2 * np.pi * 7 * n / 64)
    # power ratio 1 : 0.01 is 20 dB
    assert spectrum.sndr_db(signal + tone, 29) == pytest.approx(20.0, abs=1e-6)


def test_wrong_bin_gives_low_figure():
    n = np.arange(64)
    record = quantised_sine(6) + 0.3 * np.sin(2 * np.pi * 11 * n / 64)
    assert spectrum.sndr_db(record, 29) > 30
    assert spectrum.sndr_db(record, 11) < 0


def test_bad_input_fails():
    with pytest.raises(ValueError):
        spectrum.sndr_db([1, 2, 3], 1)
    with pytest.raises(ValueError):
        spectrum.sndr_db(np.zeros(64), 40)
