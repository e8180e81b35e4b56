# ----------------------------------------------------------------------
# test_transfer.py  Transfer-curve loader
# ----------------------------------------------------------------------
import pytest

from measure import transfer


def test_loads_and_sorts_runs(tmp_path):
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    (tmp_path / "a" / "codes.csv").write_text("vin_v,code\n0.1,38\n0.2,44\n")
    (tmp_path / "b" / "codes.csv").write_text("vin_v,code\n-0.3,12\n")
    data = transfer.load(tmp_path)
    assert list(data[:, 1]) == [12, 38, 44]
    transfer.plot(data, tmp_path / "curve.png")
    assert (tmp_path / "curve.png").stat().st_size > 1000


def test_no_runs_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        transfer.load(tmp_path)


def test_garbled_file_fails(tmp_path):
    (tmp_path / "codes.csv").write_text("vin_v,code\n0.1,38,7\n")
    with pytest.raises(ValueError):
        transfer.load(tmp_path)
