# ----------------------------------------------------------------------
# test_benches.py  Post scripts of adc_ramp and adc_sine
# ----------------------------------------------------------------------
import numpy as np
import pytest

from measure import codes, ramp, sine

PERIOD = 10e-9
STEP = 20e-12
VDD = 1.8


def clock(time):
    return np.where(((time - 5e-9) % PERIOD) < PERIOD / 2, VDD, 0.0) * (time >= 5e-9)


def dout_columns(time, code_at_edge):
    """dout bits that take code_at_edge(n) 100 ps after clk rise n (rise 0 at 5 ns)."""
    index = np.floor((time - 5e-9 - 100e-12) / PERIOD).astype(int)
    value = np.array([code_at_edge(n) if n >= 0 else 0 for n in index])
    return {f"v(dout{5 - b})": ((value >> (5 - b)) & 1) * VDD for b in range(6)}


def ramp_table(ramp_number, convert, done_at=100e-9, stop=900e-9):
    time = np.arange(0, stop, STEP)
    lsb = 1.0 / 64
    t_hold0 = 150e-9
    first = lsb * (32 * (ramp_number - 1) - 31.75)
    vd = np.clip(first + 0.5 * lsb * (time - t_hold0) / PERIOD, first, first + 31.5 * lsb)

    def code_at_edge(n):
        held = 5e-9 + (n - 1.5) * PERIOD
        return convert(np.interp(held, time, vd))

    table = {"time": time, "v(clk)": clock(time), "v(vd)": vd,
             "v(rst_n)": np.where(time > 22.5e-9, VDD, 0.0),
             "v(done)": np.where(time > done_at, VDD, 0.0),
             "v(win)": ((time > t_hold0 + 10e-9) & (time < t_hold0 + 660e-9)).astype(float)}
    table.update(dout_columns(time, code_at_edge))
    for index, name in enumerate(ramp.POSITIONS):
        # codes change during calibration and settle before done
        table[f"v(trim_{name})"] = np.where(time < done_at - 20e-9, 16.0, float(index + 9))
    return table


def ideal(vin):
    return int(np.clip(np.floor(vin * 64 + 32), 0, 63))


@pytest.mark.parametrize("number", [1, 2])
def test_ramp_ideal_converter_misses_nothing(number):
    result = ramp.analyse(ramp_table(number, ideal), number, VDD)
    assert result["missing"] == []
    assert result["cal_cycles"] == 8
    assert set(result["codes"]) == set(ramp.expected_codes(number))


def test_ramp_reads_final_trim_codes():
    trims = ramp.analyse(ramp_table(1, ideal), 1, VDD)["trims"]
    assert trims == {name: index + 9 for index, name in enumerate(ramp.POSITIONS)}


def test_ramp_trim_code_between_steps_fails():
    table = ramp_table(1, ideal)
    table["v(trim_f3)"] = table["v(trim_f3)"] + 0.5
    with pytest.raises(codes.CodeError):
        ramp.analyse(table, 1, VDD)


def test_ramp_finds_a_skipped_code():
    skip = lambda vin: 13 if ideal(vin) == 12 else ideal(vin)
    assert ramp.analyse(ramp_table(1, skip), 1, VDD)["missing"] == [12]
    # the other half of the range is not judged on ramp 1
    skip_high = lambda vin: 41 if ideal(vin) == 40 else ideal(vin)
    assert ramp.analyse(ramp_table(2, skip_high), 2, VDD)["missing"] == [40]


def test_ramp_swapped_half_misses_everything():
    assert len(ramp.analyse(ramp_table(1, ideal), 2, VDD)["missing"]) == 32


def test_ramp_late_calibration_fails():
    with pytest.raises(codes.CodeError):
        ramp.analyse(ramp_table(1, ideal, done_at=170e-9), 1, VDD)


def test_ramp_missing_column_fails():
    table = ramp_table(1, ideal)
    del table["v(dout3)"]
    with pytest.raises(ValueError):
        ramp.analyse(table, 1, VDD)


def sine_table(amplitude=0.48, current=1e-3, done_at=100e-9):
    time = np.arange(0, 900e-9, STEP)
    t_hold0 = 150e-9
    fin = 29 / 64 / PERIOD

    def code_at_edge(n):
        held = 5e-9 + (n - 1.5) * PERIOD
        return ideal(amplitude * np.sin(2 * np.pi * fin * (held - t_hold0) + 0.3))

    table = {"time": time, "v(clk)": clock(time),
             "v(done)": np.where(time > done_at, VDD, 0.0),
             "v(win)": ((time > t_hold0 + 10e-9) & (time < t_hold0 + 650e-9)).astype(float),
             "v(vdd)": np.full_like(time, VDD), "i(vsupply)": np.full_like(time, -current),
             "v(vrefp_s)": np.full_like(time, 1.5), "i(vrefp_src)": np.full_like(time, -100e-6),
             "v(vrefn_s)": np.full_like(time, 0.5), "i(vrefn_src)": np.full_like(time, 100e-6)}
    table.update(dout_columns(time, code_at_edge))
    return table


def test_sine_ideal_converter():
    result = sine.analyse(sine_table(), VDD)
    assert len(result["codes"]) == 64
    assert result["sndr_db"] == pytest.approx(37.5, abs=2.5)
    # 1.8 mW from vdd, 0.15 mW into vrefp, 0.05 mW returned by vrefn
    assert result["power_w"] == pytest.approx(1.8e-3 + 0.15e-3 - 0.05e-3, rel=1e-6)


def test_sine_power_scales_with_current():
    low = sine.analyse(sine_table(current=0.5e-3), VDD)["power_w"]
    high = sine.analyse(sine_table(current=1e-3), VDD)["power_w"]
    assert high - low == pytest.approx(0.9e-3, rel=1e-6)


def test_sine_small_signal_has_lower_sndr():
    full = sine.analyse(sine_table(0.48), VDD)["sndr_db"]
    small = sine.analyse(sine_table(0.06), VDD)["sndr_db"]
    assert full - small > 10


def test_sine_late_calibration_fails():
    with pytest.raises(codes.CodeError):
        sine.analyse(sine_table(done_at=150e-9), VDD)
