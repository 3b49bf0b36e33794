"""tb/rdtrain.py, the read training's plant and reference answers: the scan's rule (widest run, the tie
to the earlier, open runs) in both orders, the table's interpolation and fold, the pass threshold, the
plant's best instant and level, the distances, and the checkers' status model, on known answers; a table
of the wrong shape must fail."""
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
import rdtrain as R  # noqa: E402


def runs(*spans):
    """64 decisions, True on each (first, last) span."""
    p = [False] * 64
    for f, l in spans:
        for k in range(f, l + 1):
            p[k] = True
    return p


def test_parameters_are_the_rtl_defaults():
    assert (R.RD_SETTLE, R.RD_WORDS, R.RD_VSETTLE, R.RD_VJUMP, R.RD_TIE, R.LOCK_WORDS) == (32, 32, 48, 160, 2, 8)
    assert (R.RD_FIN, R.RD_FOUT, R.FINE_N) == (2, 6, 9)
    assert R.COARSE_CODES == list(range(0, 64, 2)) and len(R.COARSE_CODES) == 32


def test_scan_rule_widest_and_centre():
    assert R.scan_rule(runs((5, 9), (20, 40))) == (20, 40, 30, False)
    assert R.scan_rule(runs((20, 40), (50, 55))) == (20, 40, 30, False)
    # the centre rounds down
    assert R.scan_rule(runs((10, 13)))[2] == 11
    assert R.scan_rule([False] * 64) is None
    with pytest.raises(ValueError):
        R.scan_rule([True] * 63)


def test_scan_rule_tie_keeps_the_earlier_both_orders():
    # widths 10 and 12: within RD_TIE = 2, the earlier kept whichever is wider
    assert R.scan_rule(runs((2, 12), (30, 42)))[:2] == (2, 12)
    assert R.scan_rule(runs((2, 14), (30, 40)))[:2] == (2, 14)
    # widths 10 and 13: the later is wider by more than 2, kept
    assert R.scan_rule(runs((2, 12), (30, 43)))[:2] == (30, 43)
    # and a wider earlier one is kept against a later one within the tie or narrower
    assert R.scan_rule(runs((2, 15), (30, 43)))[:2] == (2, 15)


def test_scan_rule_open_runs():
    assert R.scan_rule(runs((0, 20)))[3] is True
    assert R.scan_rule(runs((40, 63))) == (40, 63, 51, True)
    assert R.scan_rule([True] * 64) == (0, 63, 31, True)
    assert R.scan_rule(runs((1, 62)))[3] is False


def test_fold_and_circular_distance():
    # the plant's fold (tb/rdplant.py), which the training's plant folds its instants with
    assert R.rdplant.fold([0.0], 62.5, 70.0) == pytest.approx(7.5)
    assert R.rdplant.fold([0.0], 62.5, -2.5) == pytest.approx(60.0)
    assert R.rdplant.fold([5.0], 62.5, 130.0) == pytest.approx(5.0)
    assert R.circ_dist(1.0, 61.5, 62.5) == pytest.approx(2.0)
    assert R.circ_dist(61.5, 1.0, 62.5) == pytest.approx(2.0)
    assert R.circ_dist(10.0, 40.0, 62.5) == pytest.approx(30.0)


def linear_table():
    """log10 BER = -u / 10 - code / 100 on a grid of 0..61 ps (UI 62.5)."""
    u = np.arange(0.0, 62.0, 1.0)
    lg = np.array([[-x / 10 - c / 100 for c in range(64)] for x in u])
    inst = [(10.0 + k, 40.0 + k) for k in range(64)]
    inst[7] = None
    return R.Table(62.5, [400 + 5 * c for c in range(64)], inst, u, lg,
                   {"dly": 0, "vref": 0, "t_c": 30.0, "v_c": 500.0}, (1.0, 1.0), "linear")


def test_table_interpolation_fold_and_lost_strobe():
    t = linear_table()
    assert t.log10_ber(20.5, 10) == pytest.approx(-2.05 - 0.1)
    assert t.log10_ber(20.0, 10.5) == pytest.approx(-2.0 - 0.105)
    assert t.log10_ber(20.0 + 62.5, 10) == pytest.approx(t.log10_ber(20.0, 10))
    assert t.log10_ber(20.0 - 62.5, 10) == pytest.approx(t.log10_ber(20.0, 10))
    # across the seam: between u = 61 (-6.1) and u = 62.5 (the first point again, 0)
    assert t.log10_ber(61.75, 0) == pytest.approx(-6.1 / 2)
    pr, pf = t.bit_ber(0, 0, 0.0)
    assert pr == pytest.approx(10 ** -1.0) and pf == pytest.approx(10 ** -4.0)
    # the skew moves both instants the same way (sign): +5 ps
    pr, pf = t.bit_ber(0, 0, 5.0)
    assert pr == pytest.approx(10 ** -1.5) and pf == pytest.approx(10 ** -4.5)
    assert t.bit_ber(7, 0, 0.0) == (0.5, 0.5)
    assert t.instants(7, 0.0) is None


def test_table_refuses_a_bad_shape():
    t = linear_table()
    with pytest.raises(ValueError):
        R.Table(62.5, t.vref_mv[:63], t.inst, t.u, t.lg, t.choice)
    with pytest.raises(ValueError):
        R.Table(62.5, t.vref_mv, t.inst, t.u, t.lg[:, :63], t.choice)
    with pytest.raises(ValueError):
        R.Table(62.5, t.vref_mv, t.inst, t.u[::-1], t.lg, t.choice)
    with pytest.raises(ValueError):
        R.Table(30.0, t.vref_mv, t.inst, t.u, t.lg, t.choice)


def test_pass_threshold():
    assert R.pass_prob(0.0, 0.0) == 1.0
    p = 10 ** R.threshold_lg()
    assert R.pass_prob(p, p) == pytest.approx(0.5, rel=1e-9)
    # 640 bits: one half near 1.08e-3, a factor of two either way far from it
    assert p == pytest.approx(1.083e-3, rel=0.01)
    assert R.pass_prob(2 * p, 2 * p) < 0.3 and R.pass_prob(p / 2, p / 2) > 0.65


def test_plant_best_and_distances_on_the_diamond():
    t = R.synthetic_table()
    u, v = R.plant_best(t)
    assert u == pytest.approx(31.25, abs=0.3)
    assert v == pytest.approx(490.0, abs=2.0)
    # code 28's instants: 292 and 356 ps, folded: 42 and 43.5 ps; 10.75 and 12.25 ps from the centre
    d = R.distances(t, 0.0, 28, 32, (u, v))
    assert d[0] == pytest.approx(12.25, abs=0.3)
    assert d[1] == pytest.approx(abs(700 * 112 / 160 - 490.0) + abs(v - 490.0), abs=2.0)
    # a lane skewed by -11 ps puts them at 31 and 32.5: the distance falls (sign of the skew)
    assert R.distances(t, -11.0, 28, 32, (u, v))[0] == pytest.approx(1.25, abs=0.3)
    # the worse of the two instants is taken, whichever slicer it is (both orders)
    assert R.distances(t, -12.5, 28, 32, (u, v))[0] == pytest.approx(1.75, abs=0.3)   # the rising one
    assert R.distances(t, -10.0, 28, 32, (u, v))[0] == pytest.approx(2.25, abs=0.3)   # the falling one


def test_plant_best_refuses_a_closed_eye():
    t = R.synthetic_table()
    shut = R.Table(t.ui, t.vref_mv, t.inst, t.u, np.full_like(t.lg, -0.3), t.choice)
    with pytest.raises(ValueError):
        R.plant_best(shut)


def test_expected_windows_on_the_diamond():
    t = R.synthetic_table()
    ed = R.expect_delay(t, 0.0, 32)
    # the rising instants 180 + 4 k fold into the eye (31.25 +- 20 ps, narrowed by the threshold and the
    # falling slicer 1.5 ps later) once a UI: the widest run's codes lie inside it
    assert ed is not None
    for k in (ed[0], ed[1]):
        tr, tf = t.instants(k, 0.0)
        assert abs(tr - 31.25) < 20 and abs(tf - 31.25) < 20
    tr, tf = t.instants(ed[0] - 1, 0.0)
    assert max(abs(tr - 31.25), abs(tf - 31.25)) > 12
    ev = R.expect_vref(t, 0.0, ed[2])
    assert ev is not None and abs(t.vref_mv[ev[2]] - 490.0) < 5


def test_status_model_locks_and_counts():
    st = R.StatusModel(2)
    st.step(1, [0, 0])
    seen_lock = None
    for k in range(2, 40):
        st.step(0, [0, 0])
        if st.lock[0] and seen_lock is None:
            seen_lock = k
    # restart at 1 + RESTART_LAT, the first word after it, LOCK_WORDS clean, the crossing's age and refresh
    assert seen_lock is not None
    low = 1 + R.RESTART_LAT + R.LOCK_WORDS + R.SNAP_AGE
    assert low <= seen_lock <= low + R.SNAP_EVERY + R.DES_WORDS
    assert st.errs == [0, 0]
    # errors on lane 1 only after lock: counted there alone
    for _ in range(3):
        st.step(0, [0, 2])
    for _ in range(20):
        st.step(0, [0, 0])
    assert st.errs == [0, 6]
    # a restart clears the count and the lock
    st.step(1, [0, 0])
    for _ in range(R.RESTART_LAT + R.SNAP_AGE + R.SNAP_EVERY + 1):
        st.step(0, [5, 5])
    assert st.lock == [0, 0] and st.errs == [0, 0]


def test_lane_plant_draws_at_the_table_rate():
    t = linear_table()
    lp = R.LanePlant(t, [0.0], "tt", seed=3)
    lp.vnode = [0.0]
    n = 20000
    tot = 0
    for _ in range(n):
        tot += lp.word_errors([0], [0], 6)[0]
    # 8 bits at 1e-1 and 8 at 1e-4 a word: 0.8008 errors a word
    assert tot / n == pytest.approx(0.8008, rel=0.03)
    dead = R.LanePlant(t, [0.0], "tt", seed=3, dead={0: 7})
    dead.vnode = [0.0]
    assert dead.ber(0, 0, 7) == (0.5, 0.5) and dead.ber(0, 0, 6) != (0.5, 0.5)


def test_dac_lag_time_constant():
    t = linear_table()
    lp = R.LanePlant(t, [0.0], "ss")
    lp.settle([0], [0])
    for _ in range(24):
        lp.settle([0], [10])
    # 24 words at 24.2 ns: 1 - exp(-24 / 24.2) = 0.629 of the step
    assert lp.vnode[0] == pytest.approx(10 * (1 - math.exp(-24 / 24.2)), rel=1e-6)


def test_centre_span_takes_marginal_codes_either_way():
    probs = [0.0] * 64
    for k in range(20, 41):
        probs[k] = 1.0
    assert R.centre_span(probs) == (30, 30, (20, 40, 30, False), (20, 20))
    # a marginal code below (0.3: fails at the pass threshold) and one above (0.8: passes)
    probs[19], probs[41] = 0.3, 0.8
    lo, hi, mid, ws = R.centre_span(probs)
    assert mid == (20, 41, 30, False)
    assert (lo, hi) == ((19 + 40) // 2, (20 + 41) // 2) == (29, 30)
    assert ws == (20, 22)
    # an inner code that passes with 0.97 may fail: a lone failure is bridged, the window stays whole
    probs[35] = 0.97
    lo, hi, mid, ws = R.centre_span(probs)
    assert mid[:2] == (20, 41) and ws == (20, 22) and (lo, hi) == (29, 30)
    # two such codes in a row may split it: the narrowest is the longer part
    probs[36] = 0.97
    lo, hi, mid, ws = R.centre_span(probs)
    assert mid[:2] == (20, 41) and ws[0] == 34 - 20 and lo == (19 + 34) // 2
    assert R.centre_span([0.0] * 64) is None
    assert R.centre_span([0.3] * 64) is None


def test_corner_table_from_the_reader_form():
    t = linear_table()
    tr = np.array([x[0] if x else np.nan for x in t.inst])
    tf = np.array([x[1] if x else np.nan for x in t.inst])
    tabs = {"tt": {"ui_ps": 62.5, "vddq_mv": 700.0, "aperture_ps": 5.0, "channels": {"long": {
        "t_r_ps": tr, "t_f_ps": tf, "u_ps": t.u, "log10_ber": t.lg, "vref_mv": np.array(t.vref_mv),
        "choice": {"dly_code": 3, "vref_code": 30, "t_centre_ps": 31.0, "v_centre_mv": 550.0},
        "step_ps": (1.0, 1.0)}}}}
    ct = R.corner_table("tt", "long", tabs)
    assert ct.inst[7] is None and ct.inst[8] == (18.0, 48.0)
    assert ct.choice == {"dly": 3, "vref": 30, "t_c": 31.0, "v_c": 550.0}
    assert ct.log10_ber(20.5, 10) == pytest.approx(t.log10_ber(20.5, 10))
    with pytest.raises(ValueError):
        R.corner_table("ss", "long", tabs)
    with pytest.raises(ValueError):
        R.corner_table("tt", "short", tabs)


def test_the_recorded_tables_give_every_corner():
    for corner in ("tt", "ss", "ff"):
        t = R.corner_table(corner)
        assert t.ui == pytest.approx(62.5)
        u, v = R.plant_best(t)
        assert abs(R.circ_dist(u, t.choice["t_c"], t.ui)) < 5.0
        assert abs(v - t.choice["v_c"]) < 15.0


def test_scan_rule_bridges_a_lone_failure():
    p = runs((10, 30))
    p[20] = False
    assert R.scan_rule(p) == (10, 30, 20, False)
    # without the filter the run splits and the earlier part (within the tie) is kept
    assert R.scan_rule(p, bridge=False) == (10, 19, 14, False)
    # two failures in a row split it whatever the filter: the later part is wider by more than the tie
    p[11] = False
    p[12] = False
    assert R.scan_rule(p)[:2] == (13, 30)
    q = runs((10, 30))
    q[27], q[28] = False, False
    assert R.scan_rule(q)[:2] == (10, 26)
    # a lone failure at the last code ends the run one code early (no pass follows it)
    assert R.scan_rule(runs((40, 62))) == (40, 62, 51, False)
    # a lone pass between failures is a run of its own; bridging joins runs a lone failure apart
    assert R.scan_rule(runs((5, 5), (7, 9)))[:2] == (5, 9)


def test_scan_rule_on_the_coarse_codes():
    c = R.COARSE_CODES
    p = [10 <= k <= 30 for k in c]
    assert R.scan_rule(p, codes=c) == (10, 30, 20, False)
    p[c.index(20)] = False
    # no bridge on the coarse codes (rtl/seq.sv): a lone failure splits the run, the earlier of the
    # two equal halves kept; with the bridge asked for, one run
    assert R.scan_rule(p, codes=c)[:2] == (10, 18)
    assert R.scan_rule(p, codes=c, bridge=True)[:2] == (10, 30)
    p[c.index(14)] = False
    assert R.scan_rule(p, codes=c)[:2] == (22, 30)
    # two windows one failing coarse step apart are not joined
    q = [(4 <= k <= 16) or (20 <= k <= 36) for k in c]
    assert R.scan_rule(q, codes=c)[:2] == (20, 36)
    assert R.scan_rule(q[::-1], codes=c)[:2] == (26, 42)
    # open at the coarse scan's top code, 62
    assert R.scan_rule([k >= 40 for k in c], codes=c) == (40, 62, 51, True)
    with pytest.raises(ValueError):
        R.scan_rule([True] * 64, codes=c)


def test_fine_codes_and_edges():
    fc = R.fine_codes(10, 30)
    assert [x for x, _ in fc[:9]] == [12, 11, 10, 9, 8, 7, 6, 5, 4]
    assert [x for x, _ in fc[9:]] == [28, 29, 30, 31, 32, 33, 34, 35, 36]
    assert all(ok for _, ok in fc)
    low = R.fine_codes(2, 60)
    assert [ok for _, ok in low[:9]] == [True] * 5 + [False] * 4
    assert [ok for _, ok in low[9:]] == [True] * 6 + [False] * 3
    st = lambda xs, ps: [(x, True, p) for x, p in zip(xs, ps)]  # noqa: E731
    xs = [12, 11, 10, 9, 8, 7, 6, 5, 4]
    assert R.fine_edge(10, st(xs, [1, 1, 1, 1, 1, 0, 0, 1, 1])) == 8
    # a lone failure bridged, the edge goes on to the last pass before two failures
    assert R.fine_edge(10, st(xs, [1, 1, 1, 0, 1, 1, 0, 0, 1])) == 7
    # the window narrower at the trained Vref: the edge moves inwards
    assert R.fine_edge(10, st(xs, [1, 0, 0, 1, 1, 1, 1, 1, 1])) == 12
    # no pass before two failures: the coarse edge
    assert R.fine_edge(10, st(xs, [0, 0, 1, 1, 1, 1, 1, 1, 1])) == 10
    # a code out of range counts as a failure
    assert R.fine_edge(2, [(4, True, 1), (3, True, 1), (2, True, 1), (1, True, 1), (0, True, 1),
                           (-1, False, 1), (-2, False, 1)]) == 0


def test_train_rule():
    c = R.COARSE_CODES
    coarse = [10 <= k <= 30 for k in c]
    vref = runs((20, 44))
    fine = [1, 1, 1, 1, 1, 0, 0, 0, 0] + [1, 1, 1, 1, 1, 1, 0, 0, 0]
    r = R.train_rule(coarse, vref, fine)
    assert r["coarse"] == (10, 30, 20, False) and r["vref"] == (20, 44, 32, False)
    assert (r["first"], r["last"], r["dly"], r["wid"], r["open"]) == (8, 33, 20, 25, False)
    # edges that move unequally move the centre (sign)
    r = R.train_rule(coarse, vref, [1] * 5 + [0] * 4 + [1, 1, 1, 1, 1, 1, 1, 1, 0])
    assert (r["first"], r["last"], r["dly"]) == (8, 35, 21)
    # the fine edges touch code 0 alone: the coarse window is kept
    coarse0 = [k <= 20 for k in c]
    r = R.train_rule(coarse0, vref, [1] * 9 + [1, 1, 1, 1, 1, 0, 0, 0, 0])
    assert (r["first"], r["last"], r["dly"], r["open"]) == (0, 20, 10, True)
    # the coarse window ends at 62 and the fine scan reaches 63: kept, its last code 63
    coarse62 = [k >= 40 for k in c]
    r = R.train_rule(coarse62, vref, [1, 1, 1, 1, 1, 1, 0, 0, 0] + [1] * 9)
    assert (r["first"], r["last"], r["dly"], r["open"]) == (40, 63, 51, True)
    # without that step the fine edges stand: 0 .. 24 (the last edge 4 codes out), centre 12 (sign)
    r = R.train_rule(coarse0, vref, [1] * 9 + [1, 1, 1, 1, 1, 1, 1, 0, 0], keep_open=False)
    assert (r["first"], r["last"], r["dly"]) == (0, 24, 12)
    # both ends reached: the fine window, the whole range
    r = R.train_rule([True] * 32, vref, [1] * 18)
    assert (r["first"], r["last"], r["dly"]) == (0, 63, 31)
    assert R.train_rule([False] * 32, vref, fine) is None
    assert R.train_rule(coarse, [False] * 64, fine)["vref"] is None
    with pytest.raises(ValueError):
        R.train_rule(coarse, vref, fine[:-1])


def test_expected_training_on_the_diamond():
    t = R.synthetic_table()
    # the register's Vref at code 26 (455 mV), 35 mV below the eye's level (490 mV, code 32)
    e = R.expect_training(t, 0.0, 26)
    assert e is not None
    assert abs(t.vref_mv[e["vcode"]] - 490.0) < 5
    # the fine window at the trained Vref is wider than the coarse one at code 26
    assert e["first"] < e["coarse"][0] and e["last"] > e["coarse"][1]
    tr, tf = t.instants(e["dly"], 0.0)
    assert abs(tr - 31.25) < 4 and abs(tf - 31.25) < 4


def test_continuous_window_and_distance_on_the_diamond():
    t = R.synthetic_table()
    # instants 4 ps a code from 180 ps (rising) and 244 ps (falling), folded by 62.5 ps: both 0.75 ps
    # either side of the eye's centre (31.25 ps) at x = 25.125, their window's centre
    w = R.continuous_window(t, 0.0, 32, R.threshold_lg(), near=25)
    assert w is not None and w[0] < 25 < w[1]
    assert w[2] == pytest.approx(25.125, abs=0.05)
    # a deeper threshold narrows the window about the same centre
    wd = R.continuous_window(t, 0.0, 32, -12.0, near=25)
    assert wd[1] - wd[0] < w[1] - w[0] and wd[2] == pytest.approx(w[2], abs=0.05)
    # a skew of +4 ps moves the window one code earlier (sign)
    assert R.continuous_window(t, 4.0, 32, R.threshold_lg(), near=24)[2] == pytest.approx(24.125, abs=0.05)
    # the nearest run to `near` when it lies in none: the one at 21 .. 29 from code 18
    assert R.continuous_window(t, 0.0, 32, R.threshold_lg(), near=18)[2] == pytest.approx(25.125, abs=0.05)
    # the distance at a fractional code: the worse slicer, 0.75 ps at the centre, 1 ps more a quarter
    # code either way (the falling slicer later, the rising one earlier)
    best = (31.25, 490.0)
    assert R.distance_at(t, 0.0, 25.125, best) == pytest.approx(0.75, abs=0.01)
    assert R.distance_at(t, 0.0, 25.375, best) == pytest.approx(1.75, abs=0.01)
    assert R.distance_at(t, 0.0, 24.875, best) == pytest.approx(1.75, abs=0.01)
    with pytest.raises(ValueError):
        R.continuous_window(t, 0.0, 32, 0.5, near=25)
    shut = R.Table(t.ui, t.vref_mv, t.inst, t.u, np.full_like(t.lg, -0.3), t.choice)
    assert R.continuous_window(shut, 0.0, 32, R.threshold_lg(), near=25) is None


def fail_at(index):
    """A draw at the pass threshold, but a failure at draw number `index` (counted from 0)."""
    n = {"k": -1}

    def draw(p):
        n["k"] += 1
        return p >= R.PASS_PROB and n["k"] != index
    return draw


def test_draw_training_follows_the_draws():
    t = R.synthetic_table()
    at_thr = lambda p: p >= R.PASS_PROB  # noqa: E731
    # at Vref 32 the diamond's first window is codes 6..13 (coarse 6..12)
    e = R.expect_training(t, 0.0, 32)
    assert e["coarse"][:2] == (6, 12) and R.expect_delay(t, 0.0, 32)[:2] == (6, 13)
    assert R.draw_training(t, 0.0, 32, 2, at_thr) == (e["dly"], e["vcode"])
    d1 = R.expect_delay(t, 0.0, 32)
    assert R.draw_training(t, 0.0, 32, 1, at_thr) == (d1[2], R.expect_vref(t, 0.0, d1[2])[2])
    # one failure drawn inside the window: attempt 1's run splits at code 7 (draw 7) into 6..6 and
    # 8..13, and the next window, 21..29, wider by more than the tie, is kept; attempt 2's coarse scan
    # bridges no failure either (rtl/seq.sv): its coarse code 8 failing (draw 4) splits 6..12 into 6..6
    # and 10..12, and the next window (a UI later: the same phase of the eye) is trained
    r1 = R.draw_training(t, 0.0, 32, 1, fail_at(7))
    assert R.expect_delay(t, 0.0, 32) == (6, 13, 9, False) and r1[0] == (21 + 29) // 2
    r2 = R.draw_training(t, 0.0, 32, 2, fail_at(4))
    assert r2 != (e["dly"], e["vcode"]) and 21 <= r2[0] <= 29
    # a failure drawn at the window's last coarse code (draw 6, code 12) only shortens the coarse run
    # to 6..10: the fine scan of its last edge mends it
    assert R.draw_training(t, 0.0, 32, 2, fail_at(6)) == (e["dly"], e["vcode"])
    assert R.draw_training(t, 0.0, 32, 2, lambda p: False) is None
    assert R.draw_training(t, 0.0, 32, 1, lambda p: False) is None
    with pytest.raises(ValueError):
        R.draw_training(t, 0.0, 32, 3, at_thr)


def test_coarse_scan_at_the_trained_level_joins_no_windows():
    """At ss, at the trained Vref (where a retraining's coarse scan runs), two windows lie 4 codes (two
    coarse steps) apart on the plant; with the pass chances drawn (200 seeds at each of the 9 skews)
    the coarse rule without a bridge joins none, and the bridge's rule would (a known answer worked by
    hand below, since a join is rare in the draws)."""
    tab = R.corner_table("ss")
    skews = [s * tab.ui for s in [0.0] + [-0.25 + k * 0.5 / 7 for k in range(8)]]
    runs, joined, closed = R.coarse_joins(tab, skews, 200, bridge=False)
    assert (runs, joined, closed) == (1800, 0, 4)
    # two windows one failing coarse step apart (the closed span's other even code passing by chance)
    c = R.COARSE_CODES
    p = [(10 <= k <= 20) or (24 <= k <= 34) for k in c]
    assert R.scan_rule(p, codes=c, bridge=True)[:2] == (10, 34)
    assert R.scan_rule(p, codes=c)[:2] == (10, 20)
    assert R.threshold_windows([True, False, True, True]) == [(0, 0), (2, 3)]
