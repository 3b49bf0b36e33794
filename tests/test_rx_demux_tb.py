"""Known-answer tests of the measurement code of benches/rx_demux_tb.py: the strobe edges, the
launch delays and the passing window, each on synthetic waveforms or arrays with an answer worked
out by hand, tight enough to catch a factor of 2, a swapped edge, a sign or a min/max, and each
broken input failing. No simulator is run."""

import numpy as np
import pytest

import rx_demux_tb as rx

PS = 1e-12
VDD = 1.0
T_PER = rx.T_PER
T0 = rx.T0


def wave(edges, v0, t_end, t_rise=20 * PS):
    """A piecewise-linear 0 .. VDD line starting at level v0 (0 or 1) that toggles at each time in
    `edges`, with straight edges of t_rise centred there (so it crosses VDD / 2 at each edge time,
    and VDD / 4 a quarter of t_rise earlier on a rising edge)."""
    t, v = [0.0], [v0 * VDD]
    lvl = v0
    for e in sorted(edges):
        t += [e - t_rise / 2, e + t_rise / 2]
        v += [lvl * VDD, (1 - lvl) * VDD]
        lvl = 1 - lvl
    t.append(t_end)
    v.append(lvl * VDD)
    return np.array(t), np.array(v)


def pulses(rises, high, t_end, t_rise=20 * PS):
    """A clock, low at the start, high for `high` from each rising edge time in `rises`."""
    return wave([e for r in rises for e in (r, r + high)], 0, t_end, t_rise)


# ---------------------------------------------------------------- strobe_edges

RISES = T0 + 20 * PS + T_PER * np.arange(6)


def strobe_w(rises, high=40 * PS):
    # a pulse in the preamble (before T0) that must not count as an edge
    t, v = pulses([T0 - 80 * PS] + list(rises), high, rises[-1] + T_PER)
    return {"time": t, "v(ck_r)": v}


def test_strobe_edges_are_the_rising_crossings_after_the_preamble():
    edges, lost = rx.strobe_edges(strobe_w(RISES), "ck_r", 6, VDD)
    assert lost == 0
    # the rising 50 % crossings, not the falling ones (40 ps later) nor the 25 % ones (5 ps earlier)
    assert np.allclose(edges, RISES, rtol=0, atol=0.01 * PS)


def test_strobe_edges_follow_a_displaced_edge():
    rises = RISES.copy()
    rises[3] += 0.2 * T_PER            # within 0.3 period of the period spacing
    edges, lost = rx.strobe_edges(strobe_w(rises), "ck_r", 6, VDD)
    assert lost == 0
    assert edges[3] == pytest.approx(RISES[3] + 25 * PS, abs=0.01 * PS)


@pytest.mark.parametrize("n_total, lost", [(7, 1), (8, 2)])
def test_strobe_edges_missing_first_edges_are_nan(n_total, lost):
    edges, got = rx.strobe_edges(strobe_w(RISES), "ck_r", n_total, VDD)
    assert got == lost
    assert len(edges) == n_total
    assert np.all(np.isnan(edges[:lost]))
    assert np.allclose(edges[lost:], RISES, rtol=0, atol=0.01 * PS)


@pytest.mark.parametrize("n_total", [5, 9, 60])   # one edge too many; more than N_START lost
def test_strobe_edges_wrong_edge_count_fails(n_total):
    with pytest.raises(SystemExit):
        rx.strobe_edges(strobe_w(RISES), "ck_r", n_total, VDD)


def test_strobe_edges_gap_in_the_middle_fails():
    # one edge lost in the middle: the count would pass (one lost), the spacing must not
    with pytest.raises(SystemExit):
        rx.strobe_edges(strobe_w(np.delete(RISES, 3)), "ck_r", 6, VDD)


def test_strobe_edges_far_displaced_edge_fails():
    rises = RISES.copy()
    rises[3] += 0.35 * T_PER
    with pytest.raises(SystemExit):
        rx.strobe_edges(strobe_w(rises), "ck_r", 6, VDD)


def test_strobe_edges_no_edges_fails():
    t = np.array([0.0, RISES[-1] + T_PER])
    with pytest.raises(SystemExit):
        rx.strobe_edges({"time": t, "v(ck_r)": np.zeros(2)}, "ck_r", 6, VDD)


@pytest.mark.parametrize("garble", ["nan", "short", "empty"])
def test_strobe_edges_garbled_waveform_raises(garble):
    w = strobe_w(RISES)
    if garble == "nan":
        w["v(ck_r)"][len(w["time"]) // 2] = np.nan
    elif garble == "short":
        w["v(ck_r)"] = w["v(ck_r)"][:-1]
    else:
        w = {"time": np.array([]), "v(ck_r)": np.array([])}
    with pytest.raises(ValueError):
        rx.strobe_edges(w, "ck_r", 6, VDD)


# ---------------------------------------------------------------- launch

# slicer clock rising edges (each high for T_HIGH_SCK), one a period, after a pulse that must be
# dropped (before T0 - T_PER)
CK = T0 + 50 * PS + T_PER * np.arange(6)
BITS = np.array([0, 1, 1, 0, 1, 0], dtype=np.uint8)
D_RISE, D_FALL = 20 * PS, 30 * PS      # clock-to-q of q's rising and falling edges: mean 25 ps
# strobe edges relative to the slicer clocks
S = np.array([10, 40, -5, 50, 0, 60]) * PS
# q at ck + 20 (rise) or + 30 (fall), filled bits (0, 2) at ck + 25: L = tq - strobe
L_EXPECTED = np.array([15, -20, 30, -20, 20, -30]) * PS


def q_edges(bits, ck=CK):
    return [ck[m] + (D_RISE if bits[m] else D_FALL)
            for m in range(1, len(bits)) if bits[m] != bits[m - 1]]


def launch_w(q_bits=BITS, extra_q=(), ck=CK):
    t_end = ck[-1] + 0.5 * T_PER       # before ck + 0.9 period: the last bit is read at the end
    tc, vc = pulses([T0 - T_PER - 60 * PS] + list(ck), rx.T_HIGH_SCK, t_end)
    tq, vq = wave(q_edges(q_bits) + list(extra_q), int(q_bits[0]), t_end, t_rise=10 * PS)
    t = np.union1d(tc, tq)
    return {"time": t, "v(sck_r)": np.interp(t, tc, vc), "v(q_r)": np.interp(t, tq, vq)}


def test_launch_known_delays_clock_to_q_and_bits():
    lval, tcq, held = rx.launch(launch_w(), "q_r", "sck_r", CK + S, BITS, VDD)
    assert tcq == pytest.approx(25 * PS, abs=0.01 * PS)
    assert np.allclose(lval, L_EXPECTED, rtol=0, atol=0.01 * PS)
    assert held.tolist() == BITS.tolist()


def test_launch_clock_to_q_is_the_mean_of_unequal_rise_and_fall():
    # the other polarity: rising q edges now at m = 3, 5 (20 ps), falling at 1, 4 (30 ps)
    bits = 1 - BITS
    lval, tcq, held = rx.launch(launch_w(bits), "q_r", "sck_r", CK + S, bits, VDD)
    assert tcq == pytest.approx(25 * PS, abs=0.01 * PS)
    expected = np.array([25, 30, 25, 20, 30, 20]) * PS - S
    assert np.allclose(lval, expected, rtol=0, atol=0.01 * PS)
    assert held.tolist() == bits.tolist()


def test_launch_reads_the_bit_the_slicer_held():
    # q takes 0 at bit 2 where the sent bit is 1 (bit 2 is not a transition of `bits`, so its
    # crossing is not checked): the held bit shows it
    q_bits = np.array([0, 1, 0, 1, 0, 1], dtype=np.uint8)
    bits = np.array([0, 1, 1, 1, 0, 1], dtype=np.uint8)
    _, tcq, held = rx.launch(launch_w(q_bits), "q_r", "sck_r", CK + S, bits, VDD)
    assert held.tolist() == q_bits.tolist()
    # transitions of `bits`: m = 1 (rise 20), 4 (fall 30), 5 (rise 20)
    assert tcq == pytest.approx(70 / 3 * PS, abs=0.01 * PS)


def test_launch_nan_strobe_gives_nan_for_that_bit_only():
    strobe = CK + S
    strobe[0] = np.nan                 # a strobe edge lost in the opening periods
    lval, _, _ = rx.launch(launch_w(), "q_r", "sck_r", strobe, BITS, VDD)
    assert np.isnan(lval[0])
    assert np.allclose(lval[1:], L_EXPECTED[1:], rtol=0, atol=0.01 * PS)


@pytest.mark.parametrize("nbits", [5, 7, 0])
def test_launch_bits_of_wrong_length_fail(nbits):
    bits = np.resize(BITS, nbits)
    with pytest.raises(SystemExit):
        rx.launch(launch_w(), "q_r", "sck_r", CK + S, bits, VDD)


def test_launch_empty_strobe_fails():
    with pytest.raises(SystemExit):
        rx.launch(launch_w(), "q_r", "sck_r", np.array([]), np.array([], dtype=np.uint8), VDD)


def test_launch_too_few_slicer_clock_edges_fails():
    w = launch_w()
    strobe = np.concatenate([CK + S, [CK[-1] + T_PER]])
    with pytest.raises(SystemExit):
        rx.launch(w, "q_r", "sck_r", strobe, np.append(BITS, 1), VDD)


def test_launch_too_few_transitions_fails():
    bits = np.array([0, 1, 1, 1, 1, 0], dtype=np.uint8)   # two transitions
    with pytest.raises(SystemExit):
        rx.launch(launch_w(bits), "q_r", "sck_r", CK + S, bits, VDD)


def test_launch_missing_q_transition_fails():
    q_bits = np.array([0, 1, 1, 1, 1, 0], dtype=np.uint8)  # q never falls at bit 3
    with pytest.raises(SystemExit):
        rx.launch(launch_w(q_bits), "q_r", "sck_r", CK + S, BITS, VDD)


def test_launch_glitch_after_the_clock_fails():
    # two extra crossings of q 50 and 70 ps after the clock of bit 3 (a glitch)
    with pytest.raises(SystemExit):
        rx.launch(launch_w(extra_q=(CK[3] + 50 * PS, CK[3] + 70 * PS)),
                  "q_r", "sck_r", CK + S, BITS, VDD)


@pytest.mark.parametrize("garble", ["nan", "short"])
def test_launch_garbled_waveform_raises(garble):
    w = launch_w()
    if garble == "nan":
        w["v(q_r)"][len(w["time"]) // 2] = np.nan
    else:
        w["v(q_r)"] = w["v(q_r)"][:-1]
    with pytest.raises(ValueError):
        rx.launch(w, "q_r", "sck_r", CK + S, BITS, VDD)


# ---------------------------------------------------------------- window

def ramp(periods_ps):
    """Launch delays in time order: r bit m at L_m, f bit m at L_m + 3 ps."""
    L = np.repeat(np.asarray(periods_ps, dtype=float), 2)
    L[1::2] += 3
    return L * PS


# rising (ramp A) and falling (ramp B): bits with L in -10 .. 90 ps pass
RISING = ramp([-20, 0, 20, 40, 60, 80, 100])          # g 2 .. 11 pass
FALLING = ramp([100, 80, 60, 40, 20, 0, -20, -40])    # g 2 .. 11 pass


def passing(lval):
    return (lval >= -10 * PS) & (lval <= 90 * PS)


def flags(n, on):
    f = np.zeros(n, dtype=bool)
    f[list(on)] = True
    return f


def test_window_all_sensitive_rising():
    n = len(RISING)
    lo, hi = rx.window(np.arange(n), RISING, passing(RISING), flags(n, range(n)),
                       flags(n, range(n)), "A")
    # lo: the least L of a next bit (g + 2) over the run 2 .. 11, that is L[4] = 20 ps;
    # hi: the greatest L in the run, L[11] = 83 ps
    assert lo == pytest.approx(20 * PS, abs=0.01 * PS)
    assert hi == pytest.approx(83 * PS, abs=0.01 * PS)


def test_window_selective_rising():
    n = len(RISING)
    # hold side: bits 3 and 8 (and 0, outside the run) -> min(L[5], L[10]) = min(23, 80)
    # setup side: bits 4 and 9 (and 12, outside the run) -> max(L[4], L[9]) = max(20, 63)
    lo, hi = rx.window(np.arange(n), RISING, passing(RISING), flags(n, [0, 3, 8]),
                       flags(n, [4, 9, 12]), "A")
    assert lo == pytest.approx(23 * PS, abs=0.01 * PS)
    assert hi == pytest.approx(63 * PS, abs=0.01 * PS)


def test_window_selective_falling():
    n = len(FALLING)
    idx = np.arange(n - 2)             # the last period only supplies L[g + 2]
    # hold side: min(L[5], L[10]) = min(63, 0); setup side: max(L[4], L[9]) = max(60, 23)
    lo, hi = rx.window(idx, FALLING, passing(FALLING), flags(n, [0, 3, 8]),
                       flags(n, [4, 9, 13]), "B")
    assert lo == pytest.approx(0 * PS, abs=0.01 * PS)
    assert hi == pytest.approx(60 * PS, abs=0.01 * PS)


def test_window_all_sensitive_falling():
    n = len(FALLING)
    idx = np.arange(n - 2)
    lo, hi = rx.window(idx, FALLING, passing(FALLING), flags(n, range(n)), flags(n, range(n)), "B")
    assert lo == pytest.approx(-20 * PS, abs=0.01 * PS)   # L[12], the next bit of bit 10
    assert hi == pytest.approx(83 * PS, abs=0.01 * PS)    # L[3]


def test_window_ends_at_the_first_failing_bit_around_the_centre():
    n = len(RISING)
    ok = passing(RISING)
    ok[4] = False                      # L = 20 ps fails: the run around 50 ps is 5 .. 11
    lo, hi = rx.window(np.arange(n), RISING, ok, flags(n, range(n)), flags(n, range(n)), "A")
    assert lo == pytest.approx(43 * PS, abs=0.01 * PS)    # L[7], next bit of bit 5
    assert hi == pytest.approx(83 * PS, abs=0.01 * PS)


def test_window_failing_centre_bit_gives_nan():
    n = len(RISING)
    ok = passing(RISING)
    ok[7] = False                      # L = 43 ps, the closest to 50 ps
    lo, hi = rx.window(np.arange(n), RISING, ok, flags(n, range(n)), flags(n, range(n)), "A")
    assert np.isnan(lo) and np.isnan(hi)


@pytest.mark.parametrize("end", [0, -1])
def test_window_reaching_the_ramp_end_fails(end):
    n = len(RISING)
    ok = passing(RISING)
    ok[end] = True
    ok[1 if end == 0 else -2] = True
    with pytest.raises(SystemExit):
        rx.window(np.arange(n), RISING, ok, flags(n, range(n)), flags(n, range(n)), "A")


@pytest.mark.parametrize("side", ["hold", "setup"])
def test_window_no_sensitive_bit_fails(side):
    n = len(RISING)
    all_, none = flags(n, range(n)), flags(n, [0, 12])     # sensitive only outside the run
    hold, setup = (none, all_) if side == "hold" else (all_, none)
    with pytest.raises(SystemExit):
        rx.window(np.arange(n), RISING, passing(RISING), hold, setup, "A")


@pytest.mark.parametrize("g", [7, 10, 13])
def test_window_nan_launch_delay_fails(g):
    # a NaN in the run (7: the centre, 10: a later hold bit) or past it (13: next bit of bit 11)
    n = len(RISING)
    lval = RISING.copy()
    lval[g] = np.nan
    ok = passing(RISING)
    with pytest.raises(SystemExit):
        rx.window(np.arange(n - 1), lval, ok, flags(n, range(n)), flags(n, range(n)), "A")


@pytest.mark.parametrize("which", ["ok", "hold", "setup"])
def test_window_lengths_that_differ_fail(which):
    n = len(RISING)
    arrays = {"ok": passing(RISING), "hold": flags(n, range(n)), "setup": flags(n, range(n))}
    arrays[which] = np.append(arrays[which], True)
    with pytest.raises(SystemExit):
        rx.window(np.arange(n), RISING, arrays["ok"], arrays["hold"], arrays["setup"], "A")


def test_window_empty_ramp_raises():
    n = len(RISING)
    with pytest.raises(ValueError):
        rx.window(np.array([], dtype=int), RISING, passing(RISING), flags(n, range(n)),
                  flags(n, range(n)), "A")


def test_stimulus_takes_the_lanes_delay_code_of_the_corner(monkeypatch):
    # the delay code is one a corner in benches/lane_codes.toml; the bench ties dly0..dly5 to it
    import lane
    for corner in ("tt", "ss", "ff"):
        monkeypatch.setenv("SIGNOFF_CORNER", corner)
        code = lane.codes()["dly"]
        text = rx.stimulus([0.5, 0.5], [1e-9, 1.125e-9], [1.06e-9, 1.185e-9], [0, 1], [1, 0], 0.7)
        ties = {ln.split()[1]: ln.split()[2] for ln in text.splitlines() if ln.startswith("rdly")}
        assert sum((ties[f"dly{i}"] == "hi") << i for i in range(6)) == code, corner
