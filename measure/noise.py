# ----------------------------------------------------------------------
# noise.py  Input-referred comparator noise from comparator_noise
# ----------------------------------------------------------------------
import os
import re
import sys

import numpy as np

from measure import waves

POSITIONS = ("k4", "k7")


class NoiseError(ValueError):
    pass


def integrated(frequency, density, integration):
    """RMS of the density (V/sqrt(Hz)) seen through an integration of that length."""
    if integration <= 0:
        raise NoiseError(f"integration time {integration} is not positive")
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise NoiseError("frequencies must rise")
    weight = np.sinc(frequency * integration) ** 2
    return float(np.sqrt(np.trapezoid(density ** 2 * weight, frequency)))


def integration_times(log):
    times = {}
    for name in POSITIONS:
        found = re.findall(rf"^integration_{name}_ns\s*=\s*([-+0-9.eE]+)\s*$", log, re.M)
        if not found:
            raise NoiseError(f"no integration time for {name} in the log")
        times[name] = float(found[-1]) * 1e-9
    return times


def analyse(folder):
    try:
        log = open(os.path.join(folder, "run.log")).read()
    except OSError as error:
        raise NoiseError(f"cannot read the run log: {error}") from error
    times = integration_times(log)
    result = {}
    for name in POSITIONS:
        table = waves.read_table(os.path.join(folder, f"noise_{name}.txt"))
        result[name] = integrated(table["frequency"], waves.column(table, "inoise_spectrum"), times[name])
    return result, times


def main():
    result, times = analyse(os.environ.get("SIGNOFF_DIR", "."))
    for name in POSITIONS:
        print(f"noise_{name}_mv_rms = {1e3 * result[name]:.4f}")
    print(f"noise_mv_rms = {1e3 * max(result.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
