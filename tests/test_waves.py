# ----------------------------------------------------------------------
# test_waves.py  Reader for wrdata tables
# ----------------------------------------------------------------------
import pytest

from measure import waves


def write(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    return path


def test_reads_named_columns(tmp_path):
    path = write(tmp_path, "time v(a) v(b)\n0 1 2\n1e-9 3 4\n2e-9 5 6\n")
    table = waves.read_table(path)
    assert list(table) == ["time", "v(a)", "v(b)"]
    assert table["v(b)"][2] == 6
    assert waves.column(table, "V(A)")[1] == 3


def test_missing_file_fails(tmp_path):
    with pytest.raises(waves.WaveError):
        waves.read_table(tmp_path / "absent.txt")


def test_garbled_row_fails(tmp_path):
    path = write(tmp_path, "time v(a)\n0 1\n1e-9 x\n2e-9 3\n")
    with pytest.raises(waves.WaveError):
        waves.read_table(path)


def test_short_row_fails(tmp_path):
    path = write(tmp_path, "time v(a)\n0 1\n1e-9\n2e-9 3\n")
    with pytest.raises(waves.WaveError):
        waves.read_table(path)


def test_missing_column_fails(tmp_path):
    table = waves.read_table(write(tmp_path, "time v(a)\n0 1\n1 2\n2 3\n"))
    with pytest.raises(waves.WaveError):
        waves.column(table, "v(b)")


def test_time_backwards_fails(tmp_path):
    with pytest.raises(waves.WaveError):
        waves.read_table(write(tmp_path, "time v(a)\n0 1\n2 2\n1 3\n"))
