"""rtl/regs.sv's CHAN register (through logic/regs_run.py): known answers for the write, the outputs and
the read-back, chan_word's bit positions by hand, the argument checks and the runner's output checks.

The cases have distinct values in every field (and the same values permuted), so a swapped field, an
off-by-one bit position or a write that does not take (the outputs would stay at reset: vref 32, the
rest 0) changes an answer.
"""
import os
import pathlib
import shutil
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "logic"))
import regs_run  # noqa: E402

def need_verilator():
    if shutil.which("verilator") is None:
        pytest.skip("verilator is not on PATH")

NAMES = ("vref_code", "dly_code", "tap_pre", "tap_post", "drive_sel", "odt_sel")
CASES = [
    (5, 47, 2, 5, 1, 0),
    (47, 5, 5, 2, 0, 1),
    (33, 18, 6, 3, 1, 1),
    (18, 33, 3, 6, 0, 0),
    (0, 0, 0, 0, 0, 0),
    (63, 63, 7, 7, 1, 1),
]


def test_chan_word_bit_positions():
    assert regs_run.chan_word(1, 0, 0, 0) == 1
    assert regs_run.chan_word(0, 1, 0, 0) == 1 << 8
    assert regs_run.chan_word(0, 0, 1, 0) == 1 << 16
    assert regs_run.chan_word(0, 0, 0, 1) == 1 << 20
    assert regs_run.chan_word(0, 0, 0, 0, drive_sel=1) == 1 << 24
    assert regs_run.chan_word(0, 0, 0, 0, odt_sel=1) == 1 << 25
    assert regs_run.chan_word(0, 0, 0, 0) == 0
    assert regs_run.chan_word(63, 63, 7, 7, 1, 1) == 0x0377_3F3F
    # 5 | 47 << 8 | 2 << 16 | 5 << 20 | 1 << 24
    assert regs_run.chan_word(5, 47, 2, 5, 1, 0) == 0x0152_2F05


@pytest.mark.parametrize("args", [
    (64, 0, 0, 0), (0, 64, 0, 0), (0, 0, 8, 0), (0, 0, 0, 8), (0, 0, 0, 0, 2, 0), (0, 0, 0, 0, 0, 2),
    (-1, 0, 0, 0), (0, -1, 0, 0), (0, 0, -1, 0), (0, 0, 0, -1), (0, 0, 0, 0, -1, 0),
    (True, 0, 0, 0), (0, 0, 0, 0, True, 0), (0, 0, 0, 0, 0, False), (1.0, 0, 0, 0), ("1", 0, 0, 0),
])
def test_chan_word_refuses_bad_values(args):
    with pytest.raises(ValueError):
        regs_run.chan_word(*args)


@pytest.mark.parametrize("case", [
    {"vref_code": 64, "dly_code": 0, "tap_pre": 0, "tap_post": 0},
    {"vref_code": 0, "dly_code": -1, "tap_pre": 0, "tap_post": 0},
    {"vref_code": 0, "dly_code": 0, "tap_pre": True, "tap_post": 0},
    {"vref_code": 0, "dly_code": 0, "tap_pre": 0, "tap_post": 0, "odt_sel": 2},
    {"vref_code": 0, "dly_code": 0, "tap_pre": 0, "tap_post": 0, "vref": 1},
    {"vref_code": 0, "dly_code": 0, "tap_pre": 0},
])
def test_write_refuses_bad_settings(case):
    with pytest.raises(ValueError):
        regs_run.write_channel([case])
    with pytest.raises(ValueError):
        regs_run.write_one(**case)


def test_write_reads_back_what_was_written():
    need_verilator()
    settings = [dict(zip(NAMES, c)) for c in CASES]
    res = regs_run.write_channel(settings)
    assert len(res) == len(CASES)
    for c, r in zip(CASES, res):
        assert set(r) == set(NAMES) | {"readback"}
        assert all(type(v) is int for v in r.values())
        assert tuple(r[n] for n in NAMES) == c, (c, r)
        assert r["readback"] == regs_run.chan_word(*c), (c, hex(r["readback"]))


def test_write_one_and_defaults():
    need_verilator()
    r = regs_run.write_one(vref_code=5, dly_code=47, tap_pre=2, tap_post=5, drive_sel=1)
    assert r == {"vref_code": 5, "dly_code": 47, "tap_pre": 2, "tap_post": 5, "drive_sel": 1, "odt_sel": 0,
                 "readback": 0x0152_2F05}
    r = regs_run.write_one(vref_code=9, dly_code=1, tap_pre=4, tap_post=1)
    assert (r["drive_sel"], r["odt_sel"]) == (0, 0)
    assert r["readback"] == 9 | 1 << 8 | 4 << 16 | 1 << 20
    assert regs_run.write_channel([]) == []


def fake(tmp_path, monkeypatch, body):
    exe = tmp_path / "fake_regs_sim"
    exe.write_text(f"#!{sys.executable}\nimport sys\nsys.stdin.read()\n{body}\n")
    os.chmod(exe, 0o755)
    monkeypatch.setattr(regs_run, "build", lambda: exe)


CASE = {"vref_code": 1, "dly_code": 2, "tap_pre": 3, "tap_post": 4}


@pytest.mark.parametrize("body, match", [
    ("print('1 2 3 x 0 0 197121')", "does not parse"),                                   # garbled
    ("print('1 2 3 4 0 0')", "does not parse"),                                          # short line
    ("print('1 2 3 4 0 0 4391425')\nprint('1 2 3 4 0 0 4391425')", "output lines"),     # a line too many
    ("print('64 2 3 4 0 0 4391425')", "wider"),                                          # 64 in 6 bits
    ("sys.exit(3)", "exited"),                                                           # non-zero exit
])
def test_a_model_output_that_cannot_be_read_raises(tmp_path, monkeypatch, body, match):
    fake(tmp_path, monkeypatch, body)
    with pytest.raises(RuntimeError, match=match):
        regs_run.write_channel([CASE])
