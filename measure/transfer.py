# ----------------------------------------------------------------------
# transfer.py  Transfer curve of the adc_ramp runs
# ----------------------------------------------------------------------
import pathlib
import sys

import numpy as np


def load(folder):
    files = sorted(pathlib.Path(folder).rglob("codes.csv"))
    if not files:
        raise FileNotFoundError(f"no codes.csv under {folder}")
    rows = []
    for path in files:
        data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
        if data.shape[1] != 2:
            raise ValueError(f"{path}: expected two columns")
        rows.append(data)
    data = np.vstack(rows)
    return data[np.argsort(data[:, 0])]


def plot(data, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    lsb = 1.0 / 64
    figure, axis = plt.subplots(figsize=(4.5, 3.2), dpi=100)
    axis.plot(np.linspace(-0.5, 0.5, 65), np.clip(np.arange(65), 0, 63), color="0.75",
              drawstyle="steps-post", label="ideal")
    axis.plot(data[:, 0], data[:, 1], ".", markersize=3, label="transistors, tt")
    axis.set_xlabel("differential input (V)")
    axis.set_ylabel("output code")
    axis.set_xlim(-0.5 - lsb, 0.5 + lsb)
    axis.grid(alpha=0.3)
    axis.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


def main():
    if len(sys.argv) != 3:
        print("usage: python3 -m measure.transfer RUN_FOLDER OUTPUT.png")
        return 2
    data = load(sys.argv[1])
    for vin, code in data:
        print(f"{1e3 * vin:9.2f} mV  {int(code):2d}")
    plot(data, sys.argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main())
