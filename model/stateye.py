#!/usr/bin/env python3
"""The lane's eye from its block runs: deterministic (a given pattern at given strobes) and
statistical (random data, Gaussian noise and jitter, to an estimated BER).

Superposition with edge responses. A POD driver is not linear: its pull-up and pull-down legs
differ, so a rising and a falling edge at the pad differ in shape, and the sum of one-UI pulses
of a linear model misses that. The model therefore adds one response per bit change: the pad's
measured response to a rising step of the cursor input (``rise``) where the bit goes 0 -> 1, to a
falling step (``fall``) where it goes 1 -> 0, and nothing where the bit repeats:

    v(t) = base + sum_k [b_k > b_(k-1)] rise_p(t - T_k,p) + [b_k < b_(k-1)] fall_p(t - T_k,p)

summed over the cursor paths p (dm, dpost, and dpre where a pre tap is set: the change of bit k
reaches the pad through dm at boundary k, through dpost one UI later and dpre one UI earlier,
model/blocks.py), with T_k,p the time of that change at the path's input. ``base`` is the pad with
every cursor input low. A step that is not followed by another holds its final value. The block
runs carry no slice on the pre tap, so their responses hold the dm and dpost paths; a pre tap is
the dpost path's steps on the dpre input's timing (`with_pre_tap`). The neighbours' coupling is linear in their source (the
channel is linear and the victim's terminations hold still): each neighbour adds sum_m a_m x(t -
t_m) over its bits a_m with its measured one-UI coupling pulse x.

Statistical eye (`ber_curve`, `stat_eye`). At a sampling time u after the boundary of bit 0, the
sample is v = base + sum_j g_j(b_j, b_(j-1)) + crosstalk, where g_j is the change of bit j's
response at u - j UI. The bits are independent and equally likely, so the distribution of v given
b_0 follows from a chain over j that keeps, for each value of the latest bit, the distribution of
the partial sum (a Markov chain on one bit of state: exact for this model, no pattern is left out
and none is counted twice). Each neighbour's crosstalk is the sum of independent two-point terms
and is convolved in. Gaussian noise (sigma_v) enters through Q: the error probability of a sample
of a one at level x is Q((x - v_th) / sigma_v), of a zero Q((v_th - x) / sigma_v), and the BER at u
is half their sum. Random jitter (sigma_t) moves the sampling instant: BER_j(u) = integral
BER(u - x) phi(x / sigma_t) dx / sigma_t, the bathtub convolved with the jitter's density. The eye
width at a target BER is the width of the region around the eye centre where BER_j <= target.
Peak distortion (`peak_distortion`) is the same chain in (min, +) algebra: the least one and the
greatest zero over every pattern, with the pattern that gives each, which the deterministic
superposition (`pattern_value`) must reproduce: the check of the chain against the waveform sum.

Units: seconds, volts. A response is an array on a uniform grid of step dt, its first sample at
tau = -pre (before the input's 50 % crossing).
"""
import math
import sys
import pathlib
from dataclasses import dataclass, field

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "benches"))
import lanemeas as lm  # noqa: E402

UI = 62.5e-12
SIGMA_V = 2e-3          # rms noise at the slicer input (the specification's assumption)
SIGMA_T = 0.6e-12       # rms random jitter of the sampling instant
BER_TARGET = 1e-12


def q_inv(p):
    """x with Q(x) = p (Q the Gaussian tail), by bisection on erfc (0 < p < 0.5)."""
    if not 0 < p < 0.5:
        raise ValueError(f"q_inv: p must lie in (0, 0.5), got {p!r}")
    lo, hi = 0.0, 40.0
    for _ in range(200):
        mid = 0.5 * (lo + hi)
        if 0.5 * math.erfc(mid / math.sqrt(2)) > p:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


def q_func(x):
    """Q(x) = P(N(0,1) > x), elementwise."""
    from scipy.special import erfc
    return 0.5 * erfc(np.asarray(x, dtype=float) / math.sqrt(2))


@dataclass
class Path:
    """One cursor path's edge responses at the slicer input.

    rise, fall: the responses to a rising and a falling step of the path's input; lag: the boundary, in UIs after bit
    k's own, at which bit k's change reaches this path (dm 0, dpost +1, dpre -1); offsets: the
    change's time at the path's input after t0 + boundary * UI, keyed 'even_rise', 'even_fall',
    'odd_rise', 'odd_fall' (parity of the boundary), or empty for none."""
    rise: np.ndarray
    fall: np.ndarray
    lag: int
    offsets: dict = field(default_factory=dict)

    def offset(self, boundary, rising):
        if not self.offsets:
            return 0.0
        key = f"{'even' if boundary % 2 == 0 else 'odd'}_{'rise' if rising else 'fall'}"
        return self.offsets[key]

    def mean_offset(self, rising):
        if not self.offsets:
            return 0.0
        d = "rise" if rising else "fall"
        return 0.5 * (self.offsets[f"even_{d}"] + self.offsets[f"odd_{d}"])


@dataclass
class Responses:
    """Everything the eye needs: the paths, the level with every input low, the neighbours.

    dt, pre: the response grid (tau = -pre + i dt); base: the slicer-input level with every
    cursor input low (pad minus Vref, or the pad: the caller's choice, kept throughout);
    t0: the time at which bit 0 starts on dm (the lane's frame); xt: the neighbours, each either
    a (one-UI pulse array, the time its bit 0 starts in the same frame) of a linear neighbour or a
    model/xtalk.py Neighbour (launched as the victim: edge responses through cursor paths); None
    when there are no neighbours' runs (an eye with crosstalk then fails)."""
    dt: float
    pre: float
    base: float
    paths: list
    t0: float = 0.0
    xt: list = field(default_factory=list)

    def __post_init__(self):
        check_responses(self)


def _array(x, what):
    a = np.asarray(x, dtype=float)
    if a.ndim != 1 or a.size < 4 or not np.all(np.isfinite(a)):
        raise ValueError(f"{what}: needs a finite 1-D array of at least 4 samples")
    return a


def check_responses(r):
    """Raise ValueError unless the responses are usable: a positive grid, finite arrays of equal
    length, at least one path, every path's rising step ending above zero and its falling step
    below zero for the main path (lag 0), and offsets, where given, for all four kinds."""
    if not (r.dt > 0 and r.pre >= 0 and math.isfinite(r.base)):
        raise ValueError("responses: dt must be positive, pre not negative, base finite")
    if not r.paths:
        raise ValueError("responses: no cursor path")
    n = None
    for p in r.paths:
        p.rise = _array(p.rise, "rise")
        p.fall = _array(p.fall, "fall")
        if p.rise.size != p.fall.size or (n is not None and p.rise.size != n):
            raise ValueError("responses: every response must have the same length")
        n = p.rise.size
        if p.offsets and set(p.offsets) - {"spread"} != {"even_rise", "even_fall", "odd_rise", "odd_fall"}:
            raise ValueError(f"responses: offsets need even/odd rise/fall, got {sorted(p.offsets)}")
    main = [p for p in r.paths if p.lag == 0]
    if len(main) != 1:
        raise ValueError("responses: exactly one path must have lag 0 (the main cursor)")
    m = main[0]
    if not (m.rise[-1] > 0 and m.fall[-1] < 0):
        raise ValueError("responses: the main path's rising step must end above zero and its "
                         "falling step below (a swapped sign or edge)")
    for item in (r.xt or []):
        if isinstance(item, tuple):
            if _array(item[0], "crosstalk pulse").size != n:
                raise ValueError("responses: a crosstalk pulse differs in length")
            continue
        for p in item.paths:
            p.rise, p.fall = _array(p.rise, "neighbour rise"), _array(p.fall, "neighbour fall")
            if p.rise.size != n or p.fall.size != n:
                raise ValueError("responses: a neighbour's response differs in length")


def _resp_at(r, a, tau):
    """A response a (on r's grid) at times tau: 0 before its record, its last value after."""
    grid = -r.pre + np.arange(a.size) * r.dt
    return np.interp(tau, grid, a, left=0.0, right=a[-1])


def _pulse_at(r, a, tau):
    """A pulse (on r's grid) at times tau: 0 outside its record."""
    grid = -r.pre + np.arange(a.size) * r.dt
    return np.interp(tau, grid, a, left=0.0, right=0.0)


def span(r):
    """Length of the responses' record, s."""
    return r.paths[0].rise.size * r.dt


def high_level(r):
    """The settled level after a long run of ones: base plus every path's rising step's end."""
    return r.base + sum(p.rise[-1] for p in r.paths)


# ---------------------------------------------------------------------------------------------
# Deterministic: a pattern's waveform

def edge_sum(paths, b, t, t0, pre, dt, v0=0.0, grid=None, shift=0.0):
    """v0 plus each change of the bits b (0/1 array; bit k starts on dm at t0 + k UI) through every
    path at its own time (the path's lag and offsets): the rising response where a bit goes 0 to 1,
    the falling where it goes 1 to 0, each on a grid of step dt from -pre (or on `grid`, the
    responses' own time axis, when given), 0 before its record and its last value after; the first
    bit is taken as held before the stream; shift moves every edge (a neighbour's skew). The
    victim's waveform, each neighbour's in the model
    (model/xtalk.py) and the lane's neighbour sources (benches/lane.py) are this sum."""
    v = np.full(t.shape, float(v0))
    if b[0] == 1:
        v += sum(p.rise[-1] for p in paths)
    for k in np.flatnonzero(b[1:] != b[:-1]) + 1:
        rising = bool(b[k] > b[k - 1])
        for p in paths:
            j = k + p.lag
            a = p.rise if rising else p.fall
            tau = t - (t0 + j * UI + p.offset(j, rising) + shift)
            sel = tau > -pre
            g = grid if grid is not None else -pre + np.arange(a.size) * dt
            v[sel] += np.interp(tau[sel], g, a, left=0.0, right=a[-1])
    return v


def waveform(r, bits, t, neighbour_bits=()):
    """The slicer-input waveform at times t (an array) for the bit stream `bits` (bit k starts on
    dm at r.t0 + k UI): base, plus each bit change's edge response through every path at its own
    time (the path's lag and offsets), plus each neighbour's bits (neighbour_bits[i] the bits of
    r.xt[i]) times its coupling pulse. The stream's first bit is taken as held before it."""
    b = lm._bits(bits, "bits")
    t = np.asarray(t, dtype=float)
    v = edge_sum(r.paths, b, t, r.t0, r.pre, r.dt, v0=r.base)
    if len(neighbour_bits) and r.xt is None:
        raise ValueError("waveform: neighbours' bits given, but no neighbours' runs")
    if len(neighbour_bits) != len(r.xt or []) and len(neighbour_bits) != 0:
        raise ValueError("waveform: give bits for every neighbour or none")
    for item, nb in zip(r.xt or [], neighbour_bits):
        if not isinstance(item, tuple):
            import xtalk
            v += xtalk.neighbour_waveform(item, nb, t, r.pre, span(r))
            continue
        x, tn = item
        nb = lm._bits(nb, "neighbour bits")
        for m in np.flatnonzero(nb == 1):
            tau = t - (tn + m * UI)
            sel = (tau > -r.pre) & (tau < span(r) - r.pre)
            v[sel] += _pulse_at(r, x, tau[sel])
    return v


def lane_eye(r, sent, strobes, first, count, max_shift, neighbour_bits=(), t_step=0.5e-12):
    """The model's eye height at the lane's own pattern and strobes.

    `sent` are the lane's sent bits (bit k starts on dm at r.t0 + k UI, the lane's frame),
    `strobes` the lane's measured sampling instants (both slicers' merged, in time order),
    first / count / max_shift as the lane passes them to lanemeas.strobe_eye; neighbour_bits the
    neighbours' bits (the lane's own, in r.xt's order) or () to leave crosstalk out. The model's
    waveform is built on a grid of t_step and measured by lanemeas.strobe_eye itself, so model
    and lane are read by the same code. Returns strobe_eye's dict."""
    s = np.asarray(strobes, dtype=float)
    if s.size < 2:
        raise ValueError("lane_eye: needs the strobes")
    t = np.arange(0.0, float(s.max()) + 2 * UI, t_step)
    v = waveform(r, sent, t, neighbour_bits)
    return lm.strobe_eye(t, v, s, sent, first, count, max_shift, UI)


def pattern_value(r, bits, u, j0):
    """The sample at u after the start of bit j0 of `bits` (no neighbours), by direct
    superposition in the stat eye's timing (each path at its mean offset of the direction, no
    parity): used to check the chain's extremes against the waveform sum."""
    b = lm._bits(bits, "bits")
    v = r.base + (sum(p.rise[-1] for p in r.paths) if b[0] == 1 else 0.0)
    for k in np.flatnonzero(b[1:] != b[:-1]) + 1:
        rising = bool(b[k] > b[k - 1])
        for p in r.paths:
            tau = u - ((k - j0) + p.lag) * UI - p.mean_offset(rising)
            v += float(_resp_at(r, p.rise if rising else p.fall, np.array([tau]))[0])
    return v


# ---------------------------------------------------------------------------------------------
# Statistical

def _edge_tables(r, u):
    """For sampling times u (after bit 0's start), the bit indices j that matter and the rise and
    fall contributions R[j], F[j] (arrays over u): the change of bit j seen at u."""
    u = np.asarray(u, dtype=float)
    L = span(r) - r.pre
    lag_lo = min(p.lag for p in r.paths)
    lag_hi = max(p.lag for p in r.paths)
    j_max = int(math.floor((u.max() + r.pre) / UI)) - lag_lo + 1
    j_min = int(math.floor((u.min() - L) / UI)) - lag_hi - 1
    js = np.arange(j_min, j_max + 1)
    R = np.zeros((js.size, u.size))
    F = np.zeros((js.size, u.size))
    for i, j in enumerate(js):
        for p in r.paths:
            R[i] += _resp_at(r, p.rise, u - (j + p.lag) * UI - p.mean_offset(True))
            F[i] += _resp_at(r, p.fall, u - (j + p.lag) * UI - p.mean_offset(False))
    return js, R, F


def _shift_add(out, P, s, dv, w):
    """out += w * P with row i moved up by s[i] / dv bins (linear between bins; mass moved past
    either end of the grid is dropped, which `distributions` detects)."""
    x = np.asarray(s, dtype=float) / dv
    if not np.any(x):
        out += w * P
        return
    k = np.floor(x).astype(int)
    f = x - k
    n = P.shape[1]
    for i in range(P.shape[0]):
        for kk, ff in ((k[i], w * (1.0 - f[i])), (k[i] + 1, w * f[i])):
            if ff == 0.0 or abs(kk) >= n:
                continue
            if kk >= 0:
                out[i, kk:] += ff * P[i, :n - kk]
            else:
                out[i, :n + kk] += ff * P[i, -kk:]


def extremes(r, u):
    """The least and the greatest sample over every pattern at each u (arrays; no noise or
    crosstalk): the chain of `distributions` in (min, +) and (max, +) over both values of bit 0."""
    u = np.atleast_1d(np.asarray(u, dtype=float))
    js, R, F = _edge_tables(r, u)
    hi = high_level(r)
    lo_best = [np.full(u.size, r.base), np.full(u.size, hi)]
    hi_best = [np.full(u.size, r.base), np.full(u.size, hi)]
    for jj in range(js.size):
        g = {(0, 0): 0.0, (1, 1): 0.0, (1, 0): R[jj], (0, 1): F[jj]}
        lo_best = [np.minimum(lo_best[0] + g[(b, 0)], lo_best[1] + g[(b, 1)]) for b in (0, 1)]
        hi_best = [np.maximum(hi_best[0] + g[(b, 0)], hi_best[1] + g[(b, 1)]) for b in (0, 1)]
    return np.minimum(*lo_best), np.maximum(*hi_best)


# A neighbour's coupling term below this (V, at any u) joins the noise as a Gaussian of its own
# variance (a two-point term of +-g/2 about its mean g/2); larger terms are convolved exactly.
XT_EXACT_V = 1e-3


# A far bit whose pulse cursor and edge asymmetry stay below this (V, at every u) joins the
# noise as a Gaussian of its own variance (see `distributions`); nearer bits are in the chain.
ISI_EXACT_V = 0.25e-3


def _pulse_tables(js, R, F):
    """The chain's terms in pulse form. With s = (R - F) / 2 and a = (R + F) / 2 (the symmetric
    step and the edges' asymmetry) a bit change adds (b_j - b_(j-1)) s_j + |b_j - b_(j-1)| a_j,
    and summing by parts, sum_j (b_j - b_(j-1)) s_j = sum_j b_j (s_j - s_(j+1)) (the first state's
    level cancels the first step's end, the last step has not started). So bit j adds b_j p_j +
    |b_j - b_(j-1)| a_j, p_j = s_j - s_(j+1) its pulse cursor: small terms for the far bits,
    where the steps themselves are not. Returns (p, a), arrays like R."""
    S = 0.5 * (R - F)
    A = 0.5 * (R + F)
    Pc = S - np.vstack([S[1:], np.zeros((1, S.shape[1]))])
    return Pc, A


def distributions(r, u, dv=0.25e-3, crosstalk=True, isi_exact_v=ISI_EXACT_V):
    """The distribution of the sample at each u given b_0 = 1 and given b_0 = 0.

    The chain runs in pulse form (`_pulse_tables`): the state is the latest bit, and bit j adds
    b_j p_j + |b_j - b_(j-1)| a_j. The far bits before the first one whose terms reach
    isi_exact_v enter as a Gaussian: their terms are uncorrelated for independent fair bits
    (b_j, |b_j - b_(j-1)| and |b_(j+1) - b_j| are pairwise independent), so their sum has mean
    sum (p_j + a_j) / 2 and variance sum (p_j^2 + a_j^2) / 4. Each neighbour's coupling terms
    above XT_EXACT_V are convolved in, the smaller ones join the Gaussian likewise.
    Returns (v grid, P1, P0, g_mean, g_var): P arrays of shape (len(u), len(v)) summing to 1 a
    row, and the Gaussian part's mean and variance at each u, which the caller adds to the noise.
    The grid spans `extremes` and the large terms with a bin a step of margin for the linear
    split's spread; mass that leaves it raises."""
    u = np.atleast_1d(np.asarray(u, dtype=float))
    js, R, F = _edge_tables(r, u)
    Pc, A = _pulse_tables(js, R, F)
    big = np.flatnonzero((np.abs(Pc).max(axis=1) >= isi_exact_v) | (np.abs(A).max(axis=1) >= isi_exact_v))
    k0 = int(big[0]) if big.size else int(np.flatnonzero(js == 0)[0])
    k0 = min(k0, int(np.flatnonzero(js == 0)[0]))
    g_mean = 0.5 * (Pc[:k0] + A[:k0]).sum(axis=0)
    g_var = 0.25 * (Pc[:k0] ** 2 + A[:k0] ** 2).sum(axis=0)
    terms, launched = [], []
    if crosstalk and r.xt is None:
        raise ValueError("distributions: no neighbours' runs, so no eye with crosstalk")
    if crosstalk:
        for item in r.xt:
            if not isinstance(item, tuple):
                launched.append(item)          # a neighbour launched as the victim (xtalk.py)
                continue
            x, tn = item
            phase = tn - r.t0
            m_lo = int(math.floor((u.min() - phase - span(r)) / UI)) - 1
            m_hi = int(math.ceil((u.max() - phase + r.pre) / UI)) + 1
            for m in range(m_lo, m_hi + 1):
                g = _pulse_at(r, x, u - phase - m * UI)
                if np.abs(g).max() >= XT_EXACT_V:
                    terms.append(g)
                else:
                    g_mean += 0.5 * g
                    g_var += 0.25 * g * g
    # the chain's range: its own terms' extremes (both bit values at every step)
    lo_c = np.full(u.size, r.base)
    hi_c = np.full(u.size, r.base)
    for k in range(k0, js.size):
        inc = np.stack([np.zeros(u.size), A[k], Pc[k], Pc[k] + A[k]])    # the four bit pairs
        lo_c += inc.min(axis=0)
        hi_c += inc.max(axis=0)
    steps = js.size - k0 + len(terms) + 4
    lo_v = float(lo_c.min()) - sum(np.abs(g).max() for g in terms) - steps * dv
    hi_v = float(hi_c.max()) + sum(np.abs(g).max() for g in terms) + steps * dv
    v = lo_v + np.arange(int((hi_v - lo_v) / dv) + 2) * dv
    xb = (r.base - lo_v) / dv                  # the start level, split between its two bins
    i_base = int(math.floor(xb))
    f_base = xb - i_base
    out = {}
    for c in (0, 1):
        P = [np.zeros((u.size, v.size)), np.zeros((u.size, v.size))]
        for b in (0, 1):
            P[b][:, i_base] = 0.5 * (1.0 - f_base)
            P[b][:, i_base + 1] = 0.5 * f_base
        for k in range(k0, js.size):
            j = js[k]
            N = [np.zeros_like(P[0]), np.zeros_like(P[0])]
            for b in (0, 1):
                w = (1.0 if b == c else 0.0) if j == 0 else 0.5
                if w == 0:
                    continue
                for bp in (0, 1):
                    g = b * Pc[k] + (A[k] if b != bp else 0.0)
                    _shift_add(N[b], P[bp], g, dv, w)
            P = N
        tot = P[0] + P[1]
        for g in terms:
            N = 0.5 * tot
            _shift_add(N, tot, g, dv, 0.5)
            tot = N
        mass = tot.sum(axis=1)
        if np.any(np.abs(mass - 1.0) > 1e-9):
            raise ValueError(f"distributions: probability mass {mass.min():.12f} left the grid")
        out[c] = tot
    if launched:
        # each launched neighbour's own distribution at its phase, convolved in (model/xtalk.py)
        import xtalk
        for nb in launched:
            nv0, D, ngm, ngv = xtalk.neighbour_dist(nb.paths, r.dt, r.pre, u - (nb.t0 - r.t0), dv)
            out = {c: xtalk.convolve_rows(out[c], D) for c in (0, 1)}
            v = v[0] + nv0 + np.arange(out[1].shape[1]) * dv
            g_mean = g_mean + ngm
            g_var = g_var + ngv
    return v, out[1], out[0], g_mean, g_var


def ber_curve(r, u, v_th, sigma_v=SIGMA_V, sigma_t=SIGMA_T, dv=0.25e-3, crosstalk=True,
              fine=0.1e-12):
    """BER against the sampling time u (a uniform grid) at threshold v_th.

    At each u the error probability of each level (`distributions`) through Q with the noise's
    sigma_v and the small coupling terms' spread; then, on a grid of `fine` (log10 BER linear
    between the points of u), the jitter's Gaussian density convolved along u, the bathtub
    returned on u again. The grid must reach 9 sigma_t past the region of interest.
    Returns (ber before jitter, ber with jitter), arrays on u."""
    u = np.asarray(u, dtype=float)
    if u.size < 3:
        raise ValueError("ber_curve: needs a grid of u")
    du = u[1] - u[0]
    if du <= 0 or np.any(np.abs(np.diff(u) - du) > 1e-6 * du):
        raise ValueError("ber_curve: u must be a uniform increasing grid")
    if not sigma_v > 0 or sigma_t < 0:
        raise ValueError("ber_curve: sigma_v must be positive, sigma_t not negative")
    v, P1, P0, xm, xv = distributions(r, u, dv, crosstalk)
    ber = ber_of(v, P1, P0, xm, xv, v_th, sigma_v)
    return ber, jittered(u, ber, sigma_t, fine)


def ber_of(v, P1, P0, xm, xv, v_th, sigma_v=SIGMA_V):
    """The BER at each row of `distributions`' output at threshold v_th: half the sum of a one's
    and a zero's error probabilities through Q with sigma_v and the Gaussian part's spread xv (its
    mean xm added to the levels)."""
    sig = np.sqrt(sigma_v ** 2 + xv)[:, None]
    e1 = q_func((v[None, :] + xm[:, None] - v_th) / sig)       # a one at level v read as a zero
    e0 = q_func((v_th - v[None, :] - xm[:, None]) / sig)
    return 0.5 * ((P1 * e1).sum(axis=1) + (P0 * e0).sum(axis=1))


def jittered(u, ber, sigma_t=SIGMA_T, fine=0.1e-12):
    """The bathtub `ber` on the uniform grid u with random jitter of sigma_t convolved along u (on
    a grid of `fine`, log10 BER linear between the points of u), returned on u."""
    if sigma_t == 0:
        return np.asarray(ber, dtype=float).copy()
    uf = np.arange(u[0], u[-1] + fine / 2, fine)
    lf = np.interp(uf, u, np.log10(np.maximum(ber, 1e-300)))
    bf = 10.0 ** lf
    n = int(math.ceil(9 * sigma_t / fine))       # Q(9) ~ 1e-19: the kernel reaches past 1e-12
    x = np.arange(-n, n + 1) * fine
    k = np.exp(-0.5 * (x / sigma_t) ** 2)
    k /= k.sum()
    pad = np.concatenate([np.full(n, bf[0]), bf, np.full(n, bf[-1])])
    bj = np.convolve(pad, k, mode="valid")
    return 10.0 ** np.interp(u, uf, np.log10(np.maximum(bj, 1e-300)))


def eye_width(u, ber, target=BER_TARGET):
    """Width of the region around the least BER where ber <= target, with its edges placed by
    linear interpolation of log10(ber) between grid points. 0 when no point meets the target.
    Raises when the open region reaches the grid's end (the grid is too short to see the edge).
    Returns (width, left edge, right edge, centre)."""
    u = np.asarray(u, dtype=float)
    b = np.asarray(ber, dtype=float)
    if u.shape != b.shape or u.size < 3:
        raise ValueError("eye_width: u and ber must be arrays of one length")
    ok = b <= target
    if not ok.any():
        return 0.0, None, None, float(u[int(np.argmin(b))])
    i = int(np.argmin(b))
    lo = i
    while lo > 0 and ok[lo - 1]:
        lo -= 1
    hi = i
    while hi < u.size - 1 and ok[hi + 1]:
        hi += 1
    if lo == 0 or hi == u.size - 1:
        raise ValueError("eye_width: the open region reaches the end of the grid")
    lg = np.log10(np.maximum(b, 1e-300))
    lt = math.log10(target)

    def edge(a, c):
        return u[a] + (lt - lg[a]) / (lg[c] - lg[a]) * (u[c] - u[a])
    left = edge(lo - 1, lo)
    right = edge(hi, hi + 1)
    return float(right - left), float(left), float(right), float(0.5 * (left + right))


def vertical(r, u0, target=BER_TARGET, sigma_v=SIGMA_V, dv=0.25e-3, crosstalk=True):
    """The vertical eye at sampling time u0: (least one, greatest zero) at which each level's
    error probability reaches `target`: the one side's lowest threshold g with P(V1 + n < g) <=
    target, the zero side's highest with P(V0 + n > g) <= target. Their mean is the threshold at
    the eye's vertical centre and their difference the eye height at that BER (negative: closed)."""
    v, P1, P0, xm, xv = distributions(r, np.array([float(u0)]), dv, crosstalk)
    return vertical_of(v, P1[0], P0[0], xm[0], xv[0], target, sigma_v, dv)


def vertical_of(v, p1, p0, xm, xv, target=BER_TARGET, sigma_v=SIGMA_V, dv=0.25e-3):
    """`vertical` from one row of `distributions`' output (p1, p0 on the grid v, the Gaussian
    part's mean xm and variance xv).

    On the threshold grid g_k = v[0] - 10 sig + k dv / 2 (up to v[-1] + 10 sig), a one is read
    below g with probability f1(g) = sum_j p1_j Q((v_j + xm - g) / sig), which rises with g, and a
    zero above g with f0(g) = sum_j p0_j Q((g - v_j - xm) / sig), which falls with g. The top is
    the last g_k with f1 <= target and the bottom the first with f0 <= target (the grid's first
    and last point when there is none); each is found by bisection on k, f evaluated at O(log K)
    thresholds rather than at every one of the K."""
    sig = math.sqrt(sigma_v ** 2 + xv)
    grid = np.arange(v[0] - 10 * sig, v[-1] + 10 * sig, dv / 2)
    vv = v + xm
    p1 = np.asarray(p1, dtype=float)
    p0 = np.asarray(p0, dtype=float)

    def f1(k):
        return float(q_func((vv - grid[k]) / sig) @ p1)      # a one read below g_k

    def f0(k):
        return float(q_func((grid[k] - vv) / sig) @ p0)      # a zero read above g_k

    def last_true(ok, n):
        """The last k in 0..n-1 with ok(k), ok true on a prefix; -1 when ok(0) is false."""
        if not ok(0):
            return -1
        lo, hi = 0, n - 1
        if ok(hi):
            return hi
        while hi - lo > 1:             # ok(lo), not ok(hi)
            mid = (lo + hi) // 2
            if ok(mid):
                lo = mid
            else:
                hi = mid
        return lo

    n = grid.size
    k1 = last_true(lambda k: f1(k) <= target, n)
    # f0 <= target on a suffix: the first such k is one past the last k where it fails
    k0 = last_true(lambda k: f0(k) > target, n) + 1
    top = grid[k1] if k1 >= 0 else grid[0]
    bottom = grid[k0] if k0 < n else grid[-1]
    return float(top), float(bottom)


def pulse_middle(r):
    """The middle of the span over which the main path's one-UI pulse (its rising step plus its
    falling step one UI later) stands above half its peak: the first guess of the eye's centre."""
    m = [p for p in r.paths if p.lag == 0][0]
    grid = -r.pre + np.arange(m.rise.size) * r.dt
    pulse = m.rise + _resp_at(r, m.fall, grid - UI)
    above = np.flatnonzero(pulse >= 0.5 * pulse.max())
    return float(0.5 * (grid[above[0]] + grid[above[-1]]))


def stat_eye(r, v_th=None, sigma_v=SIGMA_V, sigma_t=SIGMA_T, target=BER_TARGET, du=1e-12,
             crosstalk=True, half_span=0.75 * UI):
    """The statistical eye: its width at `target` (s) at threshold v_th, or, with v_th None, at
    the threshold of its vertical centre (a first pass at the mid level of the settled levels
    finds the centre in time, the vertical eye there gives the threshold, a second pass the
    width). The grid of u spans the main path's pulse peak +- half_span.

    Returns a dict: width_s, width_ui, left, right, centre (u, s), v_th, top, bottom, height
    (vertical eye at the centre at `target`), u and ber_j (the bathtub)."""
    u_mid = pulse_middle(r)
    u = np.arange(u_mid - half_span, u_mid + half_span + du / 2, du)
    th = 0.5 * (r.base + high_level(r)) if v_th is None else float(v_th)
    passes = 2 if v_th is None else 1
    for k in range(passes):
        ber, berj = ber_curve(r, u, th, sigma_v, sigma_t, crosstalk=crosstalk)
        w, left, right, centre = eye_width(u, berj, target)
        top, bottom = vertical(r, centre, target, sigma_v, crosstalk=crosstalk)
        if k < passes - 1:
            th = 0.5 * (top + bottom)
    return {"width_s": w, "width_ui": w / UI, "left": left, "right": right, "centre": centre,
            "v_th": th, "top": top, "bottom": bottom, "height": top - bottom, "u": u, "ber_j": berj,
            "ber": ber}


def peak_distortion(r, u):
    """Worst case over every pattern at sampling time u (no noise, jitter or crosstalk), by the
    chain in (min, +): returns {'one': least sample of a one, 'zero': greatest sample of a zero,
    'one_bits', 'zero_bits' (the patterns, bit 0 at index j0), 'j0'}."""
    js, R, F = _edge_tables(r, np.array([float(u)]))
    hi = high_level(r)
    res = {}
    for c, sign in ((1, 1.0), (0, -1.0)):
        # minimise sign * v: for a one the least value, for a zero the greatest
        best = {0: sign * r.base, 1: sign * hi}
        path = {0: [0], 1: [1]}
        for jj, j in enumerate(js):
            nb, npth = {}, {}
            for b in ((c,) if j == 0 else (0, 1)):
                cands = []
                for bp in best:
                    g = 0.0 if b == bp else (R[jj, 0] if b > bp else F[jj, 0])
                    cands.append((best[bp] + sign * g, bp))
                val, bp = min(cands)
                nb[b], npth[b] = val, path[bp] + [b]
            best, path = nb, npth
        b_end = min(best, key=lambda k: best[k])
        res["one" if c else "zero"] = sign * best[b_end]
        res["one_bits" if c else "zero_bits"] = path[b_end]
    res["j0"] = int(1 - js[0])      # index of bit 0 in the patterns (the start bit, then js)
    return res


# ---------------------------------------------------------------------------------------------
# From the block runs (model/blocks.py run_blocks) to responses

def unit_of_bit(b):
    """Full-slice units of one bit of the 18-bit side code: bits 0, 1, 2 a quarter, a half and
    one slice, bits 3..17 two slices each."""
    if not 0 <= b <= 17:
        raise ValueError(f"side-code bit {b} out of range")
    return (0.25, 0.5, 1.0)[b] if b < 3 else 2.0


# A rising and a falling step of one path must end at opposite values (the input returns to the
# same state); read at the end of their windows they differ by the channel's slow skin-effect
# tail that the window cut (1.8 mV of 86 mV on the long channel's post path at tt). The falling
# step is scaled to end at minus the rising step's end; a larger difference than this share is
# refused as a run that did not settle.
STEP_MISMATCH_MAX = 0.1


def step_mismatch(rise, fall):
    """(rise end + fall end) / rise end: the share by which a path's two steps fail to cancel."""
    r, f = float(np.asarray(rise)[-1]), float(np.asarray(fall)[-1])
    if r == 0:
        raise ValueError("step_mismatch: the rising step ends at zero")
    return (r + f) / r


def matched_fall(rise, fall):
    """The falling step scaled to end at minus the rising step's end (see STEP_MISMATCH_MAX)."""
    m = step_mismatch(rise, fall)
    if abs(m) > STEP_MISMATCH_MAX:
        raise ValueError(f"a path's rising and falling steps end {100 * m:.1f} % apart "
                         f"(more than {100 * STEP_MISMATCH_MAX:.0f} %: not settled)")
    f = np.asarray(fall, dtype=float)
    return f * (-float(np.asarray(rise)[-1]) / f[-1])


def from_blocks(res, chan, post_units=None, vin=False, skews=(0.0, 0.0), pre_units=0.0):
    """Responses of channel `chan` from a corner's block runs, on the lane's codes or with
    `post_units` full units on the post-cursor tap instead of the lane's.

    The block runs are on the lane's codes: n_l units of the code's U = pu_code / 4 on the post
    tap, U - n_l on the main cursor. With the driver's constant impedance each unit adds the same
    share to the pad, so another tap moves units between the paths: the main path's steps scale
    by (U - n) / (U - n_l), the post path's by n / n_l, and the level with every input low (post
    units then pull up) moves by (n - n_l) u, with u = -(the post path's rising step's end) / n_l
    (0 when that step rises: the post units then pull down with every input low).
    vin=True gives the slicer input (pad minus the run's Vref) as the lane measures it; False the
    pad voltage. Times are the lane's (the timing run's t0 and each path's offsets); the
    neighbours are launched as the victim on the same tap (model/xtalk.py `neighbours`) at
    `skews` (s, n1 and n2), or None when the run has no neighbours' steps. Each path's falling step is matched to its rising step (`matched_fall`).
    pre_units: units on the pre tap (`with_pre_tap`, the neighbours likewise)."""
    import lane  # benches/lane.py: the lane's constants
    if chan not in res.get("data", {}):
        raise ValueError(f"from_blocks: no block run for channel {chan!r}")
    d, tm, codes = res["data"][chan], res["timing"], res["codes"]
    for key in ("dm_rise", "dm_fall", "dpost_rise", "dpost_fall", "base", "vref", "dt", "pre"):
        if key not in d:
            raise ValueError(f"from_blocks: the {chan} run lacks {key!r}")
    total, n_l = code_units(codes)
    if n_l <= 0 or n_l >= total:
        raise ValueError("from_blocks: the block runs need a post tap on the lane's codes")
    n = n_l if post_units is None else float(post_units)
    if not 0 <= n < total / 2:
        raise ValueError(f"from_blocks: {n} post units of {total} is no de-emphasis")
    km, kp = (total - n) / (total - n_l), n / n_l
    rise_post = np.asarray(d["dpost_rise"])
    # a post unit pulls up while its cursor is low when its rising step pulls the pad down (the
    # tap's sign as drawn); with the other sign it pulls down, as a main unit does, and moving it
    # leaves the all-low level where it is
    u = max(0.0, -rise_post[-1] / n_l)
    base = d["base"] + (n - n_l) * u - (d["vref"] if vin else 0.0)
    off = {p: {k: v for k, v in tm["offsets"][p].items() if k != "spread"}
           for p in ("dm", "dpost")}
    # the block runs carry no slice on the pre tap (model/blocks.py EVENTS): the dpre path adds
    # nothing on their codes, and a pre tap is added by `with_pre_tap`
    if "enables" in codes and any(codes["enables"]["sel_pre"]):
        raise ValueError("from_blocks: the block runs' codes carry a pre tap, which their data runs "
                         "do not read")
    if codes.get("sel_pre_bits"):
        raise ValueError("from_blocks: the block runs' codes carry a pre tap, which their data runs "
                         "do not read")
    paths = [Path(km * np.asarray(d["dm_rise"]), km * matched_fall(d["dm_rise"], d["dm_fall"]), 0,
                  off["dm"]),
             Path(kp * rise_post, kp * matched_fall(d["dpost_rise"], d["dpost_fall"]), 1, off["dpost"])]
    xt = None
    if all(f"{nb}_step" in d for nb in ("n1", "n2")):
        import xtalk
        xt = xtalk.neighbours(res, chan, skews, post_units=n, pre_units=pre_units)
    r = Responses(dt=d["dt"], pre=d["pre"], base=base, paths=paths, t0=tm["t0"], xt=xt)
    if pre_units > 0:
        r = with_pre_tap(r, res, chan, n, pre_units)
    return r


def with_pre_tap(r, res, chan, post_units, pre_units):
    """The victim's responses r (from_blocks at post_units) with pre_units on the pre tap
    (model/choose.py's module text): the main path scaled from U - n to U - n - n_pre units, the dpre
    path replaced by the dpost path's steps scaled by n_pre / n_l on the dpre path's timing, and the
    all-low level moved by n_pre units as a post unit moves it."""
    if pre_units <= 0:
        return r
    d = res["data"][chan]
    total, n_l = code_units(res["codes"])
    n = float(post_units)
    if not n + pre_units < total / 2:
        raise ValueError(f"with_pre_tap: {n} post and {pre_units} pre units of {total} is no tap")
    rise_post = np.asarray(d["dpost_rise"], dtype=float)
    fall_post = matched_fall(d["dpost_rise"], d["dpost_fall"])
    kq = pre_units / n_l
    main = [p for p in r.paths if p.lag == 0][0]
    km = (total - n - pre_units) / (total - n)
    off = {k: v for k, v in res["timing"]["offsets"]["dpre"].items() if k != "spread"}
    paths = [Path(km * main.rise, km * main.fall, 0, main.offsets)]
    paths += [p for p in r.paths if p.lag == 1]
    paths.append(Path(kq * rise_post, kq * fall_post, -1, off))
    unit = max(0.0, -rise_post[-1] / n_l)
    return Responses(dt=r.dt, pre=r.pre, base=r.base + pre_units * unit, paths=paths, t0=r.t0,
                        xt=r.xt)


def code_units(codes):
    """(U, n_l): the driver's enabled units and those on the post tap, in full-slice units, of the
    codes the block runs were made on. Fixed codes: U = pu_code / 4 (pu_code = pd_code) and n_l the
    units of the sel_post bits. Trained codes carry the ALU's enables, whose two sides may differ
    (the ZQ codes of the two sides differ by a few codes at ss): each side's units are counted from
    its own enables, and U and n_l are the two sides' means, so that a tap moved to n units scales
    each path by the mean share (the sides differ by the codes' difference, a few per cent)."""
    if "enables" in codes:
        en = codes["enables"]
        sides = []
        for side in ("pu_en", "pd_en"):
            u = sum(unit_of_bit(b) for b in range(18) if en[side][b])
            n = sum(unit_of_bit(b) for b in range(18) if en[side][b] and en["sel_post"][b])
            sides.append((u, n))
        return (sides[0][0] + sides[1][0]) / 2.0, (sides[0][1] + sides[1][1]) / 2.0
    if codes["pu_code"] != codes["pd_code"]:
        raise ValueError("from_blocks: fixed codes need equal pull-up and pull-down codes")
    return codes["pu_code"] / 4.0, float(sum(unit_of_bit(b) for b in codes["sel_post_bits"]))


def lane_model_eye(res, sent, strobes, first=None, count=None, max_shift=None, chan="long",
                   post_units=None, pre_units=0.0, skews=None):
    """The model's eye height (V) at the lane's pattern and measured strobes, on channel `chan`
    (default the long one) and the tap of post_units and pre_units (default the block runs' codes'),
    with the lane's neighbours (benches/lane.py neighbour_bits: the run's pattern and seeds, the stream's length: bit m of each
    starts at the victim's bit m plus the lane's skews, `skews` or by default lane.neighbour_skews at
    the runs' corner, launched as the victim, model/xtalk.py). `sent` is the lane's sent stream,
    `strobes` its strobe times (lane.measure's, both slicers merged); first / count / max_shift
    default to the lane's PREAMBLE_BITS, COMPARED_BITS and MAX_LATENCY_BITS. Returns
    lanemeas.strobe_eye's dict for the model."""
    import lane
    if skews is None:
        skews = lane.neighbour_skews(res["corner"])
    r = from_blocks(res, chan, post_units=post_units, vin=True, skews=skews, pre_units=pre_units)
    nb = [lane.neighbour_bits(k, len(sent) + 16) for k in range(2)]
    return lane_eye(r, sent, strobes,
                    lane.PREAMBLE_BITS if first is None else first,
                    lane.COMPARED_BITS if count is None else count,
                    lane.MAX_LATENCY_BITS if max_shift is None else max_shift, nb)


def model_error_pct(model_eye, lane_eye_v):
    """|model eye - transistor eye| / transistor eye, in % (the transistor eye must be > 0)."""
    if not (math.isfinite(model_eye) and math.isfinite(lane_eye_v)) or lane_eye_v <= 0:
        raise ValueError("model_error_pct: needs finite eyes and an open transistor eye")
    return 100.0 * abs(model_eye - lane_eye_v) / lane_eye_v
