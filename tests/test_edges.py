# ----------------------------------------------------------------------
# test_edges.py  Code edges at a coarse transition
# ----------------------------------------------------------------------
import numpy as np
import pytest

from measure import edges

LSB = 1.0 / 64


def fine_ramp(k):
    """The 64 inputs of adc_edges around threshold k, a sixteenth of an LSB apart."""
    return LSB * (8 * (k - 4) - 2) + np.arange(64) * LSB / 16


def converter(k, shift_lsb):
    """Ideal converter whose coarse threshold k is moved by shift_lsb."""
    threshold = 8 * (k - 4) * LSB + shift_lsb * LSB

    def code(vin):
        ideal = int(np.floor(vin / LSB + 32))
        return min(ideal, 8 * k - 1) if vin < threshold else max(ideal, 8 * k)

    return code


def run(k, shift_lsb, vin=None):
    vin = fine_ramp(k) if vin is None else vin
    code = converter(k, shift_lsb)
    return edges.transition(vin, np.array([code(v) for v in vin]), k)


@pytest.mark.parametrize("k", [1, 4, 7])
def test_centred_threshold(k):
    result = run(k, 0.0)
    assert result["width_lower_lsb"] == pytest.approx(1.0, abs=1 / 32)
    assert result["width_upper_lsb"] == pytest.approx(1.0, abs=1 / 32)
    assert result["offset_lsb"] == pytest.approx(0.0, abs=1 / 32)
    assert result["threshold_v"] == pytest.approx(8 * (k - 4) * LSB, abs=LSB / 32)


def test_shift_up_narrows_the_upper_code():
    result = run(6, 0.375)
    assert result["width_lower_lsb"] == pytest.approx(1.375, abs=1 / 32)
    assert result["width_upper_lsb"] == pytest.approx(0.625, abs=1 / 32)
    assert result["offset_lsb"] == pytest.approx(0.375, abs=1 / 32)


def test_shift_down_narrows_the_lower_code():
    result = run(2, -0.5)
    assert result["width_lower_lsb"] == pytest.approx(0.5, abs=1 / 32)
    assert result["width_upper_lsb"] == pytest.approx(1.5, abs=1 / 32)
    assert result["offset_lsb"] == pytest.approx(-0.5, abs=1 / 32)


def test_missing_code_has_no_width():
    vin = fine_ramp(3)
    found = np.array([converter(3, 0.0)(v) for v in vin])
    found[found == 24] = 25
    result = edges.transition(vin, found, 3)
    assert result["width_upper_lsb"] == pytest.approx(0.0)


def test_sample_order_does_not_matter():
    vin = fine_ramp(5)[::-1]
    result = run(5, 0.25, vin)
    assert result["offset_lsb"] == pytest.approx(0.25, abs=1 / 32)


def test_edge_beyond_the_ramp_fails():
    with pytest.raises(edges.EdgeError):
        run(5, 2.5)


def test_uneven_samples_fail():
    vin = fine_ramp(4)
    vin[30:] += LSB / 4
    with pytest.raises(edges.EdgeError):
        run(4, 0.0, vin)


def test_unknown_threshold_fails():
    with pytest.raises(edges.EdgeError):
        edges.transition(fine_ramp(4), np.zeros(64, dtype=int), 8)
