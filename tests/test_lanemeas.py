"""Tests of benches/lanemeas.py: each measurement on an input with a known answer,
tight enough to catch a factor of 2, a swapped edge, sign or min/max, and each
broken input raising ValueError. No simulator is needed."""

import pathlib
import re
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import lanemeas as lm  # noqa: E402

CASES = ROOT / "tests" / "cases" / "lanemeas"


# ---------------------------------------------------------------- prbs7

def test_prbs7_period_and_balance():
    a = lm.prbs7(3 * 127, seed=0x5A)
    assert a.dtype == np.uint8
    assert set(np.unique(a)) == {0, 1}
    # period exactly 127: repeats at 127 and at no shorter shift
    assert np.array_equal(a[:254], a[127:381])
    for p in range(1, 127):
        assert not np.array_equal(a[:127], a[p:p + 127]), p
    assert int(a[:127].sum()) == 64          # 64 ones, 63 zeros per period
    # any 127 consecutive bits hold 64 ones, whatever the phase
    assert int(a[50:177].sum()) == 64


def test_prbs7_recurrence_holds():
    a = lm.prbs7(500, seed=0x33).astype(int)
    n = np.arange(7, 500)
    assert np.array_equal(a[n], a[n - 7] ^ a[n - 6])


def test_prbs7_first_bits_by_hand():
    # Recurrence a[n] = a[n-7] XOR a[n-6]; the seed holds a[-1] in bit 0 .. a[-7] in bit 6.
    # seed 0x01: a[-1] = 1, a[-2..-7] = 0.
    #  a0 = a-7^a-6 = 0   a1 = a-6^a-5 = 0   a2 = a-5^a-4 = 0   a3 = a-4^a-3 = 0
    #  a4 = a-3^a-2 = 0   a5 = a-2^a-1 = 1   a6 = a-1^a0  = 1   a7 = a0^a1   = 0
    #  a8 = a1^a2   = 0   a9 = a2^a3   = 0   a10 = a3^a4  = 0   a11 = a4^a5  = 1
    #  a12 = a5^a6  = 0   a13 = a6^a7  = 1   a14 = a7^a8  = 0   a15 = a8^a9  = 0
    expected = [0, 0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 1, 0, 1, 0, 0]
    assert lm.prbs7(16, seed=0x01).tolist() == expected
    # seed 0x7F (all ones): a0..a5 = 1^1 = 0, a6 = a-1^a0 = 1, a7..a11 = 0^0 = 0,
    # a12 = a5^a6 = 1, a13 = a6^a7 = 1, a14 = a7^a8 = 0, a15 = a8^a9 = 0
    expected = [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0]
    assert lm.prbs7(16, seed=0x7F).tolist() == expected


@pytest.mark.parametrize("nbits, seed", [(16, 0), (16, 128), (16, -1), (0, 1),
                                         (16, 1.0), (16.0, 1), (16, True)])
def test_prbs7_bad_arguments_raise(nbits, seed):
    with pytest.raises(ValueError):
        lm.prbs7(nbits, seed)


# ---------------------------------------------------------------- pwl_text

def _parse_pwl(text):
    """(times, values) of a PWL(...) value string."""
    m = re.fullmatch(r"PWL\(([^()]*)\)", text)
    assert m, text
    nums = [float(x) for x in m.group(1).split()]
    assert len(nums) % 2 == 0
    return np.array(nums[0::2]), np.array(nums[1::2])


def _as_ngspice_sees_it(text, t_end):
    """The PWL waveform from 0 to t_end: ngspice holds the first and last values."""
    t, v = _parse_pwl(text)
    return np.concatenate(([0.0], t, [t_end])), np.concatenate(([v[0]], v, [v[-1]]))


def test_pwl_round_trip_through_sample():
    bits = lm.prbs7(40, seed=0x11)
    ui, t0, lo, hi, te = 500e-12, 1.3e-9, 0.28, 0.70, 30e-12
    text = lm.pwl_text(bits, ui, t0, lo, hi, te)
    assert "\n" not in text
    tp, vp = _parse_pwl(text)
    ntrans = int(np.count_nonzero(bits[1:] != bits[:-1]))
    assert tp.size == 2 * ntrans                 # corner points only, none redundant
    assert np.all(np.diff(tp) > 0)
    t_end = t0 + bits.size * ui
    t, v = _as_ngspice_sees_it(text, t_end)
    k = np.arange(bits.size)
    level = np.where(bits == 1, hi, lo)
    # bit centres carry the bit's level
    assert np.allclose(lm.sample(t, v, t0 + (k + 0.5) * ui), level, atol=1e-12)
    # the flat part of each bit spans the bit less the edge, centred
    assert np.allclose(lm.sample(t, v, t0 + k * ui + te / 2 + 1e-15), level, atol=1e-6)
    assert np.allclose(lm.sample(t, v, t0 + (k + 1) * ui - te / 2 - 1e-15), level, atol=1e-6)
    # edges are centred on the boundary: the mid level is crossed there, in the right direction
    mid = 0.5 * (lo + hi)
    b = np.arange(1, bits.size)
    up = b[(bits[1:] == 1) & (bits[:-1] == 0)]
    down = b[(bits[1:] == 0) & (bits[:-1] == 1)]
    assert np.allclose(lm.crossings(t, v, mid, "rise"), t0 + up * ui, rtol=0, atol=1e-16)
    assert np.allclose(lm.crossings(t, v, mid, "fall"), t0 + down * ui, rtol=0, atol=1e-16)
    # a quarter of the way into an edge the waveform is a quarter of the way across
    tq = t0 + up[0] * ui - te / 4
    assert float(lm.sample(t, v, tq)) == pytest.approx(lo + 0.25 * (hi - lo), abs=1e-9)


def test_pwl_constant_stream_is_one_point():
    assert lm.pwl_text([1, 1, 1], 62.5e-12, 0.0, 0.28, 0.7, 10e-12) == "PWL(0 0.7)"
    assert lm.pwl_text([0], 62.5e-12, 2e-9, 0.28, 0.7, 10e-12) == "PWL(2e-09 0.28)"


@pytest.mark.parametrize("kw", [
    dict(bits=[]), dict(bits=[0, 2, 1]), dict(bits=[[0, 1]]), dict(ui=0.0),
    dict(t0=-1e-12), dict(v_low=0.7, v_high=0.28), dict(v_low=0.5, v_high=0.5),
    dict(t_edge=0.0), dict(t_edge=62.5e-12), dict(t_edge=-1e-12), dict(ui=float("nan")),
])
def test_pwl_bad_arguments_raise(kw):
    args = dict(bits=[0, 1, 0], ui=62.5e-12, t0=0.0, v_low=0.28, v_high=0.7, t_edge=10e-12)
    args.update(kw)
    with pytest.raises(ValueError):
        lm.pwl_text(**args)


# ---------------------------------------------------------------- read_wrdata

def test_read_wrdata_good():
    d = lm.read_wrdata(CASES / "good.txt", ["v(dq_pad)", "I(VVDD)"])
    assert set(d) == {"time", "v(dq_pad)", "I(VVDD)"}
    assert np.allclose(d["time"], [0, 1e-12, 2e-12, 3e-12, 4e-12], rtol=0, atol=1e-24)
    assert np.allclose(d["v(dq_pad)"], [0.7, 0.6, 0.5, 0.4, 0.3])
    assert np.allclose(d["I(VVDD)"], [-1e-3, -2e-3, -3e-3, -2e-3, -1e-3])


@pytest.mark.parametrize("case", ["missing_column.txt", "garbled.txt", "ragged.txt", "empty.txt",
                                  "header_only.txt", "time_repeats.txt", "not_finite.txt",
                                  "no_such_file.txt"])
def test_read_wrdata_bad_files_raise(case):
    with pytest.raises(ValueError):
        lm.read_wrdata(CASES / case, ["v(dq_pad)", "i(vvdd)"])


def test_read_wrdata_bad_names_raise():
    with pytest.raises(ValueError):
        lm.read_wrdata(CASES / "good.txt", ["v(dq)"])       # not in the header
    with pytest.raises(ValueError):
        lm.read_wrdata(CASES / "good.txt", "v(dq_pad)")     # a string, not a list


def test_read_wrdata_without_singlescale_raises(tmp_path):
    # without 'set wr_singlescale' ngspice writes a time column before every vector
    p = tmp_path / "two_scales.txt"
    p.write_text(" time v(a) time v(b)\n 0 0.1 0 0.2\n 1e-12 0.3 1e-12 0.4\n")
    with pytest.raises(ValueError):
        lm.read_wrdata(p, ["v(a)"])


# ---------------------------------------------------------------- crossings, sample

def test_crossings_of_a_sine():
    f, amp, off = 2.5e9, 0.3, 0.49                   # 400 ps period around 0.49 V
    rng = np.random.default_rng(7)
    steps = rng.uniform(0.5e-12, 1.5e-12, 3000)     # uneven steps, as ngspice's
    t = np.concatenate(([0.0], np.cumsum(steps))) + 37e-12
    v = off + amp * np.sin(2 * np.pi * f * t)
    per = 1 / f
    # at the centre level: rises at k*per, falls at (k + 1/2)*per
    rise = lm.crossings(t, v, off, "rise")
    fall = lm.crossings(t, v, off, "fall")
    k_r = np.arange(np.ceil(t[0] / per), np.floor(t[-1] / per) + 1)
    k_f = np.arange(np.ceil(t[0] / per - 0.5), np.floor(t[-1] / per - 0.5) + 1)
    assert rise.size == k_r.size and fall.size == k_f.size
    assert np.max(np.abs(rise - k_r * per)) < 0.1e-12
    assert np.max(np.abs(fall - (k_f + 0.5) * per)) < 0.1e-12
    # above the centre (1/12 and 5/12 of a period past a rise): rise and fall not swapped
    lvl = off + 0.5 * amp
    rise = lm.crossings(t, v, lvl, "rise")
    fall = lm.crossings(t, v, lvl, "fall")
    assert np.max(np.abs((rise / per - 1 / 12) - np.round(rise / per - 1 / 12))) * per < 0.1e-12
    assert np.max(np.abs((fall / per - 5 / 12) - np.round(fall / per - 5 / 12))) * per < 0.1e-12
    # the first crossing after 37 ps at that level is the fall at 5/12 period (166.7 ps)
    assert fall[0] == pytest.approx(per * 5 / 12, abs=0.1e-12)
    assert rise[0] == pytest.approx(per * 13 / 12, abs=0.1e-12)


def test_crossings_touching_and_none():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 0.5, 0.0, 0.2])
    assert lm.crossings(t, v, 0.5, "rise").tolist() == [1.0]
    assert lm.crossings(t, v, 0.5, "fall").tolist() == [1.0]
    assert lm.crossings(t, v, 0.9, "rise").size == 0


@pytest.mark.parametrize("t, v, edge", [
    ([0, 1, 1, 2], [0, 1, 0, 1], "rise"),          # repeated time
    ([0, 2, 1], [0, 1, 0], "rise"),                # time going back
    ([0, 1, 2], [0, 1], "rise"),                   # lengths differ
    ([0, 1, 2], [0, np.nan, 1], "rise"),           # garbled value
    ([0, 1, 2], [0, 1, 0], "up"),                  # unknown edge
    ([0], [0], "fall"),                            # one point
])
def test_crossings_bad_input_raises(t, v, edge):
    with pytest.raises(ValueError):
        lm.crossings(t, v, 0.5, edge)


def test_sample_interpolates_and_refuses_extrapolation():
    t = np.array([0.0, 1e-9, 3e-9])
    v = np.array([0.0, 1.0, 0.0])
    assert lm.sample(t, v, [0.25e-9, 2e-9, 3e-9]).tolist() == pytest.approx([0.25, 0.5, 0.0])
    with pytest.raises(ValueError):
        lm.sample(t, v, [1e-9, 3.0001e-9])
    with pytest.raises(ValueError):
        lm.sample(t, v, -1e-15)


# ---------------------------------------------------------------- align

SENT = lm.prbs7(400, seed=0x2B)
JUNK = np.array([1, 0, 0, 1, 1], dtype=np.uint8)     # 5 pipeline bits before the data


def test_align_exact_copy_with_latency_5():
    rx = np.concatenate((JUNK, SENT))
    assert lm.align(SENT, rx, 20) == (5, 0, 400)
    assert lm.best_match_fraction(SENT, rx, 20) == 1.0
    fr = lm.match_fractions(SENT, rx, 20)
    assert fr[5] == 1.0 and np.all(np.delete(fr, 5) < 0.75)


def test_align_latency_zero_and_received_longer_than_sent():
    rx = np.concatenate((SENT[:300], [1, 1, 0]))
    assert lm.align(SENT[:300], rx, 10) == (0, 0, 300)


def test_align_tie_takes_the_smallest_latency():
    # PRBS7 repeats every 127 bits: latencies 3 and 130 both match perfectly
    rx = np.concatenate((JUNK[:3], SENT))
    assert lm.align(SENT, rx, 140) == (3, 0, 400)


def test_align_one_flipped_bit():
    rx = np.concatenate((JUNK, SENT))
    rx[5 + 123] ^= 1
    assert lm.align(SENT, rx, 20) == (5, 1, 400)


@pytest.mark.parametrize("where", [200, 300])
def test_align_dropped_bit_counts_as_errors(where):
    rx = np.concatenate((JUNK, SENT[:where], SENT[where + 1:]))
    shift, errors, bits = lm.align(SENT, rx, 20)
    after = SENT.size - where - 1
    assert shift in (4, 5)
    assert errors >= after / 4, (errors, after)
    assert lm.best_match_fraction(SENT, rx, 20) < 0.9


def test_align_early_dropped_bit_counts_on_the_short_side():
    # the latency follows the longer side of the slip; the short side gives the errors
    where = 100
    rx = np.concatenate((JUNK, SENT[:where], SENT[where + 1:]))
    shift, errors, bits = lm.align(SENT, rx, 20)
    assert shift == 4
    assert errors >= where / 4, errors


def test_align_repeated_bit_counts_as_errors():
    where = 200
    rx = np.concatenate((JUNK, SENT[:where], SENT[where - 1:where], SENT[where:]))
    shift, errors, bits = lm.align(SENT, rx, 20)
    assert errors >= (SENT.size - where) / 4, errors


def test_align_unrelated_data_shows_in_match_fraction():
    rx = np.random.default_rng(3).integers(0, 2, 405)
    assert lm.best_match_fraction(SENT, rx, 20) < 0.7


@pytest.mark.parametrize("rx, max_shift", [
    ([], 0),                                  # empty
    (np.concatenate((JUNK, SENT[:50], [2], SENT[51:])), 20),  # a 2 in it
    (np.concatenate((JUNK, SENT)).astype(float) * 0.7, 20),   # analog levels, not bits
    (SENT[:20], 10),                          # too short for the largest latency
    (SENT, -1),                               # negative latency range
    (SENT, 2.0),                              # non-integer latency range
])
def test_align_bad_received_raises(rx, max_shift):
    with pytest.raises(ValueError):
        lm.align(SENT, rx, max_shift)
    with pytest.raises(ValueError):
        lm.best_match_fraction(SENT, rx, max_shift)


def test_align_bad_sent_raises():
    with pytest.raises(ValueError):
        lm.align([], SENT, 5)
    with pytest.raises(ValueError):
        lm.align(np.where(SENT == 1, 3, 0), SENT, 5)


# ---------------------------------------------------------------- eye_height

def _eye_case(order):
    """Ones at 0.62..0.70, zeros at 0.28..0.40 (opening 0.22), extremes in a given order."""
    ones = np.array([0.66, 0.70, 0.64, 0.62, 0.68])
    zeros = np.array([0.33, 0.28, 0.40, 0.35, 0.30])
    if order == "reversed":
        ones, zeros = ones[::-1], zeros[::-1]
    values = np.empty(10)
    bits = np.empty(10, dtype=int)
    values[0::2], bits[0::2] = ones, 1
    values[1::2], bits[1::2] = zeros, 0
    if order == "reversed":
        values, bits = values[::-1].copy(), bits[::-1].copy()
    return values, bits


@pytest.mark.parametrize("order", ["as_is", "reversed"])
def test_eye_height_known_opening(order):
    values, bits = _eye_case(order)
    # 0.22 and not 0.42 (max-min), 0.34 (min-min), 0.30 (max-max) or -0.22 (swapped classes)
    assert lm.eye_height(values, bits) == pytest.approx(0.22, abs=1e-12)


def test_eye_height_closed_is_negative():
    values = np.array([0.45, 0.70, 0.50, 0.28, 0.60, 0.40])
    bits = np.array([1, 1, 0, 0, 1, 0])
    assert lm.eye_height(values, bits) == pytest.approx(0.45 - 0.50, abs=1e-12)


@pytest.mark.parametrize("values, bits", [
    ([0.6, 0.7], [1, 1]),              # no zeros
    ([0.3, 0.2], [0, 0]),              # no ones
    ([0.6, 0.3, 0.5], [1, 0]),         # lengths differ
    ([0.6, 0.3], [1, 2]),              # not a bit
    ([0.6, np.nan], [1, 0]),           # garbled value
    ([], []),                          # empty
])
def test_eye_height_bad_input_raises(values, bits):
    with pytest.raises(ValueError):
        lm.eye_height(values, bits)


# ---------------------------------------------------------------- energy_per_bit

T = np.linspace(0.0, 20e-9, 201)                      # 100 ps steps


def test_energy_per_bit_constant_current():
    # 1 mA drawn from 0.7 V for 10 ns over 160 bits: 0.7 * 1e-3 * 10e-9 / 160 J = 0.04375 pJ
    i = np.full(T.size, -1e-3)                         # ngspice: negative while delivering
    e = lm.energy_per_bit(T, [i], [0.7], 5e-9, 15e-9, 160)
    assert e == pytest.approx(0.04375, rel=1e-12)


def test_energy_per_bit_sign_flip_raises():
    i = np.full(T.size, +1e-3)                         # the source absorbing power
    with pytest.raises(ValueError):
        lm.energy_per_bit(T, [i], [0.7], 5e-9, 15e-9, 160)


def test_energy_per_bit_two_supplies_add():
    i_vdd = np.full(T.size, -1e-3)
    i_vddq = np.full(T.size, -2e-3)
    e = lm.energy_per_bit(T, [i_vdd, i_vddq], [0.7, 0.735], 5e-9, 15e-9, 160)
    assert e == pytest.approx((0.7 * 1e-3 + 0.735 * 2e-3) * 10e-9 / 160 * 1e12, rel=1e-12)


def test_energy_per_bit_window_between_samples():
    # a ramp i = -k t; window edges off the sample grid; Q = k (t1^2 - t0^2) / 2
    k = 1e-3 / 20e-9
    i = -k * T
    t0, t1 = 3.33e-9, 17.77e-9
    e = lm.energy_per_bit(T, [i], [0.7], t0, t1, 100)
    assert e == pytest.approx(0.7 * k * (t1 ** 2 - t0 ** 2) / 2 / 100 * 1e12, rel=1e-9)


@pytest.mark.parametrize("kw", [
    dict(t0=15e-9, t1=5e-9), dict(t0=5e-9, t1=5e-9),          # empty window
    dict(t0=-1e-12), dict(t1=20.001e-9),                      # window outside the data
    dict(nbits=0), dict(nbits=-160), dict(nbits=160.0),
    dict(volts=[0.7, 0.7]), dict(volts=[0.0]), dict(volts=0.7),
    dict(currents=[np.full(200, -1e-3)]),                     # length differs from t
    dict(currents=np.full(201, -1e-3)),                       # one bare array
    dict(currents=[]),
])
def test_energy_per_bit_bad_input_raises(kw):
    args = dict(t=T, currents=[np.full(T.size, -1e-3)], volts=[0.7], t0=5e-9, t1=15e-9, nbits=160)
    args.update(kw)
    with pytest.raises(ValueError):
        lm.energy_per_bit(**args)
