"""scripts/read_lane_table.py: the rows of a read-lane run and its RTL check from their logs, a run or
check without figures as a void row with its reason, and a garbled log failing."""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import read_lane_table as rt  # noqa: E402


def log(figs, **over):
    vals = {f: i + 0.5 for i, (f, _) in enumerate(figs)}
    vals.update(over)
    return "rdlane: stage coarse: 32 runs\n" + "".join(f"{k} = {v}\n" for k, v in vals.items())


def folder(tmp_path, corner, text, rtl_text=None, ended=True):
    d = rt.run_dir(tmp_path, corner)
    d.mkdir(parents=True)
    (d / "command.log").write_text(text)
    if rtl_text is not None:
        (d / "rtl_check.log").write_text(rtl_text)
    if ended:
        (d.parent.parent / "values.csv").write_text("x\n")
    return d


def test_log_rows_known_answer_and_void(tmp_path):
    d = folder(tmp_path, "tt", log(rt.FIGURES, rd_lane_dly_code=55, rd_lane_instant_ps=1.5),
               log(rt.RTL_FIGURES, rd_lane_rtl_agrees=1))
    rows = rt.log_rows(d / "command.log", rt.FIGURES, "tt", "run A", True, "rd_lane_dly_code")
    by = {r[0]: r for r in rows}
    assert by["read_lane.rd_lane_dly_code"][2:4] == ["55", "code"]
    assert by["read_lane.rd_lane_instant_ps"][2:4] == ["1.5", "ps"]
    assert len(rows) == len(rt.FIGURES) and all(r[4] == "run A" and r[1] == "tt" for r in rows)
    r2 = rt.log_rows(d / "rtl_check.log", rt.RTL_FIGURES, "tt", "run B", True, "rd_lane_rtl_agrees")
    assert {r[0]: r[2] for r in r2}["read_lane.rd_lane_rtl_agrees"] == "1"
    # a failed run: one void row with its last rdlane line
    f = folder(tmp_path, "ss", "rdlane: stage vref: 64 runs\nrdlane: no Vref window (the RTL's error 13)\n")
    v = rt.log_rows(f / "command.log", rt.FIGURES, "ss", "run C", True, "rd_lane_dly_code")
    assert len(v) == 1 and v[0][2] == "void" and "error 13" in v[0][5] and "ended without" in v[0][5]
    # a run not ended yet
    n = rt.log_rows(tmp_path / "nowhere.log", rt.FIGURES, "ff", "run D", False, "rd_lane_dly_code")
    assert n[0][2] == "void" and "not ended" in n[0][5]


def test_a_figure_printed_twice_fails(tmp_path):
    d = folder(tmp_path, "tt", log(rt.FIGURES) + "rd_lane_eye_mv = 3\n")
    with pytest.raises(ValueError):
        rt.log_rows(d / "command.log", rt.FIGURES, "tt", "run", True, "rd_lane_dly_code")
    d2 = folder(tmp_path, "ss", log(rt.FIGURES).replace("rd_lane_eye_mv = ", "rd_lane_eye_mv = x"))
    with pytest.raises(ValueError):
        rt.log_rows(d2 / "command.log", rt.FIGURES, "ss", "run", True, "rd_lane_dly_code")
