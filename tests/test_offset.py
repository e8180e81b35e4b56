# ----------------------------------------------------------------------
# test_offset.py  Post script of comparator_offset
# ----------------------------------------------------------------------
import numpy as np
import pytest

from measure import offset, trip, waves
from test_trip import search

STEP = 20e-12
VDD = 1.8
VCM = 1.0
TAPS = {"vmid": 0.0, "cp1": 0.065, "cp2": 0.130, "cp3": 0.195, "cn1": -0.065, "cn2": -0.130, "cn3": -0.195,
        "fp1": 0.005, "fp2": 0.010, "fp3": 0.016, "fn1": -0.005, "fn2": -0.010, "fn3": -0.016}


def offset_table(untrimmed, trimmed, injection, done_at=135.2e-9, dips=None):
    """Columns as comparator_offset.sp writes them for known held trip points.

    injection is the held difference less the source difference of each
    position, so the search on the sources ends near trip - injection.
    """
    time = np.arange(0, 218e-9, STEP)
    first = (time > 12.05e-9) & (time < 87.05e-9)
    second = (time > 137.05e-9) & (time < 217.05e-9)
    strobe = ((time - 0.2e-9) % 10e-9) < 5e-9
    table = {"time": time, "v(run)": np.where(first | second, VDD, 0.0),
             "v(range)": np.where(time < 136e-9, 64e-3, 32e-3),
             "v(done)": np.where(time > done_at, VDD, 0.0),
             "v(strobe)": np.where(strobe, VDD, 0.0),
             "v(cal_a)": np.where((time > 83.5e-9) & (time < done_at), VDD, 0.0)}
    # the gates dip while the strobe is high, by dips[name] = (cal, conversion)
    # millivolts more on gate_p than on gate_refp
    for name, level in TAPS.items():
        table[f"v({name})"] = np.full_like(time, VCM + level)
    for index, (name, refp, refn) in enumerate(offset.POSITIONS):
        value = np.where(time < 136e-9, search(untrimmed[index] - injection[index], 64e-3),
                         search(trimmed[index] - injection[index], 32e-3))
        held = TAPS[refp] - TAPS[refn] + value + injection[index]
        table[f"v(off_{name})"] = value
        table[f"v(x{name}.inp)"] = VCM + held / 2
        table[f"v(x{name}.inn)"] = VCM - held / 2
        cal, conversion = (dips or {}).get(name, (0.0, 0.0))
        extra = np.where(strobe, np.where(time < done_at, cal, conversion), 0.0)
        table[f"v(x{name}.xcmp.gate_p)"] = VCM - 5e-3 * strobe - extra
        table[f"v(x{name}.xcmp.gate_refp)"] = VCM - 5e-3 * strobe
        table[f"v(x{name}.xcmp.gate_n)"] = VCM - 2e-3 * strobe
        table[f"v(x{name}.xcmp.gate_refn)"] = VCM - 2e-3 * strobe
        for bit in range(5):
            table[f"v(tr{index}_{bit}_v)"] = np.full_like(time, VDD * ((index + 9) >> bit & 1))
    return table


def test_recovers_held_trip_points():
    untrimmed = np.linspace(-40e-3, 35e-3, 14)
    trimmed = np.linspace(-2.5e-3, 1.5e-3, 14)
    injection = np.linspace(7e-3, -7e-3, 14)
    result = offset.analyse(offset_table(untrimmed, trimmed, injection), VDD)
    for index, name in enumerate(offset.NAMES):
        assert result[name]["untrimmed"] == pytest.approx(untrimmed[index], abs=0.26e-3)
        assert result[name]["trimmed"] == pytest.approx(trimmed[index], abs=0.13e-3)
        assert result[name]["code"] == index + 9


def test_worst_takes_the_largest_magnitude():
    trimmed = np.full(14, 0.5e-3)
    trimmed[0] = -2.7e-3
    trimmed[13] = 2.2e-3
    result = offset.analyse(offset_table(np.zeros(14), trimmed, np.zeros(14)), VDD)
    assert offset.worst(result, "trimmed")[1] == "c1"
    assert offset.worst(result, "trimmed")[0] == pytest.approx(2.7e-3, abs=0.125e-3)
    trimmed[0], trimmed[13] = 2.2e-3, -2.7e-3
    result = offset.analyse(offset_table(np.zeros(14), trimmed, np.zeros(14)), VDD)
    assert offset.worst(result, "trimmed")[1] == "f7"


def test_trip_beyond_the_trimmed_search_fails():
    trimmed = np.zeros(14)
    trimmed[5] = 33e-3
    with pytest.raises(trip.TripError):
        offset.analyse(offset_table(np.zeros(14), trimmed, np.zeros(14)), VDD)


def test_late_calibration_fails():
    with pytest.raises(trip.TripError):
        offset.analyse(offset_table(np.zeros(14), np.zeros(14), np.zeros(14), done_at=140e-9), VDD)


def test_missing_plate_fails():
    table = offset_table(np.zeros(14), np.zeros(14), np.zeros(14))
    del table["v(xc3.inn)"]
    with pytest.raises(waves.WaveError):
        offset.analyse(table, VDD)


def test_dip_difference_between_the_modes():
    dips = {"c7": (0.0, 0.6e-3), "c1": (0.4e-3, 0.0), "f2": (0.1e-3, 0.2e-3)}
    result = offset.kickback(offset_table(np.zeros(14), np.zeros(14), np.zeros(14), dips=dips), VDD)
    # a larger dip on the signal gate in conversion counts as negative
    assert result["c7"]["difference"] == pytest.approx(-0.6e-3, abs=0.02e-3)
    assert result["c1"]["difference"] == pytest.approx(0.4e-3, abs=0.02e-3)
    assert result["f2"]["difference"] == pytest.approx(-0.1e-3, abs=0.02e-3)
    assert result["c4"]["difference"] == pytest.approx(0.0, abs=0.02e-3)
    assert offset.worst(result, "difference")[1] == "c7"


def test_dip_without_calibration_fails():
    table = offset_table(np.zeros(14), np.zeros(14), np.zeros(14))
    table["v(cal_a)"] = np.zeros_like(table["time"])
    with pytest.raises(trip.TripError):
        offset.kickback(table, VDD)
