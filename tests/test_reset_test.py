"""The reset test (benches/reset_test.py) run in Icarus on copies of rtl/: the RTL as it stands reads no
unknown output, and the planted fault tests/faults/reset_rdata_unreset.patch (the reset of the register
block's read-back register rdata removed: rdata unknown through reset, since the word clock stands still
then, until the first word-clock edge after the release) makes it report the 32 bits of rdata, first at
the read in reset, and nothing else."""
import os
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "faults" / "reset_rdata_unreset.patch"

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus (iverilog)")


def run_copy(tmp_path, patch=None):
    """Copy benches/reset_test.py, benches/runcost.py and rtl/ into tmp_path, apply `patch` to the copy,
    run the reset test there; returns (exit code, stdout)."""
    (tmp_path / "benches").mkdir()
    for f in ("reset_test.py", "runcost.py"):
        shutil.copy(ROOT / "benches" / f, tmp_path / "benches" / f)
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    if patch:
        r = subprocess.run(["git", "apply", str(patch)], cwd=tmp_path, capture_output=True, text=True)
        assert r.returncode == 0, r.stdout + r.stderr
    netlist = tmp_path / "none.sp"
    netlist.write_text("* the RTL takes no netlist\n")
    env = dict(os.environ, SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(tmp_path / "run"))
    r = subprocess.run([sys.executable, str(tmp_path / "benches" / "reset_test.py")], capture_output=True,
                       text=True, env=env, timeout=600)
    return r.returncode, r.stdout + r.stderr


def unknown_outputs(out):
    m = re.search(r"^unknown_outputs = (\d+)$", out, re.M)
    assert m, out[-2000:]
    return int(m.group(1))


def test_reset_test_clean_rtl(tmp_path):
    rc, out = run_copy(tmp_path)
    assert rc == 0, out[-2000:]
    assert unknown_outputs(out) == 0
    assert re.search(r"^output_bits = \d+$", out, re.M)


def test_reset_test_catches_planted_unknown(tmp_path):
    assert PATCH.read_text().startswith("Deliberate test bug")
    rc, out = run_copy(tmp_path, PATCH)
    assert rc == 0, out[-2000:]
    assert unknown_outputs(out) == 32, out[-3000:]
    hits = re.findall(r"^unknown: (\w+) bit (\d+) at (\d+) ps$", out, re.M)
    assert {n for n, _, _ in hits} == {"rdata"} and {int(b) for _, b, _ in hits} == set(range(32))
    # first seen at the read in reset (18 ns)
    assert all(int(t) == 18000 for _, _, t in hits), hits[:4]


def test_reset_test_fails_without_its_sources(tmp_path):
    (tmp_path / "benches").mkdir()
    for f in ("reset_test.py", "runcost.py"):
        shutil.copy(ROOT / "benches" / f, tmp_path / "benches" / f)
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    (tmp_path / "rtl" / "snap_cdc.sv").unlink()
    env = dict(os.environ, SIGNOFF_NETLIST=str(tmp_path / "rtl" / "byte_top.sv"), SIGNOFF_DIR=str(tmp_path / "run"))
    r = subprocess.run([sys.executable, str(tmp_path / "benches" / "reset_test.py")], capture_output=True,
                       text=True, env=env, timeout=600)
    assert r.returncode != 0 and "missing sources" in r.stderr
