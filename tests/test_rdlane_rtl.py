"""The read training on a table of pass/fail outcomes: tb/rdtrain.py OutcomeTable's known answers (a pass
BER 0, a fail 0.5, the nearest code of the DAC's node both ways, unknown pairs remembered, a skew
refused) and in LanePlant, the input reader's refusals (read_outcomes), tb/test_rd_lane.py's rule on
partial scans, and the RTL itself through benches/rdlane_rtl.py (Verilator, as tests/test_logic_run.py
runs it: in every pytest run) on a synthetic table whose answer is worked out by hand, and on the same
table with one asked pair left out."""
import json
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "tb"), str(ROOT / "benches")]
import rdtrain as R  # noqa: E402
import rdlane_rtl  # noqa: E402
import test_rd_lane as T  # noqa: E402


def box(d0=20, d1=40, v0=20, v1=50):
    """Every pair 0..63 x 0..63: a pass for delay codes d0..d1 at Vref codes v0..v1, a fail elsewhere."""
    return {(d, v): (d0 <= d <= d1 and v0 <= v <= v1) for d in range(64) for v in range(64)}


def test_outcome_table_known_answers():
    t = R.OutcomeTable({(30, 36): True, (30, 37): False, (31, 36): False})
    assert t.bit_ber(30, 36, 0) == (0.0, 0.0)
    assert t.bit_ber(30, 37, 0.0) == (0.5, 0.5)
    assert t.bit_ber(31, 36, 0) == (0.5, 0.5)
    # the DAC's node at its nearest code, both ways, and half a code up
    assert t.bit_ber(30, 36.4, 0) == (0.0, 0.0) and t.bit_ber(30, 36.6, 0) == (0.5, 0.5)
    assert t.bit_ber(30, 35.6, 0) == (0.0, 0.0) and t.bit_ber(30, 36.5, 0) == (0.5, 0.5)
    assert t.bit_ber(30, 35.5, 0) == (0.0, 0.0)
    assert t.unknown == set()
    # an unknown pair fails and is remembered as integer codes (the node's 12.3 at code 12)
    assert t.bit_ber(5, 12.3, 0) == (0.5, 0.5) and t.bit_ber(63, 62.7, 0) == (0.5, 0.5)
    assert t.bit_ber(5, 11.8, 0) == (0.5, 0.5)
    assert t.unknown == {(5, 12), (63, 63)}
    # the same pairs the other way round: a pass where the other failed
    u = R.OutcomeTable({(30, 36): False, (30, 37): True})
    assert u.bit_ber(30, 36.4, 0) == (0.5, 0.5) and u.bit_ber(30, 36.6, 0) == (0.0, 0.0)


@pytest.mark.parametrize("call", [
    lambda t: t.bit_ber(30, 36, 1.0),
    lambda t: t.bit_ber(30, 36, -0.01),
    lambda t: t.bit_ber(64, 36, 0),
    lambda t: t.bit_ber(-1, 36, 0),
    lambda t: t.bit_ber(30, 63.5, 0),
    lambda t: t.bit_ber(30, -0.6, 0),
    lambda t: t.bit_ber(30, float("nan"), 0),
])
def test_outcome_table_refuses(call):
    with pytest.raises(ValueError):
        call(R.OutcomeTable({(30, 36): True}))


@pytest.mark.parametrize("table", [
    {(30, 64): True}, {(30,): True}, {(30.0, 36): True}, {(True, 36): True}, {(30, 36): 1}, {(30, 36): None},
])
def test_outcome_table_refuses_a_garbled_table(table):
    with pytest.raises(ValueError):
        R.OutcomeTable(table)


def test_lane_plant_on_an_outcome_table():
    # LanePlant calls only bit_ber: a passing pair's words are clean, a failing pair's err (16 bits at
    # BER 0.5: a clean word 1 in 65536); a lane with a skew is refused
    t = R.OutcomeTable(box())
    lp = R.LanePlant(t, [0.0] * 8, "tt")
    codes_d, codes_v = [30, 30, 10, 10, 30, 41, 40, 20], [36, 20, 36, 36, 51, 36, 50, 20]
    errs = [lp.word_errors(codes_d, codes_v, 6) for _ in range(20)][-1]
    assert [e == 0 for e in errs] == [True, True, False, False, False, False, True, True]
    assert t.unknown == set()
    with pytest.raises(ValueError):
        R.LanePlant(t, [0.0] * 7 + [1.0], "tt").word_errors(codes_d, codes_v, 6)


def write(path, obj):
    path.write_text(obj if isinstance(obj, str) else json.dumps(obj))
    return path


GOOD = {"corner": "ss", "vref_in": 36, "outcomes": [[20, 36, True], [21, 36, False]]}


def test_read_outcomes_known_answer(tmp_path):
    corner, vin, t = R.read_outcomes(write(tmp_path / "a.json", GOOD))
    assert (corner, vin) == ("ss", 36)
    assert t.outcomes == {(20, 36): True, (21, 36): False}


@pytest.mark.parametrize("edit, match", [
    ("{not json", "not JSON"),
    ({**GOOD, "corner": "typ"}, "corner"),
    ({**GOOD, "vref_in": 64}, "vref_in"),
    ({**GOOD, "vref_in": 36.0}, "vref_in"),
    ({k: v for k, v in GOOD.items() if k != "vref_in"}, "exactly"),
    ({**GOOD, "extra": 1}, "exactly"),
    ([GOOD], "exactly"),
    ({**GOOD, "outcomes": []}, "empty"),
    ({**GOOD, "outcomes": {"20,36": True}}, "list"),
    ({**GOOD, "outcomes": [[20, 64, True]]}, "codes"),
    ({**GOOD, "outcomes": [[-1, 36, True]]}, "codes"),
    ({**GOOD, "outcomes": [[20.5, 36, True]]}, "codes"),
    ({**GOOD, "outcomes": [[20, 36]]}, r"\[dly, vref, pass\]"),
    ({**GOOD, "outcomes": [[20, 36, 1]]}, "true or false"),
    ({**GOOD, "outcomes": [[20, 36, "pass"]]}, "true or false"),
    ({**GOOD, "outcomes": [[20, 36, True], [21, 36, True], [20, 36, False]]}, "twice"),
])
def test_read_outcomes_refuses(tmp_path, edit, match):
    with pytest.raises(ValueError, match=match):
        R.read_outcomes(write(tmp_path / "bad.json", edit))


def test_read_outcomes_refuses_a_missing_file(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        R.read_outcomes(tmp_path / "none.json")


def test_rule_of_partial_scans():
    coarse = [20 <= k <= 40 for k in R.COARSE_CODES]
    vref = [20 <= v <= 50 for v in range(64)]
    none = T.rule_of(None, None, None)
    assert none["coarse"] is None and none["dly"] is None
    assert T.rule_of([False] * 32, None, None)["coarse"] is None
    r = T.rule_of(coarse, None, None)
    assert r["coarse"] == {"first": 20, "last": 40, "centre": 30, "open": False} and r["vref"] is None
    r = T.rule_of(coarse, [False] * 64, None)
    assert r["coarse"]["centre"] == 30 and r["vref"] is None and r["dly"] is None
    r = T.rule_of(coarse, vref, None)
    assert r["vref"] == {"first": 20, "last": 50, "centre": 35, "wid": 30, "open": False} and r["dly"] is None
    # the fine scan: the first edge's codes 22 down to 14, the last's 38 up to 46; passes 21..39
    fine = [21 <= x <= 39 for x, _ in R.fine_codes(20, 40)]
    r = T.rule_of(coarse, vref, fine)
    assert (r["dly"], r["first"], r["last"], r["wid"], r["open"]) == (30, 21, 39, 18, False)


def run_table(tmp_path, table, vref_in=36, corner="tt"):
    rows = [[d, v, ok] for (d, v), ok in sorted(table.items())]
    src = write(tmp_path / "in.json", {"corner": corner, "vref_in": vref_in, "outcomes": rows})
    out = rdlane_rtl.run(src, tmp_path / "out.json", tmp_path / "work")
    assert json.loads((tmp_path / "out.json").read_text()) == out
    return out


def check_against_rule(out, table):
    """The write against train_rule on the steps' passes (worked out here, not the output's rule), and
    each step's pass against the table at the step's codes."""
    st = out["steps"]
    assert [len(st[k]) for k in ("coarse", "vref", "fine")] == [32, 64, 18]
    assert [s[0] for s in st["coarse"]] == R.COARSE_CODES
    for k in ("coarse", "vref", "fine"):
        for d, v, ok in st[k]:
            assert ok == table.get((d, v), False), (k, d, v, ok)
    ex = R.train_rule(*([s[2] for s in st[k]] for k in ("coarse", "vref", "fine")))
    v = ex["vref"]
    assert (out["dly"], out["rd_wid"], out["rd_open"]) == (ex["dly"], ex["wid"], ex["open"])
    assert (out["vref"], out["rv_wid"], out["rv_open"]) == (v[2], v[1] - v[0], v[3])
    assert out["match"] is True
    return ex


def fine_fails(lane, ln):
    """The (dly, vref) pairs of lane `lane`'s fine steps that tb/test_rd_lane.py VARY fails."""
    return {(d, v) for d, v, _ in ln["steps"]["fine"] if d % 7 == lane - 1}


def test_rtl_on_a_synthetic_table(tmp_path):
    # passes for delay codes 20..40 at Vref codes 20..50: the coarse scan at Vref 36 finds 20..40 (its
    # centre 30), the Vref scan at delay 30 finds 20..50 (centre 35), the fine scan at Vref 35 finds the
    # edges 20 and 40 again: delay 30 (width 20), Vref 35 (width 30), no open window, every lane alike
    table = box()
    out = run_table(tmp_path, table)
    assert out["finished"] and out["done"] == 1 and out["error"] == 0 and out["rd_fail"] == 0
    assert out["writes"] == 1 and out["unknown"] == []
    assert (out["dly"], out["vref"], out["rd_wid"], out["rv_wid"]) == (30, 35, 20, 30)
    assert out["rd_open"] is False and out["rv_open"] is False
    assert out["rd_cycles"] == 10822 and out["cycles"] == 23465
    assert [s[1] for s in out["steps"]["coarse"]] == [36] * 32
    assert [s[:2] for s in out["steps"]["vref"]] == [[30, v] for v in range(64)]
    assert [s[:2] for s in out["steps"]["fine"]] == [[x, 35] for x, _ in R.fine_codes(20, 40)]
    ex = check_against_rule(out, table)
    assert out["rule"]["dly"] == ex["dly"] == 30 and out["rule"]["vref"]["centre"] == 35
    # every lane against the rule on its own steps (lane l's fine codes d = l - 1 modulo 7 failing, the
    # table's passes elsewhere); the lanes' trained delays and widths differ
    assert len(out["lanes"]) == 8 and out["match_all"] is True
    assert out["lanes"][0]["dly"] == out["dly"] and out["lanes"][0]["steps"] == out["steps"]
    for l, ln in enumerate(out["lanes"]):
        check_against_rule(ln, {k: ok and not (l and k in fine_fails(l, ln)) for k, ok in table.items()})
    assert len({(ln["dly"], ln["rd_wid"]) for ln in out["lanes"]}) >= 3


def test_rtl_names_a_missing_pair(tmp_path):
    # the pair of the coarse scan's code 20 at the register's Vref 36 left out: it fails and is named;
    # the coarse window 22..40 (centre 31), the Vref scan at 31: 20..50 (35); the fine scan at 35 finds
    # the first edge at 20 again (codes 24 down to 16): delay 30, width 20
    table = box()
    del table[(20, 36)]
    out = run_table(tmp_path, table)
    assert out["unknown"] == [[20, 36]]
    assert out["steps"]["coarse"][10] == [20, 36, False]
    assert out["rule"]["coarse"] == {"first": 22, "last": 40, "centre": 31, "open": False}
    assert (out["dly"], out["vref"], out["rd_wid"]) == (30, 35, 20)
    check_against_rule(out, table)


def test_rtl_garbled_input_fails_the_case(tmp_path):
    src = write(tmp_path / "in.json", {**GOOD, "outcomes": [[20, 36, True], [20, 36, True]]})
    with pytest.raises(RuntimeError, match="twice"):
        rdlane_rtl.run(src, tmp_path / "out.json", tmp_path / "work")
    assert not (tmp_path / "out.json").exists()
