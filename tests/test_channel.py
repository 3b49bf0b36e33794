"""Tests of model/channel.py and of the subcircuits it generates (channels/chan_long.sp,
channels/chan_short.sp).

The measurements (loss at a frequency, main cursor, cursors) are checked on signals with known
answers, tight enough to catch a factor of 2, a sign or a swapped pre/post cursor. The generated
netlists are simulated in ngspice (one thread, no kit models): through loss at 8 GHz, each section's
impedance sqrt(Z/Y), a 62.5 ps pulse against the inverse FFT of the analytic S21, and the sign of
near- and far-end crosstalk for a rising aggressor. Regeneration must give byte-equal files, and a
missing or garbled parameter must fail.
"""
import copy
import filecmp
import math
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import channel as chm  # noqa: E402

CASES = ROOT / "tests" / "cases" / "channel"
CHANNELS = ROOT / "channels"
PY = sys.executable
UI = 62.5e-12
TARGET_DB = {"chan_long": 10.0, "chan_short": 3.0}


@pytest.fixture(scope="module")
def chans():
    return chm.design_channels()


def ngspice(tmp, deck, out):
    """Run one ngspice deck in tmp (one thread) and return the wrdata table `out` as an array.
    Fails on a non-zero exit, a missing table or a table without rows."""
    exe = shutil.which("ngspice")
    assert exe, "ngspice is not on PATH"
    (tmp / ".spiceinit").write_text("set num_threads=1\n")
    (tmp / "deck.sp").write_text(deck)
    r = subprocess.run([exe, "-b", "deck.sp"], cwd=tmp, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    path = tmp / out
    assert path.exists(), r.stdout[-2000:] + r.stderr[-2000:]
    d = np.loadtxt(path, skiprows=1, ndmin=2)
    assert d.shape[0] > 1 and np.all(np.isfinite(d))
    return d


WRDATA = "set wr_singlescale\nset wr_vecnames\nset numdgt=12\n"
TERM = """Rt1 n1_near 0 40
Rt2 n1_far 0 40
Rt3 n2_near 0 40
Rt4 n2_far 0 40
"""


# ------------------------------------------------------------------ measurements, known answers

def test_loss_db_at_known_answer():
    f = np.linspace(0.0, 20e9, 81)                         # 0.25 GHz steps
    s21 = 10 ** (-1.25e-9 * f / 20) * np.exp(-2j * np.pi * f * 1e-9)   # 1.25 dB/GHz, any phase
    assert chm.loss_db_at(f, s21, 8e9) == pytest.approx(10.0, abs=1e-9)
    assert chm.loss_db_at(f, s21, 8.1e9) == pytest.approx(10.125, abs=1e-9)   # between points
    assert chm.loss_db_at(f, 0.5 * np.ones_like(f), 3e9) == pytest.approx(6.0206, abs=1e-4)
    assert chm.loss_db_at(f, 2.0 * np.ones_like(f), 3e9) == pytest.approx(-6.0206, abs=1e-4)


@pytest.mark.parametrize("bad", [
    lambda f, s: (f[:-1], s, 8e9),                          # lengths differ
    lambda f, s: (f, np.where(f == 8e9, np.nan, s), 8e9),   # not finite
    lambda f, s: (f, s, 25e9),                              # outside the record
    lambda f, s: (f[::-1], s, 8e9),                         # decreasing f
    lambda f, s: (f, np.zeros_like(s), 8e9),                # |S21| = 0
    lambda f, s: (np.array([]), np.array([]), 8e9),         # empty
])
def test_loss_db_at_bad_input(bad):
    f = np.linspace(0.0, 20e9, 81)
    s = 10 ** (-1.25e-9 * f / 20) + 0j
    with pytest.raises(ValueError):
        chm.loss_db_at(*bad(f, s))


def _bump(t, t0, a, w=15e-12):
    return a * np.exp(-((t - t0) / w) ** 2)


def test_main_cursor_known_answer_and_sign():
    t = np.arange(4000) * 0.25e-12
    # unequal lobes in both orders: the larger magnitude wins, with its sign
    tm, vm = chm.main_cursor(t, _bump(t, 300e-12, 0.30) + _bump(t, 500e-12, -0.20))
    assert (tm, vm) == (pytest.approx(300e-12, abs=1e-15), pytest.approx(0.30, abs=1e-9))
    tm, vm = chm.main_cursor(t, _bump(t, 300e-12, 0.20) + _bump(t, 500e-12, -0.30))
    assert (tm, vm) == (pytest.approx(500e-12, abs=1e-15), pytest.approx(-0.30, abs=1e-9))
    tm, vm = chm.main_cursor(t, -_bump(t, 300e-12, 0.30))
    assert vm == pytest.approx(-0.30, abs=1e-9)


def test_cursors_known_answer_both_orders():
    t = np.arange(4000) * 0.25e-12
    t0 = 400e-12
    pts = [t0 - 2 * UI, t0 - UI, t0, t0 + UI, t0 + 2 * UI]
    v = np.interp(t, pts, [0.0, 0.10, 0.60, 0.25, 0.0])
    c = chm.cursors(t, v, UI, 1, 1)
    assert c == {-1: pytest.approx(0.10, abs=1e-9), 0: pytest.approx(0.60, abs=1e-9),
                 1: pytest.approx(0.25, abs=1e-9)}
    v = np.interp(t, pts, [0.0, 0.25, 0.60, 0.10, 0.0])
    c = chm.cursors(t, v, UI, 1, 1)
    assert (c[-1], c[1]) == (pytest.approx(0.25, abs=1e-9), pytest.approx(0.10, abs=1e-9))
    with pytest.raises(ValueError):
        chm.cursors(t, v, UI, 10, 1)                        # pre-cursor 10 is before the record
    with pytest.raises(ValueError):
        chm.cursors(t, v, 0.0)


@pytest.mark.parametrize("bad", [
    lambda t, v: (t, v[:-1]),                               # lengths differ
    lambda t, v: (np.concatenate([t[:10], t[10:] + 0.1e-12]), v),   # non-uniform step
    lambda t, v: (t, np.where(t > 60e-12, np.nan, v)),      # not finite
    lambda t, v: (t[::-1], v),                              # decreasing time
    lambda t, v: (t[:1], v[:1]),                            # one point
])
def test_main_cursor_bad_input(bad):
    t = np.arange(400) * 0.25e-12
    v = _bump(t, 50e-12, 0.3)
    with pytest.raises(ValueError):
        chm.main_cursor(*bad(t, v))


# ------------------------------------------------------------------ analytic model

def test_abcd_to_s_series_and_shunt():
    """One conductor pair through a series R, then a shunt C: S21 = 2 / (2 + z) and
    2 / (2 + y) in normalised units, S11 = z / (2 + z) and -y / (2 + y)."""
    f = np.array([1e9, 8e9])
    z0, r, c = 40.0, 20.0, 1e-12
    t = np.zeros((2, 2, 2), dtype=complex)
    t[:, 0, 0] = t[:, 1, 1] = 1.0
    t[:, 0, 1] = r
    s = chm.abcd_to_s(t, z0)
    assert np.allclose(s[:, 1, 0], 2 / (2 + r / z0))
    assert np.allclose(s[:, 0, 0], (r / z0) / (2 + r / z0))
    t[:, 0, 1] = 0.0
    t[:, 1, 0] = y = 2j * np.pi * f * c
    s = chm.abcd_to_s(t, z0)
    assert np.allclose(s[:, 1, 0], 2 / (2 + y * z0))
    assert np.allclose(s[:, 0, 0], -(y * z0) / (2 + y * z0))


def test_star_cascade_equals_abcd_cascade(chans):
    """Below 10 GHz, where the ABCD product still keeps its digits, the star-product cascade of
    channel_sparams equals the direct ABCD cascade; the S-matrix is symmetric (reciprocal) and
    passive up to 100 GHz."""
    for ch in chans.values():
        f = np.linspace(0.0, 10e9, 11)
        s_abcd = chm.abcd_to_s(chm.channel_abcd(ch, f), ch.z0)[:, chm._IDX][:, :, chm._IDX]
        assert np.max(np.abs(chm.channel_sparams(ch, f, network=False) - s_abcd)) < 1e-9
        f = np.linspace(0.0, 100e9, 201)
        s = chm.channel_sparams(ch, f, network=False)
        assert np.max(np.abs(s - np.swapaxes(s, 1, 2))) < 1e-9
        assert np.linalg.svd(s, compute_uv=False).max() < 1.0 + 1e-9


def test_pulse_response_sums_to_dc_gain(chans):
    """The samples of a one-UI pulse response at whole UIs sum to the step's final value
    rt / (rs + R_dc + rt): catches a scale or sign error of the inverse FFT."""
    for ch in chans.values():
        t, v = chm.pulse_response(ch, UI, 40.0, 60.0)
        tm, vm = chm.main_cursor(t, v)
        assert vm > 0
        k = np.arange(-int(tm // UI), int((t[-1] - tm) // UI))
        total = np.sum(np.interp(tm + k * UI, t, v))
        assert total == pytest.approx(chm.dc_gain(ch, 40.0, 60.0), rel=2e-3)
        # the peak arrives one ladder delay after the pulse centre (t0 = UI), within 20 ps
        assert tm - UI == pytest.approx(ch.delay, abs=20e-12)


# ------------------------------------------------------------------ transfer, known answers

Z0 = 40.0
INF = math.inf
F_AXIS = np.array([0.0, 0.4e9, 1.3e9, 5.1e9, 8.0e9, 19.7e9])   # several frequencies at once
PORT = {p: i for i, p in enumerate(chm.PORTS)}


def _s_pairs(f, pairs):
    """A 6-port S (F, 6, 6) in PORTS order made of matched two-ports between pairs of ports:
    `pairs` maps (port_a, port_b) to S21 = S12 of that pair (a scalar or an (F,) array), with
    S11 = S22 = 0; a port in no pair is matched and isolated (its row and column are zero)."""
    s = np.zeros((f.size, 6, 6), dtype=complex)
    for (pa, pb), t in pairs.items():
        s[:, PORT[pa], PORT[pb]] = t
        s[:, PORT[pb], PORT[pa]] = t
    return s


def _divider(rs, r):
    """R / (rs + R) of a source behind rs into R (R = inf: an open end, 1)."""
    return 1.0 if math.isinf(r) else r / (rs + r)


def _assert_transfer(s, src, rs, terms, expected):
    """transfer() at every port equals `expected` (port -> value or (F,) array; a port not given
    must be 0) within 1e-9 relative and 1e-12 absolute."""
    for out in chm.PORTS:
        v = chm.transfer(s, Z0, src, out, rs, terms)
        assert v.shape == (s.shape[0],)
        want = np.broadcast_to(np.asarray(expected.get(out, 0.0), dtype=complex), v.shape)
        np.testing.assert_allclose(v, want, rtol=1e-9, atol=1e-12, err_msg=f"{src} -> {out}")


# Terminations other than z0 = 40 ohm, each port a different one (an open, shorts, 60, 100, 25).
TERMS_THROUGH = {"near": 100.0, "far": 60.0, "n1_near": 0.0, "n1_far": INF, "n2_near": 60.0,
                 "n2_far": 25.0}


@pytest.mark.parametrize("rs", [25.0, 60.0])
@pytest.mark.parametrize("src", chm.PORTS)
def test_transfer_through_connections_every_port(src, rs):
    """Ideal through connections (a lossless matched line of zero length, S21 = S12 = 1) between
    near and far, an ideal 1:-1 transformer (S21 = S12 = -1) between n1_near and n1_far, and
    n2_near, n2_far matched and isolated (S = 0), at z0 = 40 ohm, driven from each port in turn
    behind rs = 25 or 60 ohm. By Kirchhoff: a through pair is one node, so both of its ports are
    at V_s R / (rs + R), R the partner's termination (V_s for an open, 0 for a short), the far
    port with the pair's sign; an isolated matched port is a 40 ohm load, V_s 40 / (40 + rs);
    every other port is at 0 (no transfer to an uncoupled neighbour). The source port's own
    entry in terms (not rs) must not count."""
    s = _s_pairs(F_AXIS, {("near", "far"): 1.0, ("n1_near", "n1_far"): -1.0})
    partner = {"near": ("far", 1.0), "far": ("near", 1.0),
               "n1_near": ("n1_far", -1.0), "n1_far": ("n1_near", -1.0)}
    if src in partner:
        other, sign = partner[src]
        d = _divider(rs, TERMS_THROUGH[other])
        expected = {src: d, other: sign * d}
    else:
        expected = {src: Z0 / (Z0 + rs)}
    _assert_transfer(s, src, rs, TERMS_THROUGH, expected)


def _line_ends(rs, r_load, theta):
    """Near (driven) and far voltage of a lossless z0 line of electrical length theta, driven by
    1 V behind rs, its far end on r_load (inf: open), from the line's ABCD matrix
    [[cos, j z0 sin], [j sin / z0, cos]] (telegrapher's equations, no waves):
    V_near = N / (rs D + N), V_far = M / (rs D + N), with Z_in = N / D and V_far = V_near R / (R cos
    + j z0 sin); for an open end N, D and M are divided by R."""
    c, s = np.cos(theta), np.sin(theta)
    if math.isinf(r_load):
        n, d, m = Z0 * c, 1j * s, Z0 + 0.0 * c
    else:
        n, d, m = Z0 * (r_load * c + 1j * Z0 * s), Z0 * c + 1j * r_load * s, Z0 * r_load + 0.0 * c
    return n / (rs * d + n), m / (rs * d + n)


# Delay of each matched lossless line (s), one of them crossed: n1_near to n2_far.
LINES_TAU = {("near", "far"): 101e-12, ("n1_near", "n2_far"): 37e-12,
             ("n1_far", "n2_near"): 64e-12}
TERMS_LINES = {"near": 100.0, "far": 60.0, "n1_near": INF, "n1_far": 25.0, "n2_near": 0.0,
               "n2_far": 60.0}


@pytest.mark.parametrize("rs", [25.0, 60.0])
@pytest.mark.parametrize("pair,reverse", [(p, r) for p in LINES_TAU for r in (False, True)])
def test_transfer_delay_lines_telegrapher(pair, reverse, rs):
    """Three uncoupled matched lossless lines of 101, 37 and 64 ps (S21 = S12 = exp(-j omega tau),
    S11 = S22 = 0), one between the neighbours' opposite ends (n1_near to n2_far, n1_far to
    n2_near), driven behind rs = 25 or 60 ohm from either end, the other end on 60, 100, 25 ohm,
    an open or a short: the driven and the far voltage equal those of the line's ABCD matrix at
    0..19.7 GHz (multiple reflections, phase and sign), and the four ports of the other lines
    stay at 0."""
    src, out = pair[::-1] if reverse else pair
    tau = LINES_TAU[pair]
    s = _s_pairs(F_AXIS, {p: np.exp(-2j * np.pi * F_AXIS * t) for p, t in LINES_TAU.items()})
    v_src, v_out = _line_ends(rs, TERMS_LINES[out], 2 * np.pi * F_AXIS * tau)
    # the answer does vary over the F axis (not a DC check repeated)
    assert max(np.max(np.abs(v - v[0])) for v in (v_src, v_out)) > 0.05
    _assert_transfer(s, src, rs, TERMS_LINES, {src: v_src, out: v_out})


@pytest.mark.parametrize("rs", [25.0, 60.0])
@pytest.mark.parametrize("r_load", [60.0, 25.0, INF, 0.0])
@pytest.mark.parametrize("src,out", [("near", "far"), ("far", "near")])
def test_transfer_ideal_attenuator_tee(src, out, r_load, rs):
    """An ideal matched 6 dB attenuator between near and far (S21 = S12 = 1/2, S11 = S22 = 0) is
    the resistive tee of series arms R1 = z0 (1 - k) / (1 + k) = 13.33 ohm and shunt arm
    R2 = 2 z0 k / (1 - k^2) = 53.33 ohm (k = 1/2): with rs and r_load other than z0 (an open and a
    short among them) the port voltages equal the tee's, by series and parallel resistances, in
    both directions; the neighbours stay at 0."""
    k = 0.5
    r1, r2 = Z0 * (1 - k) / (1 + k), 2 * Z0 * k / (1 - k * k)
    assert r1 + r2 * (r1 + Z0) / (r2 + r1 + Z0) == pytest.approx(Z0, rel=1e-12)   # matched
    z_right = r2 if math.isinf(r_load) else r2 * (r1 + r_load) / (r2 + r1 + r_load)
    v_src = (r1 + z_right) / (rs + r1 + z_right)
    v_mid = z_right / (rs + r1 + z_right)
    v_out = v_mid * (1.0 if math.isinf(r_load) else r_load / (r1 + r_load))
    terms = {p: Z0 for p in chm.PORTS}
    terms[out] = r_load
    s = _s_pairs(F_AXIS, {("near", "far"): k})
    _assert_transfer(s, src, rs, terms, {src: v_src, out: v_out})


@pytest.mark.parametrize("rs,change", [
    (25.0, lambda t: t.pop("n2_far")),                      # a termination missing
    (25.0, lambda t: t.update(n3_far=40.0)),                # a port that does not exist
    (25.0, lambda t: t.update(n1_far=float("nan"))),        # NaN termination
    (25.0, lambda t: t.update(far=-60.0)),                  # negative termination
    (-25.0, lambda t: None),                                # negative source resistance
    (float("nan"), lambda t: None),                         # NaN source resistance
    (INF, lambda t: None),                                  # a source behind an open
])
def test_transfer_bad_terminations(rs, change):
    s = _s_pairs(F_AXIS, {("near", "far"): 1.0})
    terms = dict(TERMS_THROUGH)
    change(terms)
    with pytest.raises(ValueError):
        chm.transfer(s, Z0, "near", "far", rs, terms)


# ------------------------------------------------------------------ step_delay, known answers

DT = 0.25e-12         # port_response's default time step: step_delay reports a sample time
F_MAX = 100e9         # port_response's default band


def _lossless_section(name, length_mm, ps_mm, count, cells=8, r_series=0.0):
    """A Section of model/channel.py with no loss and no coupling: a 40 ohm line of per-unit
    L' = z0 ps_mm (ps/mm) and C' = ps_mm / z0, so sqrt(L'C') = ps_mm and sqrt(L'/C') = z0, cut into
    count x cells LC cells of L_0 = L' dl, C_t = C' dl (dl = length / (count cells)). With the
    cells about 0.05 ps the ladder's cutoff 1 / (pi t_d) is some 6 THz, far above port_response's
    100 GHz, so the ladder is an ideal line of delay length sqrt(L'C') there. r_series > 0 with
    length 0 gives a lumped series resistor (its R_dc) instead."""
    lp, cp = Z0 * ps_mm * 1e-12, ps_mm * 1e-12 / Z0
    dl = length_mm / (count * cells)
    l0, ct = lp * dl, cp * dl
    return chm.Section(name=name, count=count, cells=cells, td=math.sqrt(l0 * ct), rdc=r_series,
                       skin=(), l0=l0, ct=ct, cg=ct, cm=0.0, k_ind=0.0, diel=(), scale=1.0,
                       length_mm=length_mm, rac_mm=0.0, tand=0.0, skin_corners=(),
                       diel_corners=())


def _ideal_channel(c_pad=0.0, r_series=0.0):
    """Two lossless 40 ohm segments, 10 mm at 6.3 ps/mm and 5 mm at 8.025 ps/mm: 103.125 ps in all
    (halfway between two samples of 0.25 ps); optionally a series resistor at the near port and
    pads of c_pad at every port."""
    secs = (_lossless_section("a", 10.0, 6.3, 128), _lossless_section("b", 5.0, 8.025, 64))
    if r_series:
        secs = (_lossless_section("r", 0.0, 0.0, 1, cells=1, r_series=r_series),) + secs
    return chm.Channel(name="ideal", sections=secs, c_pad=c_pad, z0=Z0, loss_target_db=0.0,
                       f_loss=8e9)


TAU = 103.125e-12


def _si(x):
    """Sine integral Si(x) = int_0^x sin(u) / u du, by its power series (|x| < 4 here)."""
    term, total, n = x, 0.0, 0
    while abs(term) > 1e-18:
        total += term / (2 * n + 1)
        n += 1
        term *= -x * x / ((2 * n) * (2 * n + 1))
    return total


def _si_inverse(y):
    """x in (-pi, pi), where Si rises monotonically, with Si(x) = y (bisection)."""
    lo, hi = -math.pi, math.pi
    assert _si(lo) < y < _si(hi)
    for _ in range(100):
        mid = 0.5 * (lo + hi)
        lo, hi = (mid, hi) if _si(mid) < y else (lo, mid)
    return 0.5 * (lo + hi)


def _ideal_line_crossing(tau, rs, rt):
    """Half-final crossing at the far end of an ideal 40 ohm line of delay tau (no pads) after a
    1 V step at t = 0 behind rs, far end on rt, by hand. Arrival k (k = 0, 1, ...) comes at
    (2k + 1) tau and adds A_k = z0 / (z0 + rs) (1 + G_t) (G_s G_t)^k (G = (R - z0) / (R + z0));
    the levels tend to the final value rt / (rs + rt). The inverse FFT of port_response keeps only
    f <= 100 GHz, so each arrival is seen as A_k (1/2 + Si(2 pi f_max (t - t_k)) / pi). The first
    arrival whose top passes half the final value crosses it at t_k + x / (2 pi f_max),
    Si(x) / pi = frac - 1/2, frac the share of A_k at which the half-final value lies. Earlier
    arrivals must stay below it by more than their 9 % Gibbs overshoot (checked)."""
    gs, gt = (rs - Z0) / (rs + Z0), (rt - Z0) / (rt + Z0)
    half = 0.5 * rt / (rs + rt)
    level = 0.0
    for k in range(40):
        a = Z0 / (Z0 + rs) * (1 + gt) * (gs * gt) ** k
        if a > 0 and level + a > half:
            frac = (half - level) / a
            assert 0.05 < frac < 0.95, frac
            return (2 * k + 1) * tau + _si_inverse(math.pi * (frac - 0.5)) / (2 * math.pi * F_MAX)
        assert level + 0.09 * abs(a) < half
        level += a
    raise AssertionError("no crossing")


@pytest.mark.parametrize("rs,r_series,rt,arrival", [
    (40.0, 0.0, 60.0, 1),      # matched source: one clean step at tau, crossed at its middle
    (25.0, 0.0, 60.0, 1),      # sources other than 40 ohm: first arrival above half the final
    (60.0, 0.0, 25.0, 1),
    (200.0, 0.0, 1000.0, 3),   # first arrival 0.32 V below half the final 0.417 V: crossed at 3 tau
    (300.0, 0.0, 2000.0, 5),   # crossed at the third arrival, 5 tau
    (2.0, 0.0, 2000.0, 1),     # 1.87 V at tau, 0.24 V at 3 tau: the first crossing counts
    (60.0, 100.0, 100.0, 1),   # 100 ohm R_dc: final 100/260; with 100/160 it would be at 3 tau
])
def test_step_delay_ideal_line_known_answer(rs, r_series, rt, arrival):
    """step_delay of a channel built from the project's Section and Channel classes, lossless and
    uncoupled, two segments of known length and per-unit L and C (103.125 ps = sum of length x
    sqrt(L'C')), no pads: it is the first 0.25 ps sample after the hand-computed crossing of half
    the final value (multiple reflections between rs and rt, each arrival seen through
    port_response's 100 GHz band; see _ideal_line_crossing), within 0.05 ps for the ladder's
    residual dispersion. Covers sources other than 40 ohm, a crossing at the 3rd and 5th arrival,
    a response that crosses and falls back (the first crossing is reported), and the final value
    from dc_gain with a section's R_dc (a series resistor: the line sees rs + R_dc)."""
    ch = _ideal_channel(r_series=r_series)
    assert ch.delay == pytest.approx(TAU, rel=1e-12)
    assert chm.dc_gain(ch, rs, rt) == pytest.approx(rt / (rs + r_series + rt), rel=1e-12)
    want = _ideal_line_crossing(TAU, rs + r_series, rt)
    assert abs(want - arrival * TAU) < 1.5e-12           # the arrival the case names
    d = chm.step_delay(ch, rs, rt)
    assert want - 0.05e-12 <= d <= want + DT + 0.05e-12, (d, want)


def _two_pole_half_time(t1, t2):
    """Time at which the step response of two real poles, 1 - (t1 e^(-t/t1) - t2 e^(-t/t2)) /
    (t1 - t2), reaches one half (bisection)."""
    step = lambda t: 1 - (t1 * math.exp(-t / t1) - t2 * math.exp(-t / t2)) / (t1 - t2)
    lo, hi = 0.0, 10 * (t1 + t2)
    for _ in range(200):
        mid = 0.5 * (lo + hi)
        lo, hi = (mid, hi) if step(mid) < 0.5 else (lo, mid)
    return 0.5 * (lo + hi)


@pytest.mark.parametrize("rt", [25.0, 60.0, 100.0])
def test_step_delay_ideal_line_with_pads(rt):
    """The same lossless 103.125 ps line with 200 fF pads at every port, 40 ohm source: the near
    pad sees rs || z0 = 20 ohm (the launched wave rises with T1 = 4 ps), the far pad z0 || rt
    (T2 = C z0 rt / (z0 + rt)), and the source is matched at DC, so until 3 tau the far end is the
    final value times the two-pole step delayed by tau. step_delay is the first sample after
    tau + t_50 of that step (6 to 8 ps here), within 0.15 ps: the 100 GHz band of port_response
    cuts the two-pole spectrum where it is still 0.1 to 0.2 of its DC value. A missing pad or a
    doubled C would move it by 3 ps or more."""
    c = 200e-15
    ch = _ideal_channel(c_pad=c)
    want = TAU + _two_pole_half_time(c * Z0 / 2, c * Z0 * rt / (Z0 + rt))
    d = chm.step_delay(ch, 40.0, rt)
    assert want - 0.15e-12 <= d <= want + DT + 0.15e-12, (d, want)


def test_step_delay_generated_channels(chans):
    """On the generated channels (40 ohm source, 60 ohm far end): step_delay is later than the
    ladder's high-frequency time of flight, the sum of count x cells x sqrt(L_0 C_t) over the
    sections (nothing arrives before it), and within 4 % of the design delay ch.delay, the sum of
    the sections' cells x t_d with t_d = sqrt(L_eff C_eff) at f_z0. The 4 % is the room for the
    pads' RC at both ends (200 fF on 20 and 24 ohm: about 7 ps at 50 %, 3.7 % of chan_short's
    189 ps) and for the lossy line's dispersion (its high-frequency time of flight is 4 to 5 %
    below ch.delay, its skin-effect tail slows the top of the edge); today chan_short is 2.5 %
    and chan_long 0.5 % late."""
    for ch in chans.values():
        flight = sum(s.count * s.cells * math.sqrt(s.l0 * s.ct) for s in ch.sections)
        d = chm.step_delay(ch, 40.0, 60.0)
        assert flight < d, (ch.name, d, flight)
        assert abs(d / ch.delay - 1.0) < 0.04, (ch.name, d, ch.delay)


# ------------------------------------------------------------------ generated files

def test_regenerate_byte_equal(tmp_path):
    for run in ("a", "b"):
        r = subprocess.run([PY, str(ROOT / "model" / "channel.py"), "--out", str(tmp_path / run)],
                           cwd=ROOT, capture_output=True, text=True)
        assert r.returncode == 0, r.stderr
    for name in ("chan_long.sp", "chan_short.sp"):
        assert filecmp.cmp(tmp_path / "a" / name, tmp_path / "b" / name, shallow=False)
    # the committed copies in channels/ are compared with build/channels by signoff ([[rebuilt]])


def test_generated_header_and_elements():
    for name in ("chan_long", "chan_short"):
        text = (CHANNELS / f"{name}.sp").read_text()
        head = text.splitlines()[:2]
        assert "GENERATED" in head[0] and "`make channels`" in head[0]
        assert ".venv/bin/python model/channel.py --out build/channels" in head[0]
        assert "Do not edit by hand" in head[1]
        assert f".subckt {name} near far n1_near n1_far n2_near n2_far gnd\n" in text
        body = [l for l in text.splitlines() if l and not l.startswith("*")]
        for line in body:
            if line.startswith("."):
                assert line.split()[0] in (".subckt", ".ends"), line
                continue
            assert line[0] in "RLCKX", line              # plain R, L, C, K and instances only
            assert "eq" not in line.lower().split()[1:-1], line
        for word in ("res_scale", "cap_scale", "wire_ff", "ltra", "txl", "cpl"):
            assert word not in text.lower().replace("no value scales with res_scale or cap_scale",
                                                    "")
        assert text.count("Cpad_") == 6 and "200f" in text


def test_cell_delay_small(chans):
    """Every LC cell is 4 ps or less (cutoff 80 GHz, ten times 8 GHz) and a section holds
    cells_per_section of them; a cell's phase delay from its section's Z_sc and Z_oc stays between
    3 and 5 ps over 1..8 GHz."""
    p = chm.load_params()
    for ch in chans.values():
        for sec in ch.sections:
            assert sec.td <= p["cell_ps_max"] * 1e-12 + 1e-18 and p["cell_ps_max"] == 4.0
            assert sec.cells == p["cells_per_section"]
            f = np.linspace(1e9, 8e9, 8)
            td = chm.section_cell_delay(sec, f)
            assert np.all(td < 5e-12) and np.all(td > 3e-12)


def test_equation_count(chans):
    """chan_long holds at most 4000 circuit equations (nodes plus inductor currents) per the
    structure of _section_text: per line, a section's first cell holds 1 + 2 n_skin + n_diel
    nodes and currents beyond the 2 of each LC cell; ngspice's own count is checked in test_ngspice_equation_count."""
    for name, limit in (("chan_long", 4000), ("chan_short", 800)):
        n = sum(sec.count * 3 * (1 + 2 * len(sec.skin) + len(sec.diel) + 2 * sec.cells)
                for sec in chans[name].sections)
        assert n <= limit, (name, n)


def test_fits_follow_sqrt_f_and_f(chans):
    """The fitted skin blocks' resistance follows sqrt(f) and the dielectric branches' conductance
    omega C tan(delta) within 10 % over 0.5..20 GHz (within 25 % at 0.1 GHz, the band's edge);
    corners that the band cannot use (a fitted element not positive) fail."""
    sec = chans["chan_long"].sections[1]
    f = np.geomspace(0.5e9, 20e9, 50)
    r = np.real(chm.skin_impedance(sec.skin, f))
    r8 = np.real(chm.skin_impedance(sec.skin, 8e9))
    assert np.all(np.abs(r / (r8 * np.sqrt(f / 8e9)) - 1) < 0.10)
    g = np.real(chm.dielectric_admittance(sec.diel, f))
    assert np.all(np.abs(g / (2 * np.pi * f * sec.cells * sec.ct * sec.tand) - 1) < 0.10)
    f = np.array([0.1e9])
    assert abs(np.real(chm.skin_impedance(sec.skin, f))[0] / (r8 * np.sqrt(f[0] / 8e9)) - 1) < 0.25
    g = np.real(chm.dielectric_admittance(sec.diel, f))[0]
    assert abs(g / (2 * np.pi * f[0] * sec.cells * sec.ct * sec.tand) - 1) < 0.25
    with pytest.raises(ValueError, match="skin_corners_ghz"):
        chm.skin_blocks(1.0, 8e9, [0.125e9, 1.25e9, 12.5e9, 125e9, 1250e9])


# ------------------------------------------------------------------ parameters

@pytest.mark.parametrize("mutate", [
    lambda p: p.pop("k_cap"),
    lambda p: p.update(k_ind="0.O8"),
    lambda p: p.update(k_ind=True),
    lambda p: p.update(z0_ohm=float("nan")),
    lambda p: p.update(c_pad_ff=-200.0),
    lambda p: p.update(k_cap=0.8),
    lambda p: p.update(kcap=0.08),
    lambda p: p["brd"].pop("tand"),
    lambda p: p["pkg"].update(length_mm="15"),
    lambda p: p.update(skin_corners_ghz=[0.125, 1.25, 61.0]),
    lambda p: p.update(cells_per_section=2.5),
    lambda p: p.update(cells_per_section=0),
    lambda p: p.update(diel_corners_ghz=[1.0]),
])
def test_check_params_rejects(mutate):
    import copy
    p = copy.deepcopy(chm.DEFAULTS)
    mutate(p)
    with pytest.raises(ValueError):
        chm.check_params(p)


def test_params_file_default_equals_builtin(tmp_path):
    assert chm.load_params(CASES / "params_default.toml") == chm.load_params()
    r = subprocess.run([PY, str(ROOT / "model" / "channel.py"), "--params",
                        str(CASES / "params_default.toml"), "--out", str(tmp_path)],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    r = subprocess.run([PY, str(ROOT / "model" / "channel.py"), "--out", str(tmp_path / "builtin")],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    for name in ("chan_long.sp", "chan_short.sp"):
        assert filecmp.cmp(tmp_path / name, tmp_path / "builtin" / name, shallow=False)


@pytest.mark.parametrize("case,word", [
    ("params_missing.toml", "k_cap"),
    ("params_garbled.toml", "k_ind"),
    ("params_misspelled.toml", "lenght_mm"),
    ("params_not_toml.toml", "params_not_toml"),
    ("params_corners.toml", "diel_corners_ghz"),
    ("params_negative.toml", "short_loss_db"),
])
def test_params_file_bad_fails(tmp_path, case, word):
    r = subprocess.run([PY, str(ROOT / "model" / "channel.py"), "--params", str(CASES / case),
                        "--out", str(tmp_path / "out")], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode != 0
    assert word in r.stderr
    assert not (tmp_path / "out").exists()


# ------------------------------------------------------------------ ngspice on the generated files

@pytest.mark.parametrize("name", ["chan_long", "chan_short"])
def test_ngspice_through_loss(tmp_path, chans, name):
    """.ac of the generated subcircuit, 2 V behind 40 ohm so that S21 = V(far), neighbours
    terminated in 40 ohm at both ends: the loss at 8 GHz is within 0.5 dB of its target, and
    |S21| follows the analytic model within 0.01 dB to 20 GHz."""
    deck = f"""ac of {name}
.include {CHANNELS / (name + '.sp')}
Vs src 0 dc 0 ac 2
Rs src near 40
Rl far 0 40
{TERM}X1 near far n1_near n1_far n2_near n2_far 0 {name}
.control
ac lin 81 0 20g
{WRDATA}wrdata ac.txt v(far)
quit
.endc
.end
"""
    d = ngspice(tmp_path, deck, "ac.txt")
    f, s21 = d[:, 0], d[:, 1] + 1j * d[:, 2]
    loss = chm.loss_db_at(f, s21, 8e9)
    assert abs(loss - TARGET_DB[name]) < 0.5, loss
    ref = chm.channel_sparams(chans[name], f, network=False)[:, 1, 0]
    assert np.max(np.abs(20 * np.log10(np.abs(s21) / np.abs(ref)))) < 0.01


def test_ngspice_section_impedance(tmp_path, chans):
    """Each generated section subcircuit's impedance sqrt(Z/Y) with its neighbours quiet, from
    two ngspice .ac runs of one section: Z = V(vi) for 1 A into vi with vo at gnd and the
    neighbours carrying no current (their ends on 1 Gohm); 1/Y = V(vo) for 1 A into vo with vi
    open and the neighbours' output nodes at gnd. |sqrt(Z/Y)| = |sqrt(Z_sc Z_oc)| is 40 ohm within
    5 % over 1..8 GHz, and agrees with section_z0 within 0.1 %; the phase delay of one of its cells,
    Im(atanh(sqrt(Z Y))) / (omega cells), stays below 5 ps and agrees with section_cell_delay."""
    for name in ("chan_long", "chan_short"):
        for sec in {s.name: s for s in chans[name].sections}.values():
            sub = f"{name}_{sec.name}"
            deck = f"""section impedance of {sub}
.include {CHANNELS / (name + '.sp')}
Iz 0 zi dc 0 ac 1
Xz zi 0 za1 za2 zb1 zb2 0 {sub}
Rz1 za1 0 1g
Rz2 za2 0 1g
Rz3 zb1 0 1g
Rz4 zb2 0 1g
Iy 0 yo dc 0 ac 1
Xy yi yo ya1 0 yb1 0 0 {sub}
Ry1 yi 0 1g
Ry2 ya1 0 1g
Ry3 yb1 0 1g
.control
ac lin 29 1g 8g
{WRDATA}wrdata z.txt v(zi) v(yo)
quit
.endc
.end
"""
            d = ngspice(tmp_path, deck, "z.txt")
            f = d[:, 0]
            z = d[:, 1] + 1j * d[:, 2]
            y = 1.0 / (d[:, 3] + 1j * d[:, 4])
            z0 = np.abs(np.sqrt(z / y))
            assert np.all(np.abs(z0 / 40.0 - 1.0) < 0.05), (sub, z0)
            assert np.allclose(z0, np.abs(chm.section_z0(sec, f)), rtol=1e-3), sub
            td = np.imag(np.arctanh(np.sqrt(z * y))) / (2 * np.pi * f * sec.cells)
            assert np.all(td < 5e-12), (sub, td)
            assert np.allclose(td, chm.section_cell_delay(sec, f), rtol=1e-3), sub


def test_ngspice_equation_count(tmp_path):
    """ngspice's own count of circuit equations (`rusage equations`) for chan_long with its
    ports terminated: at most 4000 for the channel (the deck adds one source node and one
    branch). The channel held 13,446 before its loss networks were lumped once a section."""
    deck = f"""equations of chan_long
.include {CHANNELS / 'chan_long.sp'}
Vs src 0 dc 0
Rs src near 40
Rl far 0 40
{TERM}X1 near far n1_near n1_far n2_near n2_far 0 chan_long
.control
op
rusage equations
quit
.endc
.end
"""
    exe = shutil.which("ngspice")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "deck.sp").write_text(deck)
    r = subprocess.run([exe, "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    counts = [int(l.split("=")[1]) for l in r.stdout.splitlines() if "Circuit Equations" in l]
    assert counts and counts[-1] - 2 <= 4000, counts


def _tran_deck(name, sources, probes, t_stop):
    return f"""transient of {name}
.include {CHANNELS / (name + '.sp')}
{sources}X1 near far n1_near n1_far n2_near n2_far 0 {name}
.control
tran 1p {t_stop} 0 1p
linearize {probes}
{WRDATA}wrdata tr.txt {probes}
quit
.endc
.end
"""


@pytest.mark.parametrize("name", ["chan_long", "chan_short"])
def test_ngspice_pulse_matches_fft(tmp_path, chans, name):
    """One 62.5 ps pulse (1 V, 5 ps edges) through 40 ohm into `near`, `far` on 40 ohm: the ngspice
    transient of the generated file agrees with the inverse FFT of the analytic S21 within 5 % of
    the main cursor at every time point, and the main cursors fall within 2.5 ps (a flat top) of each other."""
    ch = chans[name]
    t_stop = f"{(ch.delay + 0.6e-9) * 1e12:.0f}p"
    src = f"Vs src 0 pulse(0 1 20p 5p 5p {UI * 1e12 - 5:g}p 100n)\nRs src near 40\nRl far 0 40\n"
    d = ngspice(tmp_path, _tran_deck(name, src + TERM, "v(far)", t_stop), "tr.txt")
    t, v = d[:, 0], d[:, 1]
    tf, vf = chm.pulse_response(ch, UI, 40.0, 40.0, edge=5e-12, t0=20e-12 + 2.5e-12 + UI / 2)
    tm, vm = chm.main_cursor(t, v)
    tmf, vmf = chm.main_cursor(tf, vf)
    assert vm > 0.1
    assert abs(tm - tmf) <= 2.5e-12
    assert np.max(np.abs(v - np.interp(t, tf, vf))) < 0.05 * vm


@pytest.mark.parametrize("name", ["chan_long", "chan_short"])
def test_ngspice_crosstalk_sign(tmp_path, chans, name):
    """A rising 1 V step (20 ps edge) behind 40 ohm on neighbour 1's near end, every other port on
    40 ohm: near-end crosstalk on the victim is positive, larger than 5 mV and than three times its
    opposite excursion; with k_C = k_L (a homogeneous line) the far-end crosstalk is under a third
    of the near end's peak (the residue of the loss and the pads; about 36 mV with the old
    C_m / C_g normalisation against 19 mV of near end); both ends lie within 10 % of the near end's peak of the inverse FFT of
    the analytic model."""
    ch = chans[name]
    t_stop = f"{(ch.delay + 0.4e-9) * 1e12:.0f}p"
    src = ("Va src 0 pulse(0 1 20p 20p 20p 100n 200n)\nRa src n1_near 40\nRt1 n1_far 0 40\n"
           "Rt3 n2_near 0 40\nRt4 n2_far 0 40\nRv1 near 0 40\nRv2 far 0 40\n")
    d = ngspice(tmp_path, _tran_deck(name, src, "v(near) v(far)", t_stop), "tr.txt")
    t, nxt, fxt = d[:, 0], d[:, 1], d[:, 2]
    assert nxt.max() > 5e-3 and nxt.max() > 3 * max(0.0, -nxt.min())      # NEXT positive
    assert np.max(np.abs(fxt)) < nxt.max() / 3                            # FEXT small
    terms = {p: ch.z0 for p in chm.PORTS}
    # a pulse of 6 ns is a step over the record; its centre t0 puts the rising edge at 20..40 ps
    for out, meas in (("near", nxt), ("far", fxt)):
        tf, vf = chm.port_response(ch, "n1_near", out, 40.0, terms, ui=6e-9, edge=20e-12,
                                   t0=30e-12 + 3e-9)
        ref = np.interp(t, tf, vf)
        assert np.max(np.abs(meas - ref)) < 0.10 * nxt.max(), out


def test_coupling_is_normalised_to_the_self_capacitance():
    """k_cap is C_m over the line's self capacitance C_t = C_g + 2 C_m (the field's
    C_12 / sqrt(C_11 C_22)), not over C_g: every section of both channels has C_m = k_cap C_t and
    C_g + 2 C_m = C_t; with k_cap = 0.06 the mutual is 0.06 C_t, not 0.06 C_g."""
    for ch in chm.design_channels().values():
        for sec in ch.sections:
            assert sec.cm / sec.ct == pytest.approx(0.08, rel=1e-4)
            assert (sec.cg + 2 * sec.cm) / sec.ct == pytest.approx(1.0, rel=1e-4)
    p = copy.deepcopy(chm.DEFAULTS)
    p["k_cap"] = 0.06
    for ch in chm.design_channels(p).values():
        sec = ch.sections[0]
        assert sec.cm / sec.ct == pytest.approx(0.06, rel=1e-4)
        assert sec.cm / sec.cg == pytest.approx(0.06 / 0.88, rel=1e-4)


def test_far_end_crosstalk_follows_the_imbalance():
    """Far-end crosstalk goes with k_C - k_L: on chan_long (analytic model, a 20 ps rising step of
    1 V behind 40 ohm on neighbour 1, its first 3 ns) k_C = k_L gives under 7 mV at the victim's
    far end, k_C = 0.069 (the old C_m / C_g = 0.08) a negative lobe beyond 30 mV, and k_C = 0.09
    a positive one beyond 20 mV, each over three times its opposite excursion."""
    terms = {p: 40.0 for p in chm.PORTS}
    peaks = {}
    for k in (0.08, 0.069, 0.09):
        p = copy.deepcopy(chm.DEFAULTS)
        p["k_cap"] = k
        ch = chm.design_channels(p)["chan_long"]
        t, v = chm.port_response(ch, "n1_near", "far", 40.0, terms, ui=6e-9, edge=20e-12,
                                 t0=30e-12 + 3e-9)
        v = v[t < 3e-9]             # the rising edge's response; the falling edge comes at 6 ns
        peaks[k] = (v.min(), v.max())
    assert max(-peaks[0.08][0], peaks[0.08][1]) < 7e-3
    assert peaks[0.069][0] < -30e-3 and -peaks[0.069][0] > 3 * max(0.0, peaks[0.069][1])
    assert peaks[0.09][1] > 20e-3 and peaks[0.09][1] > 3 * max(0.0, -peaks[0.09][0])


def test_step_delay_fails_without_a_final_value_or_a_crossing(monkeypatch):
    """An open far end has no finite final value, and a response that never reaches half of it
    has no delay: both fail instead of reading 0."""
    ch = _ideal_channel()
    with pytest.raises(ValueError):
        chm.step_delay(ch, 40.0, math.inf)
    t = np.arange(0, 1e-9, 0.25e-12)
    monkeypatch.setattr(chm, "port_response", lambda *a, **k: (t, np.zeros_like(t)))
    with pytest.raises(ValueError):
        chm.step_delay(ch, 40.0, 40.0)
