# ----------------------------------------------------------------------
# test_front_end.py  Plate common mode and CDAC step from front_end
# ----------------------------------------------------------------------
import numpy as np
import pytest

from measure import front_end, waves

VDD = 1.8
PERIOD = 10e-9
STEP = 10e-12
MIDDLE = 1.0
HOLDS = [20e-9, 30e-9, 40e-9, 50e-9]


def pulse(time, starts, width):
    high = np.zeros_like(time, dtype=bool)
    for start in starts:
        high |= (time >= start) & (time < start + width)
    return np.where(high, VDD, 0.0)


def front_table(common=((3e-3, -8e-3, -33e-3, -21e-3),) * 4, spacing=0.125, step=0.13,
                codes=(0, 7, 3, 4), vmid_error=2e-3):
    """A front end whose plates take known values at each instant of each conversion."""
    time = np.arange(0, 56e-9, STEP)
    clk = pulse(time, [5e-9 + n * PERIOD for n in range(6)], PERIOD / 2)
    vmid = np.full_like(time, MIDDLE + vmid_error)
    mode = np.zeros_like(time)
    diff = np.zeros_like(time)
    bits = {name: np.zeros_like(time) for name in ("v(b2)", "v(b1)", "v(b0)")}

    for hold, (coarse, late, fine, fine_late), code in zip(HOLDS, common, codes):
        held = 0.45 * np.sign(code - 3.5)
        for start, stop, value in ((hold, hold + 0.75e-9, coarse), (hold + 0.75e-9, hold + 3e-9, late),
                                   (hold + 3e-9, hold + 3.65e-9, fine), (hold + 3.65e-9, hold + 5e-9, fine_late)):
            mode[(time >= start) & (time < stop)] = value
        inside = (time >= hold) & (time < hold + PERIOD)
        diff[inside] = np.where(time[inside] < hold + 2.3e-9, held, held - (code - 3.5) * step)
        after = (time >= hold + 2.3e-9) & (time < hold + PERIOD)
        for index, name in enumerate(("v(b2)", "v(b1)", "v(b0)")):
            bits[name][after] = VDD * (code >> (2 - index) & 1)

    table = {"time": time, "v(clk)": clk, "v(xfe.vmid)": vmid,
             "v(xfe.xp)": vmid + mode + diff / 2, "v(xfe.xn)": vmid + mode - diff / 2,
             "v(xfe.cp3)": vmid + 1.5 * spacing, "v(xfe.cn3)": vmid - 1.5 * spacing,
             "v(xfe.coarse_clk)": pulse(time, [h + 0.6e-9 for h in [10e-9] + HOLDS], 4e-9),
             "v(xfe.subtract)": pulse(time, [h + 2.2e-9 for h in [10e-9] + HOLDS], 3e-9),
             "v(xfe.fine_clk)": pulse(time, [h + 3.5e-9 for h in [10e-9] + HOLDS], 2e-9)}
    table.update(bits)
    return table


def test_known_plates():
    result = front_end.analyse(front_table(), VDD, MIDDLE)
    assert result["common"]["coarse"] == pytest.approx([3e-3] * 4, abs=1e-9)
    assert result["common"]["late"] == pytest.approx([-8e-3] * 4, abs=1e-9)
    assert result["common"]["fine"] == pytest.approx([-33e-3] * 4, abs=1e-9)
    assert result["common"]["fine_late"] == pytest.approx([-21e-3] * 4, abs=1e-9)
    assert result["vmid_error"] == pytest.approx(2e-3, abs=1e-9)
    assert result["step"] == pytest.approx(0.13, rel=1e-6)
    assert result["ladder"] == pytest.approx(0.125, rel=1e-6)
    assert result["ratio"] == pytest.approx(1.04, rel=1e-6)


def test_short_step_reads_below_one():
    result = front_end.analyse(front_table(step=0.12), VDD, MIDDLE)
    assert result["ratio"] == pytest.approx(0.96, rel=1e-6)


def test_common_mode_in_either_order():
    rising = [(value, 0.0, 0.0, -value) for value in (1e-3, 2e-3, 3e-3, 5e-3)]
    for order in (rising, rising[::-1]):
        values = front_end.analyse(front_table(common=order), VDD, MIDDLE)["common"]["coarse"]
        assert values.mean() == pytest.approx(2.75e-3, abs=1e-9)
        assert values.max() - values.min() == pytest.approx(4e-3, abs=1e-9)
        assert list(values) == pytest.approx([value for value, _, _, _ in order], abs=1e-9)
        late = front_end.analyse(front_table(common=order), VDD, MIDDLE)["common"]["fine_late"]
        assert late.max() - late.min() == pytest.approx(4e-3, abs=1e-9)
        assert list(late) == pytest.approx([-value for value, _, _, _ in order], abs=1e-9)


def test_swapped_strobes_fail():
    table = front_table()
    table["v(xfe.coarse_clk)"], table["v(xfe.fine_clk)"] = table["v(xfe.fine_clk)"], table["v(xfe.coarse_clk)"]
    with pytest.raises(front_end.FrontError):
        front_end.analyse(table, VDD, MIDDLE)


def test_wrong_coarse_code_fails():
    with pytest.raises(front_end.FrontError):
        front_end.analyse(front_table(codes=(0, 7, 4, 3)), VDD, MIDDLE)


def test_missing_strobe_fails():
    table = front_table()
    table["v(xfe.fine_clk)"] = np.zeros_like(table["time"])
    with pytest.raises(front_end.FrontError):
        front_end.analyse(table, VDD, MIDDLE)


def test_short_run_fails():
    table = {name: values[:3000] for name, values in front_table().items()}
    with pytest.raises(front_end.FrontError):
        front_end.analyse(table, VDD, MIDDLE)


def test_missing_column_fails():
    table = front_table()
    del table["v(xfe.cp3)"]
    with pytest.raises(waves.WaveError):
        front_end.analyse(table, VDD, MIDDLE)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "front.txt"
    path.write_text("time v(clk)\n0 0\n1e-9 x\n2e-9 1.8\n")
    with pytest.raises(waves.WaveError):
        front_end.analyse(waves.read_table(path), VDD, MIDDLE)
