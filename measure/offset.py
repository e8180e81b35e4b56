# ----------------------------------------------------------------------
# offset.py  Comparator offsets from comparator_offset
# ----------------------------------------------------------------------
import os
import sys

from measure import codes, trip, waves

POSITIONS = [f"c{k}" for k in range(1, 8)] + [f"f{j}" for j in range(1, 8)]
SETTLE = 2e-9


def analyse(table, vdd):
    """Untrimmed and trimmed trip points, read where each search window closes."""
    level = vdd / 2
    time = table["time"]
    run = waves.column(table, "v(run)")
    full_scale = waves.column(table, "v(range)")
    opens = codes.crossings(time, run, level)
    closes = codes.crossings(time, run, level, rising=False)
    if len(opens) != 2 or len(closes) != 2:
        raise trip.TripError(f"expected two search windows, found {len(opens)} and {len(closes)} edges")
    finish = codes.crossings(time, waves.column(table, "v(done)"), level)
    if len(finish) == 0 or finish[0] > opens[1]:
        raise trip.TripError("calibration has not finished when the trimmed search starts")

    result = {}
    for index, name in enumerate(POSITIONS):
        value = waves.column(table, f"v(off_{name})")
        result[name] = {}
        for close, label in zip(closes, ("untrimmed", "trimmed")):
            instant = close - SETTLE
            try:
                result[name][label] = trip.search_trip(
                    float(codes.value_at(time, value, instant)),
                    float(codes.value_at(time, full_scale, instant)))
            except trip.TripError as error:
                raise trip.TripError(f"{name}, {label}: {error}") from error
        bits = [waves.column(table, f"v(tr{index}_{bit}_v)")[-1] > level for bit in range(4, -1, -1)]
        result[name]["code"] = int("".join("1" if bit else "0" for bit in bits), 2)
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    result = analyse(waves.read_table(os.path.join(folder, "offset.txt")), vdd)
    for label in ("untrimmed", "trimmed"):
        for name in POSITIONS:
            print(f"offset_{label}_{name}_mv = {1e3 * result[name][label]:.3f}")
    for name in POSITIONS:
        print(f"trim_code_{name} = {result[name]['code']}")
    for label in ("untrimmed", "trimmed"):
        for name in POSITIONS:
            print(f"offset_{label}_mv = {1e3 * abs(result[name][label]):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
