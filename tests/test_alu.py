"""rtl/alu.sv (through logic/alu_run.py) against a Python statement of the same rule, and the rule's bounds.

The rule (rtl/alu.sv's text): per side C (the code at the drive setting), post target p = f_N C and main
target q = C - p - 8 g in quarter units, g whole pre groups; for each binary-group select m the nearest
post sets 8 k + (subset of m) and main sets 8 j + (subset of not m) below and above the targets; cost
max(|A eP - B eM|, 4 |eP + eM|); per m each side's least pair among those that fit in the 15 full
groups, its cost weighted by the other side's code, and the m with the least max of the two weighted
costs whose pairs fit together. The bounds: at the 40 ohm setting, every pull-up / pull-down
code pair from 40 to 127 with the other side within 5 codes, every post setting 0..6: de-emphasis
20 log10(1 / (1 - 2 f)) from the enables within 0.5 dB of the setting on each side and the enabled
units within 10 % of the code.
"""
import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "logic"))
import alu_run  # noqa: E402

F10 = [0, 56, 105, 150, 189, 224, 255]
WA = [14, 15, 16, 17, 18, 19, 21]
WB = [0, 1, 2, 3, 4, 5, 7]
SIZES = [1, 2, 4] + [8] * 15


def test_tables_follow_their_formulas():
    for n in range(7):
        f = (1 - 10 ** (-n / 20)) / 2
        w = 3.474 / (1 - 2 * f)
        assert F10[n] == round(1024 * f)
        assert WA[n] == round(4 * w * (1 - f))
        assert WB[n] == round(4 * w * f)


def hybrid(c):
    return [c & 1, (c >> 1) & 1, (c >> 2) & 1] + [int(i < c >> 3) for i in range(15)]


def two_thirds(c):
    return round(2 * c / 3)


def lattice(t, mask):
    """Greatest 8k + s at or below t / 1024 and least above it, s a subset of mask."""
    ti = t // 1024
    subs = [s for s in range(8) if s & ~mask & 7 == 0]
    lo = 8 * (ti // 8) + max(s for s in subs if s <= ti % 8)
    above = [s for s in subs if s > ti % 8]
    hi = 8 * (ti // 8) + (min(above) if above else 8)
    return lo, hi


def ref_alu(pu_code, pd_code, drive_sel=0, odt_sel=0, tap_pre=0, tap_post=0):
    return ref_search(pu_code, pd_code, drive_sel, odt_sel, tap_pre, tap_post)[0]


def ref_search(pu_code, pd_code, drive_sel=0, odt_sel=0, tap_pre=0, tap_post=0):
    """(outputs, fits): fits is False where the rule falls back to the plain code."""
    npost, npre = min(tap_post, 6), min(tap_pre, 6)
    cp = two_thirds(pu_code) if drive_sel else pu_code
    cd = two_thirds(pd_code) if drive_sel else pd_code
    codt = pu_code if odt_sel else two_thirds(pu_code)
    g = (F10[npre] * cp + 4096) >> 13
    targets = {}
    for side, c in (("pu", cp), ("pd", cd)):
        p = F10[npost] * c
        targets[side] = (p, max(0, 1024 * c - p - 8192 * g))
    best = None
    for m in range(8):
        pick = {}
        for side, other in (("pu", cd), ("pd", cp)):
            p, q = targets[side]
            least = None
            for pv in lattice(p, m):                     # pair order: P below, above; M below, above
                for mv in lattice(q, 7 & ~m):
                    ep = (1024 * pv - p) >> 6
                    em = (1024 * mv - q) >> 6
                    cost = max(abs(WA[npost] * ep - WB[npost] * em), 4 * abs(ep + em))
                    key = (int((pv >> 3) + g + (mv >> 3) > 15), cost)
                    if least is None or key < least[0]:
                        least = (key, pv, mv)
            pick[side] = (least[0][0], least[0][1] * other, least[1], least[2])
        (fu, wu, pp, mp), (fd, wd, ppd, mpd) = pick["pu"], pick["pd"]
        misfit = fu or fd or max(pp >> 3, ppd >> 3) + g + max(mp >> 3, mpd >> 3) > 15
        key = (int(misfit), max(wu, wd))
        if best is None or key < best[0]:
            best = (key, m, pp, mp, ppd, mpd)
    if best[0][0]:
        best = None
    out = {"odt_en": hybrid(codt)}
    if best is None:
        out.update(pu_en=hybrid(cp), pd_en=hybrid(cd), sel_pre=[0] * 18, sel_post=[0] * 18)
        return out, False
    _, m, pp, mp, ppd, mpd = best
    kp, jp, kd, jd = pp >> 3, mp >> 3, ppd >> 3, mpd >> 3
    kmax = max(kp, kd)
    pu = [((pp | mp) >> b) & 1 for b in range(3)]
    pd = [((ppd | mpd) >> b) & 1 for b in range(3)]
    post = [((m >> b) & 1) & (pu[b] | pd[b]) for b in range(3)]
    pre = [0, 0, 0]
    for i in range(15):
        if i < kmax:
            post.append(1); pre.append(0); pu.append(int(i < kp)); pd.append(int(i < kd))
        elif i < kmax + g:
            post.append(0); pre.append(1); pu.append(1); pd.append(1)
        else:
            post.append(0); pre.append(0)
            pu.append(int(i - kmax - g < jp)); pd.append(int(i - kmax - g < jd))
    out.update(pu_en=pu, pd_en=pd, sel_pre=pre, sel_post=post)
    return out, True


def side_figures(en, post, code):
    """(de-emphasis dB from the enables, enabled units / code - 1) of one side."""
    units = sum(s for s, e in zip(SIZES, en) if e)
    p = sum(s for s, e, q in zip(SIZES, en, post) if e and q)
    f = p / units
    return 20 * math.log10(1 / (1 - 2 * f)), units / code - 1


def code_pairs():
    for a in range(40, 128):
        for b in range(max(40, a - 5), min(127, a + 5) + 1):
            yield a, b


def test_lattice_known_values():
    assert lattice(0, 0) == (0, 8)
    assert lattice(13 * 1024 + 5, 0b101) == (13, 16)       # subsets 0, 1, 4, 5: 8 + 5 <= 13.005 < 16
    assert lattice(13 * 1024, 0b010) == (10, 16)
    assert lattice(23 * 1024 + 1, 0b111) == (23, 24)


def test_plain_code_with_taps_off():
    for c in range(128):
        r = alu_run.alu(c, c) if c in (0, 1, 7, 8, 80, 127) else None
        ref = ref_alu(c, c)
        assert ref["pu_en"] == hybrid(c) and ref["pd_en"] == hybrid(c)
        assert not any(ref["sel_post"]) and not any(ref["sel_pre"])
        if r is not None:
            assert r == ref


def test_rtl_equals_rule_and_bounds():
    cases = []
    for a, b in code_pairs():
        for n in range(8):
            for ds in (0, 1):
                cases.append({"pu_code": a, "pd_code": b, "drive_sel": ds, "odt_sel": (a + b) & 1,
                              "tap_pre": 0, "tap_post": n})
    got = alu_run.alu_many(cases)
    worst_db, worst_z = 0.0, 0.0
    for c, r in zip(cases, got):
        ref = ref_alu(**c)
        assert r == ref, c
        if c["drive_sel"] == 0 and c["tap_post"] < 7:
            for side, code in (("pu_en", c["pu_code"]), ("pd_en", c["pd_code"])):
                db, z = side_figures(r[side], r["sel_post"], code)
                worst_db = max(worst_db, abs(db - c["tap_post"]))
                worst_z = max(worst_z, abs(z))
        if c["tap_post"] == 7:
            assert r == got[cases.index(dict(c, tap_post=6))]
    assert worst_db <= 0.5, worst_db
    assert worst_z <= 0.10, worst_z


def test_pre_tap_and_both_taps():
    cases = [{"pu_code": a, "pd_code": b, "drive_sel": 0, "odt_sel": 0, "tap_pre": r, "tap_post": n}
             for a, b in ((40, 44), (80, 83), (105, 101), (127, 122)) for r in range(8) for n in range(8)]
    for c, r in zip(cases, alu_run.alu_many(cases)):
        assert r == ref_alu(**c), c
        for k in range(18):
            assert not (r["sel_pre"][k] and r["sel_post"][k])
            if r["sel_pre"][k]:
                assert r["pu_en"][k] and r["pd_en"][k]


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


def test_rule_always_fits_at_the_top_settings():
    """The fallback (plain code, no tap) is not reached for any code pair 0..127 at settings 4 and 6."""
    for a in range(128):
        for b in range(128):
            for n in (4, 6):
                assert ref_search(a, b, tap_post=n)[1], (a, b, n)
