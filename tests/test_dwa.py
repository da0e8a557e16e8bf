"""kawmod_dwa's benches in Icarus, on the RTL and on a copy with the planted fault."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "kawmod_dwa.sv"
FAULT = ROOT / "tests" / "faults" / "dwa_full_scale_moves.patch"


def run_bench(folder, rtl, bench):
    executable = folder / f"{bench}.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(executable), str(rtl), str(ROOT / "tb" / f"{bench}.sv")],
                   check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(executable)], capture_output=True, text=True)
    figures = {name: int(value) for name, value in re.findall(r"(?m)^(\w+) = (\d+)$", done.stdout)}
    return done.returncode, figures


def test_rotation_bench_passes_on_the_rtl(tmp_path):
    status, figures = run_bench(tmp_path, RTL, "kawmod_dwa_tb")
    assert status == 0
    assert figures["failures"] == 0
    assert figures["cases"] > 7000


def test_reset_bench_sees_no_unknown_select(tmp_path):
    status, figures = run_bench(tmp_path, RTL, "kawmod_dwa_reset_tb")
    assert status == 0
    assert figures["unknown_outputs"] == 0


def test_planted_fault_fails_the_rotation_bench(tmp_path):
    copy = tmp_path / "rtl" / "kawmod_dwa.sv"
    copy.parent.mkdir()
    copy.write_text(RTL.read_text())
    subprocess.run(["patch", "--batch", "--forward", "-p1", "-i", str(FAULT)], cwd=tmp_path, check=True,
                   capture_output=True, text=True)
    assert copy.read_text() != RTL.read_text()
    status, figures = run_bench(tmp_path, copy, "kawmod_dwa_tb")
    assert status == 0
    assert figures["failures"] > 0
