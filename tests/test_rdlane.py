"""benches/rdlane.py: the read lane's top, its strobe, the search's stages and rule, and the judge's
eye scan and level on signals with known answers."""
import numpy as np
import pytest

import lane
import printed
import rdlane

UI = lane.UI


def test_read_top_drops_the_transmit_side_only():
    full = lane.top_text("long")
    top = rdlane.read_top(full)
    names = {ln.split()[0].lower() for ln in top.splitlines() if ln.strip() and ln[0] not in "*+"}
    for c in rdlane.READ_DROPPED:
        assert c not in names
    # the receive side and the channels stay
    for c in ("xrx", "xdmx", "xdqs", "xodtt", "xodtc", "xch", "xchd"):
        assert c in names
    assert len(top.splitlines()) == len(full.splitlines()) - len(rdlane.READ_DROPPED)


def test_read_top_refuses_a_missing_or_repeated_card():
    full = lane.top_text("long")
    without = "\n".join(ln for ln in full.splitlines() if not ln.lower().startswith("xtxt "))
    with pytest.raises(ValueError, match="xtxt"):
        rdlane.read_top(without)
    twice = full + "\n" + next(ln for ln in full.splitlines() if ln.lower().startswith("xser "))
    with pytest.raises(ValueError, match="xser"):
        rdlane.read_top(twice)


def test_strobe_bits_toggle_from_a_one():
    assert rdlane.strobe_bits(6).tolist() == [1, 0, 1, 0, 1, 0]


def test_stage_codes():
    import rdtrain as R
    c = rdlane.stage_codes("coarse", vref_in=36)
    assert c == [(d, 36) for d in range(0, 64, 2)]
    v = rdlane.stage_codes("vref", coarse=(20, 40, 30, False))
    assert v == [(30, k) for k in range(64)]
    f = rdlane.stage_codes("fine", coarse=(20, 40, 30, False), vref=(25, 45, 35, False))
    assert f[0] == (20 + R.RD_FIN, 35) and f[R.FINE_N - 1] == (20 - R.RD_FOUT, 35)
    assert f[R.FINE_N] == (40 - R.RD_FIN, 35) and len(f) == 2 * R.FINE_N
    # codes out of range are not asked
    f0 = rdlane.stage_codes("fine", coarse=(2, 40, 21, False), vref=(25, 45, 35, False))
    assert min(d for d, _ in f0) == 0 and len(f0) == 2 * R.FINE_N - (R.RD_FOUT - 2)
    with pytest.raises(ValueError):
        rdlane.stage_codes("middle")


def _outcomes(dlo, dhi, vlo, vhi, vref_in=36):
    """Outcomes of a plant whose window is delay dlo..dhi at any Vref vlo..vhi."""
    return {(d, v): (dlo <= d <= dhi and vlo <= v <= vhi) for d in range(64) for v in range(64)}


def test_mirror_centres_a_known_window():
    r = rdlane.mirror(_outcomes(21, 39, 24, 48), 36)
    assert (r["first"], r["last"], r["dly"]) == (21, 39, 30)
    assert r["vref"][:3] == (24, 48, 36)
    # the window moved by two codes moves the centre by two (a sign or an edge swapped would not)
    r2 = rdlane.mirror(_outcomes(23, 41, 24, 48), 36)
    assert r2["dly"] == 32


def test_mirror_names_a_missing_pair():
    o = _outcomes(21, 39, 24, 48)
    del o[(30, 40)]
    with pytest.raises(KeyError):
        rdlane.mirror(o, 36)


def test_mirror_without_a_coarse_window():
    assert rdlane.mirror({(d, v): False for d in range(64) for v in range(64)}, 36) is None


def _eye_signal(centre_ps, height=0.1, nbits=64, level=0.0):
    """pad - vref sampled as a raised cosine eye of `height` peak to peak at its widest, centred at
    centre_ps within each UI, plus `level` (a Vref below the middle gives a positive level)."""
    rng = np.random.default_rng(3)
    bits = rng.integers(0, 2, nbits)
    t = np.arange(0, (nbits + 2) * UI, 0.25e-12)
    k = np.clip((t // UI).astype(int), 0, nbits - 1)
    phase = (t % UI) - centre_ps * 1e-12
    shape = 0.5 * (1 + np.cos(2 * np.pi * phase / UI))       # 1 at the centre, 0 at the edges
    v = np.where(bits[k] == 1, 1.0, -1.0) * (height / 2) * shape + level
    strobes = (np.arange(1, nbits - 1) + 0.5) * UI               # the middle of each bit
    return t, v, strobes, bits[1:nbits - 1]


def test_judge_finds_the_widest_eye_and_its_shift_both_ways():
    for c in (+6.0, -4.0):
        t, v, s, b = _eye_signal(31.25 + c)   # the eye's centre c ps after the strobes
        f = rdlane.judge_figures(t, v, s, b)
        assert f["rd_lane_best_shift_ps"] == pytest.approx(c, abs=0.5)
        assert f["rd_lane_instant_ps"] == pytest.approx(abs(c), abs=0.5)
        assert f["rd_lane_best_eye_mv"] == pytest.approx(100.0, abs=0.5)
        # the eye at the strobes: cos shape at c ps off the centre
        want = 100.0 * 0.5 * (1 + np.cos(2 * np.pi * c * 1e-12 / UI))
        assert f["rd_lane_eye_mv"] == pytest.approx(want, abs=0.5)
        assert f["rd_lane_eye_gap_mv"] == pytest.approx(100.0 - want, abs=0.5)


def test_judge_level_sign():
    t, v, s, b = _eye_signal(31.25, level=+0.010)
    assert rdlane.judge_figures(t, v, s, b)["rd_lane_level_mv"] == pytest.approx(10.0, abs=0.1)
    t, v, s, b = _eye_signal(31.25, level=-0.020)
    assert rdlane.judge_figures(t, v, s, b)["rd_lane_level_mv"] == pytest.approx(-20.0, abs=0.1)


def test_eye_level_known_answer_and_refusals():
    assert rdlane.eye_level([0.05, -0.03, 0.07, -0.01], [1, 0, 1, 0]) == pytest.approx(0.02)
    with pytest.raises(ValueError):
        rdlane.eye_level([0.05, 0.07], [1, 1])
    with pytest.raises(ValueError):
        rdlane.eye_level([0.05, -0.07, 0.1], [1, 0])


def test_judge_refuses_garbled_input():
    t, v, s, b = _eye_signal(31.25)
    with pytest.raises(ValueError):
        rdlane.judge_figures(t, v, s[:-1], b)
    with pytest.raises(ValueError):
        rdlane.judge_figures(t, v * np.nan, s, b)


def _steps(outcomes, vref_in=36):
    """The takes a correct RTL run would report on `outcomes` (the mirror's asks)."""
    import rdtrain as R
    c = R.scan_rule([outcomes[p] for p in rdlane.stage_codes("coarse", vref_in)], codes=R.COARSE_CODES)
    v = R.scan_rule([outcomes[p] for p in rdlane.stage_codes("vref", coarse=c)])
    fine = [[x, v[2], outcomes[(x, v[2])] if ok else False] for x, ok in R.fine_codes(c[0], c[1])]
    return {"coarse": [[d, vv, outcomes[(d, vv)]] for d, vv in rdlane.stage_codes("coarse", vref_in)],
            "vref": [[d, vv, outcomes[(d, vv)]] for d, vv in rdlane.stage_codes("vref", coarse=c)],
            "fine": fine}


def test_take_misses_none_on_a_faithful_run():
    o = _outcomes(21, 39, 24, 48)
    assert rdlane.take_misses(_steps(o), o) == []


def test_take_misses_names_a_flipped_pass_and_a_pair_not_run():
    o = _outcomes(21, 39, 24, 48)
    st = _steps(o)
    st["vref"][30][2] = not st["vref"][30][2]
    m = rdlane.take_misses(st, o)
    assert m == [("vref", 30, st["vref"][30][0], 30, st["vref"][30][2], o[(st["vref"][30][0], 30)])]
    o2 = dict(o)
    del o2[(10, 36)]
    m2 = rdlane.take_misses(_steps(o), o2)
    assert m2 == [("coarse", 5, 10, 36, False, None)]


def test_take_misses_refuses_a_short_stage():
    o = _outcomes(21, 39, 24, 48)
    st = _steps(o)
    st["fine"] = st["fine"][:-1]
    with pytest.raises(ValueError, match="fine"):
        rdlane.take_misses(st, o)
    with pytest.raises(ValueError, match="coarse"):
        rdlane.take_misses({}, o)


def _rep(dly, vref):
    return {"figures": {"rd_lane_dly_code": dly, "rd_lane_vref_code": vref}}


def test_rtl_verdict_agrees_only_on_the_judged_pair_without_misses():
    o = _outcomes(21, 39, 24, 48)
    rtl = {"done": 1, "error": 0, "dly": 30, "vref": 36, "rd_cycles": 10758, "steps": _steps(o)}
    assert rdlane.rtl_verdict(_rep(30, 36), o, rtl)["rd_lane_rtl_agrees"] == 1
    assert rdlane.rtl_verdict(_rep(31, 36), o, rtl)["rd_lane_rtl_agrees"] == 0
    assert rdlane.rtl_verdict(_rep(30, 35), o, rtl)["rd_lane_rtl_agrees"] == 0
    assert rdlane.rtl_verdict(_rep(30, 36), o, dict(rtl, error=12))["rd_lane_rtl_agrees"] == 0
    st = _steps(o)
    st["coarse"][3][2] = not st["coarse"][3][2]
    v = rdlane.rtl_verdict(_rep(30, 36), o, dict(rtl, steps=st))
    assert (v["rd_lane_rtl_agrees"], v["rd_lane_rtl_take_misses"]) == (0, 1)


def test_rtl_check_on_the_rtl(tmp_path, capsys):
    """The sequencer RTL (Verilator) on a run folder whose outcomes have a known window."""
    import json
    o = _outcomes(21, 39, 24, 48)
    (tmp_path / "rtl_in.json").write_text(json.dumps(
        {"corner": "tt", "vref_in": 36, "outcomes": [[d, v, p] for (d, v), p in sorted(o.items())]}))
    (tmp_path / "replay.json").write_text(json.dumps(_rep(30, 36)))
    rdlane.rtl_check(tmp_path)
    out = capsys.readouterr().out
    assert "rd_lane_rtl_agrees = 1" in out and "rd_lane_rtl_dly_code = 30" in out
    assert "rd_lane_rtl_take_misses = 0" in out


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_the_strobe_source_holds_its_levels_only_when_balanced(corner):
    """A 1010 strobe over 400 bits with all its units on the cursor: with the balanced shapes its highs
    and lows at the end are within 1 mV of those at the start; the table's own shapes drift by more
    than 20 mV over the same bits (what voided the first read-lane runs)."""
    n, units = 400, (20.0, 0, 0)
    tab = lane.neighbour_table(corner)
    bits = rdlane.strobe_bits(n)
    tstop = tab["t0"] + n * UI

    def swing(balanced):
        t, v = lane.neighbour_source(bits, corner, "n1", 0.0, tstop, 0.7, units=units, balanced=balanced)
        mid = tab["t0"] + (np.arange(n) + 0.9) * UI       # late in each bit: its settled level
        s = np.interp(mid, t, v)
        hi0, lo0 = s[20:60:2].mean(), s[21:61:2].mean()
        hi1, lo1 = s[340:380:2].mean(), s[341:381:2].mean()
        return hi1 - hi0, lo1 - lo0, hi0 - lo0

    dh, dl, sw = swing(True)
    assert abs(dh) < 1e-3 and abs(dl) < 1e-3 and sw > 0.2
    dh0, dl0, _ = swing(False)
    assert abs(dh0) > 0.02 and abs(dl0) > 0.02


def test_balanced_shapes_sum_to_zero_and_keep_their_size():
    tab = lane.neighbour_table("tt")
    b = lane.balanced_shapes(tab["n1"])
    for p in ("dm", "dpost"):
        r, f = tab["n1"][f"{p}_rise"], tab["n1"][f"{p}_fall"]
        assert b[f"{p}_rise"][-1] + b[f"{p}_fall"][-1] == pytest.approx(0.0, abs=1e-12)
        assert abs(b[f"{p}_rise"][-1]) == pytest.approx(0.5 * (abs(r[-1]) + abs(f[-1])), rel=1e-12)
        # the shape's form is kept: a scaled copy
        k = int(np.argmax(np.abs(r)))
        assert b[f"{p}_rise"][k] / r[k] == pytest.approx(b[f"{p}_rise"][-1] / r[-1], rel=1e-12)
    bad = dict(tab["n1"])
    bad["dm_fall"] = -bad["dm_fall"]
    with pytest.raises(ValueError, match="dm"):
        lane.balanced_shapes(bad)


def _slicers(bits, ctq=40e-12, t0=100e-12):
    """ck_r rising at t0 + 2k UI, ck_f at t0 + (2k + 1) UI (10 ps edges, 50 % duty); bit j decided by
    ck_r (even j) or ck_f (odd j) at t0 + j UI, its slicer's output taking it ctq later and holding it
    until its next decision plus ctq."""
    n = len(bits)
    t = np.arange(0.0, t0 + (n + 3) * UI, 0.25e-12)
    ph_r = ((t - t0) / UI) % 2.0
    ck_r = np.where(ph_r < 1.0, 0.7, 0.0)
    ck_f = np.where(ph_r < 1.0, 0.0, 0.7)
    ck_r[t < t0] = 0.0
    ck_f[t < t0 + UI] = 0.0
    q_r = np.zeros_like(t)
    q_f = np.zeros_like(t)
    for j, b in enumerate(bits):
        q = q_r if j % 2 == 0 else q_f
        q[t >= t0 + j * UI + ctq] = 0.7 * b
    return t, ck_r, ck_f, q_r, q_f


def test_slicer_bits_read_each_decision_in_time_order():
    rng = np.random.default_rng(11)
    bits = rng.integers(0, 2, 40)
    t, ckr, ckf, qr, qf = _slicers(bits)
    got, cross = rdlane.slicer_bits(t, ckr, ckf, qr, qf, 0.7, 50e-12, t[-1] - 2 * UI)
    assert np.all(np.diff(cross) > 0)
    # every decision read whole, in order (the strobes run on past the bits)
    n = min(got.size, bits.size)
    assert n >= 38 and got[:n].tolist() == bits[:n].tolist()
    # a slicer slower than 1.5 UI would be read before it decides: the known answer catches it
    t, ckr, ckf, qr, qf = _slicers(bits, ctq=100e-12)
    late, _ = rdlane.slicer_bits(t, ckr, ckf, qr, qf, 0.7, 50e-12, t[-1] - 2 * UI)
    assert late[:40].tolist() != bits.tolist()


def test_slicer_bits_swapped_strobes_give_other_bits():
    rng = np.random.default_rng(12)
    bits = rng.integers(0, 2, 40)
    t, ckr, ckf, qr, qf = _slicers(bits)
    swapped, _ = rdlane.slicer_bits(t, ckf, ckr, qr, qf, 0.7, 50e-12, t[-1] - 2 * UI)
    assert swapped[:40].tolist() != bits.tolist()


def test_slicer_bits_refuse_a_read_past_the_end_and_no_strobe():
    bits = np.array([1, 0] * 10)
    t, ckr, ckf, qr, qf = _slicers(bits)
    with pytest.raises(ValueError, match="past"):
        rdlane.slicer_bits(t, ckr, ckf, qr, qf, 0.7, 50e-12, t[-1])
    with pytest.raises(ValueError, match="crossing"):
        rdlane.slicer_bits(t, np.zeros_like(t), ckf, qr, qf, 0.7, 50e-12, t[-1] - 2 * UI)


def test_next_stage_walks_the_search_and_stops_without_a_window():
    full = _outcomes(21, 39, 24, 48)
    got, stages = {}, []
    while True:
        name, pairs = rdlane.next_stage(got, 36)
        if name is None:
            break
        stages.append((name, len(pairs)))
        got.update({p: full[p] for p in pairs})
    assert [s for s, _ in stages] == ["coarse", "vref", "fine"] and stages[0][1] == 32 and stages[1][1] == 64
    assert rdlane.mirror(got, 36)["dly"] == rdlane.mirror(full, 36)["dly"] == 30
    none = {(d, v): False for d in range(64) for v in range(64)}
    with pytest.raises(rdlane.SearchEnd, match="12"):
        rdlane.next_stage(none, 36)
    # the coarse scan passes at Vref 36 (window 22..38, centre 30); at delay 30 no Vref code passes
    novref = {(d, v): (21 <= d <= 39 and v == 36 and d % 2 == 0) for d in range(64) for v in range(64)}
    novref[(30, 36)] = False
    with pytest.raises(rdlane.SearchEnd, match="13"):
        rdlane.next_stage(novref, 36)


# ---- the DRAM side: a flat DQ driver, and a strobe static, then toggling



VDD = {"tt": 0.7, "ss": 0.665, "ff": 0.735}


def _read_sources(corner, monkeypatch, nbits=200):
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD[corner]))
    monkeypatch.setattr(lane, "CHOSEN_SKEWS", {})
    monkeypatch.setattr(lane, "CHANNEL", "long")
    bits, tstop, text = rdlane.read_stimulus(nbits)
    return bits, tstop, {n: printed.pwl_of(text, n) for n in ("dq", "dqs_t", "dqs_c")}


def test_strobe_bits_static_then_toggling():
    assert rdlane.strobe_bits(8, 4).tolist() == [0, 0, 0, 0, 1, 0, 1, 0]
    for bad in (3, -2):
        with pytest.raises(ValueError):
            rdlane.strobe_bits(8, bad)


def _runs_of_ones(bits, n):
    """The first bit of each run of exactly n ones or more in bits (from bit 8)."""
    b = np.asarray(bits)
    return [m for m in range(8, len(b) - n) if b[m - 1] == 0 and all(b[m:m + n] == 1)]


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_the_dram_dq_driver_is_flat(corner, monkeypatch):
    """The DRAM's DQ (read_stimulus): in a run of ones its settled level at the run's second bit is its
    level at the fourth within 1 mV and not below the first bit's (no post tap), and its swing is the
    transmitter's whole drive; the same source on the lane's trained taps (the lane's post tap) falls
    by more than 20 mV from the run's first bit to its second."""
    bits, tstop, src = _read_sources(corner, monkeypatch)
    t0 = lane.neighbour_table(corner)["t0"]
    t, v = src["dq"]
    runs = _runs_of_ones(bits, 4)
    assert runs
    at = lambda tt, vv, m: np.interp(t0 + (m + 0.9) * UI, tt, vv)  # noqa: E731
    for m in runs:
        assert abs(at(t, v, m + 3) - at(t, v, m + 1)) < 1e-3
        assert at(t, v, m + 1) > at(t, v, m) - 1e-3          # no de-emphasis after the run's first bit
    # a long run of ones and one of zeros: the drive's whole swing
    hi = max(at(t, v, m + 3) for m in runs)
    lo = min(at(t, v, m + 3) for m in _runs_of_ones(1 - np.asarray(bits), 4))
    assert hi - lo > 0.4
    tapped = lane.neighbour_source(lane.dq_bits(len(bits) + 16), corner, "n1", 0.0, tstop, VDD[corner],
                                   balanced=True)
    assert all(at(*tapped, m) - at(*tapped, m + 1) > 0.02 for m in runs)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_the_dram_strobe_is_static_then_toggles_edge_aligned_at_half_duty(corner, monkeypatch):
    """The DRAM's strobe pair (read_stimulus): true line minus complement below -0.3 V and still within
    1 mV from 0.2 ns to its static part's end (STROBE_STATIC_BITS); then its first crossing a rise, in
    bit STROBE_STATIC_BITS, every crossing after it alternating, the true line high within
    DUTY_TOL_PCT of half of each 125 ps period, and the crossings' mean within SKEW_TOL_PS of the
    DQ's mid-level crossings' (both launched on the frame's bit boundaries)."""
    bits, tstop, src = _read_sources(corner, monkeypatch)
    t0 = lane.neighbour_table(corner)["t0"]
    tg = np.arange(0.0, tstop, 0.05e-12)
    d = np.interp(tg, *src["dqs_t"]) - np.interp(tg, *src["dqs_c"])
    static = d[(tg > 0.2e-9) & (tg < t0 + rdlane.STROBE_STATIC_BITS * UI)]
    assert static.max() < -0.3 and np.ptp(static) < 1e-3
    import lanemeas as lm
    cr, cf = lm.crossings(tg, d, 0.0, "rise"), lm.crossings(tg, d, 0.0, "fall")
    assert int((cr[0] - t0) // UI) == rdlane.STROBE_STATIC_BITS and cf[0] > cr[0]
    n = min(len(cr), len(cf))
    high = cf[:n] - cr[:n]
    assert np.all(np.abs(high / (2 * UI) - 0.5) < rdlane.DUTY_TOL_PCT / 100)
    assert np.all(np.diff(cr) == pytest.approx(2 * UI, abs=0.1e-12))
    dq = np.interp(tg, *src["dq"])
    mid = 0.5 * (dq.max() + dq.min())
    q = np.concatenate([lm.crossings(tg, dq, mid, "rise"), lm.crossings(tg, dq, mid, "fall")])
    off = lambda x: np.mean((x - t0) % UI)  # noqa: E731  (from the bit boundary: all under a UI)
    assert abs(off(np.concatenate([cr, cf])) - off(q)) < rdlane.SKEW_TOL_PS * 1e-12


def test_judge_main_runs_the_judge_alone_at_the_lanes_trained_codes(tmp_path, monkeypatch, capsys):
    """rdlane.py --judge: the judge at the trained codes' delay and Vref (not the model's, where the
    register's differ), its figures printed and written to judge.json."""
    import json
    import runcost
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(runcost, "at_exit", lambda f: None)

    class Stand:
        def __init__(self, run_dir, say):
            self.corner, self.cpu_train = "ss", 12.0
            self.base = {"dly": 41, "vref_code": 33}
            self.choice = {"dly": 40, "vref_code": 34}
    seen = []
    monkeypatch.setattr(rdlane, "Lane", Stand)
    monkeypatch.setattr(rdlane, "judge", lambda lane_, folder, d, v: (
        seen.append((folder, d, v)) or ({"rd_lane_errors": 0, "rd_lane_eye_mv": 78.4, "cpu_s_judge": 5.0},
                                        [[0.0, 78.4]])))
    rdlane.judge_main()
    assert seen == [(tmp_path / "judge", 41, 33)]
    out = capsys.readouterr().out
    assert "rd_lane_dly_code = 41" in out and "rd_lane_vref_code = 33" in out
    assert "rd_lane_eye_mv = 78.4" in out and "model_dly_code = 40" in out
    rec = json.loads((tmp_path / "judge.json").read_text())
    assert rec["figures"]["cpu_s_judge"] == 5.0 and rec["scan"] == [[0.0, 78.4]]


def test_strobe_eye_of_known_answer_latency_and_sign(monkeypatch):
    """The judge's eye without the energy (strobe_eye_of): bit j of the sent PRBS7 at the slicer input
    3 bits late, ones at 60 to 80 mV and zeros at -40 to -50 mV, both strobes at 50 % duty: the eye is
    60 - (-40) = 100 mV at the latency's shift; pad and Vref swapped gives no eye; a strobe missing
    fails."""
    for g in ("PREAMBLE_BITS", "COMPARED_BITS", "MAX_LATENCY_BITS"):
        monkeypatch.setattr(lane, g, getattr(lane, g))       # restored after the test
    compared, lat, ap = 64, 3, 5e-12
    rdlane.use_counts(compared)
    n = rdlane.PREAMBLE_BITS + compared + 16
    sent = lane.dq_bits(n)
    t0 = 200e-12
    t = np.arange(0.0, t0 + (n + lat + 2) * UI, 0.25e-12)
    ph = (t - t0) / UI
    ck_r = np.where((ph % 2.0) < 1.0, 0.7, 0.0) * (t >= t0)
    ck_f = np.where((ph % 2.0) >= 1.0, 0.7, 0.0) * (t >= t0 + UI)
    j = np.floor(ph + 0.5).astype(int) - lat             # the bit at the slicer around strobe j + lat
    ok = (j >= 0) & (j < n)
    b = np.where(ok, sent[np.clip(j, 0, n - 1)], 0)
    ones = 0.06 + 0.01 * (np.clip(j, 0, None) % 3)
    zeros = -0.04 - 0.005 * (np.clip(j, 0, None) % 3)
    vin = np.where(b == 1, ones, zeros)
    w = {"time": t, "v(ck_r)": ck_r, "v(ck_f)": ck_f, "v(pad_rx)": vin + 0.3, f"v({lane.VREF_NET})": 0.3 + 0 * t}
    e = rdlane.strobe_eye_of(w, sent, 0.7, ap)
    # the first strobe kept (after the preamble's time) is strobe k0, carrying bit k0 - lat; the shift
    # counts from it to the first compared bit
    k0 = int(np.ceil((rdlane.PREAMBLE_BITS * UI - t0 - ap) / UI))
    assert e["eye"] == pytest.approx(0.10, abs=1e-9) and e["shift"] == rdlane.PREAMBLE_BITS - (k0 - lat)
    assert len(e["strobes"]) == compared
    flipped = dict(w, **{"v(pad_rx)": 0.3 - vin})
    try:                                                 # aligned as well as it goes: no eye, or none found
        assert rdlane.strobe_eye_of(flipped, sent, 0.7, ap)["eye"] < 0
    except ValueError:
        pass
    holed = dict(w, **{"v(ck_f)": np.where((t > t0 + 40 * UI) & (t < t0 + 42 * UI), 0.0, ck_f)})
    with pytest.raises(ValueError):
        rdlane.strobe_eye_of(holed, sent, 0.7, ap)
