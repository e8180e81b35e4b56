# ----------------------------------------------------------------------
# test_noise.py  Post script of comparator_noise
# ----------------------------------------------------------------------
import numpy as np
import pytest

from measure import noise, waves

FREQUENCY = np.logspace(6, np.log10(20e9), 400)


def write_case(folder, densities, times):
    lines = [f"integration_{name}_ns = {1e9 * time}" for name, time in times.items()]
    (folder / "run.log").write_text("\n".join(["noise run"] + lines) + "\n")
    for name, density in densities.items():
        rows = ["frequency inoise_spectrum"] + [f"{f:.6e} {d:.6e}" for f, d in zip(FREQUENCY, density)]
        (folder / f"noise_{name}.txt").write_text("\n".join(rows) + "\n")


def test_white_density_through_the_window():
    # 20 nV/sqrt(Hz) seen for 0.5 ns: sqrt(S / (2 T)) = 0.632 mV
    found = noise.integrated(FREQUENCY, np.full(FREQUENCY.shape, 20e-9), 0.5e-9)
    assert found == pytest.approx(20e-9 / np.sqrt(2 * 0.5e-9), rel=0.02)


def test_longer_integration_lowers_the_noise():
    short = noise.integrated(FREQUENCY, np.full(FREQUENCY.shape, 20e-9), 0.25e-9)
    long = noise.integrated(FREQUENCY, np.full(FREQUENCY.shape, 20e-9), 1e-9)
    assert short / long == pytest.approx(2.0, rel=0.03)


def test_worst_position_in_both_orders(tmp_path):
    write_case(tmp_path, {"k4": np.full(FREQUENCY.shape, 10e-9), "k7": np.full(FREQUENCY.shape, 30e-9)},
               {"k4": 0.5e-9, "k7": 0.5e-9})
    result, _ = noise.analyse(tmp_path)
    assert max(result, key=result.get) == "k7"
    write_case(tmp_path, {"k4": np.full(FREQUENCY.shape, 30e-9), "k7": np.full(FREQUENCY.shape, 10e-9)},
               {"k4": 0.5e-9, "k7": 0.5e-9})
    result, _ = noise.analyse(tmp_path)
    assert max(result, key=result.get) == "k4"
    assert result["k4"] == pytest.approx(30e-9 / np.sqrt(1e-9), rel=0.02)


def test_missing_integration_time_fails(tmp_path):
    write_case(tmp_path, {"k4": np.full(FREQUENCY.shape, 10e-9), "k7": np.full(FREQUENCY.shape, 10e-9)},
               {"k4": 0.5e-9})
    with pytest.raises(noise.NoiseError):
        noise.analyse(tmp_path)


def test_garbled_spectrum_fails(tmp_path):
    write_case(tmp_path, {"k4": np.full(FREQUENCY.shape, 10e-9), "k7": np.full(FREQUENCY.shape, 10e-9)},
               {"k4": 0.5e-9, "k7": 0.5e-9})
    (tmp_path / "noise_k7.txt").write_text("frequency inoise_spectrum\n1e6 2e-9\n2e6 nonsense\n")
    with pytest.raises(waves.WaveError):
        noise.analyse(tmp_path)
    with pytest.raises(noise.NoiseError):
        noise.integrated(FREQUENCY[::-1], np.full(FREQUENCY.shape, 10e-9), 0.5e-9)
