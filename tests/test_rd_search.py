"""The read training's search on known answers that a box-shaped eye cannot give: tb/rdtrain.py's fine
scan's reach (RD_FOUT codes outside each coarse edge, not RD_FIN), a read-lane search run that compared
fewer bits than asked (benches/rdlane.py code_outcome: a fail), and the search on an eye whose
passing pairs are not a rectangle of delay and Vref codes (a tilted diamond), where each stage's
answer depends on the code the stage before it chose (benches/rdlane.py next_stage and mirror, the
rule of tb/rdtrain.py train_rule, and the sequencer RTL itself through benches/rdlane_rtl.py on
Verilator), worked out by hand in the tests' text."""
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
import lanemeas as lm  # noqa: E402
import rdlane  # noqa: E402
import rdtrain as R  # noqa: E402


# ---------------------------------------------------------------- the fine scan's reach

def test_fine_probs_reach_rd_fout_outside_each_coarse_edge():
    """Every pair passing (a table of outcomes all true, skew 0): the fine scan can see codes from
    first - RD_FOUT to last + RD_FOUT, each with pass chance 1, and none beyond (chance 0); with
    RD_FIN = 2 and RD_FOUT = 6 and the coarse window 20..40, codes 14..46. Those are the codes that
    fine_codes asks outside the window, no more and no fewer."""
    assert R.RD_FIN != R.RD_FOUT      # else this test could not tell them apart
    tab = R.OutcomeTable({(d, v): True for d in range(64) for v in range(64)})
    for first, last in ((20, 40), (30, 34)):
        p = R.fine_probs(tab, 0, 36, first, last)
        seen = [d for d in range(64) if p[d] > 0]
        assert seen == list(range(first - R.RD_FOUT, last + R.RD_FOUT + 1))
        assert all(p[d] == 1.0 for d in seen) and all(p[d] == 0.0 for d in range(64) if d not in seen)
        asked = {x for x, ok in R.fine_codes(first, last) if ok}
        assert min(asked) == min(seen) and max(asked) == max(seen)
    if (R.RD_FIN, R.RD_FOUT) == (2, 6):
        p = R.fine_probs(tab, 0, 36, 20, 40)
        assert [d for d in range(64) if p[d] > 0] == list(range(14, 47))
    # at the ends of the range: nothing below 0 or above 63
    p = R.fine_probs(tab, 0, 36, 2, 60)
    assert [d for d in range(64) if p[d] > 0] == list(range(0, 64))


# ---------------------------------------------------------------- a search run's outcome

def _code_outcome(monkeypatch, latency, length, flips=()):
    """rdlane.code_outcome with the slicers' decisions given: `latency` bits before the compared ones,
    `length` in all, `flips` of the compared bits in error; CODE_BITS compared bits asked."""
    nbits = rdlane.PREAMBLE_BITS + rdlane.CODE_BITS + rdlane.CODE_TAIL_BITS
    sent = lm.prbs7(nbits, 0x7F)
    ref = sent[rdlane.PREAMBLE_BITS:rdlane.PREAMBLE_BITS + rdlane.CODE_BITS]
    rx = np.concatenate([np.zeros(latency, np.uint8), ref, ref])[:length].copy()
    for k in flips:
        rx[latency + k] ^= 1
    monkeypatch.setattr(rdlane, "slicer_stream", lambda w, vdd: rx)
    return rdlane.code_outcome({}, sent, rdlane.CODE_BITS, 0.7)


def test_a_short_search_run_fails(monkeypatch):
    """A run whose decisions end 14 bits before its last compared bit (latency 20, 70 bits decided: 50
    compared of 64) holds no error and fails; the same run with every bit decided passes; one error
    fails it; a record too short to align raises."""
    assert rdlane.CODE_BITS == 64
    ok, errors, bits, shift = _code_outcome(monkeypatch, 20, 70)
    assert (ok, errors, bits, shift) == (False, 0, 50, 20)
    assert _code_outcome(monkeypatch, 20, 90) == (True, 0, 64, 20)
    assert _code_outcome(monkeypatch, 20, 90, flips=(33,)) == (False, 1, 64, 20)
    assert _code_outcome(monkeypatch, 0, 63 + 1) == (True, 0, 64, 0)
    # too few decisions to align at every latency tried: the run fails loudly, not as a pass
    with pytest.raises(ValueError):
        _code_outcome(monkeypatch, 0, rdlane.MAX_LATENCY_BITS + lm.MIN_ALIGN_BITS - 1)


# ---------------------------------------------------------------- the search on an eye that is not a box

def tilted(d, v):
    """The passing pairs of a tilted diamond: 6 |d - 30 - t| + 5 |v - 36| <= 60 with t = (v - 36) // 2
    (floor), so the delay window moves later by a code each two Vref codes up, and narrows away from
    Vref 36."""
    t = (v - 36) // 2
    return 6 * abs(d - 30 - t) + 5 * abs(v - 36) <= 60


TILTED = {(d, v): tilted(d, v) for d in range(64) for v in range(64)}


def test_the_tilted_table_is_not_a_box():
    """Its windows differ between Vref codes (so a stage scanned at the wrong code gives another answer)."""
    at = lambda v: [d for d in range(64) if TILTED[(d, v)]]  # noqa: E731
    assert (at(36)[0], at(36)[-1]) == (20, 40)
    assert (at(42)[0], at(42)[-1]) == (28, 38)
    assert (at(38)[0], at(38)[-1]) == (23, 39)


def test_search_on_a_tilted_eye_known_answer():
    """vref_in 42. Coarse scan (even codes at 42): t = 3, 6 |d - 33| <= 30, codes 28..38: the window
    (28, 38), centre 33. Vref scan at 33: 6 |3 - t| + 5 |v - 36| <= 60, t = (v - 36) // 2: up,
    v = 45 gives 6 + 45 = 51 and v = 46 gives 12 + 50 = 62; down, v = 32 (t = -2) gives 30 + 20 = 50
    and v = 31 (t = -3) gives 36 + 25 = 61: the window 32..45, centre 38. Fine scan at Vref 38 (t = 1,
    6 |d - 31| <= 50: codes 23..39): the first edge from 30 down to 22 (30..23 pass, 22 fails: the
    edge 23), the last from 36 up to 44 (36..39 pass, 40 and 41 fail: the edge 39): delay 31,
    first 23, last 39, width 16. A fine scan at the register's Vref 42 would give 28..38 and delay 33;
    a Vref scan at the coarse window's first code 28 another window."""
    stage, pairs = rdlane.next_stage({}, 42)
    assert stage == "coarse" and pairs == [(d, 42) for d in range(0, 64, 2)]
    o = {p: TILTED[p] for p in pairs}
    stage, pairs = rdlane.next_stage(o, 42)
    assert stage == "vref" and pairs == [(33, v) for v in range(64)]
    o.update({p: TILTED[p] for p in pairs})
    stage, pairs = rdlane.next_stage(o, 42)
    assert stage == "fine" and sorted(pairs) == sorted([(d, 38) for d in range(22, 31)] + [(d, 38) for d in range(36, 45)])
    o.update({p: TILTED[p] for p in pairs})
    assert rdlane.next_stage(o, 42) == (None, None)
    r = rdlane.mirror(o, 42)
    assert r["coarse"] == (28, 38, 33, False)
    assert r["vref"] == (32, 45, 38, False)
    assert (r["dly"], r["first"], r["last"], r["wid"], r["open"]) == (31, 23, 39, 16, False)
    # on the whole table the mirror asks nothing else and gives the same
    assert rdlane.mirror(TILTED, 42) == r


def test_search_on_the_tilted_eye_from_another_register_vref():
    """vref_in 36: coarse at 36 (t = 0: codes 20..40), centre 30; Vref scan at 30: 6 |t| + 5 |v - 36|
    <= 60: up, v = 46 (t = 5) 30 + 50 = 80 fails, v = 45 (t = 4) 24 + 45 = 69 fails, v = 44 (t = 4)
    24 + 40 = 64 fails, v = 43 (t = 3) 18 + 35 = 53 passes; down, v = 27 (t = -5) 30 + 45 = 75, v = 28
    (t = -4) 24 + 40 = 64 fail, v = 29 (t = -4) 24 + 35 = 59 passes: 29..43, centre 36; fine at 36:
    20..40 (first edge 22 down to 14: 20 the last pass, 19 and 18 fail; last 38 up to 46: 40):
    delay 30, width 20."""
    r = rdlane.mirror(TILTED, 36)
    assert r["coarse"] == (20, 40, 30, False)
    assert r["vref"] == (29, 43, 36, False)
    assert (r["dly"], r["first"], r["last"], r["wid"]) == (30, 20, 40, 20)


def test_the_rtl_on_the_tilted_eye(tmp_path):
    """The sequencer RTL's read training (benches/rdlane_rtl.py, Verilator) on the tilted table from the
    register's Vref 42: it writes the pair worked out above, delay 31 (fine edges 23..39, width 16) and
    Vref 38 (window 32..45, width 13), no window open, no pair asked that the table lacks, and its
    coarse, Vref and fine steps at the codes the mirror asks."""
    import json
    import rdlane_rtl
    src = tmp_path / "in.json"
    src.write_text(json.dumps({"corner": "tt", "vref_in": 42,
                               "outcomes": [[d, v, ok] for (d, v), ok in sorted(TILTED.items())]}))
    out = rdlane_rtl.run(src, tmp_path / "out.json", tmp_path / "work")
    assert out["finished"] and out["done"] == 1 and out["error"] == 0 and out["rd_fail"] == 0
    assert out["unknown"] == [] and out["writes"] == 1
    assert (out["dly"], out["rd_wid"], out["rd_open"]) == (31, 16, False)
    assert (out["vref"], out["rv_wid"], out["rv_open"]) == (38, 13, False)
    assert [s[:2] for s in out["steps"]["coarse"]] == [[d, 42] for d in R.COARSE_CODES]
    assert [s[:2] for s in out["steps"]["vref"]] == [[33, v] for v in range(64)]
    assert [s[:2] for s in out["steps"]["fine"]] == [[x, 38] for x, _ in R.fine_codes(28, 38)]
