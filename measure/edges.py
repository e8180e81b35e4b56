# ----------------------------------------------------------------------
# edges.py  Code edges at one coarse transition from adc_edges
# ----------------------------------------------------------------------
import os
import sys

import numpy as np

from measure import ramp, waves

LSB = 1.0 / 64


class EdgeError(ValueError):
    pass


def code_edge(vin, found, code):
    """Input at which the output reaches code, from the count of samples below it.

    Counting rather than searching for the first crossing keeps the edge where
    it belongs when a code comes and goes near it.
    """
    order = np.argsort(vin)
    vin = np.asarray(vin)[order]
    found = np.asarray(found)[order]
    steps = np.diff(vin)
    step = np.median(steps)
    if step <= 0 or np.max(np.abs(steps - step)) > 0.1 * step:
        raise EdgeError("the ramp samples are not evenly spaced")
    below = np.count_nonzero(found < code)
    if below == 0 or below == len(found):
        raise EdgeError(f"the edge of code {code} lies outside the ramp")
    return vin[0] + (below - 0.5) * step


def transition(vin, found, k):
    """Edges and widths of codes 8k - 1 and 8k around coarse threshold k."""
    if not 1 <= k <= 7:
        raise EdgeError(f"coarse threshold {k} does not exist")
    lower = code_edge(vin, found, 8 * k - 1)
    threshold = code_edge(vin, found, 8 * k)
    upper = code_edge(vin, found, 8 * k + 1)
    return {
        "lower_edge_v": lower,
        "threshold_v": threshold,
        "upper_edge_v": upper,
        "width_lower_lsb": (threshold - lower) / LSB,
        "width_upper_lsb": (upper - threshold) / LSB,
        "offset_lsb": (threshold - (lower + upper) / 2) / LSB,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    k = int(float(os.environ["SIGNOFF_EDGE"]))
    vdd = float(os.environ["SIGNOFF_VDD"])
    result = ramp.convert(waves.read_table(os.path.join(folder, "ramp.txt")), vdd)
    ramp.write_codes(folder, result)
    edge = transition(result["vin"], result["codes"], k)

    print(f"cal_cycles = {result['cal_cycles']}")
    print(f"lower_edge_mv = {1e3 * edge['lower_edge_v']:.3f}")
    print(f"threshold_mv = {1e3 * edge['threshold_v']:.3f}")
    print(f"upper_edge_mv = {1e3 * edge['upper_edge_v']:.3f}")
    print(f"width_lower_lsb = {edge['width_lower_lsb']:.4f}")
    print(f"width_upper_lsb = {edge['width_upper_lsb']:.4f}")
    print(f"width_min_lsb = {min(edge['width_lower_lsb'], edge['width_upper_lsb']):.4f}")
    print(f"offset_lsb = {edge['offset_lsb']:.4f}")
    for name, code in result["trims"].items():
        print(f"trim_code_{name} = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
