"""scripts/rd_lane_bits.py: the open span of the strobe shift over a record and over its windows, on an
eye whose two halves open at known, different shifts."""
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import rd_lane_bits as rb  # noqa: E402

UI = 62.5e-12


def two_halves(n=64, c1=5.0, c2=-5.0):
    """Bits 0..n/2-1 with their eye centred c1 ps after mid-bit, the rest c2 ps: each bit's level
    sign * (shape - 0.6) * 50 mV, shape a raised cosine of the bit; open where shape > 0.6, i.e. within
    acos(0.2) / (2 pi) UI (13.6 ps) of its centre."""
    rng = np.random.default_rng(5)
    bits = rng.integers(0, 2, n + 2)
    t = np.arange(0, (n + 2) * UI, 0.25e-12)
    k = np.clip((t // UI).astype(int), 0, n + 1)
    centre = np.where(k <= n // 2, c1, c2) * 1e-12 + UI / 2
    shape = 0.5 * (1 + np.cos(2 * np.pi * ((t % UI) - centre) / UI))
    v = np.where(bits[k] == 1, 1.0, -1.0) * (shape - 0.6) * 0.05
    strobes = (np.arange(1, n + 1) + 0.5) * UI
    return t, v, strobes, bits[1:n + 1]


HALF = np.degrees(np.arccos(0.2)) / 360 * 62.5      # 13.6 ps


def test_span_known_answer():
    t, v, s, b = two_halves()
    lo, hi = rb.span(t, v, s[:32], b[:32])
    assert lo == pytest.approx(5 - HALF, abs=0.5) and hi == pytest.approx(5 + HALF, abs=0.5)
    lo, hi = rb.span(t, v, s[32:], b[32:])
    assert lo == pytest.approx(-5 - HALF, abs=0.5) and hi == pytest.approx(-5 + HALF, abs=0.5)


def test_edge_moves_each_window_against_the_whole():
    t, v, s, b = two_halves()
    whole, rows = rb.edge_moves(t, v, s, b, 32)
    assert whole[0] == pytest.approx(5 - HALF, abs=0.5) and whole[1] == pytest.approx(-5 + HALF, abs=0.5)
    (k0, _, d0), (k1, _, d1) = rows
    assert (k0, k1) == (0, 32)
    # the first half's late edge moves by 10 ps, its early one not; the second half the other way
    assert d0[0] == pytest.approx(0, abs=0.6) and d0[1] == pytest.approx(10, abs=0.6)
    assert d1[0] == pytest.approx(10, abs=0.6) and d1[1] == pytest.approx(0, abs=0.6)


def test_edge_moves_refuses_bad_windows():
    t, v, s, b = two_halves()
    with pytest.raises(ValueError):
        rb.edge_moves(t, v, s, b, 1)
    with pytest.raises(ValueError):
        rb.edge_moves(t, v, s, b, 65)
    with pytest.raises(ValueError):
        rb.edge_moves(t, np.zeros_like(v), s, b, 32)      # no open shift at all
