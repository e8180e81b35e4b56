# ----------------------------------------------------------------------
# offset.py  Comparator offsets from comparator_offset
# ----------------------------------------------------------------------
import os
import sys

import numpy as np

from measure import codes, trip, waves

POSITIONS = [f"c{k}" for k in range(1, 8)] + [f"f{j}" for j in range(1, 8)]
STROBE_DELAY = 200e-12


def strobes(time, clk, level):
    """Strobe instants (clk fall plus the strobe delay) and the clk rise that ends each."""
    falls = codes.crossings(time, clk, level, rising=False)
    rises = codes.crossings(time, clk, level)
    starts, ends = [], []
    for fall in falls:
        later = rises[rises > fall]
        if len(later):
            starts.append(fall + STROBE_DELAY)
            ends.append(later[0])
    return np.array(starts), np.array(ends)


def analyse(table, vdd):
    level = vdd / 2
    time = table["time"]
    clk = waves.column(table, "v(clk)")
    phase = waves.column(table, "v(phase)")
    ramp = waves.column(table, "v(ramp)")
    done = waves.column(table, "v(done)")

    start, end = strobes(time, clk, level)
    marks = np.round(codes.value_at(time, phase, start)).astype(int)
    finish = codes.crossings(time, done, level)
    trimmed_start = start[marks == 2]
    if len(trimmed_start) == 0:
        raise trip.TripError("no strobe in the trimmed ramp")
    if len(finish) == 0 or finish[0] > trimmed_start[0]:
        raise trip.TripError("calibration has not finished when the trimmed ramp starts")

    result = {}
    for name in POSITIONS:
        out = waves.column(table, f"v(out_{name})")
        decisions = (codes.value_at(time, out, end) > level).astype(int)
        values = {}
        for mark, label in ((1, "untrimmed"), (2, "trimmed")):
            pick = marks == mark
            try:
                values[label] = trip.trip_point(
                    codes.value_at(time, ramp, start[pick]), decisions[pick])
            except trip.TripError as error:
                raise trip.TripError(f"{name}, {label}: {error}") from error
        result[name] = values
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    result = analyse(waves.read_table(os.path.join(folder, "offset.txt")), vdd)
    for label in ("untrimmed", "trimmed"):
        for name in POSITIONS:
            print(f"offset_{label}_{name}_mv = {1e3 * result[name][label]:.3f}")
    for label in ("untrimmed", "trimmed"):
        for name in POSITIONS:
            print(f"offset_{label}_mv = {1e3 * abs(result[name][label]):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
