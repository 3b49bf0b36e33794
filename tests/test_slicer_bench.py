"""benches/slicer_bench.py's measurement code: the trim model, the search's brackets, the trim nets."""
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import slicer_bench as sb  # noqa: E402


def test_transfer_interpolates_and_is_zero_at_code_0():
    codes = [-31, -1, 0, 1, 31]
    # 3 mV a code, 5 mV systematic offset: the model is the transfer without the offset
    off = [5 + 3 * c for c in codes]
    tr = sb.transfer(codes, off)
    assert len(tr) == 63
    assert tr[31] == 0
    assert tr[31 + 31] == pytest.approx(93) and tr[0] == pytest.approx(-93)
    assert tr[31 + 17] == pytest.approx(51)         # interpolated between 1 and 31
    # the sign is kept: a transfer that falls with the code stays falling (opposite polarity)
    tr2 = sb.transfer(codes, [-o for o in off])
    assert tr2[62] == pytest.approx(-93) and tr2[0] == pytest.approx(93)


def test_transfer_refuses_missing_ends_or_bad_values():
    with pytest.raises(ValueError):
        sb.transfer([-31, 1, 31], [0, 1, 2])                # no code 0
    with pytest.raises(ValueError):
        sb.transfer([-30, 0, 31], [0, 1, 2])                # no code -31
    with pytest.raises(ValueError):
        sb.transfer([-31, 0, 31], [0, float("nan"), 2])
    with pytest.raises(ValueError):
        sb.transfer([0, -31, 31], [0, 1, 2])                # not rising


def test_bisect_window_middle_and_window_ends():
    assert sb.bisect_window(2.5, 3.0, -160, 160) == pytest.approx(2.75)
    with pytest.raises(ValueError):
        sb.bisect_window(-160, -159.4, -160, 160)           # stuck at the low end
    with pytest.raises(ValueError):
        sb.bisect_window(159.4, 160, -160, 160)             # stuck at the high end
    with pytest.raises(ValueError):
        sb.bisect_window(3.0, 2.5, -160, 160)               # garbled bracket
    # a window of its own around a prediction (the after-trim pass)
    assert sb.bisect_window(-41.0, -40.8, -60, -20) == pytest.approx(-40.9)


def test_trim_nets_sign_magnitude():
    assert sb.trim_nets(0) == ["lo"] * 6
    assert sb.trim_nets(5) == ["hi", "lo", "hi", "lo", "lo", "lo"]
    assert sb.trim_nets(-5) == ["hi", "lo", "hi", "lo", "lo", "hi"]
    assert sb.trim_nets(-31) == ["hi"] * 6
    assert sb.trim_nets(31) == ["hi"] * 5 + ["lo"]
    for bad in (32, -32):
        with pytest.raises(ValueError):
            sb.trim_nets(bad)


def test_deck_has_one_slicer_input_clock_and_load_each():
    insts = [("a", "sa_slicer", 0), ("b", "sa_slicer_s1", -7)]
    d = sb.deck("t", insts, [-10, -20], [10, 20], 3, "h.sp", "n.sp", "* copies")
    lines = d.splitlines()
    for k, (_, sub, code) in enumerate(insts):
        xs = [l for l in lines if l.startswith(f"xs{k} ")]
        assert len(xs) == 1 and xs[0].split()[-1] == sub
        assert xs[0].split()[4:10] == sb.trim_nets(code)
        assert sum(l.startswith(f"xck{k} cks ck{k} ") for l in lines) == 1
        assert sum(l.startswith(f"xla{k} q{k} ") or l.startswith(f"xlb{k} q{k} ") for l in lines) == 2
        assert f"ri{k} si{k} inp{k} 40" in lines
    assert "let Plo[1] = -20.000000" in lines and "let Phi[1] = 20.000000" in lines
    assert any(l.startswith("while Pit[0] < 3") for l in lines)
