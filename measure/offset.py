# ----------------------------------------------------------------------
# offset.py  Comparator offsets from comparator_offset
# ----------------------------------------------------------------------
import os
import sys

import numpy as np

from measure import codes, trip, waves

# position, refp tap, refn tap
POSITIONS = [("c1", "cn3", "cp3"), ("c2", "cn2", "cp2"), ("c3", "cn1", "cp1"), ("c4", "vmid", "vmid"),
             ("c5", "cp1", "cn1"), ("c6", "cp2", "cn2"), ("c7", "cp3", "cn3"),
             ("f1", "fn3", "fp3"), ("f2", "fn2", "fp2"), ("f3", "fn1", "fp1"), ("f4", "vmid", "vmid"),
             ("f5", "fp1", "fn1"), ("f6", "fp2", "fn2"), ("f7", "fp3", "fn3")]
NAMES = [name for name, _, _ in POSITIONS]
SETTLE = 2e-9
BEFORE_STROBE = 50e-12
WINDOW = 0.4e-9
DECIDED = 4.5e-9
TRIM_BITS = 5
SEARCH_BITS = 8


def window_strobes(strobes, opening, close, period):
    """Strobes whose decisions the search takes: those read at a clk rise while run is high."""
    inside = strobes[(strobes > opening - period / 2) & (strobes < close - period / 2)]
    if not 1 <= len(inside) <= SEARCH_BITS:
        raise trip.TripError(f"{len(inside)} decisions in a search window, not 1 to {SEARCH_BITS}")
    return inside


def held_error(table, name, refp, refn, instant):
    """Held plate difference less tap difference less search value, at one instant."""
    def at(column):
        return float(codes.value_at(table["time"], waves.column(table, column), instant))

    held = at(f"v(x{name}.inp)") - at(f"v(x{name}.inn)")
    taps = at(f"v({refp})") - at(f"v({refn})")
    return held - taps - at(f"v(off_{name})")


def analyse(table, vdd):
    """Untrimmed and trimmed trip points, referred to the held plates against the taps.

    The search value of each window is read where the window closes. The
    plate switches and the tap ripple move the held difference away from the
    source difference, so each trip point is corrected by that error at the
    window's last strobe, whose trial value lies within one step of the trip.
    """
    level = vdd / 2
    time = table["time"]
    run = waves.column(table, "v(run)")
    full_scale = waves.column(table, "v(range)")
    opens = codes.crossings(time, run, level)
    closes = codes.crossings(time, run, level, rising=False)
    if len(opens) != 2 or len(closes) != 2:
        raise trip.TripError(f"expected two search windows, found {len(opens)} and {len(closes)} edges")
    finish = codes.crossings(time, waves.column(table, "v(done)"), level)
    cal_end = codes.crossings(time, waves.column(table, "v(cal_a)"), level, rising=False)
    if len(finish) == 0 or finish[0] > opens[1] or len(cal_end) == 0 or cal_end[-1] > opens[1]:
        raise trip.TripError("calibration has not finished when the trimmed search starts")
    strobes = codes.crossings(time, waves.column(table, "v(strobe)"), level)
    if len(strobes) < 3:
        raise trip.TripError("fewer than three strobes")
    period = float(np.median(np.diff(strobes)))

    result = {}
    for index, (name, refp, refn) in enumerate(POSITIONS):
        value = waves.column(table, f"v(off_{name})")
        result[name] = {}
        for opening, close, label in zip(opens, closes, ("untrimmed", "trimmed")):
            decided = window_strobes(strobes, opening, close, period)
            last = decided[decided > opening]
            if len(last) == 0:
                raise trip.TripError(f"{name}, {label}: no strobe inside the window")
            instant = close - SETTLE
            try:
                found = trip.search_trip(float(codes.value_at(time, value, instant)),
                                         float(codes.value_at(time, full_scale, instant)),
                                         bits=SEARCH_BITS, decisions=len(decided))
            except trip.TripError as error:
                raise trip.TripError(f"{name}, {label}: {error}") from error
            result[name][label] = found + held_error(table, name, refp, refn, last[-1] - BEFORE_STROBE)
        bits = [waves.column(table, f"v(tr{index}_{bit}_v)")[-1] > level for bit in range(4, -1, -1)]
        result[name]["code"] = int("".join("1" if bit else "0" for bit in bits), 2)
    return result


def replay(table, vdd):
    """Checks every trim and search code against the decisions that set it.

    d_cosim can drop an output edge of the logic (doc/failures.rst, note
    26), so the controller and the trip search are run again from the
    recorded comparator outputs, read DECIDED after each strobe, and every
    code that a comparator saw at a strobe must match. Returns the vote
    count found.
    """
    level = vdd / 2
    time = table["time"]
    strobes = codes.crossings(time, waves.column(table, "v(strobe)"), level)
    if len(strobes) < 3:
        raise trip.TripError("fewer than three strobes")
    period = float(np.median(np.diff(strobes)))
    calibration = strobes[codes.value_at(time, waves.column(table, "v(cal_a)"), strobes + 2 * WINDOW) > level]
    if len(calibration) == 0 or len(calibration) % TRIM_BITS:
        raise trip.TripError(f"{len(calibration)} calibration strobes, not a multiple of {TRIM_BITS}")
    votes = len(calibration) // TRIM_BITS
    run = waves.column(table, "v(run)")
    opens = codes.crossings(time, run, level)
    closes = codes.crossings(time, run, level, rising=False)
    if len(opens) != 2 or len(closes) != 2:
        raise trip.TripError(f"expected two search windows, found {len(opens)} and {len(closes)} edges")
    full_scale = waves.column(table, "v(range)")
    middle = 1 << (SEARCH_BITS - 1)

    def high(column, instants):
        return codes.value_at(time, waves.column(table, column), instants) > level

    for index, name in enumerate(NAMES):
        decided = high(f"v(out_{name})", calibration + DECIDED)
        seen = np.zeros(len(calibration), dtype=int)
        for bit in range(TRIM_BITS):
            seen += high(f"v(tr{index}_{bit}_v)", calibration).astype(int) << bit
        code = 1 << (TRIM_BITS - 1)
        for step, bit in enumerate(range(TRIM_BITS - 1, -1, -1)):
            group = slice(step * votes, (step + 1) * votes)
            if np.any(seen[group] != code):
                raise trip.TripError(f"{name}: trim code {seen[group].tolist()} at the strobes of bit {bit}, "
                                     f"{code} by the decisions")
            keep = np.count_nonzero(decided[group]) > votes // 2
            code = (code & ~(1 << bit)) | (keep << bit) | ((1 << bit) >> 1)
        final = sum(int(high(f"v(tr{index}_{bit}_v)", time[-1])) << bit for bit in range(TRIM_BITS))
        if final != code:
            raise trip.TripError(f"{name}: final trim code {final}, {code} by the decisions")

        value = waves.column(table, f"v(off_{name})")

        def search_code(instant):
            scale = float(codes.value_at(time, full_scale, instant))
            return round(float(codes.value_at(time, value, instant)) / scale * middle + middle)

        for opening, close in zip(opens, closes):
            code = middle
            for instant in window_strobes(strobes, opening, close, period):
                if search_code(instant) != code:
                    raise trip.TripError(f"{name}: search code {search_code(instant)} at {instant * 1e9:.1f} ns, "
                                         f"{code} by the decisions")
                trial = code & -code
                if high(f"v(out_{name})", instant + DECIDED):
                    code &= ~trial
                code |= trial >> 1
            if search_code(close - SETTLE) != code:
                raise trip.TripError(f"{name}: final search code {search_code(close - SETTLE)}, {code} by the decisions")
    return votes


def dip(table, column, edge):
    """Mean change of a node over the decision window after a strobe edge."""
    time = table["time"]
    values = waves.column(table, column)
    before = float(codes.value_at(time, values, edge - BEFORE_STROBE))
    instants = np.linspace(edge, edge + WINDOW, 41)
    return float(np.mean(codes.value_at(time, values, instants))) - before


def kickback(table, vdd):
    """Gate and tap dips at the last calibration strobe and the last trimmed strobe.

    For each comparator the signal-gate dip less the reference-gate dip is
    taken on both sides in both modes; its change from calibration to
    conversion is what the search cannot see. The taps are compared with the
    plates of the positions they serve.
    """
    level = vdd / 2
    time = table["time"]
    strobes = codes.crossings(time, waves.column(table, "v(strobe)"), level)
    cal = codes.value_at(time, waves.column(table, "v(cal_a)"), strobes + 2 * WINDOW) > level
    closes = codes.crossings(time, waves.column(table, "v(run)"), level, rising=False)
    if not np.any(cal) or len(closes) != 2:
        raise trip.TripError("no calibration strobe or no trimmed window")
    period = float(np.median(np.diff(strobes)))
    calibration = strobes[cal][-1]
    conversion = strobes[(strobes > calibration) & (strobes < closes[1] - period / 2)]
    if len(conversion) == 0:
        raise trip.TripError("no strobe in the trimmed window")
    conversion = conversion[-1]

    result = {}
    for name, refp, refn in POSITIONS:
        gate = f"v(x{name}.xcmp."
        sides = []
        for signal, reference in (("gate_p", "gate_refp"), ("gate_n", "gate_refn")):
            modes = [dip(table, gate + signal + ")", edge) - dip(table, gate + reference + ")", edge)
                     for edge in (calibration, conversion)]
            sides.append(modes[1] - modes[0])
        taps = [max(abs(dip(table, f"v({tap})", edge)) for tap in (refp, refn)) for edge in (calibration, conversion)]
        plates = max(abs(dip(table, f"v(x{name}.{plate})", conversion)) for plate in ("inp", "inn"))
        result[name] = {"difference": max(sides, key=abs), "tap_cal": taps[0], "tap_conversion": taps[1],
                        "plate": plates}
    return result


def worst(result, label):
    """Largest magnitude among the positions, and its position."""
    name = max(NAMES, key=lambda item: abs(result[item][label]))
    return abs(result[name][label]), name


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = waves.read_table(os.path.join(folder, "offset.txt"))
    print(f"votes = {replay(table, vdd)}")
    result = analyse(table, vdd)
    for label in ("untrimmed", "trimmed"):
        for name in NAMES:
            print(f"offset_{label}_{name}_mv = {1e3 * result[name][label]:.3f}")
    for name in NAMES:
        print(f"trim_code_{name} = {result[name]['code']}")
    for label in ("untrimmed", "trimmed"):
        print(f"offset_{label}_mv = {1e3 * worst(result, label)[0]:.3f}")

    dips = kickback(table, vdd)
    for name in NAMES:
        print(f"dip_difference_{name}_mv = {1e3 * dips[name]['difference']:.3f}")
    print(f"dip_difference_mv = {1e3 * worst(dips, 'difference')[0]:.3f}")
    for mode in ("cal", "conversion"):
        excess = max(dips[name][f"tap_{mode}"] - dips[name]["plate"] for name in NAMES)
        print(f"tap_dip_excess_{mode}_mv = {1e3 * excess:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
