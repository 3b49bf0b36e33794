"""Known-answer tests of the statistical model (model/stateye.py, model/choose.py, and the
readers of model/blocks.py) on responses and waveforms written here."""
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402
import choose  # noqa: E402
import lanemeas as lm  # noqa: E402
import stateye as se  # noqa: E402

UI = se.UI
DT = 0.25e-12
PRE = 20e-12
N = 1600                       # 400 ps of response
TAU = -PRE + np.arange(N) * DT
Q2 = se.q_inv(2e-12)           # Q^-1(2e-12): the eye's edge where half the samples can err


def steps(a, c, tr=None):
    """A rising step whose one-UI pulse has main cursor a and first post cursor c (sampled in the
    UI's middle): a from the edge to one UI, a + c after; with tr, the first edge is a ramp of tr
    (0 to 100 %) and the second likewise."""
    if tr is None:
        rise = np.where(TAU < 0, 0.0, np.where(TAU < UI, a, a + c))
    else:
        r1 = np.clip(TAU / tr, 0, 1)
        r2 = np.clip((TAU - UI) / tr, 0, 1)
        rise = a * r1 + c * r2
    return rise


def responses(rise, fall=None, base=0.0, xt=(), t0=0.0):
    fall = -rise if fall is None else fall
    return se.Responses(dt=DT, pre=PRE, base=base, paths=[se.Path(rise, fall, 0)], t0=t0,
                        xt=list(xt))


# ---- peak distortion and the deterministic sum: one known post cursor, both signs

@pytest.mark.parametrize("c, one, zero", [(0.05, 0.20, 0.05), (-0.05, 0.15, 0.0)])
def test_one_post_cursor(c, one, zero):
    r = responses(steps(0.2, c))
    pd = se.peak_distortion(r, UI / 2)
    assert pd["one"] == pytest.approx(one, abs=1e-9)
    assert pd["zero"] == pytest.approx(zero, abs=1e-9)
    assert se.pattern_value(r, pd["one_bits"], UI / 2, pd["j0"]) == pytest.approx(one, abs=1e-9)
    assert se.pattern_value(r, pd["zero_bits"], UI / 2, pd["j0"]) == pytest.approx(zero, abs=1e-9)
    lo, hi = se.extremes(r, np.array([UI / 2]))
    assert lo[0] == pytest.approx(min(0.0, c), abs=1e-9)
    assert hi[0] == pytest.approx(0.2 + max(0.0, c), abs=1e-9)


def test_waveform_pattern_and_lane_eye():
    """0 1 1 0: the second one reads a + c; the eye at mid-UI strobes is a - |c| on PRBS7."""
    a, c = 0.2, -0.05
    r = responses(steps(a, c), base=-0.1)
    bits = np.array([0, 1, 1, 0, 0], dtype=np.uint8)
    t = np.array([1.5, 2.5, 3.5]) * UI
    v = se.waveform(r, bits, t)
    assert v == pytest.approx([-0.1 + a, -0.1 + a + c, -0.1 + c], abs=1e-9)
    sent = lm.prbs7(96)
    strobes = (np.arange(2, 94) + 0.5) * UI
    e = se.lane_eye(r, sent, strobes, 8, 64, 8)
    assert e["eye"] == pytest.approx(a - abs(c), abs=1e-9)
    assert e["shift"] == 6            # strobe j carries bit j + 2: 6 after first = 8


def test_falling_edge_kept_apart():
    """A falling step that differs from the rising one changes only the ones after a fall."""
    rise = steps(0.2, 0.0)
    fall = -steps(0.15, 0.05)                  # the fall reaches -0.15 in its first UI
    r = responses(rise, fall)
    v = se.waveform(r, np.array([1, 1, 0, 0], dtype=np.uint8), np.array([2.5, 3.5]) * UI)
    assert v == pytest.approx([0.05, 0.0], abs=1e-9)


# ---- the statistical eye: known widths

def test_noise_alone_width():
    """Ramp edges of tr, swing A, threshold A/2, Gaussian noise sigma, no jitter: the sample a
    time x after a change from the other level sits A x / tr - A / 2 from the threshold and errs
    half the time it follows a change, so BER = Q(margin / sigma) / 2 and the width at 1e-12 is
    UI - 2 tr sigma Q^-1(2e-12) / A."""
    a, tr, sig = 0.1, 20e-12, 2e-3
    r = responses(steps(a, 0.0, tr=tr) - steps(0.0, 0.0))
    e = se.stat_eye(r, v_th=a / 2, sigma_v=sig, sigma_t=0.0, crosstalk=False)
    want = UI - 2 * tr * sig * Q2 / a
    assert e["width_s"] == pytest.approx(want, abs=0.3e-12)
    assert e["centre"] == pytest.approx(UI / 2 + tr / 2, abs=0.3e-12)


def test_noise_width_halves_with_double_sigma_loss():
    """Twice the noise takes twice the ramp time off each side."""
    a, tr = 0.1, 20e-12
    r = responses(steps(a, 0.0, tr=tr))
    w1 = se.stat_eye(r, v_th=a / 2, sigma_v=2e-3, sigma_t=0.0, crosstalk=False)["width_s"]
    w2 = se.stat_eye(r, v_th=a / 2, sigma_v=4e-3, sigma_t=0.0, crosstalk=False)["width_s"]
    assert (UI - w2) == pytest.approx(2 * (UI - w1), rel=0.05)


def test_jitter_alone_width():
    """Sharp edges, almost no noise, Gaussian jitter sigma_t: width UI - 2 sigma_t Q^-1(2e-12)."""
    a = 0.1
    r = responses(steps(a, 0.0))
    e = se.stat_eye(r, v_th=a / 2, sigma_v=1e-5, sigma_t=0.6e-12, du=0.25e-12, crosstalk=False)
    assert e["width_s"] == pytest.approx(UI - 2 * 0.6e-12 * Q2, abs=0.3e-12)


def test_vertical_eye_and_threshold():
    """No ISI: ones at a, zeros at 0, noise sigma: the eye at 1e-12 is a - 2 sigma Q^-1(1e-12)
    (each level errs alone here) and its centre a / 2; a post cursor c takes |c| off."""
    a, sig = 0.2, 2e-3
    r = responses(steps(a, 0.0))
    top, bottom = se.vertical(r, UI / 2, sigma_v=sig, crosstalk=False)
    # a one at a with probability 1: P(a + n < g) = Q((a - g) / sigma) = 1e-12
    q12 = se.q_inv(1e-12)
    assert top == pytest.approx(a - sig * q12, abs=0.2e-3)
    assert bottom == pytest.approx(sig * q12, abs=0.2e-3)
    r2 = responses(steps(a, -0.03))
    top2, bottom2 = se.vertical(r2, UI / 2, sigma_v=sig, crosstalk=False)
    # the low one (a - 0.03) comes with probability 1/2: Q(.) = 2e-12 sets its edge
    assert top2 == pytest.approx(a - 0.03 - sig * Q2, abs=0.2e-3)
    assert bottom2 == pytest.approx(sig * q12 - 0.0, abs=0.2e-3) or bottom2 < top2


def _vertical_dense(v, p1, p0, xm, xv, target, sigma_v, dv):
    """vertical_of's definition evaluated at every threshold of its grid."""
    sig = math.sqrt(sigma_v ** 2 + xv)
    grid = np.arange(v[0] - 10 * sig, v[-1] + 10 * sig, dv / 2)
    vv = v + xm
    f1 = se.q_func((vv[None, :] - grid[:, None]) / sig) @ p1
    f0 = se.q_func((grid[:, None] - vv[None, :]) / sig) @ p0
    i1 = np.flatnonzero(f1 <= target)
    i0 = np.flatnonzero(f0 <= target)
    return (float(grid[i1.max()]) if i1.size else float(grid[0]),
            float(grid[i0.min()]) if i0.size else float(grid[-1]))


def test_vertical_of_bisection_equals_every_threshold():
    """The bisection finds the same grid point as the threshold grid read whole: levels spread
    over a few mV with uneven weights, an eye closed by overlap, and a one side with no threshold
    below target (the grid's first point) and a zero side with none (its last)."""
    dv = 0.25e-3
    v = np.arange(-0.05, 0.25 + dv / 2, dv)
    rng = np.random.default_rng(3)
    cases = []
    p1 = np.zeros(v.size)
    p0 = np.zeros(v.size)
    i1 = rng.integers(600, 900, 40)
    i0 = rng.integers(250, 500, 40)
    np.add.at(p1, i1, rng.random(40))
    np.add.at(p0, i0, rng.random(40))
    cases.append((p1 / p1.sum(), p0 / p0.sum(), 0.0, 0.0))
    cases.append((p1 / p1.sum(), p0 / p0.sum(), 3e-3, 2e-6))
    q1, q0 = np.zeros(v.size), np.zeros(v.size)
    q1[[300, 700]], q0[[350, 650]] = 0.5, 0.5                          # overlapping: closed
    cases.append((q1, q0, 0.0, 0.0))
    for k in range(12):                                               # more spreads, more edges
        a, b = np.zeros(v.size), np.zeros(v.size)
        np.add.at(a, rng.integers(500, 1000, 8), rng.random(8))
        np.add.at(b, rng.integers(100, 600, 8), rng.random(8))
        cases.append((a / a.sum(), b / b.sum(), float(rng.normal(0, 2e-3)), float(rng.random() * 4e-6)))
    for a, b, xm, xv in cases:
        want = _vertical_dense(v, a, b, xm, xv, 1e-12, 2e-3, dv)
        assert se.vertical_of(v, a, b, xm, xv, 1e-12, 2e-3, dv) == want
    # target above every f: the top is the grid's last point with f1 <= target, the bottom its first
    want = _vertical_dense(v, p1 / p1.sum(), p0 / p0.sum(), 0.0, 0.0, 2.0, 2e-3, dv)
    assert se.vertical_of(v, p1 / p1.sum(), p0 / p0.sum(), 0.0, 0.0, 2.0, 2e-3, dv) == want
    # target below every f (negative): no threshold on either side
    got = se.vertical_of(v, p1 / p1.sum(), p0 / p0.sum(), 0.0, 0.0, -1.0, 2e-3, dv)
    assert got == _vertical_dense(v, p1 / p1.sum(), p0 / p0.sum(), 0.0, 0.0, -1.0, 2e-3, dv)
    sig = 2e-3
    assert got == (pytest.approx(v[0] - 10 * sig), pytest.approx(v[0] - 10 * sig + dv / 2 *
                   (np.arange(v[0] - 10 * sig, v[-1] + 10 * sig, dv / 2).size - 1)))


def test_crosstalk_pulse_closes_eye_by_its_size():
    """A neighbour whose one-UI pulse is 20 mV at the sample takes 20 mV off the worst-case eye
    (it is convolved exactly: above XT_EXACT_V)."""
    a = 0.2
    x = np.where((TAU > 10e-12) & (TAU < 50e-12), 0.02, 0.0)
    r0 = responses(steps(a, 0.0))
    r1 = responses(steps(a, 0.0), xt=[(x, 0.0)])
    e0 = se.stat_eye(r0, v_th=a / 2, sigma_t=0.0)
    e1 = se.stat_eye(r1, v_th=a / 2, sigma_t=0.0)
    assert e0["height"] - e1["height"] == pytest.approx(0.02, abs=1e-3)


def test_eye_width_edges_and_failures():
    u = np.arange(10) * 1.0
    ber = np.array([1, 1e-3, 1e-11, 1e-13, 1e-14, 1e-14, 1e-13, 1e-11, 1e-3, 1.0])
    w, left, right, c = se.eye_width(u, ber)
    assert left == pytest.approx(2.5) and right == pytest.approx(6.5) and w == pytest.approx(4.0)
    assert se.eye_width(u, np.full(10, 1e-3))[0] == 0.0
    with pytest.raises(ValueError):
        se.eye_width(u, np.full(10, 1e-20))          # open to the grid's end
    with pytest.raises(ValueError):
        se.eye_width(u, ber[:5])


# ---- inputs that must fail

def test_swapped_sign_fails():
    rise = steps(0.2, 0.0)
    with pytest.raises(ValueError):
        responses(-rise)                   # a rising step that falls
    with pytest.raises(ValueError):
        responses(rise, rise)              # a falling step that rises


def test_garbled_inputs_fail():
    rise = steps(0.2, 0.0)
    with pytest.raises(ValueError):
        responses(rise, -rise[:-5])        # lengths differ
    bad = rise.copy()
    bad[10] = np.nan
    with pytest.raises(ValueError):
        responses(bad)
    with pytest.raises(ValueError):
        se.Responses(dt=DT, pre=PRE, base=0.0, paths=[])


def _fake_blocks():
    z = {k: 0.0 for k in ("even_rise", "even_fall", "odd_rise", "odd_fall")}
    d = {"dt": DT, "pre": PRE, "base": 0.3, "vref": 0.49,
         "dm_rise": (0.8 * steps(0.3, 0.0)).tolist(), "dm_fall": (-0.8 * steps(0.3, 0.0)).tolist(),
         "dpost_rise": (-0.2 * steps(0.3, 0.0)).tolist(), "dpost_fall": (0.2 * steps(0.3, 0.0)).tolist(),
         "n1_pulse": np.zeros(N).tolist(),
         "n2_pulse": np.zeros(N).tolist()}
    codes = {"pu_code": 80, "pd_code": 80, "sel_post_bits": [3, 4], "vref_code": 32}
    return {"data": {"long": d}, "codes": codes, "vdd": 0.7,
            "timing": {"t0": 0.0, "offsets": {"dm": z, "dpost": z, "dpre": z}}}


def test_from_blocks_scales_the_tap():
    """16 main and 4 post units on the lane's codes; with 6 post units the main step is 14/16 of
    it, the post step 6/4, and the all-low level rises by 2 units' share."""
    res = _fake_blocks()
    r4 = se.from_blocks(res, "long")
    r6 = se.from_blocks(res, "long", post_units=6)
    assert r6.paths[0].rise[-1] == pytest.approx(r4.paths[0].rise[-1] * 14 / 16)
    assert r6.paths[1].rise[-1] == pytest.approx(r4.paths[1].rise[-1] * 6 / 4)
    unit = 0.2 * 0.3 / 4
    assert r6.base - r4.base == pytest.approx(2 * unit)
    assert se.from_blocks(res, "long", vin=True).base == pytest.approx(0.3 - 0.49)


def test_from_blocks_missing_input_fails():
    res = _fake_blocks()
    del res["data"]["long"]["dm_fall"]
    with pytest.raises(ValueError):
        se.from_blocks(res, "long")
    with pytest.raises(ValueError):
        se.from_blocks(_fake_blocks(), "short")


# ---- choose: the DAC, the strobe table

def test_vref_codes():
    assert choose.vref_of_code(32, 0.7) == pytest.approx(0.49)
    assert choose.vref_code_for(0.49, 0.7) == 32
    assert choose.vref_code_for(0.49 + 0.002, 0.7, dac_error=0.002) == 32
    assert choose.vref_code_for(2.0, 0.7) == 63 and choose.vref_code_for(0.0, 0.7) == 0


def test_from_blocks_refuses_a_pre_tap_on_the_block_runs_codes():
    """The data runs read no dpre path: block runs made on codes with a pre tap are refused (fixed
    codes' sel_pre_bits, or the ALU's sel_pre enables)."""
    res = _fake_blocks()
    res["codes"]["sel_pre_bits"] = [5]
    with pytest.raises(ValueError, match="pre tap"):
        se.from_blocks(res, "long")
    res = _fake_blocks()
    en = {k: [0] * 18 for k in ("pu_en", "pd_en", "sel_pre", "sel_post", "odt_en")}
    for b in range(3, 18):
        en["pu_en"][b] = en["pd_en"][b] = 1
    en["sel_post"][3] = en["sel_post"][4] = 1
    res["codes"]["enables"] = en
    se.from_blocks(res, "long")                  # no pre tap: accepted
    en["sel_pre"][6] = 1
    with pytest.raises(ValueError, match="pre tap"):
        se.from_blocks(res, "long")


def test_strobe_table_interpolates_and_skips_lost_codes():
    per = 125e-12
    tm = {"period": per, "codes": [0, 15, 31, 47], "ck_r": [10e-12, 40e-12, 120e-12, None],
          "ck_f": [70e-12, 100e-12, 55e-12, 5e-12]}
    tab = choose.strobe_phase_table(tm)
    assert set(tab) == set(range(0, 32))                # 47 lost: nothing above 31
    assert tab[5][0] == pytest.approx(20e-12)
    # ck_f wraps between 15 and 31: 100 -> 55 + 125 = 180 ps
    assert tab[23][1] == pytest.approx(15e-12)                 # (100 + 180) / 2 - 125
    with pytest.raises(ValueError):
        choose.strobe_phase_table({"period": per, "codes": [0, 15], "ck_r": [1e-12, None],
                                   "ck_f": [1e-12, 2e-12]})


def test_sample_offset_wraps_into_the_centre_ui():
    assert choose.sample_offset(10e-12 + 5 * UI, 0.0, 30e-12) == pytest.approx(10e-12)
    assert choose.sample_offset(10e-12, 0.0, 50e-12) == pytest.approx(10e-12 + UI)
    assert choose.sample_offset(10e-12 + UI, 0.0, 20e-12) == pytest.approx(10e-12)
    assert choose.sample_offset(10e-12, 5e-12, 50e-12) == pytest.approx(10e-12 - 5e-12 + UI)


# ---- block-run readers

def test_event_response_known_step_and_drift():
    t = np.arange(0, 2e-9, 0.5e-12)
    vin = np.interp(t, [0, 1e-9 - 6e-12, 1e-9 + 6e-12, 2e-9], [0, 0, 0.7, 0.7])
    vout = 0.3 + 0.2 * np.clip((t - 1.05e-9) / 20e-12, 0, 1)
    t0, base, r = blocks.event_response(t, vin, vout, 0.7, 1e-9, "rise", 0.8e-9, "test")
    assert t0 == pytest.approx(1e-9, abs=1e-15)
    assert base == pytest.approx(0.3)
    assert r[-1] == pytest.approx(0.2)
    i = np.searchsorted(-blocks.RESP_PRE + np.arange(r.size) * blocks.RESP_DT, 60e-12)
    assert r[i] == pytest.approx(0.1, abs=6e-3)
    with pytest.raises(ValueError):                       # the edge is a fall, not a rise
        blocks.event_response(t, vin, vout, 0.7, 1e-9, "fall", 0.8e-9, "test")
    drifting = vout + 1e7 * t                             # 10 mV / ns: not settled
    with pytest.raises(ValueError):
        blocks.event_response(t, vin, drifting, 0.7, 1e-9, "rise", 0.8e-9, "test")
    with pytest.raises(ValueError):                       # window past the record
        blocks.event_response(t, vin, vout, 0.7, 1e-9, "rise", 1.5e-9, "test")


def test_timing_reader_finds_bit_start_and_strobes():
    """dm carries PRBS7 bit k from t0 + k UI with known offsets; strobes every 125 ps."""
    ui = UI
    sent = lm.prbs7(80)
    t0_true = 0.3e-9 + 0.2e-12
    tp, vp = lm.pwl_points(sent, ui, t0_true, 0.0, 0.7, 10e-12)
    t = np.arange(0, 80 * ui + t0_true, 0.5e-12)
    vm = np.interp(t, tp, vp, left=vp[0], right=vp[-1])
    vpre = np.interp(t + ui, tp, vp, left=vp[0], right=vp[-1])
    vpost = np.interp(t - ui, tp, vp, left=vp[0], right=vp[-1])
    ck = 0.35 + 0.35 * np.sign(np.sin(2 * np.pi * (t - 17e-12) / (2 * ui)))
    w = {"time": t, "v(dm)": vm, "v(dpre)": vpre, "v(dpost)": vpost, "v(ck_r)": ck, "v(ck_f)": ck}
    out = blocks.read_timing_run(w, 0.7, sent, [0, 15], [(1.0e-9, 2.0e-9), (2.0e-9, 3.0e-9)])
    assert out["t0"] == pytest.approx(t0_true, abs=0.05e-12)
    for p in ("dm", "dpre", "dpost"):
        for k in ("even_rise", "odd_fall"):
            assert abs(out["offsets"][p][k]) < 0.05e-12
    assert out["ck_r"][0] == pytest.approx(17e-12, abs=0.3e-12)
    bad = dict(w)
    bad["v(dm)"] = 0.7 - vm                               # inverted data matches nowhere
    with pytest.raises(ValueError):
        blocks.read_timing_run(bad, 0.7, sent, [0, 15], [(1.0e-9, 2.0e-9), (2.0e-9, 3.0e-9)])
    lost = dict(w)
    ck2 = ck.copy()
    ck2[(t > 1.6e-9) & (t < 1.75e-9)] = 0.0               # one strobe lost in the first window
    lost["v(ck_r)"] = ck2
    out2 = blocks.read_timing_run(lost, 0.7, sent, [0, 15], [(1.0e-9, 2.0e-9), (2.0e-9, 3.0e-9)])
    assert out2["ck_r"][0] is None and out2["ck_r"][1] is not None


def test_driver_edge_reads_the_launched_step():
    """A 10 ps ramp to 0.3 V launched at 20 ps, then a reflection 0.4 ns later: 20-80 % = 6 ps,
    50 % at 25 ps; the reflection does not count. A step that never rises fails."""
    tau = -PRE + np.arange(N * 2) * DT
    tx = 0.3 * np.clip((tau - 20e-12) / 10e-12, 0, 1) + 0.05 * (tau > 420e-12)
    e, d = blocks.driver_edge(tx, DT, PRE)
    assert e == pytest.approx(6e-12, abs=0.05e-12)
    assert d == pytest.approx(25e-12, abs=0.05e-12)
    with pytest.raises(ValueError):
        blocks.driver_edge(-tx, DT, PRE)


def _fft_data(shift=0.0, scale=1.0):
    """A data run's dm steps made from the channel's own FFT response (40 ohm source, 60 ohm
    termination), a 10 ps driver edge and a 30 ps driver delay: the FFT check must read ~0."""
    import channel
    ch = channel.design_channels()["chan_short"]
    dt, pre, n = 0.5e-12, 0.2e-9, 4000
    tau = -pre + np.arange(n) * dt
    terms = {p: ch.z0 for p in channel.PORTS}
    terms["far"] = 60.0
    edge = 10e-12 / 0.6
    t, v = channel.port_response(ch, "near", "far", 40.0, terms, ui=6e-9, t0=3e-9, edge=edge, dt=dt)
    step = np.interp(tau - 30e-12 - shift, t, v, left=0.0) * 0.56 * scale
    tx = 0.28 * np.clip((tau - 30e-12 + edge / 2) / edge, 0, 1)
    return {"dt": dt, "pre": pre, "dm_rise": step.tolist(), "dm_fall": (-step).tolist(),
            "tx_rise": tx.tolist()}


def test_pulse_fft_check_known_and_shifted():
    import model_bench as mb
    err, dtm = mb.pulse_fft_check(_fft_data(), "short")
    assert err < 0.01 and abs(dtm) < 1e-12
    err, _ = mb.pulse_fft_check(_fft_data(shift=UI), "short")     # a UI late
    assert err > mb.PULSE_FFT_MAX
    err, _ = mb.pulse_fft_check(_fft_data(scale=0.5), "short")    # half the swing at the pad
    assert err < 0.01                                             # (shares of its own swing)
    with pytest.raises(ValueError):                               # the wrong sign
        mb.pulse_fft_check(_fft_data(scale=-1.0), "short")


def test_check_fft_fails_the_bench_beyond_its_bound():
    import model_bench as mb
    mb.check_fft(0.0, "long")
    mb.check_fft(0.053, "short")
    mb.check_fft(mb.PULSE_FFT_MAX, "long")
    for bad in (0.081, 2 * mb.PULSE_FFT_MAX, float("nan"), float("inf"), -0.01):
        with pytest.raises(ValueError, match="FFT"):
            mb.check_fft(bad, "long")
    # a pulse a UI late (the known case above) fails the bench
    err, _ = mb.pulse_fft_check(_fft_data(shift=UI), "short")
    with pytest.raises(ValueError):
        mb.check_fft(err, "short")

