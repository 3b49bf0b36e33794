"""Known-answer tests of the glue between the model's block runs and its gated figures: the model's
error against the lane (stateye.model_error_pct, row model_agreement), the model's eye at the lane's
pattern with the lane's neighbours (stateye.lane_model_eye), the data run's reader
(blocks.read_data_run), the channel's symmetry in its two neighbours (on which the data runs step
one neighbour for both), the model bench's consistency checks (model_bench.pda_check, support_check)
and the pad delay that moves the short channel's strobes (choose.pad_delay). Every input is written
here; missing or garbled inputs must fail."""
import itertools
import pathlib

import numpy as np
import pytest

import blocks
import choose
import lane
import lanemeas as lm
import model_bench as mb
import stateye as se

UI = se.UI
ROOT = pathlib.Path(__file__).resolve().parent.parent
DT = 0.25e-12
PRE = 20e-12
N = 1600                       # 400 ps of response
TAU = -PRE + np.arange(N) * DT


def step(a, delay=0.0):
    """A step of a at tau = delay."""
    return np.where(TAU < delay, 0.0, a)


# ---- model_error_pct: |model - lane| / lane

@pytest.mark.parametrize("model, lane_v, pct", [(0.060, 0.080, 25.0), (0.100, 0.080, 25.0),
                                                (0.080, 0.060, 100 / 3), (0.060, 0.100, 40.0),
                                                (0.0772, 0.09245, 100 * 0.01525 / 0.09245)])
def test_model_error_pct_is_a_share_of_the_transistor_eye(model, lane_v, pct):
    assert se.model_error_pct(model, lane_v) == pytest.approx(pct, rel=1e-12)


@pytest.mark.parametrize("model, lane_v", [(0.05, 0.0), (0.05, -0.01), (float("nan"), 0.08),
                                           (0.05, float("nan")), (float("inf"), 0.08)])
def test_model_error_pct_refuses_a_closed_or_garbled_eye(model, lane_v):
    with pytest.raises(ValueError):
        se.model_error_pct(model, lane_v)


# ---- lane_model_eye: the lane's pattern, strobes and neighbours

A, C, X1, X2 = 0.2, 0.03, 0.012, 0.005        # main step, post tap, neighbour 1 and 2 at the strobe
P = 0.25                                      # the neighbours' post tap, a share of their main step
BASE, VREF = 0.3, 0.4                         # all-low pad and Vref: the slicer input starts at -0.1
EDGE_RAMP = 10e-12                            # the victim's launched pad edges, 0 to 100 %


def ramp_at(a, t_on=0.0, width=EDGE_RAMP):
    return a * np.clip((TAU - t_on) / width, 0.0, 1.0)


def fake_blocks():
    """Block runs on the fixed codes (20 units, 4 on the post tap) whose responses are ideal: the dm
    step A, the post step -C one UI later, a pre tap of no effect (its pulse zero), all from the
    input's crossing. The neighbours are launched as the victim (model/xtalk.py): the victim's
    launched pad edges are 10 ps ramps of 0.5 V (dm) and -0.5 P V (dpost), each neighbour's near
    end 0.5 V a volt of source at once, and its far-end step Xi a volt of source at once: so each
    neighbour adds Xi (n_k - P n_(k-1)) at a strobe of its bit k, its edges 10 ps after the
    victim's by the lane's skew (benches/lane_neighbours.toml at tt). Bit 0 starts at the
    neighbours' own phase (lane.D_PHASE)."""
    z = {k: 0.0 for k in ("even_rise", "even_fall", "odd_rise", "odd_fall")}
    vdd = 0.7
    d = {"dt": DT, "pre": PRE, "base": BASE, "vref": VREF,
         "dm_rise": step(A).tolist(), "dm_fall": step(-A).tolist(),
         "dpost_rise": step(-C).tolist(), "dpost_fall": step(C).tolist(),
         "tx_dm_rise": ramp_at(0.5).tolist(), "tx_dm_fall": ramp_at(-0.5).tolist(),
         "tx_dpost_rise": ramp_at(-0.5 * P).tolist(), "tx_dpost_fall": ramp_at(0.5 * P).tolist()}
    for n, x in (("n1", X1), ("n2", X2)):
        d[f"{n}_step"] = (vdd * step(x)).tolist()
        d[f"{n}_near_step"] = (vdd * step(0.5)).tolist()
    codes = {"pu_code": 80, "pd_code": 80, "sel_post_bits": [3, 4], "vref_code": 32}
    return {"corner": "tt", "data": {"long": d}, "codes": codes, "vdd": vdd,
            "timing": {"t0": lane.D_PHASE, "offsets": {"dm": z, "dpost": dict(z, spread=0.0), "dpre": z}}}


def direct_eye(sent, n1, n2, first, count):
    """The eye at mid-UI strobes summed by hand: bit k reads BASE - VREF + A b_k - C b_(k-1) +
    X1 (n1_k - P n1_(k-1)) + X2 (n2_k - P n2_(k-1))."""
    k = np.arange(first, first + count)
    v = (BASE - VREF + A * sent[k] - C * sent[k - 1] + X1 * (n1[k] - P * n1[k - 1])
         + X2 * (n2[k] - P * n2[k - 1]))
    return v[sent[k] == 1].min() - v[sent[k] == 0].max()


def test_lane_model_eye_carries_the_lanes_neighbours_in_order():
    """The victim sends neighbour 1's own bits (its seed, lane.NEIGHBOUR_SEEDS[0]), so neighbour 1
    adds to every one what it takes from every zero: the eye is A - C + X1 (1 - P) - X2 (1 + P)
    (0.17275 V). With the neighbours' seeds shifted by one it would be A - C - (X1 + X2)(1 + P)
    (0.14875), with the two neighbours swapped A - C + X2 (1 - P) - X1 (1 + P) (0.15875)."""
    assert lane.neighbour_skews("tt") == pytest.approx((10e-12, 10e-12))
    n_bits = lane.PREAMBLE_BITS + lane.COMPARED_BITS + lane.TAIL_BITS
    s1, s2 = lane.NEIGHBOUR_SEEDS[0], lane.NEIGHBOUR_SEEDS[1]
    sent = lm.prbs7(n_bits, s1)
    strobes = lane.D_PHASE + (np.arange(n_bits) + 0.5) * UI
    e = se.lane_model_eye(fake_blocks(), sent, strobes)
    n1, n2 = lm.prbs7(n_bits + 16, s1), lm.prbs7(n_bits + 16, s2)
    want = direct_eye(sent, n1, n2, lane.PREAMBLE_BITS, lane.COMPARED_BITS)
    assert want == pytest.approx(A - C + X1 * (1 - P) - X2 * (1 + P), abs=1e-12)
    assert e["eye"] == pytest.approx(want, abs=0.1e-3)
    assert e["shift"] == lane.PREAMBLE_BITS and len(e["strobes"]) == lane.COMPARED_BITS
    # what the eye would be with other neighbours (each at least 10 mV from the right one)
    others = [direct_eye(sent, lm.prbs7(n_bits + 16, a), lm.prbs7(n_bits + 16, b),
                         lane.PREAMBLE_BITS, lane.COMPARED_BITS)
              for a, b in ((lane.NEIGHBOUR_SEEDS[1], lane.NEIGHBOUR_SEEDS[2]), (s2, s1))]
    assert others == pytest.approx([A - C - (X1 + X2) * (1 + P), A - C + X2 * (1 - P) - X1 * (1 + P)],
                                   abs=1e-12)
    assert min(abs(e["eye"] - o) for o in others) > 0.01
    # without the neighbours' runs the same eye cannot be had
    res = fake_blocks()
    for n in ("n1", "n2"):
        del res["data"]["long"][f"{n}_step"]
    with pytest.raises(ValueError):
        se.lane_model_eye(res, sent, strobes)


def test_lane_model_eye_refuses_missing_runs_or_strobes():
    """A data run without a neighbour's far or near step, a launched edge of the victim or its
    Vref; blocks without a corner (the neighbours' skews); too few strobes or
    one dropped."""
    sent = lm.prbs7(320, 0x7F)
    strobes = lane.D_PHASE + (np.arange(320) + 0.5) * UI
    for key in ("n2_step", "n1_near_step", "n2_near_step", "tx_dm_rise", "tx_dpost_fall", "vref"):
        res = fake_blocks()
        del res["data"]["long"][key]
        with pytest.raises(ValueError):
            se.lane_model_eye(res, sent, strobes)
    res = fake_blocks()
    del res["corner"]
    with pytest.raises(KeyError):
        se.lane_model_eye(res, sent, strobes)
    res = fake_blocks()
    with pytest.raises(ValueError):
        se.lane_model_eye(res, sent, strobes[:1])
    with pytest.raises(ValueError):                      # a strobe dropped in the compared window
        se.lane_model_eye(res, sent, np.delete(strobes, 100))


# ---- blocks.read_data_run: a synthetic short-channel data run

def ramp(x, width=20e-12):
    return np.clip(x / width, 0.0, 1.0)


def data_run(chan="short", vdd=0.7):
    """Waveforms of a data run with known responses at pad_rx (each after its input's 50 % crossing):
    dm +-0.1 V at 50 ps, dpost -+0.02 V at 40 ps (dpre held low, as the run holds it);
    neighbour 1's source step (the one neighbour the run steps) a 5 mV lobe at 60 ps at pad_rx (a
    UI long) and a step of 0.35 V at its near end (a 2 ps ramp centred on the source time), while
    neighbour 2's near end holds 0.3 V throughout (it is not read); 20 ps ramps at pad_rx, all on a
    0.25 V base. pad_tx: dm +-0.3 V and dpost -+0.06 V,
    10 ps ramps 20 ps after their inputs' crossings; Vref 0.49 V at the end."""
    times, tstop = blocks.event_times(chan)
    t = np.arange(0.0, tstop + 1e-12, 0.5e-12)
    h = blocks.EDGE / 2

    def src(t_on, t_off):
        return np.interp(t, [0, t_on - h, t_on + h, t_off - h, t_off + h, t[-1] + 1],
                         [0, 0, vdd, vdd, 0, 0])
    w = {"time": t,
         "v(dm)": src(times["dm_rise"], times["dm_fall"]),
         "v(dpost)": src(times["dpost_rise"], times["dpost_fall"]),
         "v(dpre)": np.zeros(t.size)}
    pad = np.full(t.size, 0.25)
    for ev, a, d in (("dm_rise", 0.1, 50e-12), ("dm_fall", -0.1, 50e-12), ("dpost_rise", -0.02, 40e-12),
                     ("dpost_fall", 0.02, 40e-12)):
        pad += a * ramp(t - times[ev] - d)
    pad += 0.005 * (ramp(t - times["n1_step"] - 60e-12) - ramp(t - times["n1_step"] - 60e-12 - UI))
    w["v(pad_rx)"] = pad
    w["v(n1_near)"] = 0.35 * ramp(t - times["n1_step"] + 1e-12, 2e-12)
    w["v(n2_near)"] = np.full(t.size, 0.3)
    tx = np.zeros(t.size)
    for ev, a in (("dm_rise", 0.3), ("dm_fall", -0.3), ("dpost_rise", -0.06), ("dpost_fall", 0.06)):
        tx += a * ramp(t - times[ev] - 20e-12, 10e-12)
    w["v(pad_tx)"] = tx
    w[f"v({lane.VREF_NET})"] = np.interp(t, [0, 1e-9, t[-1]], [0.0, 0.49, 0.49])
    return w


def at(resp, tau):
    """A response of read_data_run (from -RESP_PRE on RESP_DT) at tau."""
    return float(np.interp(tau, -blocks.RESP_PRE + np.arange(len(resp)) * blocks.RESP_DT, resp))


def test_read_data_run_known_responses():
    out = blocks.read_data_run(data_run(), "short", 0.7)
    assert out["dt"] == blocks.RESP_DT and out["pre"] == blocks.RESP_PRE
    n = int(round(blocks.WINDOW["short"] / blocks.RESP_DT))
    for key in ("dm_rise", "dm_fall", "dpost_rise", "dpost_fall", "n1_step", "n2_step",
                "n1_near_step", "n2_near_step", "tx_rise"):
        assert len(out[key]) == n, key
        assert at(out[key], -10e-12) == pytest.approx(0.0, abs=1e-12), key
    assert out["dm_rise"][-1] == pytest.approx(0.1) and at(out["dm_rise"], 60e-12) == pytest.approx(0.05)
    assert out["dm_fall"][-1] == pytest.approx(-0.1) and at(out["dm_fall"], 60e-12) == pytest.approx(-0.05)
    assert out["dpost_rise"][-1] == pytest.approx(-0.02) and at(out["dpost_rise"], 50e-12) == pytest.approx(-0.01)
    assert out["dpost_fall"][-1] == pytest.approx(0.02)
    assert "dpre_pulse" not in out
    # neighbour 1's steps from its source time: far end (pad_rx) and its own near end; neighbour
    # 2's entries are copies of them (the channel's symmetry), not its own near end's level
    assert blocks.EVENTS[-1] == "n1_step" and "n2_step" not in blocks.EVENTS
    assert blocks.STEPPED_NEIGHBOUR == "n1"
    assert max(out["n1_step"]) == pytest.approx(0.005) and at(out["n1_step"], 70e-12) == pytest.approx(0.0025)
    assert out["n1_step"][-1] == pytest.approx(0.0, abs=1e-12)
    assert out["n1_near_step"][-1] == pytest.approx(0.35) and at(out["n1_near_step"], 0.0) == pytest.approx(0.175)
    assert out["n2_step"] == out["n1_step"] and out["n2_near_step"] == out["n1_near_step"]
    assert out["n2_step"] is not out["n1_step"]                    # a copy: editing one keeps the other
    # the victim's launched pad edges, each from its own input's crossing, over TX_EDGE_SPAN
    m = int(round(blocks.TX_EDGE_SPAN / blocks.RESP_DT))
    for ev, a in (("dm_rise", 0.3), ("dm_fall", -0.3), ("dpost_rise", -0.06), ("dpost_fall", 0.06)):
        e = out[f"tx_{ev}"]
        assert len(e) == m, ev
        assert at(e, 10e-12) == pytest.approx(0.0, abs=1e-12), ev
        assert at(e, 25e-12) == pytest.approx(a / 2, rel=1e-9) and e[-1] == pytest.approx(a, rel=1e-9), ev
    assert out["base"] == pytest.approx(0.25) and out["vref"] == pytest.approx(0.49)
    assert out["tx_rise"][-1] == pytest.approx(0.3)
    assert out["tx_edge_2080"] == pytest.approx(6e-12, abs=0.01e-12)
    assert out["tx_delay"] == pytest.approx(25e-12, abs=0.01e-12)


@pytest.mark.parametrize("net", ["v(dm)", "v(dpost)"])
def test_read_data_run_refuses_a_swapped_edge(net):
    w = data_run()
    w[net] = 0.7 - w[net]                          # the input falls where it should rise
    with pytest.raises(ValueError):
        blocks.read_data_run(w, "short", 0.7)


def test_read_data_run_refuses_an_unsettled_pad():
    w = data_run()
    w["v(pad_rx)"] = w["v(pad_rx)"] + 1e7 * w["time"]           # 10 mV a ns: 2 mV in 200 ps
    with pytest.raises(ValueError, match="not settled"):
        blocks.read_data_run(w, "short", 0.7)
    times, _ = blocks.event_times("short")
    w = data_run()
    t = w["time"]
    w["v(pad_rx)"] = w["v(pad_rx)"] + 0.002 * ramp(t - times["n1_step"] + 0.35e-9, 50e-12)
    with pytest.raises(ValueError, match="n1_step"):               # moving before neighbour 1's step
        blocks.read_data_run(w, "short", 0.7)
    w = data_run()
    w["v(n1_near)"] = w["v(n1_near)"] + 0.002 * ramp(t - times["n1_step"] + 0.35e-9, 50e-12)
    with pytest.raises(ValueError, match="n1_near_step"):          # neighbour 1's near end moving
        blocks.read_data_run(w, "short", 0.7)
    w = data_run()                                                 # 1 mV there is within the limit
    w["v(n1_near)"] = w["v(n1_near)"] + 0.001 * ramp(t - times["n1_step"] + 0.35e-9, 50e-12)
    blocks.read_data_run(w, "short", 0.7)


def test_read_data_run_refuses_a_missing_vector_a_short_record_or_a_glitch():
    for net in ("v(dpost)", "v(pad_rx)", "v(n1_near)", "v(pad_tx)", f"v({lane.VREF_NET})"):
        w = data_run()
        del w[net]
        with pytest.raises(KeyError):
            blocks.read_data_run(w, "short", 0.7)
    w = data_run()
    keep = w["time"] < w["time"][-1] - 1e-9                        # the last window (n1) cut short
    with pytest.raises(ValueError):
        blocks.read_data_run({k: v[keep] for k, v in w.items()}, "short", 0.7)
    w = data_run()
    times, _ = blocks.event_times("short")
    t = w["time"]
    glitch = (t > times["dm_rise"] + 40e-12) & (t < times["dm_rise"] + 50e-12)
    w["v(dm)"] = np.where(glitch, 0.0, w["v(dm)"])                 # two rising crossings
    with pytest.raises(ValueError):
        blocks.read_data_run(w, "short", 0.7)
    with pytest.raises(KeyError):
        blocks.read_data_run(data_run(), "medium", 0.7)


# ---- model_bench.pda_check and support_check

def responses(rise, fall=None, base=0.0):
    return se.Responses(dt=DT, pre=PRE, base=base, paths=[se.Path(rise, -rise if fall is None else fall, 0)])


def steps(a, c):
    """A rising step whose one-UI pulse has main cursor a and first post cursor c."""
    return np.where(TAU < 0, 0.0, np.where(TAU < UI, a, a + c))


@pytest.mark.parametrize("c, one, zero", [(0.05, 0.20, 0.05), (-0.05, 0.15, 0.0)])
def test_pda_check_agrees_on_a_known_post_cursor(c, one, zero):
    err, pd = mb.pda_check(responses(steps(0.2, c)), UI / 2)
    assert err == pytest.approx(0.0, abs=1e-12)
    assert pd["one"] == pytest.approx(one, abs=1e-12) and pd["zero"] == pytest.approx(zero, abs=1e-12)


@pytest.mark.parametrize("d_one, d_zero", [(2e-3, -1e-3), (-1e-3, 2e-3), (-2e-3, 0.5e-3)])
def test_pda_check_reports_the_larger_difference_of_either_level(monkeypatch, d_one, d_zero):
    """A chain that misplaces its worst one by d_one and its worst zero by d_zero: the check reads the
    larger of |d_one| and |d_zero|, whichever level carries it."""
    r = responses(steps(0.2, 0.05))
    true = se.peak_distortion(r, UI / 2)
    bad = dict(true, one=true["one"] + d_one, zero=true["zero"] + d_zero)
    monkeypatch.setattr(mb.se, "peak_distortion", lambda r_, u_: dict(bad))
    err, _ = mb.pda_check(r, UI / 2)
    assert err == pytest.approx(max(abs(d_one), abs(d_zero)), abs=1e-12)


def test_pda_check_refuses_a_garbled_time():
    with pytest.raises(ValueError):
        mb.pda_check(responses(steps(0.2, 0.05)), float("nan"))


def brute_mean_of_one(r, u, n_before, n_after):
    """The mean sample of a one at u after bit 0's start, every pattern of the bits around it
    equally likely (pattern_value, the waveform sum)."""
    vals = []
    for pat in itertools.product((0, 1), repeat=n_before + n_after):
        bits = list(pat[:n_before]) + [1] + list(pat[n_before:])
        vals.append(se.pattern_value(r, bits, u, n_before))
    return float(np.mean(vals))


@pytest.mark.parametrize("rise, fall", [(steps(0.2, 0.05), None),           # symmetric edges
                                        (steps(0.2, 0.0), -steps(0.15, 0.05))])  # a slower fall
def test_support_check_known(rise, fall):
    r = responses(rise, fall)
    d_lo, band, d_mean = mb.support_check(r, UI / 2)
    assert band[1] == pytest.approx(0.25e-3) and band[0] < -2 * 0.25e-3
    assert band[0] <= d_lo <= band[1]
    assert abs(d_lo) <= 0.25e-3 + 1e-12          # the least one sits within a bin of the worst one
    assert d_mean == pytest.approx(0.0, abs=1e-12)
    # the band scales with the bin
    _, band2, _ = mb.support_check(r, UI / 2, dv=0.5e-3)
    assert band2 == pytest.approx((2 * band[0], 2 * band[1]))


def test_support_check_mean_is_the_patterns_mean():
    """The chain's mean of a one (term by term in support_check) against every pattern averaged:
    a + c / 2 for a symmetric step, and with a slower fall the brute-force mean."""
    r = responses(steps(0.2, 0.0), -steps(0.15, 0.05))
    v, P1, _, gm, _ = se.distributions(r, np.array([UI / 2]), 0.25e-3, crosstalk=False, isi_exact_v=0.0)
    brute = brute_mean_of_one(r, UI / 2, 8, 2)
    assert float(P1[0] @ v + gm[0]) == pytest.approx(brute, abs=1e-9)
    r0 = responses(steps(0.2, 0.05))
    assert brute_mean_of_one(r0, UI / 2, 8, 2) == pytest.approx(0.225, abs=1e-12)


@pytest.mark.parametrize("shift", [5e-3, -5e-3])
def test_support_check_sees_a_worst_one_that_moved(monkeypatch, shift):
    r = responses(steps(0.2, 0.05))
    d0, band, _ = mb.support_check(r, UI / 2)
    true = se.peak_distortion
    monkeypatch.setattr(mb.se, "peak_distortion",
                        lambda r_, u_: dict(true(r_, u_), one=true(r_, u_)["one"] + shift))
    d1, _, _ = mb.support_check(r, UI / 2)
    assert d1 - d0 == pytest.approx(-shift, abs=1e-12)
    assert not band[0] <= d1 <= band[1]


def test_support_check_refuses_a_garbled_time():
    with pytest.raises(ValueError):
        mb.support_check(responses(steps(0.2, 0.05)), float("nan"))


# ---- choose.pad_delay: the 50 % point of dm's step at the pad

@pytest.mark.parametrize("t_on, a", [(30.1e-12, 0.2), (101.3e-12, 0.05)])
def test_pad_delay_known(t_on, a):
    """A 20 ps ramp from t_on to a: its 50 % point is t_on + 10 ps (between grid points)."""
    d = {"dm_rise": (a * np.clip((TAU - t_on) / 20e-12, 0, 1)).tolist(), "pre": PRE, "dt": DT}
    assert choose.pad_delay(d) == pytest.approx(t_on + 10e-12, abs=1e-16)


def test_pad_delay_refuses_a_step_that_starts_high_or_falls_or_is_missing():
    with pytest.raises(ValueError):
        choose.pad_delay({"dm_rise": (0.2 - 0.1 * np.clip(TAU / 20e-12, 0, 1)).tolist(), "pre": PRE, "dt": DT})
    with pytest.raises(ValueError):
        choose.pad_delay({"dm_rise": (-0.2 * np.clip(TAU / 20e-12, 0, 1)).tolist(), "pre": PRE, "dt": DT})
    with pytest.raises(KeyError):
        choose.pad_delay({"pre": PRE, "dt": DT})


def test_strobes_move_by_the_pad_delays_only_off_the_timing_runs_channel():
    """choose._strobes: with the timing run on the short channel (a lane_short run) the short
    channel's strobes are the table's; with it on the long channel (the model bench) they move by
    the two data runs' pad delay difference (here 40 ps: the short pad 40 ps later), which picks
    another code; without the timing channel's data run it fails."""
    per = 125e-12
    tm = {"period": per, "codes": [0, 63], "ck_r": [0.0, 94.5e-12], "ck_f": [62.5e-12, 32e-12],
          "t0": 0.0}                                   # 1.5 ps a code; ck_f wraps past the period

    def run(t_on):
        return {"dm_rise": (0.2 * np.clip((TAU - t_on) / 20e-12, 0, 1)).tolist(), "pre": PRE, "dt": DT}
    centre = 30e-12
    own = {"timing": dict(tm, channel="short"), "data": {"short": run(70e-12)}, "aperture": 0.0}
    dly_own, _ = choose._strobes(own, "short", own["data"]["short"], centre)
    # code 20 puts both strobes on the centre (30 ps), code 62 half a ps after it a UI later: of codes
    # that place the strobes alike (within DLY_TIE), the latest
    assert dly_own == 62
    other = {"timing": dict(tm, channel="long"), "data": {"short": run(70e-12), "long": run(30e-12)},
             "aperture": 0.0}
    dly_other, _ = choose._strobes(other, "short", other["data"]["short"], centre)
    assert dly_other == 35                      # 40 ps later: 1.5 c + 40 = 30 + 62.5 (a UI on)
    missing = {"timing": dict(tm, channel="long"), "data": {"short": run(70e-12)}, "aperture": 0.0}
    with pytest.raises(ValueError, match="long channel"):
        choose._strobes(missing, "short", missing["data"]["short"], centre)


def test_strobes_centre_the_decision_instant_not_the_crossing():
    """choose._strobes with the slicer's aperture delay: a decision 9 ps after each crossing moves
    the chosen code 6 codes earlier (1.5 ps a code) than with none (62 to 56: 56 x 1.5 + 9 ps
    = 30.5 ps a UI on), and the returned sampling times are the decision instants (crossing
    + 9 ps), half a ps after the centre as with none; a delay of -9 ps (a sign slip) picks code 26
    (26 x 1.5 - 9 = 30 ps); a missing, non-finite or half-UI delay fails."""
    per = 125e-12
    tm = {"period": per, "codes": [0, 63], "ck_r": [0.0, 94.5e-12], "ck_f": [62.5e-12, 157e-12 - per],
          "t0": 0.0, "channel": "short"}
    d = {"dm_rise": (0.2 * np.clip((TAU - 70e-12) / 20e-12, 0, 1)).tolist(), "pre": PRE, "dt": DT}
    centre = 30e-12

    def pick(ap):
        return choose._strobes({"timing": tm, "data": {"short": d}, "aperture": ap}, "short", d, centre)
    d0, u0 = pick(0.0)
    d9, u9 = pick(9e-12)
    dm9, _ = pick(-9e-12)
    assert (d0, d9, dm9) == (62, 56, 26)
    for u in (u0, u9):
        assert u[0] == pytest.approx(centre + 0.5e-12, abs=1e-15)
        assert u[1] == pytest.approx(centre + 0.5e-12, abs=1e-15)
    for bad in ({}, {"aperture": float("nan")}, {"aperture": 40e-12}, {"aperture": "9p"}):
        with pytest.raises(ValueError, match="aperture"):
            choose._strobes(dict({"timing": tm, "data": {"short": d}}, **bad), "short", d, centre)


# ---- the channel's symmetry, which lets the data runs step one neighbour for both

def _mirrored(text):
    """The set of a channel netlist's cards (comments dropped) and the set of the same cards with
    neighbour 1 and neighbour 2 exchanged: ports n1_* <-> n2_*, the lines' node and element letters
    a <-> b (model/channel.py LINES), and the subcircuit calls' neighbour port pairs."""
    import re
    swap = str.maketrans("ab", "ba")

    def node(x):
        if x.startswith("n1_"):
            return "n2_" + x[3:]
        if x.startswith("n2_"):
            return "n1_" + x[3:]
        if re.fullmatch(r"[ab](i|o|\d+|c\d+|d\d+)", x):
            return x.translate(swap)
        return x

    def element(n):
        if n.startswith("Cpad_"):
            return "Cpad_" + node(n[5:])
        if n[0] == "K" or re.match(r"C[vab][vab]m", n):
            return n[0] + n[1:3].translate(swap) + n[3:]
        return n[0] + n[1].translate(swap) + n[2:]
    cards = [ln.split() for ln in text.splitlines() if ln.strip() and not ln.startswith("*")]
    orig, mirr = set(), set()
    for c in cards:
        orig.add(" ".join(c))
        if c[0].startswith("."):
            mirr.add(" ".join(c))
        elif c[0][0] == "X":
            p = [node(x) for x in c[1:-1]]
            mirr.add(" ".join([c[0]] + p[:2] + p[4:6] + p[2:4] + p[6:] + [c[-1]]))
        elif c[0][0] == "K":
            mirr.add(" ".join([element(c[0])] + [element(x) for x in c[1:3]] + c[3:]))
        else:
            assert c[0][0] in "RLC", c
            mirr.add(" ".join([element(c[0])] + [node(x) for x in c[1:3]] + c[3:]))
    return orig, mirr


@pytest.mark.parametrize("chan", ["long", "short"])
def test_channel_is_symmetric_in_its_neighbours(chan):
    """Exchanging neighbour 1 and neighbour 2 maps the committed channel onto itself, element by
    element and value by value (model/blocks.py steps neighbour 1 alone on this)."""
    text = (ROOT / "channels" / f"chan_{chan}.sp").read_text()
    orig, mirr = _mirrored(text)
    assert len(orig) > 100
    assert orig == mirr
    # the comparison sees a value of either neighbour changed, and a coupling to one neighbour only
    for old, new in (("Kva1 Lv1 La1 0.08", "Kva1 Lv1 La1 0.081"),
                     ("Kvb1 Lv1 Lb1 0.08", "Kvb1 Lv1 Lb1 0.079")):
        assert old in text
        o, m = _mirrored(text.replace(old, new, 1))
        assert o != m
    first_b = next(ln for ln in text.splitlines() if ln.startswith("Cbg"))
    o, m = _mirrored(text.replace(first_b, first_b + "1", 1))
    assert o != m
