"""benches/dqs_drift.py --rule: the retraining rule's table takes both strobes' figures (the rising
strobe's ck_r and the falling one's ck_f: the larger counts, whichever it is), and runs over every
corner of every lane that the CI lanes trained (tt, ss and ff), through main as `make` calls it."""
import pytest

import dqs_drift as dd
import dqs_path_tb as tb


def edge_fig(big, corner="ss", code=32):
    """A corner's figures at one code with the edge `big` ('r' or 'f') the larger in each quantity:
    its largest step 5.0 ps (the other's 3.0), its supply shifts +7.0 / -6.5 ps (the other's +2.0 /
    -1.5), its 10 C shift -3.0 ps (the other's +1.0); the phase spread 8.0 ps."""
    small = "f" if big == "r" else "r"
    f = {(f"dqs_deskew.step_ps_max_{big}", corner): 5.0, (f"dqs_deskew.step_ps_max_{small}", corner): 3.0,
         (f"dqs_drift.phase_spread_ps_c{code}", corner): 8.0}
    for e, (m, p, t) in ((big, (7.0, -6.5, -3.0)), (small, (2.0, -1.5, 1.0))):
        f[(f"dqs_drift.shift_ps_{e}_c{code}_vdd_m1pct", corner)] = m
        f[(f"dqs_drift.shift_ps_{e}_c{code}_vdd_p1pct", corner)] = p
        f[(f"dqs_drift.shift_ps_{e}_c{code}_temp_m10c", corner)] = t
    return f


@pytest.mark.parametrize("big", ["r", "f"])
def test_the_rule_takes_the_larger_strobe_either_way(big):
    """With the eye 0.512 UI (16.0 ps a half), the slicer's 0.1 ps a %, 1 % and 20 C: step 5.0 / 2 =
    2.5, phase 4.0, budget 16.0 - 2.5 - 4.0 = 9.5, supply 7.0 + 0.1 = 7.1, temperature 3.0 x 2 = 6.0,
    kept 9.5 - 7.1 - 6.0 = -3.6 ps, the same whichever strobe holds the larger figures."""
    (r,) = dd.rule_rows(edge_fig(big), {("long", "ss"): 0.512}, [("long", "ss", 32)], 0.1, 1.0, 20.0)
    assert r["step"] == pytest.approx(2.5) and r["phase"] == pytest.approx(4.0)
    assert r["budget"] == pytest.approx(9.5)
    assert r["vdd"] == pytest.approx(7.1)
    assert r["temp"] == pytest.approx(6.0)
    assert r["kept"] == pytest.approx(-3.6)


def _inputs(tmp_path):
    """The CSV and values file for every lane of dqs_trained_codes.toml at 0.15 fF and every corner:
    the figures of edge_fig (the falling strobe the larger) at each lane's code, and an eye width of
    0.50 / 0.55 / 0.60 UI (long at tt / ss / ff) and 0.70 / 0.75 / 0.80 (short)."""
    import tomllib
    lanes = [ln for ln in tomllib.loads(tb.TRAINED.read_text())["lane"] if abs(float(ln["wire_ff"]) - 0.15) < 1e-9]
    fig = {}
    for ln in lanes:
        for c in dd.CORNERS:
            fig.update(edge_fig("f", c, ln[c]))
    rows = [(name, c, v, "ps", "a test run") for (name, c), v in fig.items()]
    csv_path = tmp_path / "drift.csv"
    dd.write_csv(rows, csv_path, "a test")
    eyes = {("long", "tt"): 0.50, ("long", "ss"): 0.55, ("long", "ff"): 0.60,
            ("short", "tt"): 0.70, ("short", "ss"): 0.75, ("short", "ff"): 0.80}
    values = tmp_path / "values.csv"
    values.write_text("".join(f"eye_width_{ch},{c},{w},UI,model\n" for (ch, c), w in eyes.items()))
    return lanes, eyes, csv_path, values


def test_the_rule_table_runs_through_every_corner(tmp_path, capsys):
    """main --rule: one row for each lane at 0.15 fF at tt, ss and ff (six rows: the long and the short
    channel), each at its trained code, kept = eye x 62.5 / 2 - 2.5 - 4.0 - 7.1 - 6.0 ps."""
    lanes, eyes, csv_path, values = _inputs(tmp_path)
    dd.main(["--rule", str(csv_path), str(values), "0.1"])
    out = [ln for ln in capsys.readouterr().out.splitlines() if ln.startswith("| ") and not ln.startswith("| channel")]
    want = {(ln["channel"], c, ln[c]) for ln in lanes for c in dd.CORNERS}
    assert len(want) == 6 and {c for _, c, _ in want} == {"tt", "ss", "ff"}
    got = {}
    for ln in out:
        f = [x.strip() for x in ln.strip("|").split("|")]
        got[(f[0], f[1], int(f[2]))] = float(f[10])
    assert set(got) == want
    for ch, c, _ in want:
        assert got[(ch, c, next(ln[c] for ln in lanes if ln["channel"] == ch))] == \
            pytest.approx(eyes[(ch, c)] * 62.5 / 2 - 2.5 - 4.0 - 7.1 - 6.0, abs=0.006)


def test_the_rule_table_fails_without_a_corner(tmp_path):
    """The values file without the ff eye widths: the rule stops with an error, not a table without ff."""
    _, _, csv_path, values = _inputs(tmp_path)
    values.write_text("".join(ln + "\n" for ln in values.read_text().splitlines() if ",ff," not in ln))
    with pytest.raises(SystemExit, match="ff"):
        dd.main(["--rule", str(csv_path), str(values), "0.1"])
