"""Known-answer and failure tests of the ZQ and driver benches' measurement code (benches/zqmeas.py,
benches/driver_bench.py): no simulation, synthetic rows and waveforms with known answers."""
import math

import numpy as np
import pytest

import driver_bench as db
import zqmeas

CODES = zqmeas.ONE_BIT + [0, 85, 127]
VQ = 0.7


def rows_text(i_unit=1e-5, i_pd_unit=1.2e-5, i_copy_unit=1.05e-5, skew=None, drop=None, end=True):
    """ZQROW lines of a replica whose bit b carries 2^b units of current (the pad's pull-up i_unit a unit,
    the pull-down i_pd_unit, the copy i_copy_unit): pass A the pad's pull-up and the node's pull-down (out of
    the node source, negative), pass B the copy on the node."""
    out = []
    for c in CODES:
        ip = c * i_unit * (skew if skew and c == 85 else 1.0)
        ipd = c * i_pd_unit
        icp = c * i_copy_unit
        for pas, a, b in (("A", ip, -ipd), ("B", 1e-12, icp)):
            if drop == (pas, c):
                continue
            out.append(f"ZQROW {pas} {c} {VQ} {a:.9e} {b:.9e}")
    if end:
        out.append("ZQ_TABLE_DONE")
    return "\n".join(out)


def test_table_known_answer():
    cur = zqmeas.parse_rows(rows_text(), CODES)
    tab = zqmeas.full_table(cur)
    assert tab["pu"][0] == 1e9
    assert tab["pu"][80] == pytest.approx(0.35 / (80 * 1e-5), rel=1e-9)
    assert tab["pd"][80] == pytest.approx(0.35 / (80 * 1.2e-5), rel=1e-9)
    assert tab["pu_copy"][3] == pytest.approx(0.35 / (3 * 1.05e-5), rel=1e-9)
    assert zqmeas.sum_check(cur, tab) == pytest.approx(0.0, abs=1e-9)


def test_sum_check_sees_a_whole_code_off():
    cur = zqmeas.parse_rows(rows_text(skew=1.01), CODES)
    tab = zqmeas.full_table(cur)
    assert zqmeas.sum_check(cur, tab) == pytest.approx(0.01, rel=1e-3)


@pytest.mark.parametrize("kw", [{"end": False}, {"drop": ("B", 8)}, {"drop": ("A", 64)}])
def test_parse_fails_on_missing_rows(kw):
    with pytest.raises(ValueError):
        zqmeas.parse_rows(rows_text(**kw), CODES)


def test_parse_fails_on_doubled_garbled_or_wrong_sign():
    text = rows_text()
    with pytest.raises(ValueError):
        zqmeas.parse_rows(text + "\nZQROW A 8 0.7 1e-4 1e-4", CODES)
    with pytest.raises(ValueError):
        zqmeas.parse_rows(text.replace("ZQROW A 16", "ZQROW A 16 x"), CODES)
    with pytest.raises(ValueError):
        zqmeas.parse_rows(rows_text(i_pd_unit=-1e-5), CODES)
    with pytest.raises(ValueError, match="wrong sign"):
        zqmeas.parse_rows(rows_text(i_copy_unit=-1e-5), CODES)
    with pytest.raises(ValueError):
        zqmeas.parse_rows(text.replace(f"ZQROW A 4 {VQ}", "ZQROW A 4 nan"), CODES)


def test_full_table_needs_every_bit():
    cur = zqmeas.parse_rows(rows_text(), CODES)
    del cur["pd"][16]
    with pytest.raises(ValueError):
        zqmeas.full_table(cur)


def test_crossing_known_and_failing():
    r = {c: 240.0 * 80 / c for c in range(1, 128)}       # 240 ohm exactly at code 80
    assert zqmeas.crossing(r, 240.0) == (79, 80)
    assert zqmeas.crossing(r, 239.0) == (80, 80)          # R(80) = 240 > 239 >= R(81) = 237.0; 80 is nearer
    assert zqmeas.crossing(r, 237.5) == (80, 81)          # the same pair, 81 nearer
    lst = [1e9] + [r[c] for c in range(1, 128)]
    assert zqmeas.crossing(lst, 300.0) == (63, 64)           # R(64) = 300 exactly
    with pytest.raises(ValueError):
        zqmeas.crossing(r, 100.0)                         # below the table's range
    with pytest.raises(ValueError):
        zqmeas.crossing({c: c * 3.0 for c in range(1, 128)}, 240.0)   # rising through it
    with pytest.raises(ValueError):
        zqmeas.crossing({1: 300.0, 2: float("nan")}, 240.0)


def test_plant_tables():
    tab = zqmeas.full_table(zqmeas.parse_rows(rows_text(), CODES))
    p = zqmeas.plant_tables(tab)
    assert len(p["pu_rep_ohm"]) == 128 and p["pu_rep_ohm"][0] == 1e9
    assert p["pd_rep_ohm"][127] == pytest.approx(0.35 / (127 * 1.2e-5))
    with pytest.raises(ValueError):
        zqmeas.plant_tables({"pu": [1.0] * 127, "pd": [1.0] * 128})


def test_replica_deck_codes():
    text = zqmeas.replica_deck("h.spice", "n.spice", [1, 2, 85], 0.7)
    assert text.count("\nop\n") == 6
    assert "alter vzq0 = 0" in text and "alter vpu6 = 0.7" in text and "alter vpd" not in text
    assert "xrep zq_pad nd zq_code0" in text and "pu_code6 vdd vddq 0 zq_rep" in text
    for bad in ([], [128], [1, 1]):
        with pytest.raises(ValueError):
            zqmeas.replica_deck("h", "n", bad, 0.7)
    with pytest.raises(ValueError):
        zqmeas.replica_deck("h", "n", [1], 7.0)


def pad_wave(hi_tr, hi_st, lo_tr, lo_st, t_up=230e-12, edge=10e-12, ui=db.UI):
    """A pad waveform: lo_st, then a rising edge at t_up to hi_tr for 1 UI, hi_st for 3 UI, a falling edge
    4 UI after t_up to lo_tr for 1 UI, then lo_st."""
    t = np.arange(0, 900e-12, 0.5e-12)
    pts_t = [0, t_up, t_up + edge, t_up + edge + ui, t_up + edge + ui + 1e-12, t_up + 4 * ui,
             t_up + 4 * ui + edge, t_up + 5 * ui + edge, t_up + 5 * ui + edge + 1e-12, 900e-12]
    pts_v = [lo_st, lo_st, hi_tr, hi_tr, hi_st, hi_st, lo_tr, lo_tr, lo_st, lo_st]
    return t, np.interp(t, pts_t, pts_v)


def test_deemph_known_answer():
    t, v = pad_wave(0.65, 0.60, 0.35, 0.40)
    d, lv = db.measure_deemph(t, v, VQ)
    assert d == pytest.approx(20 * math.log10(0.30 / 0.20), abs=1e-6)
    assert lv["vhi_tr"] == pytest.approx(0.65) and lv["vlo_st"] == pytest.approx(0.40)
    t, v = pad_wave(0.62, 0.62, 0.38, 0.38)
    assert db.measure_deemph(t, v, VQ)[0] == pytest.approx(0.0, abs=1e-9)


def test_deemph_fails_on_swapped_edges_short_or_garbled():
    t, v = pad_wave(0.65, 0.60, 0.35, 0.40)
    with pytest.raises(ValueError):
        db.measure_deemph(t, 0.7 + 0.35 - v, VQ)           # inverted: the first edge falls
    with pytest.raises(ValueError):
        db.measure_deemph(t[t < 600e-12], v[t < 600e-12], VQ)   # ends before the last steady level
    with pytest.raises(ValueError):
        db.measure_deemph(t[::-1], v, VQ)
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(ValueError):
        db.measure_deemph(t, bad, VQ)
    t2, v2 = pad_wave(0.65, 0.60, 0.35, 0.40, t_up=330e-12)    # rising edge out of its window
    with pytest.raises(ValueError):
        db.measure_deemph(t2, v2, VQ)


def test_impedance_and_share():
    assert db.impedance(0.35 / 40, 0.7, "pu") == pytest.approx(40.0)
    assert db.impedance(-0.35 / 60, 0.7, "pd") == pytest.approx(60.0)
    with pytest.raises(ValueError):
        db.impedance(-1e-3, 0.7, "pu")
    with pytest.raises(ValueError):
        db.impedance(1e-3, 0.7, "pd")
    en = [0, 0, 0] + [1] * 10 + [0] * 5              # 80 quarter units
    post = [0, 0, 0, 1, 1] + [0] * 13                # 16 of them: f = 0.2
    assert db.share_db(en, post) == pytest.approx(20 * math.log10(1 / 0.6))
    assert db.share_db(en, [0] * 18) == 0.0
    with pytest.raises(ValueError):
        db.share_db([0] * 18, post)


def test_the_driver_bench_reads_wrdata_with_lanemeas(tmp_path):
    p = tmp_path / "w.dat"
    rows = "\n".join(f"{k * 1e-12:.6e} {0.1 * k:.6e} {0.2 * k:.6e}" for k in range(20))
    p.write_text("time v(a) i(vb)\n" + rows + "\n")
    w = db.lm.read_wrdata(p, ["v(a)", "i(vb)"])
    assert w["i(vb)"][10] == pytest.approx(2.0)
    with pytest.raises(ValueError):
        db.lm.read_wrdata(p, ["v(c)"])
    p.write_text("time v(a) i(vb)\n" + rows + "\n1e-9 0.5\n")
    with pytest.raises(ValueError):
        db.lm.read_wrdata(p, ["v(a)"])


def test_deemph_summary_worst_either_order():
    base = {n: float(n) for n in range(7)}
    a = {**base, 2: 2.4, 5: 4.3}                     # worst at 5 (0.7 low)
    b = {**base, 2: 1.3, 5: 5.4}                     # worst at 2 (0.7 low), the other order
    assert db.deemph_summary(a) == (pytest.approx(0.7), 6.0)
    assert db.deemph_summary(b) == (pytest.approx(0.7), 6.0)
    assert db.deemph_summary({**base, 6: 5.2})[1] == 5.2
    with pytest.raises(ValueError):
        db.deemph_summary({n: float(n) for n in range(6)})
    with pytest.raises(ValueError):
        db.deemph_summary({**base, 3: float("nan")})


# ---- the comparator's offset run

def cmp_reads(offset_mv, hyst_mv=0.0, vdd=0.7, drop=None, extra=""):
    """The offset run's output of a comparator with a known offset and hysteresis on the ramp of
    cmp_offset_deck: d at clock k on the rising ramp from -span to +span, then falling back."""
    n, span = zqmeas.CMP_STEPS, zqmeas.CMP_SPAN_MV
    lines = ["Circuit: zq_cmp offset"]
    q = 1.0 * vdd                       # the first decision: the latch's power-up state, high
    for k in range(2, 2 * n + 2):
        t = k - zqmeas.CMP_T0_NS
        d = -span + 2 * span * t / n if t <= n else span - 2 * span * (t - n) / n
        up = k <= n + 1
        thr = offset_mv + (hyst_mv / 2 if up else -hyst_mv / 2)
        if k > 3:
            q = vdd if d > thr else 0.0
        if k == 3:
            q = 0.0
        if k != drop:
            lines.append(f"CMPREAD {k} {q:.6g} {d * 1e-3:.9g}")
    return "\n".join(lines) + extra + "\nCMP_OFFSET_DONE\n"


@pytest.mark.parametrize("off, hyst", [(-10.8, 0.0), (7.3, 0.5), (0.0, 0.2)])
def test_cmp_offset_known_answer(off, hyst):
    o, h = zqmeas.cmp_offset(cmp_reads(off, hyst), 0.7)
    step = 2 * zqmeas.CMP_SPAN_MV / zqmeas.CMP_STEPS          # the ramp's step a clock
    assert o == pytest.approx(off, abs=step) and h == pytest.approx(hyst, abs=2 * step)
    assert abs(o - off) < 0.5 * abs(off) + step        # a factor of two or a sign is caught


def test_cmp_offset_refuses_a_ramp_without_a_change_a_missing_or_garbled_read():
    with pytest.raises(ValueError, match="no decision change"):
        zqmeas.cmp_offset(cmp_reads(40.0), 0.7)             # beyond the ramp's span
    with pytest.raises(ValueError, match="reads"):
        zqmeas.cmp_offset(cmp_reads(1.0, drop=100), 0.7)
    with pytest.raises(ValueError, match="twice"):
        zqmeas.cmp_offset(cmp_reads(1.0, extra="\nCMPREAD 100 0.7 0.001"), 0.7)
    with pytest.raises(ValueError, match="parse"):
        zqmeas.cmp_offset(cmp_reads(1.0, extra="\nCMPREAD 100 0.7"), 0.7)
    with pytest.raises(ValueError):
        zqmeas.cmp_offset(cmp_reads(1.0, extra="\nCMPREAD 500 nan 0.001"), 0.7)
    with pytest.raises(ValueError, match="did not end"):
        zqmeas.cmp_offset(cmp_reads(1.0).replace("CMP_OFFSET_DONE", ""), 0.7)


def test_cmp_offset_deck_ramp_and_cell():
    text = zqmeas.cmp_offset_deck("h.sp", "n.sp", ".subckt zq_cmp_z a\n.ends", "zq_cmp_z")
    assert "xc inp vref ck q vdd 0 zq_cmp_z" in text and ".subckt zq_cmp_z a" in text
    n = zqmeas.CMP_STEPS
    assert f"while k le {2 * n + 1}" in text
    assert "{vdd/2 - 0.03} 1.5n {vdd/2 - 0.03}" in text and f"{1.5 + n:g}n {{vdd/2 + 0.03}}" in text
    with pytest.raises(ValueError):
        zqmeas.cmp_offset_deck("h.sp", "n.sp", "", "sa_slicer")
