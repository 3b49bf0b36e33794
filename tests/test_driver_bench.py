"""benches/driver_bench.py: the impedance's settling check (settled_impedance) with known currents, and
main's figures from synthetic driver_z.dat and driver.dat with the replica table, the trainer, the ALU and
ngspice replaced by stand-ins (known impedances at unequal enable sets over the tap settings, the worst
taken in either order, and known de-emphasis; an unsettled current must fail the bench); enable_sets and
worst_impedance on known inputs and garbled ones."""
import math
import sys
import types

import numpy as np
import pytest

import driver_bench as db
import printed  # noqa: E402

VQ = 0.7
T = np.arange(0.0, 781e-12, 1e-12)


def current(r_end, r_mid=None, side="pu"):
    """A pad-source current that reads R = r_mid at T_SETTLE and r_end at T_READ (linear between, and
    flat from T_READ on), positive for a pull-up and negative for a pull-down."""
    r_mid = r_end if r_mid is None else r_mid
    sign = 1.0 if side == "pu" else -1.0
    i_mid, i_end = sign * (VQ / 2) / r_mid, sign * (VQ / 2) / r_end
    return np.interp(T, [0.0, db.T_SETTLE, db.T_READ, T[-1]], [i_mid, i_mid, i_end, i_end])


@pytest.mark.parametrize("side, r", [("pu", 40.0), ("pd", 60.0)])
def test_settled_impedance_known(side, r):
    assert db.settled_impedance(T, current(r, side=side), VQ, side) == pytest.approx(r, rel=1e-12)
    # 0.4 % between the reads passes, and R is the later read's
    assert db.settled_impedance(T, current(r, 1.004 * r, side), VQ, side) == pytest.approx(r, rel=1e-12)


@pytest.mark.parametrize("side", ["pu", "pd"])
@pytest.mark.parametrize("ratio", [1.01, 0.99])      # still falling, still rising
def test_settled_impedance_refuses_an_unsettled_current(side, ratio):
    with pytest.raises(ValueError, match="not settled"):
        db.settled_impedance(T, current(40.0, ratio * 40.0, side), VQ, side)


def test_settled_impedance_refuses_a_wrong_sign_or_a_short_record():
    with pytest.raises(ValueError):
        db.settled_impedance(T, current(40.0, side="pd"), VQ, "pu")     # a pull-down current on pu
    with pytest.raises(ValueError):
        db.settled_impedance(T, current(40.0, side="pu"), VQ, "pd")
    short = T < 700e-12
    with pytest.raises(ValueError):                                     # ends before T_READ
        db.settled_impedance(T[short], current(40.0)[short], VQ, "pu")


# ---- main on stand-ins

def pad(n):
    """A de-emphasis pad of exactly n dB: steady 0.4 / 0.6 V, transition UIs 0.5 -+ 0.1 * 10^(n/20),
    its rising crossing of 0.7 VDDQ near 212 ps and the falling one 4 UI later."""
    half = 0.1 * 10 ** (n / 20)
    tr, tf, ui = 212e-12, 212e-12 + 4 * db.UI, db.UI
    pts = [(0.0, 0.4), (tr - 2e-12, 0.4), (tr + 2e-12, 0.5 + half), (tr + ui - 2e-12, 0.5 + half),
           (tr + ui + 2e-12, 0.6), (tf - 2e-12, 0.6), (tf + 2e-12, 0.5 - half),
           (tf + ui - 2e-12, 0.5 - half), (tf + ui + 2e-12, 0.4), (T[-1], 0.4)]
    return np.interp(T, *zip(*pts))


def enables(units_pu, units_pd, post):
    """ALU outputs of 18 groups: the first groups enabled, `post` groups on the post tap."""
    en = lambda k: [1 if b < k else 0 for b in range(18)]  # noqa: E731
    return {"pu_en": en(units_pu), "pd_en": en(units_pd), "sel_pre": [0] * 18,
            "sel_post": [1 if 3 <= b < 3 + post else 0 for b in range(18)]}


# The stand-in ALU's enabled groups at the impedance cases (drive_sel given): the pull-up side one group fewer
# from tap_post 4 and one more from tap_pre 5 (three sets a drive setting, first at taps 0/0, 0/4 and 5/0),
# the pull-down side one fewer from tap_pre 2 (two sets, first at 0/0 and 2/0).
BASE_GROUPS = {0: 13, 1: 9}


def fake_alu(case):
    if "drive_sel" not in case:                     # the de-emphasis cases, 40 ohm
        return enables(18, 18, case["tap_post"])
    b = BASE_GROUPS[case["drive_sel"]]
    n_pu = b - (case["tap_post"] >= 4) + (case["tap_pre"] >= 5)
    n_pd = b - (case["tap_pre"] >= 2)
    e = enables(n_pu, n_pd, min(case["tap_post"], 2))
    e["sel_pre"] = [1 if b_ == 17 and case["tap_pre"] else 0 for b_ in range(18)]
    return e


# R of each impedance instance (its enable set, in the order above): unequal, the worst not the first
R_SETS = {"pu40": (40.0, 41.0, 38.5), "pd40": (40.0, 39.0), "pu60": (60.0, 61.2, 59.5), "pd60": (60.0, 60.3)}


def run_main(tmp_path, monkeypatch, capsys, unsettled=None, r_sets=R_SETS):
    """main on the stand-ins; unsettled = (name, set, ratio): that instance reads ratio x R at T_SETTLE."""
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "h.sp"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "n.sp"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VQ))
    tab = {s: [1e9] + [19200.0 / k for k in range(1, 128)] for s in ("pu", "pd", "pu_copy")}
    monkeypatch.setattr(db.zq_bench, "replica_table", lambda *a: (tab, 1e-5))
    monkeypatch.setattr(db.zq_bench, "cmp_offset", lambda *a: (-10.8, 0.2))
    train = {"done": True, "error": 0, "pu_code": 80, "pd_code": 81,
             "cycles": {"zq_pu": 10, "zq_pd": 12}}

    def trainer(plant, workdir):
        assert plant["zq"]["cmp_offset_mv"] == -10.8        # the comparator's measured offset
        return train
    monkeypatch.setitem(sys.modules, "run", types.SimpleNamespace(train=trainer))
    seen = []

    def alu_many(cases):
        seen.extend(cases)
        return [fake_alu(c) for c in cases]
    monkeypatch.setitem(sys.modules, "alu_run", types.SimpleNamespace(alu_many=alu_many))
    cols_z = {"v(vddq)": np.full(T.size, VQ)}
    for name, rs in r_sets.items():
        side = name[:2]
        for k, r in enumerate(rs):
            mid = r * unsettled[2] if unsettled and unsettled[:2] == (name, k) else r
            cols_z[f"i(vz{name}_{k})"] = current(r, mid, side)
    cols = {"v(vddq)": np.full(T.size, VQ)}
    cols.update({f"v(pad{n})": pad(n) for n in db.SETTINGS})
    decks = {}

    def fake_run(run_dir, tag, text, marker, outputs=()):
        # the bench names its wrdata files, which each run must write (zq_bench.run_ngspice outputs)
        want = {"driver_z": (cols_z, "driver_z.dat"), "driver": (cols, "driver.dat")}
        assert tag in want and marker in text
        c, dat = want[tag]
        assert f"wrdata {dat}" in text and tuple(outputs) == (dat,)
        decks[tag] = text
        names = list(c)
        rows = np.column_stack([T] + [c[k] for k in names])
        np.savetxt(run_dir / dat, rows, fmt="%.12e", header=" ".join(["time"] + names), comments="")
    monkeypatch.setattr(db.zq_bench, "run_ngspice", fake_run)
    db.main()
    run_main.cases, run_main.decks = seen, decks
    return printed.figures(capsys.readouterr().out)


def test_main_prints_the_known_impedances_and_de_emphasis(tmp_path, monkeypatch, capsys):
    f = run_main(tmp_path, monkeypatch, capsys)
    assert (f["zq_pu_code"], f["zq_pd_code"], f["zq_cycles"]) == (80, 81, 22)
    assert f["zq_pu_rep_ohm"] == pytest.approx(240.0) and f["zq_pd_rep_ohm"] == pytest.approx(19200 / 81)
    # the worst over every tap setting (the farthest from nominal as a share), the setting it first
    # appears at, the taps-off figure, and the sets run
    for name, r, taps, sets in (("pu40", 38.5, (5, 0), 3), ("pd40", 39.0, (2, 0), 2),
                                ("pu60", 61.2, (0, 4), 3), ("pd60", 60.3, (2, 0), 2)):
        assert f[f"{name}_ohm"] == pytest.approx(r, abs=1e-4), name
        assert (f[f"{name}_worst_tap_pre_db"], f[f"{name}_worst_tap_post_db"]) == taps, name
        assert f[f"{name}_ohm_taps_off"] == pytest.approx(R_SETS[name][0], abs=1e-4)
        assert f[f"{name}_sets"] == sets
    # the ALU was asked for all 49 settings at both drive settings, then the 7 de-emphasis settings
    imp = [c for c in run_main.cases if "drive_sel" in c]
    assert len(imp) == 98 and {(c["drive_sel"], c["tap_pre"], c["tap_post"]) for c in imp} == \
        {(d, q, n) for d in (0, 1) for q in range(7) for n in range(7)}
    for n in db.SETTINGS:
        assert f[f"deemph_db_{n}"] == pytest.approx(n, abs=1e-4)
        assert f[f"deemph_nom_db_{n}"] == n
    # 18 groups enabled: 0.25 + 0.5 + 1 + 15 x 2 = 31.75 units, n groups of 2 on the post tap
    assert f["deemph_pu_share_db_3"] == pytest.approx(20 * math.log10(1 / (1 - 2 * 6 / 31.75)), abs=1e-4)
    assert f["deemph_err_db"] == pytest.approx(0.0, abs=1e-4)
    assert f["deemph_top_db"] == pytest.approx(6.0, abs=1e-4)


@pytest.mark.parametrize("ratio", [1.01, 0.99])
def test_main_fails_on_an_unsettled_taps_off_impedance(tmp_path, monkeypatch, capsys, ratio):
    with pytest.raises(SystemExit) as e:
        run_main(tmp_path, monkeypatch, capsys, unsettled=("pd60", 0, ratio))
    assert "pd60_0" in str(e.value.code) and "not settled" in str(e.value.code)


def test_main_reads_the_worst_in_either_order(tmp_path, monkeypatch, capsys):
    """The farthest set is the worst wherever it stands: pu40's 0/4 set at 43 ohm (7.5 % off) beats the 5/0
    set's 38.5 (3.75 %); pd40's only other set at 40.2 (0.5 %) is the worst though close."""
    sets = dict(R_SETS, pu40=(40.0, 43.0, 38.5), pd40=(40.0, 40.2))
    f = run_main(tmp_path, monkeypatch, capsys, r_sets=sets)
    assert f["pu40_ohm"] == pytest.approx(43.0, abs=1e-4)
    assert (f["pu40_worst_tap_pre_db"], f["pu40_worst_tap_post_db"]) == (0, 4)
    assert f["pd40_ohm"] == pytest.approx(40.2, abs=1e-4)


def test_main_fails_on_an_unsettled_tap_setting(tmp_path, monkeypatch, capsys):
    """An instance other than the taps-off one (pu40's 5/0 set) that has not settled fails the bench."""
    with pytest.raises(SystemExit) as e:
        run_main(tmp_path, monkeypatch, capsys, unsettled=("pu40", 2, 1.01))
    assert "pu40_2" in str(e.value.code) and "not settled" in str(e.value.code)


def test_impedance_instances_drive_every_enabled_unit_their_way(tmp_path, monkeypatch, capsys):
    """In the impedance deck a pull-up instance has dm high, dpre and dpost low (the tap groups take them inverted)
    and its pd_en low; a pull-down one the opposite; the de-emphasis deck holds no impedance instance."""
    run_main(tmp_path, monkeypatch, capsys)
    z = run_main.decks["driver_z"]
    cards = [c for c in z.replace("\n+ ", " ").splitlines() if c.startswith("xz")]
    assert len(cards) == 10
    for c in cards:
        tok = c.split()
        name, cur, pu_en, pd_en = tok[0], tok[1:4], tok[4:22], tok[22:40]
        if name.startswith("xzpu"):
            assert cur == ["dlo", "dhi", "dlo"] and set(pd_en) == {"lo"} and "hi" in pu_en, c
        else:
            assert cur == ["dhi", "dlo", "dhi"] and set(pu_en) == {"lo"} and "hi" in pd_en, c
    assert "xz" not in run_main.decks["driver"] and "vz" not in run_main.decks["driver"]


def test_enable_sets_group_settings_by_the_side_enables():
    outs = {(0, 0): enables(13, 13, 0), (0, 1): enables(13, 12, 1), (0, 2): enables(12, 12, 2),
            (1, 0): enables(13, 13, 0)}
    pu = db.enable_sets(outs, "pu")
    assert [st for _, st in pu] == [[(0, 0), (0, 1), (1, 0)], [(0, 2)]]
    assert pu[0][0] is outs[(0, 0)]
    pd = db.enable_sets(outs, "pd")
    assert [st for _, st in pd] == [[(0, 0), (1, 0)], [(0, 1), (0, 2)]]
    with pytest.raises(ValueError):
        db.enable_sets({(0, 0): enables(0, 13, 0)}, "pu")           # nothing enabled
    with pytest.raises(ValueError):
        db.enable_sets({(0, 0): dict(enables(13, 13, 0), pu_en=[1] * 17)}, "pu")   # 17 bits
    with pytest.raises(ValueError):
        db.enable_sets({(0, 0): dict(enables(13, 13, 0), pu_en=[2] + [0] * 17)}, "pu")
    with pytest.raises(ValueError):
        db.enable_sets({}, "pu")
    with pytest.raises(ValueError):
        db.enable_sets(outs, "odt")


def test_worst_impedance_known_in_both_orders():
    a, b, c = (40.5, "a"), (37.0, "b"), (42.9, "c")      # 1.25 %, 7.5 %, 7.25 % off 40
    assert db.worst_impedance([a, b, c], 40.0) == b
    assert db.worst_impedance([c, b, a], 40.0) == b
    assert db.worst_impedance([a, c], 40.0) == c and db.worst_impedance([c, a], 40.0) == c
    # a share of the nominal: 57 ohm is 5 % off 60, 63.5 is 5.8 %
    assert db.worst_impedance([(57.0, 1), (63.5, 2)], 60.0) == (63.5, 2)
    assert db.worst_impedance([(63.5, 2), (57.0, 1)], 60.0) == (63.5, 2)
    assert db.worst_impedance([(38.0, 1), (42.0, 2)], 40.0) == (38.0, 1)     # a tie: the first
    for bad in ([], [(float("nan"), 1)], [(40.0, 1), (-3.0, 2)], [(40.0, 1), ("40", 2)]):
        with pytest.raises(ValueError):
            db.worst_impedance(bad, 40.0)


def deck_cards(text, prefix):
    """The deck's tx_drv instances whose names start with `prefix`, continuation lines joined, as
    {name: {"cursors": [dpre, dm, dpost], "pu_en", "pd_en", "sel_pre", "sel_post": 18 levels each}}."""
    out = {}
    for c in text.replace("\n+ ", " ").splitlines():
        tok = c.split()
        if not tok or not tok[0].startswith(prefix) or tok[-1] != "tx_drv":
            continue
        assert len(tok) == 1 + 3 + 4 * 18 + 4 + 1, c
        bits = [[1 if w == "hi" else 0 for w in tok[4 + 18 * k:22 + 18 * k]] for k in range(4)]
        out[tok[0]] = dict(zip(("pu_en", "pd_en", "sel_pre", "sel_post"), bits), cursors=tok[1:4])
    return out


def test_driver_deck_gives_each_side_its_own_enables():
    """Known answer for the deck text: one ALU output whose pull-up and pull-down enables differ (13 against 9
    groups; the tap selects differ from both), used by a pull-up instance, a pull-down one and a de-emphasis one.
    The pull-up instance carries pu_en and an all-low pd_en; the pull-down one an all-low pu_en and pd_en (not
    pu_en); the de-emphasis instance both sides' own; each the ALU's selects. Then the two sides swapped (9
    against 13), so that a deck taking one side's enables for both shows in either order."""
    for n_pu, n_pd in ((13, 9), (9, 13)):
        e = enables(n_pu, n_pd, 2)
        e["sel_pre"] = [1 if b == 17 else 0 for b in range(18)]
        assert e["pu_en"] != e["pd_en"]
        text, saves = db.driver_deck("h.sp", "n.sp", {"pu40_0": ("pu", e), "pd40_0": ("pd", e)}, {3: e})
        cards = deck_cards(text, "x")
        assert set(cards) == {"xzpu40_0", "xzpd40_0", "xd3"}
        pu, pd, de = cards["xzpu40_0"], cards["xzpd40_0"], cards["xd3"]
        assert pu["pu_en"] == e["pu_en"] and pu["pd_en"] == [0] * 18
        assert pd["pu_en"] == [0] * 18 and pd["pd_en"] == e["pd_en"]
        assert sum(pd["pd_en"]) == n_pd and sum(pu["pu_en"]) == n_pu
        assert de["pu_en"] == e["pu_en"] and de["pd_en"] == e["pd_en"]
        for c in cards.values():
            assert c["sel_pre"] == e["sel_pre"] and c["sel_post"] == e["sel_post"]
        assert pu["cursors"] == ["dlo", "dhi", "dlo"] and pd["cursors"] == ["dhi", "dlo", "dhi"]
        assert de["cursors"] == ["dpre3", "dm3", "dpost3"]
        assert saves == ["v(vddq)", "i(vzpu40_0)", "i(vzpd40_0)", "v(pad3)"]


def test_main_deck_carries_each_instance_its_sets_enables(tmp_path, monkeypatch, capsys):
    """Through main: each impedance instance's enables in the deck are those of its set's first setting as the
    stand-in ALU gives them (pd40's 2/0 set: 12 pull-down groups against 13 pull-up ones; pd60's: 8 against 9), the
    other side all low."""
    run_main(tmp_path, monkeypatch, capsys)
    cards = deck_cards(run_main.decks["driver_z"], "xz")
    first = {"pu40": [(0, 0), (0, 4), (5, 0)], "pd40": [(0, 0), (2, 0)],
             "pu60": [(0, 0), (0, 4), (5, 0)], "pd60": [(0, 0), (2, 0)]}
    ds = {"40": 0, "60": 1}
    assert len(cards) == 10
    for name, taps in first.items():
        side, other = name[:2], "pd" if name[:2] == "pu" else "pu"
        for k, (q, n) in enumerate(taps):
            e = fake_alu({"drive_sel": ds[name[2:]], "tap_pre": q, "tap_post": n})
            c = cards[f"xz{name}_{k}"]
            assert c[f"{side}_en"] == e[f"{side}_en"], (name, k)
            assert c[f"{other}_en"] == [0] * 18, (name, k)
            assert c["sel_post"] == e["sel_post"] and c["sel_pre"] == e["sel_pre"], (name, k)
