"""tb/test_seq_rd.py's figures of a read-training case, on results with known answers (no simulation):
the centre misses of both codes of every lane, the training's time from the whole training's clocks
(not the read training's alone), and the deskew budget only of a case that passed."""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
import test_seq_rd as S  # noqa: E402


def test_centre_misses_count_both_codes_of_every_lane():
    """A lane's delay miss, another lane's Vref miss and a third's Vref miss beside no delay window:
    3 misses (the delay codes alone would read 1, the Vref codes alone 2); None is not a miss."""
    oks = [(True, False), (False, True), (None, False), (True, True), (None, None)]
    assert S.centre_misses(oks) == 3
    assert S.centre_misses([(False, False)] * 8) == 16
    assert S.centre_misses([(True, True)] * 8) == 0
    assert S.centre_misses([(True, False)] * 3) == 3 and S.centre_misses([(False, True)] * 3) == 3


def test_trained_figures_known_answers():
    """The whole training's clocks OLD_CYCLES + RD_CLOCKS at the 1 GHz clock: train_rd_us is their time
    (12,643 + 10,758 clocks = 23.401 us when the two counts are those), not the read training's 10.758
    us; rd_train_clocks the read training's alone; the worst distances rounded to 0.01 and kept in
    their places."""
    cycles = S.OLD_CYCLES + S.RD_CLOCKS
    r = {"cycles": cycles, "rd_cycles": S.RD_CLOCKS}
    f = S.trained_figures(r, [5.254, 4.4, 1.5, 0.75], [(True, False), (False, True)])
    assert f["train_rd_us"] == pytest.approx(cycles / 1000.0, abs=1e-9)
    assert f["train_rd_us"] > f["rd_train_clocks"] / 1000.0 + 10.0     # the old phases' 12,643 clocks first
    assert f["rd_train_clocks"] == S.RD_CLOCKS
    assert (f["rd_dly_err_ps"], f["rd_vref_err_mv"], f["rd_dly_vs_model_ps"], f["rd_vref_vs_model_mv"]) == \
        (5.25, 4.4, 1.5, 0.75)
    assert f["rd_centre_miss"] == 2
    # the counts as the module has them today: 12,643 and 10,758
    if (S.OLD_CYCLES, S.RD_CLOCKS) == (12643, 10758):
        assert f["train_rd_us"] == 23.401
    # unequal clocks give their own times
    assert S.trained_figures({"cycles": 20000, "rd_cycles": 9000}, [0] * 4, [])["train_rd_us"] == 20.0


def _case(tmp_path, monkeypatch, oks):
    """A record.Case writing to a file of tmp_path, with checks of outcomes `oks` made."""
    from record import Case
    monkeypatch.setenv("LOGIC_RECORD", str(tmp_path / "record.jsonl"))
    c = Case("rd_deskew_tt")
    for k, ok in enumerate(oks):
        c.check(f"check {k}", ok, "")
    return c


def test_deskew_budget_only_of_a_passing_case(tmp_path, monkeypatch):
    assert S.deskew_budget(_case(tmp_path, monkeypatch, [True, True]), S.DESKEW_UI) == pytest.approx(0.25)
    assert S.deskew_budget(_case(tmp_path, monkeypatch, [True]), [0.1, -0.3, 0.2]) == pytest.approx(0.3)
    assert S.deskew_budget(_case(tmp_path, monkeypatch, [True, False]), S.DESKEW_UI) == 0.0
    assert S.deskew_budget(_case(tmp_path, monkeypatch, [False, True]), [0.1, -0.3, 0.2]) == 0.0


def test_a_failed_deskew_case_makes_the_bench_budget_zero(tmp_path, monkeypatch):
    """Through the record and the logic bench (tally, summary): two deskew cases that pass at 0.25 UI and
    one that fails give deskew_budget_ui = 0, and all three passing 0.25."""
    import json
    sys.path.insert(0, str(ROOT / "benches"))
    import logic_bench as lb
    for fails, want in ((False, 0.25), (True, 0.0)):
        rec = tmp_path / f"{fails}.jsonl"
        monkeypatch.setenv("LOGIC_RECORD", str(rec))
        from record import Case
        ran = []
        for name, ok in (("rd_deskew_tt", True), ("rd_deskew_ss", not fails), ("rd_deskew_ff", True)):
            c = Case(name)
            c.check("the lanes centred", ok, "")
            c.figure("deskew_budget_ui", S.deskew_budget(c, S.DESKEW_UI))
            ran.append(("seq_rd", name, ok))
        records = [json.loads(x) for x in rec.read_text().splitlines()]
        failed, crashed, figures, _ = lb.tally(ran, records)
        figures.update({f: [1] for f in lb.WORST_FIGURES}, rd_centre_miss=[0])
        out, missing = lb.summary(ran, failed, crashed, [], figures)
        assert dict(out)["deskew_budget_ui"] == pytest.approx(want) and missing == []
        assert dict(out)["failures"] == (1 if fails else 0)
