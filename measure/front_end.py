# ----------------------------------------------------------------------
# front_end.py  Plate common mode and CDAC step from front_end
# ----------------------------------------------------------------------
import os
import sys

import numpy as np

from measure import codes, waves

EXPECTED = [0, 7, 3, 4]
LATE = 0.3e-9
BEFORE_SUBTRACT = 50e-12


class FrontError(ValueError):
    pass


def first_after(edges, start, stop, what):
    inside = edges[(edges > start) & (edges < stop)]
    if len(inside) == 0:
        raise FrontError(f"no {what} between {start * 1e9:.2f} ns and {stop * 1e9:.2f} ns")
    return inside[0]


def conversions(table, level):
    """Strobe and subtract instants of each measured conversion, after the warm-up."""
    time = table["time"]
    clk = waves.column(table, "v(clk)")
    holds = codes.crossings(time, clk, level, rising=False)
    rises = codes.crossings(time, clk, level)
    if len(rises) < 2:
        raise FrontError("fewer than two clock edges")
    period = np.median(np.diff(rises))
    if len(holds) < len(EXPECTED) + 1:
        raise FrontError(f"{len(holds)} holds, {len(EXPECTED) + 1} needed")

    coarse = codes.crossings(time, waves.column(table, "v(xfe.coarse_clk)"), level)
    subtract = codes.crossings(time, waves.column(table, "v(xfe.subtract)"), level)
    fine = codes.crossings(time, waves.column(table, "v(xfe.fine_clk)"), level)
    found = []
    for hold in holds[1:len(EXPECTED) + 1]:
        end = hold + period
        strobe = first_after(coarse, hold, end, "coarse strobe")
        sub = first_after(subtract, strobe, end, "subtract")
        found.append({"coarse": strobe, "subtract": sub,
                      "fine": first_after(fine, sub, end, "fine strobe")})
    return found


def analyse(table, vdd, middle):
    level = vdd / 2
    time = table["time"]

    def at(name, instant):
        return float(codes.value_at(time, waves.column(table, name), instant))

    def plates(instant):
        xp, xn = at("v(xfe.xp)", instant), at("v(xfe.xn)", instant)
        return xp - xn, (xp + xn) / 2 - at("v(xfe.vmid)", instant)

    common = {"coarse": [], "late": [], "fine": [], "fine_late": []}
    vmid = []
    steps = {}
    spacing = []
    for expected, instants in zip(EXPECTED, conversions(table, level)):
        fine = instants["fine"]
        code = sum(2 ** (2 - index) * (at(name, fine) > level)
                   for index, name in enumerate(["v(b2)", "v(b1)", "v(b0)"]))
        if code != expected:
            raise FrontError(f"coarse code {code} where {expected} was set")

        strobe = instants["coarse"]
        common["coarse"].append(plates(strobe)[1])
        vmid.append(at("v(xfe.vmid)", strobe))
        common["late"].append(plates(strobe + LATE)[1])
        common["fine"].append(plates(fine)[1])
        common["fine_late"].append(plates(fine + LATE)[1])
        if code in (0, 7):
            steps[code] = plates(fine)[0] - plates(instants["subtract"] - BEFORE_SUBTRACT)[0]
            spacing.append((at("v(xfe.cp3)", strobe) - at("v(xfe.cn3)", strobe)) / 3)

    step = (steps[0] - steps[7]) / 7
    ladder = float(np.mean(spacing))
    if ladder <= 0:
        raise FrontError(f"coarse taps out of order, spacing {ladder * 1e3:.3f} mV")
    return {"common": {name: np.array(values) for name, values in common.items()},
            "vmid_error": float(np.mean(vmid)) - middle,
            "step": step, "ladder": ladder, "ratio": step / ladder}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    middle = (float(os.environ["SIGNOFF_VREFP"]) + float(os.environ["SIGNOFF_VREFN"])) / 2
    result = analyse(waves.read_table(os.path.join(folder, "front.txt")), vdd, middle)

    for name, values in result["common"].items():
        print(f"cm_{name}_mv = {1e3 * values.mean():.4f}")
        print(f"cm_{name}_range_mv = {1e3 * (values.max() - values.min()):.4f}")
        print(f"common mode at the {name} instant by conversion, mV: "
              + " ".join(f"{1e3 * value:.3f}" for value in values))
    print(f"vmid_error_mv = {1e3 * result['vmid_error']:.4f}")
    print(f"cdac_step_mv = {1e3 * result['step']:.4f}")
    print(f"ladder_step_mv = {1e3 * result['ladder']:.4f}")
    print(f"cdac_ladder_ratio = {result['ratio']:.5f}")
    print(f"cdac_ladder_error_pct = {100 * (result['ratio'] - 1):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
