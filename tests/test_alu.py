"""rtl/alu.sv (through logic/alu_run.py) against logic/alu_model.py, the Python statement of the same rule,
and the rule's bounds.

The rule (rtl/alu.sv's text): per side C (the code at the drive setting), g whole pre groups from the side's
own code (the count next to f_pre C / 8 nearest the setting in dB, capped at 8 g + f_post C <= C / 2 - 2), post
target p = f_post C and main target
q = C - p - 8 g in quarter units; for each binary-group select m the nearest post sets 8 k + (subset of m) and
main sets 8 j + (subset of not m) below and above the targets; cost max(|A eP - B eM|, 4 |eP + eM|); per m each
side's least pair among those that fit in the 15 full groups and keep the taps below half the side, its cost
weighted by the other side's code, and the m with the least max of the two weighted costs whose pairs fit
together.

What is checked:
  - the RTL bit for bit against the model: every code pair 0..127 at every post setting with tap_pre = 0
    (the 60 ohm drive setting at post 0, 3 and 6), every pull-up code with pull-down codes within 5 of it and at 0 and 127 at every
    pre and post setting and both drive settings, a grid of distant pairs at every setting; the bulk with
    the alu's step of one clock (MC = 1, the same logic), a sample at MC = 5 as rtl/seq.sv builds it;
  - with tap_pre = 0 the model's enables equal those of the rule before each side took its own pre share
    (rule_before below), on every code pair 0..127 at every post setting (the 60 ohm drive setting at
    post 0, 3 and 6: it changes only the codes the rule is given);
  - the bounds, at the 40 ohm setting, on every code pair 40..127 with the other side within 5 codes and
    every pre and post setting 0..6: the post de-emphasis 20 log10(1 / (1 - 2 f)) from the enables within
    0.5 dB of its setting and the enabled units within 10 % of the code on each side; the pre share within
    5 quarter units of f_pre C where the cap does not bind, and its de-emphasis within 4.0 dB;
  - on every code pair 0..127 at the top settings the rule does not fall back, and the pre and post shares
    together stay below half of each side's units.
"""
import functools
import math
import pathlib
import random
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "logic"))
import alu_model  # noqa: E402
import alu_run  # noqa: E402

F10, WA, WB, SIZES = alu_model.F10, alu_model.WA, alu_model.WB, alu_model.SIZES
hybrid, two_thirds, lattice = alu_model.hybrid, alu_model.two_thirds, alu_model.lattice
PRE_UNITS = 5          # the pre share's bound against f_pre C where the cap does not bind, quarter units
PRE_DB = 4.0           # the pre de-emphasis's bound against its setting, dB
POST_DB = 0.5
Z_SHARE = 0.10


# The rule before each side took its own pre share (the pre groups g from the pull-up code on both
# sides, no half rule), kept as the reference of the enables with tap_pre = 0.
@functools.lru_cache(maxsize=None)
def _side_before(c, npost, g, m):
    p = F10[npost] * c
    q = max(0, 1024 * c - p - 8192 * g)
    least = None
    for pv in lattice(p, m):
        for mv in lattice(q, 7 & ~m):
            ep, em = (1024 * pv - p) >> 6, (1024 * mv - q) >> 6
            key = (int((pv >> 3) + g + (mv >> 3) > 15),
                   max(abs(WA[npost] * ep - WB[npost] * em), 4 * abs(ep + em)))
            if least is None or key < least[0]:
                least = (key, pv, mv)
    return least[0][0], least[0][1], least[1], least[2]


def rule_before(pu_code, pd_code, drive_sel=0, odt_sel=0, tap_pre=0, tap_post=0):
    npost, npre = min(tap_post, 6), min(tap_pre, 6)
    cp = two_thirds(pu_code) if drive_sel else pu_code
    cd = two_thirds(pd_code) if drive_sel else pd_code
    codt = pu_code if odt_sel else two_thirds(pu_code)
    g = (F10[npre] * cp + 4096) >> 13
    best = None
    for m in range(8):
        fu, cu, pp, mp = _side_before(cp, npost, g, m)
        fd, cdd, ppd, mpd = _side_before(cd, npost, g, m)
        misfit = fu or fd or max(pp >> 3, ppd >> 3) + g + max(mp >> 3, mpd >> 3) > 15
        key = (int(misfit), max(cu * cd, cdd * cp))
        if best is None or key < best[0]:
            best = (key, m, pp, mp, ppd, mpd)
    out = {"odt_en": hybrid(codt)}
    if best[0][0]:
        out.update(pu_en=hybrid(cp), pd_en=hybrid(cd), sel_pre=[0] * 18, sel_post=[0] * 18)
        return out
    _, m, pp, mp, ppd, mpd = best
    kp, jp, kd, jd = pp >> 3, mp >> 3, ppd >> 3, mpd >> 3
    kmax = max(kp, kd)
    pu = [((pp | mp) >> b) & 1 for b in range(3)]
    pd = [((ppd | mpd) >> b) & 1 for b in range(3)]
    post = [((m >> b) & 1) & (pu[b] | pd[b]) for b in range(3)]
    pre = [0, 0, 0]
    for i in range(15):
        post.append(int(i < kmax))
        pre.append(int(kmax <= i < kmax + g))
        if i < kmax:
            pu.append(int(i < kp)); pd.append(int(i < kd))
        elif i < kmax + g:
            pu.append(1); pd.append(1)
        else:
            pu.append(int(i - kmax - g < jp)); pd.append(int(i - kmax - g < jd))
    out.update(pu_en=pu, pd_en=pd, sel_pre=pre, sel_post=post)
    return out


def case(a, b, ds=0, pre=0, post=0, odt=None):
    return {"pu_code": a, "pd_code": b, "drive_sel": ds, "odt_sel": (a + b) & 1 if odt is None else odt,
            "tap_pre": pre, "tap_post": post}


def near_pairs(lo=0, span=5):
    for a in range(lo, 128):
        for b in sorted(set(range(max(lo, a - span), min(127, a + span) + 1)) | {lo, 127}):
            yield a, b


@functools.lru_cache(maxsize=None)
def _model(a, b, ds, odt, pre, post):
    return alu_model.enables(a, b, ds, odt, pre, post)


def model(c):
    """alu_model.enables of a case, kept between tests (the same cases are met twice)."""
    return _model(c["pu_code"], c["pd_code"], c["drive_sel"], c["odt_sel"], c["tap_pre"], c["tap_post"])


def mismatches(cases, got):
    return [c for c, r in zip(cases, got) if r != model(c)]


def test_tables_follow_their_formulas():
    for n in range(7):
        f = (1 - 10 ** (-n / 20)) / 2
        w = 3.474 / (1 - 2 * f)
        assert F10[n] == round(1024 * f)
        assert WA[n] == round(4 * w * (1 - f))
        assert WB[n] == round(4 * w * f)


def test_lattice_known_values():
    assert lattice(0, 0) == (0, 8)
    assert lattice(13 * 1024 + 5, 0b101) == (13, 16)       # subsets 0, 1, 4, 5: 8 + 5 <= 13.005 < 16
    assert lattice(13 * 1024, 0b010) == (10, 16)
    assert lattice(23 * 1024 + 1, 0b111) == (23, 24)


def test_pre_groups_known_values():
    # 6 dB: f = 0.249, t^2 = 257 / 1024. Code 80: 2.49 groups, 2 (4.4 dB) against 3 (8.0 dB): 2. Code 51:
    # 1.59, 1 (3.3 dB) against 2 (8.6 dB): 2. Code 49: 1.53, 1 (3.4 dB) against 2 (9.1 dB): 1, where
    # rounding the groups gives 2. Code 20: 0.62, 0 (0 dB) against 1 (14 dB): 0. Code 127: 3.95 -> 4, capped to 3 with 6 dB post ((512 * 127 - 255 * 127 - 2048) >> 13
    # = 3); code 20 with 6 dB post: the cap is 0.
    assert [alu_model.pre_nearest(c, 6) for c in (80, 51, 49, 20, 127, 0)] == [2, 2, 1, 0, 4, 0]
    assert all(alu_model.pre_nearest(c, 0) == 0 for c in range(128))
    assert alu_model.pre_groups(127, 6, 0) == 4
    assert alu_model.pre_groups(127, 6, 6) == 3
    assert alu_model.pre_groups(20, 6, 6) == 0
    assert alu_model.pre_groups(127, 0, 6) == 0


def test_pre_groups_nearest_in_db():
    """pre_nearest against a direct search in dB over every code 16..127 and setting."""
    for c in range(16, 128):
        for n in range(1, 7):
            def err(g):
                a = 8 * g / c
                return math.inf if a >= 0.5 else abs(20 * math.log10(1 / (1 - 2 * a)) - n)
            g0 = (F10[n] * c) >> 13
            got = alu_model.pre_nearest(c, n)
            assert got in (g0, g0 + 1)
            assert err(got) <= err(g0 + g0 + 1 - got) + 0.02, (c, n)      # T2 is rounded to 1/1024


def test_each_side_takes_its_own_pre_share():
    """Pull-up 80, pull-down 127, 6 dB pre, no post: 2 pre groups on the pull-up side, 4 on the pull-down
    side (the rule before gave both sides the pull-up's 2), laid out after the post groups (none here)."""
    r = alu_run.alu(80, 127, tap_pre=6)
    assert r == alu_model.enables(80, 127, tap_pre=6)
    assert r["sel_pre"][3:7] == [1, 1, 1, 1] and not any(r["sel_pre"][7:])
    assert r["pu_en"][3:7] == [1, 1, 0, 0] and r["pd_en"][3:7] == [1, 1, 1, 1]
    assert sum(rule_before(80, 127, tap_pre=6)["sel_pre"]) == 2
    f = alu_model.figures(r, 80, 127, tap_pre=6)
    for side, code in (("pu", 80), ("pd", 127)):
        assert abs(f[side]["pre_share"] * f[side]["units"] - F10[6] * code / 1024) <= PRE_UNITS


def test_plain_code_with_taps_off():
    got = alu_run.alu_many([case(c, c, odt=0) for c in (0, 1, 7, 8, 80, 127)])
    for c in range(128):
        ref = alu_model.enables(c, c)
        assert ref["pu_en"] == hybrid(c) and ref["pd_en"] == hybrid(c)
        assert not any(ref["sel_post"]) and not any(ref["sel_pre"])
    for c, r in zip((0, 1, 7, 8, 80, 127), got):
        assert r == alu_model.enables(c, c)


def test_model_keeps_the_rule_before_with_pre_off():
    for a in range(128):
        for b in range(128):
            for n in range(8):
                for ds in ((0, 1) if n in (0, 3, 6) else (0,)):
                    c = case(a, b, ds, 0, n)
                    assert model(c) == rule_before(**c), c


def test_rtl_equals_model_pre_off_every_code_pair():
    cases = [case(a, b, ds, 0, n) for a in range(128) for b in range(128) for n in range(8) for ds in (0, 1)
             if ds == 0 or n in (0, 3, 6)]
    assert mismatches(cases, alu_run.alu_many(cases, mc=1)) == []


def test_rtl_equals_model_every_pre_and_post_setting():
    cases = [case(a, b, ds, r, n) for a, b in near_pairs() for r in range(1, 8) for n in range(8)
             for ds in (0, 1)]
    cases += [case(a, b, ds, r, n) for a in range(0, 128, 9) for b in range(3, 128, 7) for r in range(8)
              for n in range(8) for ds in (0, 1)]
    got = alu_run.alu_many(cases, mc=1)
    assert mismatches(cases, got) == []
    # a sample at the alu's step as the sequencer builds it
    idx = random.Random(5).sample(range(len(cases)), 8000)
    assert alu_run.alu_many([cases[i] for i in idx], mc=alu_run.MC) == [got[i] for i in idx]
    # tap 7 reads as 6
    for c in cases[:4000]:
        if c["tap_pre"] == 7 or c["tap_post"] == 7:
            six = dict(c, tap_pre=min(c["tap_pre"], 6), tap_post=min(c["tap_post"], 6))
            assert alu_model.enables(**c) == alu_model.enables(**six)


def test_bounds_of_every_setting():
    worst = {"post": 0.0, "z": 0.0, "pre": 0.0, "pre_units": 0.0}
    for a, b in near_pairs(40):
        if abs(a - b) > 5:
            continue
        for r in range(7):
            for n in range(7):
                out = alu_model.enables(a, b, tap_pre=r, tap_post=n)
                f = alu_model.figures(out, a, b, tap_pre=r, tap_post=n)
                for side, code in (("pu", a), ("pd", b)):
                    s = f[side]
                    worst["post"] = max(worst["post"], abs(s["post_db"] - n))
                    worst["z"] = max(worst["z"], abs(s["units"] / code - 1))
                    worst["pre"] = max(worst["pre"], abs(s["pre_db"] - r))
                    if alu_model.pre_groups(code, r, n) == alu_model.pre_nearest(code, r):   # the cap does not bind
                        want = F10[r] * code / 1024
                        worst["pre_units"] = max(worst["pre_units"], abs(s["pre_share"] * s["units"] - want))
    assert worst["post"] <= POST_DB, worst
    assert worst["z"] <= Z_SHARE, worst
    assert worst["pre_units"] <= PRE_UNITS, worst
    assert worst["pre"] <= PRE_DB, worst


@pytest.mark.parametrize("pre,post", [(0, 4), (0, 6), (6, 0), (6, 6), (3, 6), (6, 3)])
def test_top_settings_fit_and_stay_below_half(pre, post):
    """No fallback to the plain code on any code pair 0..127, and pre + post below half of each side."""
    for a in range(128):
        for b in range(128):
            out, fits = alu_model.search(a, b, tap_pre=pre, tap_post=post)
            assert fits, (a, b)
            f = alu_model.figures(out, a, b, tap_pre=pre, tap_post=post)
            for side in ("pu", "pd"):
                assert f[side]["pre_share"] + f[side]["post_share"] < 0.5, (a, b, side)


def test_taps_on_enabled_groups_and_apart():
    cases = [case(a, b, 0, r, n) for a, b in ((40, 44), (80, 83), (105, 101), (127, 122), (44, 49), (20, 127))
             for r in range(8) for n in range(8)]
    for c, r in zip(cases, alu_run.alu_many(cases)):
        assert r == alu_model.enables(**c), c
        for k in range(18):
            assert not (r["sel_pre"][k] and r["sel_post"][k])
            if r["sel_pre"][k] or r["sel_post"][k]:
                assert r["pu_en"][k] or r["pd_en"][k]


def test_restart_drops_the_run_in_progress():
    """A start during a run drops it wherever it is (every clock of a run at MC = 2, and a sample at MC =
    5): the second run's outputs are the rule's for its own inputs, in 1 + 26 MC clocks. The first
    and second cases differ in every input so that a stale register of the first run shows."""
    pairs = [(case(127, 120, 1, 6, 6, odt=1), case(40, 44, 0, 0, 3, odt=0)),
             (case(33, 97, 0, 2, 5, odt=0), case(101, 64, 1, 6, 0, odt=1)),
             (case(0, 127, 1, 7, 7, odt=1), case(80, 83, 0, 4, 4, odt=0))]
    for mc, ks in ((2, range(alu_run.run_clocks(2) + 3)), (5, (0, 1, 4, 5, 6, 9, 10, 64, 129, 130, 131, 132))):
        runs = [(a, k, b) for a, b in pairs for k in ks]
        got = alu_run.alu_restart_many(runs, mc=mc)
        assert [model(b) for _, _, b in runs] == got
        # the first run's own outputs differ from the second's, so a result of the first would fail
        assert all(model(a) != model(b) for a, b in pairs)
    with pytest.raises(ValueError):
        alu_run.alu_restart_many([(case(1, 1), -1, case(1, 1))])


def test_side_evaluator_magnitudes():
    """The identities rtl/alu.sv's side evaluator rests on, over every target floor 0..127 with every
    fraction 0..1023 and every mask: the floored errors of the lattice values (1024 v - t) >> 6 are
    -(16 (r - s_lo) + ceil(f / 64)) and 16 (s_hi - r) - ceil(f / 64), each within 0..128 in magnitude;
    and every candidate's cost of every side pick within 3584 (twelve bits), its weighted cost below
    2^19."""
    for ti in range(128):
        r = ti & 7
        for f in range(1024):
            t = 1024 * ti + f
            cf = (f + 63) // 64
            for mask in range(8):
                lo, hi = lattice(t, mask)
                s_lo, s_hi = lo - 8 * (ti >> 3), hi - 8 * (ti >> 3)
                e0 = 16 * (r - s_lo) + cf
                e1 = 16 * (s_hi - r) - cf
                assert (1024 * lo - t) >> 6 == -e0 and (1024 * hi - t) >> 6 == e1, (t, mask)
                assert 0 <= e0 <= 128 and 0 <= e1 <= 128, (t, mask)
    worst = 0
    for c in range(128):
        for npost in range(7):
            p = F10[npost] * c
            for g in range(8):
                q = max(0, 1024 * c - p - 8192 * g)
                for m in range(8):
                    for pv in lattice(p, m):
                        for mv in lattice(q, 7 & ~m):
                            ep, em = (1024 * pv - p) >> 6, (1024 * mv - q) >> 6
                            worst = max(worst, abs(WA[npost] * ep - WB[npost] * em), 4 * abs(ep + em))
    assert worst <= 3584 and worst * 127 < 1 << 19, worst
    # a pick by hand: C = 80, 6 dB post, g = 0, m = 0: p = 255 x 80 = 20400 (19.92 quarter units), q = 61520
    # (60.08); P in {16, 24}, M in {60, 61}; eP = -63 / 65, eM = -2 / 14 sixteenths; costs
    # max(|21 eP - 7 eM|, 4 |eP + eM|) = 1309, 1421, 1379, 1267: the last, (24, 61), fits (3 + 0 + 7 groups)
    assert alu_model.side_pick(80, 6, 0, 0) == (0, 1267, 24, 61)


def test_odt_and_sixty_ohm_scaling():
    r = alu_run.alu(80, 80, drive_sel=1, odt_sel=0)
    assert r["pu_en"] == hybrid(53) and r["odt_en"] == hybrid(53)
    assert alu_run.alu(80, 80, odt_sel=1)["odt_en"] == hybrid(80)
    assert [two_thirds(c) for c in (0, 1, 2, 80, 127)] == [0, 1, 1, 53, 85]


def test_bad_arguments_raise():
    for bad in ({"pu_code": 128, "pd_code": 0}, {"pu_code": -1, "pd_code": 0},
                {"pu_code": 1, "pd_code": 1, "tap_post": 8}, {"pu_code": 1.0, "pd_code": 1},
                {"pu_code": 1, "pd_code": 1, "mode": 3}):
        with pytest.raises(ValueError):
            alu_run.alu_many([bad])
        with pytest.raises((ValueError, TypeError)):
            alu_model.enables(**bad)
    with pytest.raises(ValueError):
        alu_run.alu_many([case(1, 1)], mc=0)


def test_model_figures_known_values():
    """figures() on hand-made enables: 40 of 80 units plain, then 8 of 40 on the post cursor, 8 on the pre."""
    en = hybrid(40)
    out = {"pu_en": en, "pd_en": hybrid(80), "sel_pre": [0] * 18, "sel_post": [0] * 18, "odt_en": hybrid(0)}
    f = alu_model.figures(out, 80, 80)
    assert f["pu"]["units"] == 40 and f["pu"]["z"] == pytest.approx(80.0) and f["pd"]["z"] == pytest.approx(40.0)
    assert f["pu"]["post_db"] == 0.0 and f["pu"]["z_nom"] == 40.0
    post = [0] * 18
    post[3] = 1                                          # group 3: 8 of 40 units, f = 0.2
    pre = [0] * 18
    pre[4] = 1
    out = dict(out, sel_post=post, sel_pre=pre)
    f = alu_model.figures(out, 80, 80, drive_sel=1, tap_pre=7, tap_post=3)
    assert f["pu"]["post_db"] == pytest.approx(20 * math.log10(1 / 0.6))
    assert f["pu"]["pre_db"] == pytest.approx(20 * math.log10(1 / 0.6))
    assert f["pd"]["post_share"] == pytest.approx(0.1) and f["pd"]["pre_share"] == pytest.approx(0.1)
    assert f["pu"]["pre_db_nom"] == 6.0 and f["pu"]["post_db_nom"] == 3.0 and f["pu"]["z_nom"] == 60.0
    assert f["pu"]["code"] == 53
    assert alu_model.de_emphasis_db(0.5) == math.inf
    with pytest.raises(ValueError):
        alu_model.figures(dict(out, pu_en=en[:17]), 80, 80)
    with pytest.raises(ValueError):
        alu_model.enables(128, 0)
