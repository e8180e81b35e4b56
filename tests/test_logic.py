# ----------------------------------------------------------------------
# test_logic.py  Icarus testbenches of the controller and the search
# ----------------------------------------------------------------------
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCHES = {
    "fosra_ctrl_tb": ["rtl/fosra_ctrl.sv", "tests/logic/fosra_ctrl_tb.sv"],
    "trip_search_tb": ["bench/trip_search.sv", "tests/logic/trip_search_tb.sv"],
}


@pytest.mark.parametrize("bench", sorted(BENCHES))
def test_icarus_bench_passes(bench, tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    image = tmp_path / f"{bench}.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *BENCHES[bench]],
                   cwd=ROOT, check=True)
    run = subprocess.run(["vvp", "-n", str(image)], cwd=ROOT, capture_output=True, text=True)
    summary = re.findall(r"^(\d+) passed, (\d+) failed$", run.stdout, re.M)
    assert summary, run.stdout
    passed, failed = map(int, summary[-1])
    assert run.returncode == 0 and failed == 0 and passed > 0, run.stdout


def test_port_check_catches_swapped_order(tmp_path):
    from importlib import util
    spec = util.spec_from_file_location("cosim_ports", ROOT / "rtl" / "cosim_ports.py")
    cosim_ports = util.module_from_spec(spec)
    spec.loader.exec_module(cosim_ports)

    wrapper = tmp_path / "w.v"
    wrapper.write_text("module w (\n input [18:0] din,\n output [15:0] q1,\n output [15:0] q0\n);\nendmodule\n")
    (tmp_path / "inputs.h").write_text("VL_DATA(,din,18,0)\n")
    (tmp_path / "outputs.h").write_text("VL_DATA(16,q1,15,0)\nVL_DATA(16,q0,15,0)\n")
    assert cosim_ports.check(wrapper, tmp_path) == []

    (tmp_path / "outputs.h").write_text("VL_DATA(16,q0,15,0)\nVL_DATA(16,q1,15,0)\n")
    assert cosim_ports.check(wrapper, tmp_path)
    (tmp_path / "outputs.h").unlink()
    assert cosim_ports.check(wrapper, tmp_path)
