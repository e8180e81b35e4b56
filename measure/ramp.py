# ----------------------------------------------------------------------
# ramp.py  Missing codes and calibration length from adc_ramp
# ----------------------------------------------------------------------
import os
import sys

import numpy as np

from measure import codes, waves

LATENCY = 2
BITS = ["v(dout5)", "v(dout4)", "v(dout3)", "v(dout2)", "v(dout1)", "v(dout0)"]
POSITIONS = [f"c{k}" for k in range(1, 8)] + [f"f{j}" for j in range(1, 8)]


def expected_codes(ramp):
    if ramp not in (1, 2):
        raise ValueError(f"ramp must be 1 or 2, not {ramp}")
    return range(32 * (ramp - 1), 32 * ramp)


def convert(table, vdd):
    """Calibration length, final trim codes, and each sample's input and code."""
    level = vdd / 2
    time = table["time"]
    clk = waves.column(table, "v(clk)")
    window = waves.column(table, "v(win)")
    done = waves.column(table, "v(done)")
    bits = [waves.column(table, name) for name in BITS]

    cycles = codes.calibration_cycles(time, clk, waves.column(table, "v(rst_n)"), done, level)

    if len(codes.crossings(time, window, 0.5)) == 0:
        raise codes.CodeError("the code window never opens")

    edges, output = codes.sample_codes(time, clk, bits, level)
    inside = codes.value_at(time, window, edges) > 0.5
    if np.count_nonzero(inside) < 64:
        raise codes.CodeError(f"only {np.count_nonzero(inside)} codes in the window")

    period = np.median(np.diff(edges))
    held = edges - (LATENCY - 0.5) * period
    codes.check_calibrated(time, done, level, held[inside][0])
    vin = codes.value_at(time, waves.column(table, "v(vd)"), held)
    trims = {}
    for name in POSITIONS:
        value = float(codes.value_at(time, waves.column(table, f"v(trim_{name})"), held[inside][0]))
        if abs(value - round(value)) > 0.1 or not 0 <= round(value) <= 31:
            raise codes.CodeError(f"trim code of {name} reads {value:.3f}")
        trims[name] = int(round(value))
    return {"cal_cycles": cycles, "trims": trims, "codes": output[inside], "vin": vin[inside]}


def analyse(table, ramp, vdd):
    result = convert(table, vdd)
    result["missing"] = codes.missing_codes(result["codes"], expected_codes(ramp))
    return result


def write_codes(folder, result):
    with open(os.path.join(folder, "codes.csv"), "w") as handle:
        handle.write("vin_v,code\n")
        for vin, code in zip(result["vin"], result["codes"]):
            handle.write(f"{vin:.6f},{code}\n")


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    ramp = int(float(os.environ["SIGNOFF_RAMP"]))
    vdd = float(os.environ["SIGNOFF_VDD"])
    result = analyse(waves.read_table(os.path.join(folder, "ramp.txt")), ramp, vdd)

    write_codes(folder, result)

    print(f"cal_cycles = {result['cal_cycles']}")
    print(f"missing_codes = {len(result['missing'])}")
    print("missing codes: " + (" ".join(map(str, result["missing"])) or "none"))
    for name, code in result["trims"].items():
        print(f"trim_code_{name} = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
