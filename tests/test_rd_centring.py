"""scripts/rd_centring.py: the analysis's figures on the recorded plant tables (known answers the plant
fixes: the slicers' gap bounds every distance from below, each rule's code is no nearer than that
floor), and a bad count of draws, which must fail."""
import pathlib
import runpy
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
MOD = runpy.run_path(str(ROOT / "scripts" / "rd_centring.py"))
sys.path.insert(0, str(ROOT / "tb"))
import rdtrain as R  # noqa: E402


def test_analyse_bounds_on_the_plant():
    for corner in ("tt", "ss", "ff"):
        tab = R.corner_table(corner)
        best = R.plant_best(tab)
        f = MOD["analyse"](tab, 0.0, best)
        assert f is not None
        # no instant puts both slicers on the widest-eye instant: the floor is half their gap or more
        assert f["floor"] >= 0.5 * f["gap"] - 0.2
        for k in ("reg_thr", "tr_thr", "tr_deep", "a1", "a2"):
            assert f[k] >= f["floor"] - 0.3, (corner, k)
        # any code of the range (other windows too) is at least as near as the rule's
        assert f["any_code"] <= min(f["a1"], f["a2"]) + 1e-9
        # a code lies within a code step and the floor of the continuous centre
        assert f["a2"] <= f["tr_thr"] + abs(tab.step[0]) + 0.5
        assert 0 <= f["move"] <= R.RD_FOUT and f["closed_min"] >= 3


def test_monte_carlo_both_rules_and_the_ss_floor(capsys):
    MOD["main"](["--seeds", "1"])
    out = capsys.readouterr().out
    vals = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    # at ss the slicers' instants lie about 4.2 ps apart at the earliest window: over 2 ps there
    assert float(vals["ss_worst_floor_ps"]) > 2.0
    for corner in ("tt", "ss", "ff"):
        for att in (1, 2):
            assert float(vals[f"{corner}_attempt{att}_dly_worst_ps"]) >= float(vals[f"{corner}_attempt{att}_dly_mean_ps"])


def test_bad_seed_count_fails():
    with pytest.raises(SystemExit):
        MOD["main"](["--seeds", "0"])
