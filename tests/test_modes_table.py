"""scripts/modes_table.py: the rows of a mode's runs from their logs, a run without figures as a
void row with its reason, and a garbled log failing."""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import modes_table as mt  # noqa: E402


def full_log(**over):
    vals = {f: i + 1.5 for i, (f, _) in enumerate(mt.FIGURES)}
    vals.update(errors=0, bits=256, prbs=15)
    vals.update(over)
    return "lane: training\n" + "".join(f"{k} = {v}\n" for k, v in vals.items())


def make_run(tmp_path, logs, ended=True):
    root = tmp_path / "modes.sim.lane_x"
    for c, text in logs.items():
        d = root / "spec" / "lane_x" / f"{c}_wire_ff_0.15"
        d.mkdir(parents=True)
        (d / "command.log").write_text(text)
    if ended:
        (root / "spec" / "values.csv").write_text("x\n")
    return root


def test_rows_of_a_finished_mode_and_a_failed_corner(tmp_path):
    root = make_run(tmp_path, {"tt": full_log(eye_mv=97.25, model_pre3_eye_width_ui=0.41),
                               "ss": full_log(errors=3),
                               "ff": "lane: deck running, 3 min\nlane: ngspice failed (exit 1)\n"
                                     "wall_s_run = 3\ncpu_s_run = 2\n"})
    rows = mt.mode_rows("lane_x", root, "make lane_x on a clean clone of abc")
    by = {(r[0], r[1]): r for r in rows}
    assert by[("lane_x.eye_mv", "tt")][2:4] == ["97.25", "mV"]
    assert by[("lane_x.errors", "ss")][2] == "3" and by[("lane_x.errors", "tt")][2] == "0"
    assert by[("lane_x.model_pre3_eye_width_ui", "tt")][2:4] == ["0.41", "UI"]
    assert ("lane_x.model_pre3_eye_width_ui", "ss") not in by
    void = by[("lane_x.errors", "ff")]
    assert void[2] == "void" and "ngspice failed" in void[5] and "ended without errors" in void[5]
    assert not [r for r in rows if r[1] == "ff" and r[0] != "lane_x.errors"]
    assert all(r[4] == "make lane_x on a clean clone of abc" for r in rows)


def test_a_run_not_ended_is_void_with_its_progress(tmp_path):
    root = make_run(tmp_path, {"tt": "model: block runs data_long running, 7 min\n"}, ended=False)
    rows = mt.mode_rows("lane_x", root, "run")
    assert [r[1] for r in rows] == ["tt", "ss", "ff"] and all(r[2] == "void" for r in rows)
    assert "not ended" in rows[0][5] and "7 min" in rows[0][5] and "no log yet" in rows[1][5]


def test_a_garbled_log_fails(tmp_path):
    root = make_run(tmp_path, {"tt": full_log() + "eye_mv = 3\n"})
    with pytest.raises(ValueError, match="twice"):
        mt.mode_rows("lane_x", root, "run")
    root2 = make_run(tmp_path / "b", {"tt": full_log(eye_mv="nan")})
    with pytest.raises(ValueError):
        mt.mode_rows("lane_x", root2, "run")
