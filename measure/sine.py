# ----------------------------------------------------------------------
# sine.py  SNDR and power from adc_sine
# ----------------------------------------------------------------------
import os
import sys

import numpy as np

from measure import codes, power, spectrum, waves

SAMPLES = 64
LATENCY = 2
SIGNAL_BIN = 29
BITS = ["v(dout5)", "v(dout4)", "v(dout3)", "v(dout2)", "v(dout1)", "v(dout0)"]
RAILS = [("v(vdd)", "i(vsupply)"), ("v(vrefp_s)", "i(vrefp_src)"), ("v(vrefn_s)", "i(vrefn_src)")]


def analyse(table, vdd):
    level = vdd / 2
    time = table["time"]
    clk = waves.column(table, "v(clk)")
    window = waves.column(table, "v(win)")

    edges, output = codes.sample_codes(time, clk, [waves.column(table, b) for b in BITS], level)
    inside = codes.value_at(time, window, edges) > 0.5
    if np.count_nonzero(inside) != SAMPLES:
        raise codes.CodeError(f"{np.count_nonzero(inside)} codes in the window, not {SAMPLES}")
    period = np.median(np.diff(edges))
    held = edges[inside][0] - (LATENCY - 0.5) * period
    codes.check_calibrated(time, waves.column(table, "v(done)"), level, held)

    # the cycle in which done rises is left out, because cal and done switch in it
    start = edges[inside][0] - period
    stop = start + SAMPLES * period
    # ngspice gives a source's current into its positive node, so negate it
    rails = [(waves.column(table, v), -waves.column(table, i)) for v, i in RAILS]
    return {
        "codes": output[inside],
        "sndr_db": spectrum.sndr_db(output[inside], SIGNAL_BIN),
        "power_w": power.average_power(time, rails, start, stop),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    result = analyse(waves.read_table(os.path.join(folder, "sine.txt")), vdd)
    with open(os.path.join(folder, "sine_codes.csv"), "w") as handle:
        handle.write("code\n" + "\n".join(str(code) for code in result["codes"]) + "\n")
    print(f"power_mw = {1e3 * result['power_w']:.4f}")
    print(f"sndr_transistor_db = {result['sndr_db']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
