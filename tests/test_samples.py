# ----------------------------------------------------------------------
# test_samples.py  Mismatch samples that keep every code
# ----------------------------------------------------------------------
import sys

import pytest

from measure import samples


def write_run(folder, ramp, sample, missing):
    run = folder / f"tt_ramp_{ramp}.0_sample_{sample}"
    run.mkdir()
    listed = " ".join(map(str, missing)) or "none"
    run.joinpath("post.log").write_text(
        f"cal_cycles = 46\nmissing_codes = {len(missing)}\nmissing codes: {listed}\ntrim_code_c1 = 12\n")


def test_counts_samples_with_every_code(tmp_path, capsys):
    write_run(tmp_path, 1, 1, [])
    write_run(tmp_path, 2, 1, [])
    write_run(tmp_path, 1, 2, [])
    write_run(tmp_path, 2, 2, [47])
    write_run(tmp_path, 1, 3, [8, 16])
    write_run(tmp_path, 2, 3, [])
    found = samples.collect(tmp_path)
    assert found == {1: {1: [], 2: []}, 2: {1: [], 2: [47]}, 3: {1: [8, 16], 2: []}}

    sys.argv = ["samples", str(tmp_path)]
    assert samples.main() == 0
    out = capsys.readouterr().out
    assert "sample 2: 47" in out
    assert "sample 3: 8 16" in out
    assert "samples that keep every code: 1 of 3" in out


def test_unfinished_run_fails(tmp_path):
    write_run(tmp_path, 1, 1, [])
    (tmp_path / "tt_ramp_2.0_sample_1").mkdir()
    with pytest.raises(samples.SampleError):
        samples.collect(tmp_path)


def test_sample_with_one_ramp_fails(tmp_path):
    write_run(tmp_path, 1, 1, [])
    write_run(tmp_path, 1, 2, [])
    write_run(tmp_path, 2, 2, [])
    with pytest.raises(samples.SampleError):
        samples.collect(tmp_path)


def test_count_and_list_disagree_fails(tmp_path):
    write_run(tmp_path, 1, 1, [])
    write_run(tmp_path, 2, 1, [])
    (tmp_path / "tt_ramp_2.0_sample_1" / "post.log").write_text("missing_codes = 2\nmissing codes: 47\n")
    with pytest.raises(samples.SampleError):
        samples.collect(tmp_path)


def test_no_runs_fails(tmp_path):
    with pytest.raises(samples.SampleError):
        samples.collect(tmp_path)
