# ----------------------------------------------------------------------
# test_offset.py  Post script of comparator_offset
# ----------------------------------------------------------------------
import numpy as np
import pytest

from measure import offset, trip, waves

STEP = 20e-12
TRIM_SPAN = 5 * 10e-9
VDD = 1.8
VCM = 1.0
TAPS = {"vmid": 0.0, "cp1": 0.065, "cp2": 0.130, "cp3": 0.195, "cn1": -0.065, "cn2": -0.130, "cn3": -0.195,
        "fp1": 0.005, "fp2": 0.010, "fp3": 0.016, "fn1": -0.005, "fn2": -0.010, "fn3": -0.016}


PERIOD = 10e-9
FIRST = (12.05e-9, 69.55e-9)
SECOND = (118.05e-9, 199.55e-9)
CAL_START = 63.8e-9
RANGE_SWITCH = 116e-9


def stepped(time, edges, values):
    """values[0] before edges[0], values[k] from edges[k - 1]."""
    return np.asarray(values)[np.searchsorted(edges, time, side="right")]


def search_steps(trip_point, full_scale, strobes):
    """Codes and decisions of bench/trip_search.sv at each strobe."""
    code, seen, decided = 128, [], []
    for _ in strobes:
        seen.append(code)
        trial = code & -code
        high = -full_scale + code * full_scale / 128 > trip_point
        decided.append(high)
        code = (code & ~trial if high else code) | trial >> 1
    return seen, decided, code


def offset_table(untrimmed, trimmed, injection, done_at=117.2e-9, dips=None, votes=1):
    """Columns as comparator_offset.sp writes them for known held trip points.

    injection is the held difference less the source difference of each
    position, so the search on the sources ends near trip - injection. The
    logic takes each decision at clk rise and changes its outputs 2 ns later,
    and the calibration of position m ends on trim code m + 9.
    """
    stop = SECOND[1] + (votes - 1) * TRIM_SPAN + 1e-9
    time = np.arange(0, stop, STEP)
    first = (time > FIRST[0]) & (time < FIRST[1])
    shift = (votes - 1) * TRIM_SPAN
    second = (time > SECOND[0] + shift) & (time < SECOND[1] + shift)
    done_at += shift
    strobe = ((time - 0.2e-9) % PERIOD) < 5e-9
    rises = np.arange(10.2e-9, stop, PERIOD)
    table = {"time": time, "v(run)": np.where(first | second, VDD, 0.0),
             "v(range)": np.where(time < RANGE_SWITCH + shift, 64e-3, 32e-3),
             "v(done)": np.where(time > done_at, VDD, 0.0),
             "v(strobe)": np.where(strobe, VDD, 0.0),
             "v(cal_a)": np.where((time > CAL_START) & (time < done_at + 0.1e-9), VDD, 0.0)}
    calibration = rises[(rises > CAL_START) & (rises < done_at)]
    windows = [(rises[(rises > FIRST[0] - PERIOD / 2) & (rises < FIRST[1] - PERIOD / 2)], 64e-3),
               (rises[(rises > SECOND[0] + shift - PERIOD / 2) & (rises < SECOND[1] + shift - PERIOD / 2)], 32e-3)]
    # the gates dip while the strobe is high, by dips[name] = (cal, conversion)
    # millivolts more on gate_p than on gate_refp
    for name, level in TAPS.items():
        table[f"v({name})"] = np.full_like(time, VCM + level)
    for index, (name, refp, refn) in enumerate(offset.POSITIONS):
        edges, values, decisions = [], [0.0], np.zeros(len(rises), dtype=bool)
        for (strobes, scale), trip_point in zip(windows, (untrimmed[index], trimmed[index])):
            seen, decided, final = search_steps(trip_point - injection[index], scale, strobes)
            edges += [strobes[0] - 3.2e-9] + list(strobes + 6.8e-9) + [strobes[-1] + 16.8e-9]
            values += [scale * (code - 128) / 128 for code in seen + [final]] + [0.0]
            decisions[np.isin(rises, strobes)] = decided
        value = stepped(time, np.array(edges), values)
        target, code, trims, trim_edges = index + 9, 16, [16], []
        for step, bit in enumerate(range(4, -1, -1)):
            keep = bool(target >> bit & 1)
            group = calibration[step * votes:(step + 1) * votes]
            decisions[np.isin(rises, group)] = keep
            code = (code & ~(1 << bit)) | (keep << bit) | ((1 << bit) >> 1)
            trims.append(code)
            trim_edges.append(group[-1] + 6.8e-9)
        trim = stepped(time, np.array(trim_edges), trims)
        decided = stepped(time, np.concatenate([rises + 1e-9, rises + 5e-9]).reshape(2, -1).T.ravel(),
                          [False] + [level for high in decisions for level in (bool(high), False)])
        table[f"v(out_{name})"] = np.where(decided, VDD, 0.0)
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
            table[f"v(tr{index}_{bit}_v)"] = VDD * (trim >> bit & 1).astype(float)
    return table


def test_recovers_held_trip_points():
    untrimmed = np.linspace(-40e-3, 35e-3, 14)
    trimmed = np.linspace(-2.5e-3, 1.5e-3, 14)
    injection = np.linspace(7e-3, -7e-3, 14)
    result = offset.analyse(offset_table(untrimmed, trimmed, injection), VDD)
    for index, name in enumerate(offset.NAMES):
        assert result[name]["untrimmed"] == pytest.approx(untrimmed[index], abs=1.001e-3)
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
        offset.analyse(offset_table(np.zeros(14), np.zeros(14), np.zeros(14), done_at=120e-9), VDD)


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


def test_replay_finds_the_vote_count():
    table = offset_table(np.linspace(-40e-3, 35e-3, 14), np.zeros(14), np.zeros(14))
    assert offset.replay(table, VDD) == 1
    table = offset_table(np.linspace(-40e-3, 35e-3, 14), np.zeros(14), np.zeros(14), votes=9)
    assert offset.replay(table, VDD) == 9
    result = offset.analyse(table, VDD)
    assert [result[name]["code"] for name in offset.NAMES] == list(range(9, 23))


def test_lost_trim_bit_fails():
    table = offset_table(np.zeros(14), np.zeros(14), np.zeros(14))
    # trim code of c2 is 10 = 01010; drop the trial bit 2 set after the second decision
    time = table["time"]
    table["v(tr1_2_v)"] = np.where((time > 86e-9) & (time < 97e-9), 0.0, table["v(tr1_2_v)"])
    with pytest.raises(trip.TripError, match="c2: trim code"):
        offset.replay(table, VDD)


def test_lost_done_edge_fails():
    table = offset_table(np.zeros(14), np.zeros(14), np.zeros(14))
    table["v(cal_a)"] = np.where(table["time"] > CAL_START, VDD, 0.0)
    with pytest.raises(trip.TripError):
        offset.replay(table, VDD)


def test_lost_search_bit_fails():
    table = offset_table(np.full(14, 10e-3), np.zeros(14), np.zeros(14))
    time = table["time"]
    late = (time > 37e-9) & (time < 47e-9)
    table["v(off_f5)"] = np.where(late, table["v(off_f5)"] - 0.5e-3, table["v(off_f5)"])
    with pytest.raises(trip.TripError, match="f5: search code"):
        offset.replay(table, VDD)


def test_missing_decision_fails():
    table = offset_table(np.zeros(14), np.zeros(14), np.zeros(14))
    del table["v(out_c4)"]
    with pytest.raises(waves.WaveError):
        offset.replay(table, VDD)
