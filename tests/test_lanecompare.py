"""Tests of the lane comparison (benches/lanecompare.py): known shifts in both orders, a missing
edge, missing or garbled run files."""
import numpy as np
import pytest

import lanecompare as lc

UI = 62.5e-12


def test_paired_shift_known_answer_both_orders():
    a = np.array([1e-9, 2e-9, 3e-9])
    b = a + np.array([0.1e-12, -0.4e-12, 0.2e-12])
    assert lc.paired_shift(a, b) == pytest.approx(0.4e-12)
    assert lc.paired_shift(b, a) == pytest.approx(0.4e-12)
    # B has edges outside A's window: they are not paired and not an error
    assert lc.paired_shift(a[1:], b) == pytest.approx(0.4e-12)


@pytest.mark.parametrize("a,b", [
    ([1.0, 2.0, 3.0], [1.0, 3.0]),             # an edge missing in B
    ([1.0, 2.0, 3.0], [1.0, 1.5, 2.0, 3.0]),   # an extra edge in B
    ([1.0, 3.0], [1.0, 2.0, 3.0]),             # the same, seen from A's side
    ([1.0, 2.0, 3.0], [1.6, 2.6, 3.6]),        # shifted by more than half a spacing
    ([1.0], [1.0]), ([], []), ([1.0, np.nan], [1.0, 2.0]), ([2.0, 1.0], [1.0, 2.0])])
def test_paired_shift_refuses_unlike_lists(a, b):
    with pytest.raises(ValueError):
        lc.paired_shift(a, b)


def test_printed_figures():
    figs = lc.printed_figures("lane: corner tt\nerrors = 0\neye_mv = 103.3\nnote = n/a\n")
    assert figs == {"errors": 0.0, "eye_mv": 103.3}


def fake_run(path, shift_ck, shift_pad, eye, energy, iters, seconds, n_inst):
    """A run folder with a 400-UI clock on ck_r and a 1010 pattern on pad_rx, each shifted."""
    path.mkdir()
    t = np.arange(0, 400 * UI, 0.5e-12)
    ck = 0.35 + 0.35 * np.sin(2 * np.pi * (t - shift_ck) / (2 * UI))
    pad = 0.49 + 0.2 * np.sin(2 * np.pi * (t - shift_pad) / (2 * UI) + 1.0)
    rows = ["time v(ck_r) v(pad_rx)"] + [f"{a:.12e} {b:.12e} {c:.12e}" for a, b, c in zip(t, ck, pad)]
    (path / "lane.dat").write_text("\n".join(rows) + "\n")
    (path / "command.log").write_text(f"errors = 0\neye_mv = {eye}\nenergy_pj_bit = {energy}\n")
    (path / "lane.log").write_text(f"Transient iterations = {iters}\n"
                                   f"Total analysis time (seconds) = {seconds}\n")
    cells = ".subckt two a b\nN1 a b 0 0 nmos_rvt\nN2 b a 0 0 nmos_rvt\n.ends\n"
    (path / "cells.sp").write_text(cells)
    # half the calls in the deck, half in an included top file (as the lane includes lane.sp)
    half = n_inst // 2
    (path / "top.sp").write_text("".join(f"x{k} a{k} b{k} two\n" for k in range(half)))
    (path / "lane.sp").write_text('* lane\n.include "cells.sp"\n.include "top.sp"\n'
                                  + "".join(f"x{k} a{k} b{k} two\n" for k in range(half, n_inst)) + ".end\n")
    return path


def test_compare_known_answer(tmp_path):
    a = fake_run(tmp_path / "a", 0.0, 0.0, 100.0, 0.80, 1000, 60.0, 10)
    b = fake_run(tmp_path / "b", 0.7e-12, -1.1e-12, 98.5, 0.808, 800, 12.0, 5)
    out = lc.compare(a, b)
    assert out["ck_r_shift_ps"] == pytest.approx(0.7, abs=0.01)
    assert out["pad_rx_shift_ps"] == pytest.approx(1.1, abs=0.01)
    assert out["eye_delta_mv"] == pytest.approx(-1.5)
    assert out["energy_delta_pct"] == pytest.approx(1.0)
    assert out["finfets_a"] == 20 and out["finfets_b"] == 10
    assert out["work_ratio"] == pytest.approx(20 * 1000 / (10 * 800))
    assert out["cpu_ratio"] == pytest.approx(5.0)
    back = lc.compare(b, a)
    assert back["work_ratio"] == pytest.approx(1 / out["work_ratio"])
    assert back["ck_r_shift_ps"] == pytest.approx(0.7, abs=0.01)


def test_compare_fails_on_missing_pieces(tmp_path):
    a = fake_run(tmp_path / "a", 0.0, 0.0, 100.0, 0.8, 1000, 60.0, 10)
    b = fake_run(tmp_path / "b", 0.0, 0.0, 100.0, 0.8, 1000, 60.0, 10)
    (b / "lane.log").write_text("no rusage here\n")
    with pytest.raises(ValueError):
        lc.compare(a, b)
    (b / "lane.log").write_text("Transient iterations = 1\nTotal analysis time (seconds) = 1\n")
    (b / "command.log").write_text("errors = 0\n")
    with pytest.raises(ValueError):
        lc.compare(a, b)
    (b / "lane.dat").unlink()
    with pytest.raises(ValueError):
        lc.compare(a, b)
