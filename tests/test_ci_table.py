"""scripts/ci_table.py: the CI time table from each bench run's own printed cost."""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import ci_table  # noqa: E402


def _log(path, text):
    path.mkdir(parents=True)
    (path / "command.log").write_text(text)


def test_rows_parts_and_sums_in_minutes(tmp_path):
    """A lane run (wall 3000 s, CPU 6000 s: deck 3600, block runs 1200, training 240), a model run
    (1200 / 2400 s, blocks 1800) and a fault's run (60 / 90 s): minutes per column, the spec check's
    sums 70 / 140 min apart from the faults' 1.0 / 1.5."""
    _log(tmp_path / "spec/lane/tt", "lane: x\nerrors = 0\ncpu_s_deck = 3600\nmodel_cpu_s = 1200\n"
         "cpu_s_train = 240\nwall_s_run = 3000\ncpu_s_run = 6000\n")
    _log(tmp_path / "spec/model/ss", "cpu_s_blocks = 1800\nwall_s_run = 1200.0\ncpu_s_run = 2400.0\n")
    _log(tmp_path / "faults/vref_dac_supplies/model/tt", "wall_s_run = 60\ncpu_s_run = 90\n")
    rows = ci_table.runs(tmp_path)
    assert [r[0] for r in rows] == ["faults/vref_dac_supplies/model/tt", "spec/lane/tt", "spec/model/ss"]
    t = ci_table.table(rows)
    assert "| spec/lane/tt | 50.0 | 100.0 | 60.0 | 20.0 | 4.0 |" in t
    assert "| spec/model/ss | 20.0 | 40.0 |  | 30.0 |  |" in t
    assert "| sum of the spec check's runs | 70.0 | 140.0 | | | |" in t
    assert "| sum of the faults' runs | 1.0 | 1.5 | | | |" in t
    assert t.rstrip().endswith("| the spec check's longest run: spec/lane/tt | 50.0 | 100.0 | | | |")


def test_the_longest_run_is_the_spec_checks_in_either_order(tmp_path):
    """The longest by wall time among the spec check's runs, whichever comes first in path order; a
    fault's longer run is not the spec check's; a flow run printed by runcost.py's wrapper is a row."""
    for a, b in ((4000, 3000), (3000, 4000)):
        root = tmp_path / f"{a}_{b}"
        _log(root / "spec/flow/tt", f"flow: x\nviolations = 0\nwall_s_run = {a}\ncpu_s_run = 2400\n")
        _log(root / "spec/lane/tt", f"wall_s_run = {b}\ncpu_s_run = 6000\n")
        _log(root / "faults/x/run/spec/lane/tt", "wall_s_run = 9000\ncpu_s_run = 9000\n")
        t = ci_table.table(ci_table.runs(root))
        want = "spec/flow/tt" if a > b else "spec/lane/tt"
        assert f"| the spec check's longest run: {want} | {max(a, b) / 60:.1f} |" in t
        assert "| spec/flow/tt | " in t


@pytest.mark.parametrize("text,why", [
    ("wall_s_run = 10\n", "cpu_s_run"),                          # the run did not end
    ("cpu_s_run = 5\n", "wall_s_run"),
    ("wall_s_run = 10\ncpu_s_run = 5\ncpu_s_run = 6\n", "twice"),
    ("wall_s_run = ten\ncpu_s_run = 5\n", "not a number"),
    ("wall_s_run = nan\ncpu_s_run = 5\n", "finite"),
    ("wall_s_run = -3\ncpu_s_run = 5\n", "finite"),
])
def test_a_run_without_a_whole_cost_fails(tmp_path, text, why):
    _log(tmp_path / "spec/slicer/tt", text)
    with pytest.raises(ValueError, match=why):
        ci_table.runs(tmp_path)


def test_no_logs_fails(tmp_path):
    with pytest.raises(ValueError, match="no command.log"):
        ci_table.runs(tmp_path)


def test_the_sums_keep_the_faults_runs_apart_in_signoffs_layout(tmp_path):
    """Fault runs as signoff lays them out (faults/FAULT/run/spec/BENCH/CORNER, a path that holds
    'spec/'): the spec check's sums are its own runs' alone (3000 + 1200 s wall, 6000 + 2400 s CPU:
    70.0 / 140.0 min), the faults' theirs (240 + 120 + 9000 s wall, 300 + 180 + 9000 s CPU: 156.0 /
    158.0 min), and the spec check's longest run is not a fault's even when the fault's is longer."""
    _log(tmp_path / "spec/lane/tt", "wall_s_run = 3000\ncpu_s_run = 6000\n")
    _log(tmp_path / "spec/model/ss", "wall_s_run = 1200\ncpu_s_run = 2400\n")
    _log(tmp_path / "faults/logic_zq_one_pass/run/spec/logic/tt", "wall_s_run = 240\ncpu_s_run = 300\n")
    _log(tmp_path / "faults/vref_dac_supplies/run/spec/model/tt", "wall_s_run = 120\ncpu_s_run = 180\n")
    _log(tmp_path / "faults/slow/run/spec/lane/ss", "wall_s_run = 9000\ncpu_s_run = 9000\n")
    t = ci_table.table(ci_table.runs(tmp_path))
    assert "| sum of the spec check's runs | 70.0 | 140.0 | | | |" in t
    assert "| sum of the faults' runs | 156.0 | 158.0 | | | |" in t
    assert "| the spec check's longest run: spec/lane/tt | 50.0 | 100.0 | | | |" in t
    assert [ci_table.is_spec(n) for n in ("spec/lane/tt", "faults/x/run/spec/lane/tt", "faults/spec/x")] == \
        [True, False, False]
