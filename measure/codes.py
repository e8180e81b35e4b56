# ----------------------------------------------------------------------
# codes.py  Output codes, histogram and calibration length
# ----------------------------------------------------------------------
import numpy as np


class CodeError(ValueError):
    pass


def crossings(time, values, level, rising=True):
    """Times where values cross level, by linear interpolation."""
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, values, instants):
    return np.interp(instants, time, values)


def sample_codes(time, clk, bits, level, fraction=0.9):
    """Code registered at each clk rise, read a fraction of a period later.

    bits lists the dout waveforms MSB first. Returns (edge times, codes).
    """
    edges = crossings(time, clk, level)
    if len(edges) < 2:
        raise CodeError("fewer than two clock edges")
    period = np.median(np.diff(edges))
    instants = edges + fraction * period
    keep = instants <= time[-1]
    edges, instants = edges[keep], instants[keep]

    codes = np.zeros(len(instants), dtype=int)
    for bit in bits:
        codes = 2 * codes + (value_at(time, bit, instants) > level)
    return edges, codes


def histogram(codes, size=64):
    codes = np.asarray(codes)
    if codes.size and (codes.min() < 0 or codes.max() >= size):
        raise CodeError(f"code out of range 0..{size - 1}")
    return np.bincount(codes, minlength=size)


def missing_codes(codes, expected):
    """Codes of the expected set that never appear."""
    seen = set(int(code) for code in codes)
    return sorted(code for code in expected if code not in seen)


def calibration_cycles(time, clk, rst_n, done, level):
    """Clock rises from reset release up to the one that raises done."""
    release = crossings(time, rst_n, level)
    finish = crossings(time, done, level)
    if len(release) == 0:
        raise CodeError("reset is never released")
    if len(finish) == 0:
        raise CodeError("done never rises")
    start = release[-1]
    finish = finish[finish > start]
    if len(finish) == 0:
        raise CodeError("done never rises after the last reset release")
    edges = crossings(time, clk, level)
    return int(np.count_nonzero((edges > start) & (edges <= finish[0])))


def check_calibrated(time, done, level, first_held):
    """Fail unless done rose before the first sample was held."""
    finish = crossings(time, done, level)
    if len(finish) == 0:
        raise CodeError("done never rises")
    if finish[0] > first_held:
        raise CodeError(f"calibration ends at {finish[0] * 1e9:.2f} ns, after the first sample "
                        f"is held at {first_held * 1e9:.2f} ns")
