# ----------------------------------------------------------------------
# spectrum.py  SNDR of a coherently sampled sine
# ----------------------------------------------------------------------
import numpy as np


def sndr_db(samples, signal_bin):
    """SNDR from a coherent record: the signal bin against every other bin but DC."""
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    if count < 8:
        raise ValueError("record too short")
    if not 0 < signal_bin < count // 2:
        raise ValueError(f"signal bin {signal_bin} outside 1..{count // 2 - 1}")

    spectrum = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    # Nyquist bin holds half the power of the others
    if count % 2 == 0:
        spectrum[-1] /= 2
    signal = spectrum[signal_bin]
    rest = spectrum[1:].sum() - signal
    if signal <= 0:
        raise ValueError("no power in the signal bin")
    if rest <= 0:
        return float("inf")
    return 10 * np.log10(signal / rest)


def enob(sndr):
    return (sndr - 1.76) / 6.02
