"""The training trace (logic/run.py trace and rerun, benches/training_trace.py): the trace's reading
against known lines and garbled ones, the trace of a known-answer plant (the searches' first probes,
the phases in order, its end on the result's codes), a rerun from a training's own files that must
give train.log's result again, and the plot."""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))
from logic import run  # noqa: E402
import training_trace as tt  # noqa: E402
from test_logic_run import plant, replica, slicer  # noqa: E402

HEAD = "# cycle phase zq_swap zq_code pu_code pd_code trim_r trim_f lane trim_r_lane trim_f_lane loaded\n"


def known_plant():
    return plant(replica(), replica(1.02), slicer(5.0, 2.5), slicer(-40.0, -2.5))


def test_parse_trace_known_lines():
    tr = run.parse_trace(HEAD + "0 0 0 0 80 80 0 0 0 0 0 0\n5 1 0 64 80 80 0 0 0 0 0 0\n"
                                "9 4 0 0 80 81 -31 0 3 -5 7 9\n")
    assert [r["cycle"] for r in tr] == [0, 5, 9]
    assert tr[1]["zq_code"] == 64 and tr[2]["trim_r"] == -31 and tr[2]["pd_code"] == 81
    assert (tr[2]["lane"], tr[2]["trim_r_lane"], tr[2]["trim_f_lane"], tr[2]["loaded"]) == (3, -5, 7, 9)


@pytest.mark.parametrize("text", [
    "0 0 0 0 80 80 0 0 0 0 0 0\n",                           # no header
    "# cycle phase zq_swap zq_code pu_code pd_code trim_r trim_f\n0 0 0 0 80 80 0 0\n",  # the old header
    HEAD,                                                    # no line
    HEAD + "0 0 0 0 80 80 0 0 0 0 0\n",                      # eleven columns
    HEAD + "0 0 0 0 80 80 0 0 0 0 0 x\n",                    # not a number
    HEAD + "0 0 0 0 80 80 0 0 0 0 0 0\n0 1 0 64 80 80 0 0 0 0 0 0\n",        # cycles that do not rise
    HEAD + "0 9 0 0 80 80 0 0 0 0 0 0\n",                    # no such phase
])
def test_parse_trace_refuses_garbled(text):
    with pytest.raises(RuntimeError, match="trace"):
        run.parse_trace(text)


def test_byte_trace_from_a_plant_file(tmp_path):
    # the byte's training (LANES = 8, NCH = 9) written by byte_train_cycles, rerun from its own plant
    # file on the 8-lane build: the ALU step loads the 9 channels one at a time, 132 clocks apart, and
    # the trims run lane 0 to 7, rising then falling, each lane's trim under test ending on the result
    d = tmp_path / "logic_byte"
    total = run.byte_train_cycles(known_plant(), workdir=d)
    assert "lanes 8\n" in (d / "plant.txt").read_text()
    res = tt.reproduce(d, tmp_path / "w")
    tr = res["trace"]
    assert res["cycles"]["total"] == total == 12643
    steps = [(a["cycle"], b["loaded"]) for a, b in zip(tr, tr[1:]) if b["loaded"] != a["loaded"]]
    loads = [b["cycle"] for a, b in zip(tr, tr[1:]) if b["loaded"] == a["loaded"] + 1]
    assert [n for _, n in steps] == list(range(1, 10))
    assert [b - a for a, b in zip(loads, loads[1:])] == [132] * 8
    # every load in the ALU step, the last on the clock at which the step ends (the first trim begins)
    at = {r["cycle"]: r["phase"] for r in tr}
    assert [at[c] for c in loads[:-1]] == [3] * 8 and at[loads[-1]] in (3, 4)
    order = [(r["phase"], r["lane"]) for r in tr if r["phase"] in (4, 5)]
    runs = [order[0]] + [b for a, b in zip(order, order[1:]) if b != a]
    assert runs == [(ph, ln) for ln in range(8) for ph in (4, 5)]
    ends = {}
    for r in tr:
        if r["phase"] in (4, 5):
            ends[(r["phase"], r["lane"])] = r["trim_r_lane" if r["phase"] == 4 else "trim_f_lane"]
    assert set(ends.values()) <= {-3, -2, -1, -16, -15, -14}
    assert tr[-1]["trim_r"] == res["trim_r"] == -2 and tr[-1]["trim_f"] == res["trim_f"] == -15
    assert spans(tr)[0][0] == 0 and [p for p, _, _ in tt.spans(tr)][-1] == 0


def spans(tr):
    return tt.spans(tr)


def test_spans_known_answer():
    tr = [{"cycle": 0, "phase": 0}, {"cycle": 3, "phase": 1}, {"cycle": 5, "phase": 1},
          {"cycle": 9, "phase": 4}, {"cycle": 12, "phase": 0}]
    assert tt.spans(tr) == [(0, 0, 3), (1, 3, 9), (4, 9, 12), (0, 12, 13)]


def test_rerun_refuses_a_bad_lanes_line(tmp_path):
    d = tmp_path / "logic"
    run.train(known_plant(), workdir=d)
    pf = d / "plant.txt"
    pf.write_text(pf.read_text().replace("lanes 1\n", "lanes 9\n"))
    with pytest.raises(ValueError, match="lanes"):
        run.rerun(pf, tmp_path / "w")
    # a plant file written for 8 lanes handed to the one-lane build is refused by the harness
    pf.write_text(pf.read_text().replace("lanes 9\n", "lanes 8\n"))
    (tmp_path / "w2").mkdir()
    with pytest.raises(RuntimeError, match="lanes"):
        run._run(pf, tmp_path / "w2", True, 1)


def test_trace_of_a_known_answer_plant(tmp_path):
    res = run.train(known_plant(), workdir=tmp_path, trace=True)
    tr = res["trace"]
    assert (res["pu_code"], res["pd_code"], res["trim_r"], res["trim_f"]) == (80, 81, -2, -15)
    assert tr[0]["cycle"] == 0 and tr[0]["phase"] == 0
    order = [tr[0]["phase"]]
    for r in tr[1:]:
        if r["phase"] != order[-1]:
            order.append(r["phase"])
    assert order == [0, 1, 2, 3, 4, 5, 0]
    # the pull-up search's codes under test end on both sides of the answer, and the driver's
    # pull-up code changes only once that search has ended
    pu = [r["zq_code"] for r in tr if r["phase"] == 1]
    assert min(pu) <= 80 <= max(pu) and len(set(pu)) > 5
    assert all(r["pu_code"] == 80 for r in tr)        # the reset code is 80 and so is the answer
    assert tr[0]["pd_code"] == 80 and all(r["pd_code"] == 80 for r in tr if r["phase"] == 1)
    pd = [r["pd_code"] for r in tr]
    assert sum(a != b for a, b in zip(pd, pd[1:])) == 1          # set once, by its own search
    assert tr[-1]["pd_code"] == 81 and tr[-1]["trim_r"] == -2 and tr[-1]["trim_f"] == -15
    assert tr[-1]["cycle"] <= res["cycles"]["total"]
    # without the trace the harness prints the same result
    plain = run.train(known_plant(), workdir=tmp_path / "plain")
    assert "trace" not in plain and {k: plain[k] for k in ("pu_code", "pd_code", "trim_r", "trim_f")} == \
        {k: res[k] for k in ("pu_code", "pd_code", "trim_r", "trim_f")}


def test_reproduce_gives_the_run_again_and_fails_on_a_changed_log(tmp_path):
    d = tmp_path / "train" / "logic"
    first = run.train(known_plant(), workdir=d)
    before = (d / "train.log").read_text()
    res = tt.reproduce(d, tmp_path / "w1")
    assert res["cycles"]["total"] == first["cycles"]["total"] and res["trace"]
    assert (d / "train.log").read_text() == before                     # the run's files untouched
    (d / "train.log").write_text(before.replace("pd_code = 81", "pd_code = 82"))
    with pytest.raises(ValueError, match="pd_code"):
        tt.reproduce(d, tmp_path / "w2")
    (d / "train.log").unlink()
    with pytest.raises(ValueError, match="no .*train.log"):
        tt.reproduce(d, tmp_path / "w3")


def test_reproduce_without_a_plant_file_fails(tmp_path):
    d = tmp_path / "logic"
    run.train(known_plant(), workdir=d)
    (d / "plant.txt").unlink()
    with pytest.raises(ValueError, match="plant"):
        tt.reproduce(d, tmp_path / "w")


def test_series_holds_each_value_and_filters_phases():
    tr = [{"cycle": 0, "phase": 0, "zq_code": 0}, {"cycle": 1000, "phase": 1, "zq_code": 64},
          {"cycle": 3000, "phase": 4, "zq_code": 0}]
    t, v = tt.series(tr, "zq_code")
    assert t == pytest.approx([0.0, 1.0, 1.0, 3.0, 3.0, 3.001]) and v == [0, 0, 64, 64, 0, 0]
    t, v = tt.series(tr, "zq_code", phases=(1,))
    assert v == [None, None, 64, 64, None, None]


def test_plot_writes_a_png(tmp_path):
    res = run.train(known_plant(), workdir=tmp_path / "logic", trace=True)
    out = tmp_path / "trace.png"
    tt.plot(res, out, "a known-answer plant")
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
