"""benches/dqs_drift.py: the drift and deskew arithmetic, and the runs it reads (every figure, or it fails)."""
import pathlib

import pytest

import dqs_drift as dd
import dqs_path_tb as tb

NOM = {"tt": (0.70, 25.0), "ss": (0.665, 125.0), "ff": (0.735, -40.0)}


def log(delays):
    """A bench's printed output with delay lines {(edge, code): ps} among other figures."""
    lines = ["codes: " + " ".join(str(c) for c in sorted({c for _, c in delays}))]
    for (e, c), v in sorted(delays.items()):
        lines += [f"delay_{e}_ps_c{c} = {v:.6g}", f"high_{e}_ps_c{c} = 66.1"]
    for c in sorted({c for _, c in delays}):
        lines += [f"lead_f_ps_c{c} = -2.8", f"period_r_even_ps_c{c} = 120.5", f"period_r_odd_ps_c{c} = 129.5",
                  f"period_f_even_ps_c{c} = 126", f"period_f_odd_ps_c{c} = 124"]
    return "\n".join(lines + ["range_ps = 127.4", "cpu_s = 12.0"]) + "\n"


def header(vdd, temp):
    return f"* header\n.option seed=1\n.temp {temp}\n.param vdd={vdd}\n.param wire_ff=0.15\n"


def test_a_known_drift_from_two_readings_both_signs():
    # 346.8 ps at the corner's supply, 352.2 ps at 1 % below: the insertion grows 5.4 ps as the
    # supply falls, a slope of -5.4 ps per % of supply
    assert dd.slope([(0.0, 346.8), (-1.0, 352.2)]) == pytest.approx(-5.4)
    # the other way: later when hotter, +2.5 ps for +10 C in units of 10 C
    assert dd.slope([(0.0, 200.0), (1.0, 202.5)]) == pytest.approx(2.5)
    # the order of the points does not matter
    assert dd.slope([(-1.0, 352.2), (0.0, 346.8)]) == pytest.approx(-5.4)
    # three points: the central difference (d(+1) - d(-1)) / 2, the nominal one not biasing it
    assert dd.slope([(-1.0, 106.0), (0.0, 100.0), (1.0, 96.0)]) == pytest.approx(-5.0)


def test_a_slope_that_cannot_be_made_fails():
    with pytest.raises(dd.DriftError):
        dd.slope([(0.0, 1.0)])
    with pytest.raises(dd.DriftError):
        dd.slope([(1.0, 1.0), (1.0, 2.0)])
    with pytest.raises(dd.DriftError):
        dd.slope([(0.0, 1.0), (1.0, float("nan"))])


def test_worst_keeps_the_sign_in_either_order():
    assert dd.worst([-5.4, 3.0]) == -5.4 and dd.worst([3.0, -5.4]) == -5.4
    assert dd.worst([2.0, 4.5]) == 4.5 and dd.worst([4.5, 2.0]) == 4.5
    with pytest.raises(dd.DriftError):
        dd.worst([])


def test_deskew_range_steps_and_monotonicity():
    d = {0: 170.0, 8: 186.0, 16: 210.0, 63: 296.0}
    r = dd.deskew(d)
    assert r["range_ps"] == pytest.approx(126.0)
    assert r["step_ps_mean"] == pytest.approx(2.0)
    assert r["step_ps_max"] == pytest.approx(3.0)       # 16 -> 8 codes: 24 ps / 8
    assert r["step_ps_min"] == pytest.approx(86 / 47)
    assert r["monotonic"] == 1.0
    # a code of more delay that is earlier: not monotonic, a negative smallest step
    d2 = dict(d)
    d2[16] = 180.0
    r2 = dd.deskew(d2)
    assert r2["monotonic"] == 0.0 and r2["step_ps_min"] == pytest.approx(-6 / 8)
    with pytest.raises(dd.DriftError):
        dd.deskew({0: 1.0, 32: 2.0})
    with pytest.raises(dd.DriftError):
        dd.deskew({8: 1.0, 32: 2.0, 63: 3.0})


def test_shift_of_a_run():
    assert dd.shift_of((0.693, 25.0), NOM["tt"]) == ("vdd", pytest.approx(-1.0))
    assert dd.shift_of((0.67165, 125.0), NOM["ss"]) == ("vdd", pytest.approx(1.0))
    assert dd.shift_of((0.735, -30.0), NOM["ff"]) == ("temp", pytest.approx(10.0))
    assert dd.shift_of((0.70, 25.0), NOM["tt"]) == ("nominal", 0.0)
    with pytest.raises(dd.DriftError):
        dd.shift_of((0.693, 35.0), NOM["tt"])


def test_the_shifts_stay_in_the_specification_range():
    assert dd.wanted_shifts(NOM["tt"]) == [("vdd", -1.0), ("vdd", 1.0), ("temp", -10.0), ("temp", 10.0)]
    assert dd.wanted_shifts(NOM["ss"]) == [("vdd", -1.0), ("vdd", 1.0), ("temp", -10.0)]
    assert dd.wanted_shifts(NOM["ff"]) == [("vdd", -1.0), ("vdd", 1.0), ("temp", 10.0)]


def test_reading_a_log_and_a_header():
    d = dd.read_delays(log({("r", 32): 334.5, ("f", 32): 333.9}))
    assert d == {("r", 32): 334.5, ("f", 32): 333.9}
    assert dd.read_condition(header(0.65835, 115.0)) == (0.65835, 115.0)


@pytest.mark.parametrize("garble", ["nan", "word", "twice", "one_edge", "none"])
def test_a_garbled_log_fails(garble):
    text = log({("r", 32): 334.5, ("f", 32): 333.9})
    if garble == "nan":
        text = text.replace("delay_f_ps_c32 = 333.9", "delay_f_ps_c32 = nan")
    elif garble == "word":
        text = text.replace("delay_f_ps_c32 = 333.9", "delay_f_ps_c32 = $&dlf")
    elif garble == "twice":
        text += "delay_r_ps_c32 = 334.5\n"
    elif garble == "one_edge":
        text = text.replace("delay_f_ps_c32 = 333.9", "")
    else:
        text = "cpu_s = 1\n"
    with pytest.raises(dd.DriftError):
        dd.read_delays(text)


@pytest.mark.parametrize("garble", ["no_temp", "two_vdd", "word"])
def test_a_garbled_header_fails(garble):
    h = header(0.70, 25.0)
    if garble == "no_temp":
        h = h.replace(".temp 25.0\n", "")
    elif garble == "two_vdd":
        h += ".param vdd=0.71\n"
    else:
        h = h.replace("vdd=0.7", "vdd=abc")
    with pytest.raises(dd.DriftError):
        dd.read_condition(h)


def test_corner_drift_figures():
    nom = {("r", 32): 300.0, ("f", 32): 299.0, ("r", 35): 310.0, ("f", 35): 309.0}
    lo = {k: v + 5.0 for k, v in nom.items()}          # -1 %: 5 ps later
    hi = {k: v - 4.0 for k, v in nom.items()}          # +1 %: 4 ps earlier
    cold = {("r", 32): 297.0, ("f", 32): 296.5, ("r", 35): 306.0, ("f", 35): 306.0}  # -10 C: earlier
    shifted = [("vdd", -1.0, lo, "a"), ("vdd", 1.0, hi, "a"), ("temp", -10.0, cold, "b")]
    rows = {n: (v, u, r) for n, v, u, r in dd.corner_drift(nom, shifted, [32, 35])}
    assert rows["shift_ps_r_c32_vdd_m1pct"][0] == pytest.approx(5.0)
    assert rows["shift_ps_r_c32_vdd_p1pct"][0] == pytest.approx(-4.0)
    assert rows["shift_ps_f_c35_temp_m10c"][0] == pytest.approx(-3.0)
    assert rows["ps_per_pct_vdd_r_c32"][0] == pytest.approx(-4.5)
    assert rows["ps_per_pct_vdd_r_c32"][1] == "ps/%"
    # colder is earlier: a positive slope per 10 C, the worst the larger over the codes
    assert rows["ps_per_10c_r_c32"][0] == pytest.approx(3.0)
    assert rows["ps_per_10c_r_c35"][0] == pytest.approx(4.0)
    assert rows["ps_per_10c_r"][0] == pytest.approx(4.0) and rows["ps_per_10c_r"][1] == "ps/10 C"
    assert rows["ps_per_10c_f"][0] == pytest.approx(3.0)
    assert rows["ps_per_10c_r"][2] == [2]
    # a shifted run without a trained code, or two runs at one shift, fail
    with pytest.raises(dd.DriftError):
        dd.corner_drift(nom, [("vdd", -1.0, {("r", 32): 1.0, ("f", 32): 1.0}, "a")], [32, 35])
    with pytest.raises(dd.DriftError):
        dd.corner_drift(nom, [("vdd", -1.0, lo, "a"), ("vdd", -1.0, lo, "b")], [32, 35])


def write_run(folder, bench, runs):
    """A signoff out folder with runs {name: (vdd, temp, delays)}."""
    for name, (vdd, temp, delays) in runs.items():
        d = folder / "spec" / bench / name
        d.mkdir(parents=True)
        (d / "header.spice").write_text(header(vdd, temp))
        (d / "command.log").write_text(log(delays))


def fake_tree(tmp_path, drop=None):
    codes = {c: tb.trained_codes(c, 0.15) for c in NOM}
    for c, (v0, t0) in NOM.items():
        base = {0: 150.0, 8: 160.0, 16: 171.0, 24: 181.0, 32: 192.0, 40: 202.0, 48: 213.0, 56: 223.0, 63: 232.0}
        for k in codes[c]:
            base.setdefault(k, 150.0 + 82.0 * k / 63)
        nom = {(e, k): v for k, v in base.items() for e in "rf"}
        write_run(tmp_path / f"deskew_{c}", "dqs_deskew", {c: (v0, t0, nom)})
        trained = {(e, k): nom[(e, k)] for k in codes[c] for e in "rf"}
        write_run(tmp_path / f"drift_{c}_vdd", "dqs_drift", {
            f"{c}_vdd_lo": (round(v0 * 0.99, 6), t0, {k: v + 4.0 for k, v in trained.items()}),
            f"{c}_vdd_hi": (round(v0 * 1.01, 6), t0, {k: v - 4.0 for k, v in trained.items()})})
        temps = {f"{c}_temp_{dt}": (v0, t0 + dt, {k: v + 0.2 * dt for k, v in trained.items()})
                 for dt in (-10, 10) if -40 <= t0 + dt <= 125}
        write_run(tmp_path / f"drift_{c}_temp", "dqs_drift", temps)
        for n in (f"deskew_{c}", f"drift_{c}_vdd", f"drift_{c}_temp"):
            (tmp_path / f"{n}.cmd").write_text(f"command: signoff sim ... {n}\ncommit: abc1234\n")
    if drop:
        p = tmp_path / drop
        if p.is_dir():
            import shutil
            shutil.rmtree(p)
        else:
            p.unlink()


def test_collect_a_whole_tree(tmp_path):
    fake_tree(tmp_path)
    rows = {(f, c): (v, u, r) for f, c, v, u, r in dd.collect(tmp_path, nominals=NOM)}
    assert rows[("dqs_drift.ps_per_pct_vdd_r", "ss")][0] == pytest.approx(-4.0)
    assert rows[("dqs_drift.ps_per_10c_f", "ff")][0] == pytest.approx(2.0)
    assert rows[("dqs_drift.ps_per_10c_r", "tt")][0] == pytest.approx(2.0)
    assert rows[("dqs_deskew.range_ps_r", "tt")][0] == pytest.approx(82.0)
    assert rows[("dqs_deskew.monotonic_f", "ss")][0] == 1.0
    run = rows[("dqs_drift.ps_per_pct_vdd_r", "ss")][2]
    assert "deskew_ss" in run and "drift_ss_vdd" in run and "commit abc1234" in run and "drift_ss_temp" not in run


@pytest.mark.parametrize("drop", ["deskew_tt", "drift_ss_temp", "drift_ff_vdd.cmd",
                                  "drift_tt_temp/spec/dqs_drift/tt_temp_10"])
def test_collect_fails_on_a_missing_run(tmp_path, drop):
    fake_tree(tmp_path, drop)
    with pytest.raises(dd.DriftError):
        dd.collect(tmp_path, nominals=NOM)


def test_collect_fails_on_a_run_at_the_wrong_condition(tmp_path):
    fake_tree(tmp_path)
    h = tmp_path / "drift_tt_vdd" / "spec" / "dqs_drift" / "tt_vdd_lo" / "header.spice"
    h.write_text(header(0.693, 35.0))                  # both shifted
    with pytest.raises(dd.DriftError):
        dd.collect(tmp_path, nominals=NOM)


def test_the_csv(tmp_path):
    rows = [("dqs_drift.ps_per_pct_vdd_r", "ss", -4.5, "ps/%", "signoff sim x --at vdd=0.65835,0.67165; y")]
    p = tmp_path / "d.csv"
    dd.write_csv(rows, p, "made by make dqs_drift")
    lines = p.read_text().splitlines()
    assert lines[0] == "# made by make dqs_drift"
    assert lines[1] == "figure,corner,value,unit,run"
    assert lines[2] == 'dqs_drift.ps_per_pct_vdd_r,ss,-4.5000,ps/%,"signoff sim x --at vdd=0.65835,0.67165; y"'


def test_the_nominal_corners_are_the_limits_files():
    assert dd.nominal_corners() == NOM


def test_the_runs_settings():
    assert dd.at_values("tt", "vdd", NOM) == "vdd=0.693,0.707"
    assert dd.at_values("ss", "vdd", NOM) == "vdd=0.65835,0.67165"
    assert dd.at_values("tt", "temp", NOM) == "temp=15,35"
    assert dd.at_values("ss", "temp", NOM) == "temp=115"
    assert dd.at_values("ff", "temp", NOM) == "temp=-30"
    with pytest.raises(dd.DriftError):
        dd.at_values("sf", "vdd", NOM)
    with pytest.raises(dd.DriftError):
        dd.at_values("tt", "wire_ff", NOM)


def add_aperture(tmp_path, corner="ss", a0=4.65, per_pct=-0.2, per_10c=0.1, drop=None):
    v0, t0 = NOM[corner]
    runs = {f"aperture_{corner}": {corner: (v0, t0, a0)},
            f"aperture_{corner}_vdd": {f"{corner}_vdd_lo": (round(v0 * 0.99, 6), t0, a0 - per_pct),
                                       f"{corner}_vdd_hi": (round(v0 * 1.01, 6), t0, a0 + per_pct)},
            f"aperture_{corner}_temp": {f"{corner}_temp_{dt}": (v0, t0 + dt, a0 + per_10c * dt / 10)
                                        for dt in (-10, 10) if -40 <= t0 + dt <= 125}}
    for name, rs in runs.items():
        for rn, (v, t, a) in rs.items():
            d = tmp_path / name / "spec" / "slicer_aperture" / rn
            d.mkdir(parents=True)
            (d / "header.spice").write_text(header(v, t))
            text = f"aperture_ps = {a:.4f}\naperture_rise_ps = 3.7\nresolution_ps = 0.195\ncpu_s = 110\n"
            if drop == "garble" and rn.endswith("vdd_lo"):
                text = text.replace(f"aperture_ps = {a:.4f}", "aperture_ps = nan")
            (d / "command.log").write_text(text)
        (tmp_path / f"{name}.cmd").write_text(f"command: signoff sim ... {name}\ncommit: abc1234\n")


def test_the_data_side_adds_to_the_strobe(tmp_path):
    fake_tree(tmp_path)
    add_aperture(tmp_path)
    rows = {(f, c): (v, u, r) for f, c, v, u, r in dd.collect(tmp_path, nominals=NOM, aperture=("ss",))}
    assert rows[("dqs_drift.aperture_ps", "ss")][0] == pytest.approx(4.65)
    assert rows[("dqs_drift.aperture_shift_ps_vdd_m1pct", "ss")][0] == pytest.approx(0.2)
    assert rows[("dqs_drift.aperture_ps_per_pct_vdd", "ss")][0] == pytest.approx(-0.2)
    assert rows[("dqs_drift.aperture_ps_per_10c", "ss")][0] == pytest.approx(0.1)
    # the strobe's -4 ps/% and the aperture's -0.2 add; +2 ps/10 C and +0.1 too
    assert rows[("dqs_drift.sample_ps_per_pct_vdd_r", "ss")][0] == pytest.approx(-4.2)
    assert rows[("dqs_drift.sample_ps_per_10c_f", "ss")][0] == pytest.approx(2.1)
    run = rows[("dqs_drift.sample_ps_per_pct_vdd_r", "ss")][2]
    assert "aperture_ss_vdd" in run and "drift_ss_vdd" in run and "deskew_ss" in run
    assert ("dqs_drift.aperture_ps", "tt") not in rows


@pytest.mark.parametrize("drop", ["garble", "aperture_ss_temp.cmd", "aperture_ss"])
def test_a_missing_or_garbled_aperture_run_fails(tmp_path, drop):
    fake_tree(tmp_path)
    add_aperture(tmp_path, drop=drop)
    if drop != "garble":
        import shutil
        p = tmp_path / drop
        shutil.rmtree(p) if p.is_dir() else p.unlink()
    with pytest.raises(dd.DriftError):
        dd.collect(tmp_path, nominals=NOM, aperture=("ss",))


def test_the_phase_spread():
    ph = {"lead_f_ps": -2.8, "period_r_even_ps": 120.5, "period_r_odd_ps": 129.5,
          "period_f_even_ps": 126.0, "period_f_odd_ps": 124.0}
    assert dd.phase_spread(ph) == pytest.approx(2.8 + 4.5 + 1.0)
    # the signs do not matter: the other parity and lead give the same bound
    ph2 = {"lead_f_ps": 2.8, "period_r_even_ps": 129.5, "period_r_odd_ps": 120.5,
           "period_f_even_ps": 124.0, "period_f_odd_ps": 126.0}
    assert dd.phase_spread(ph2) == pytest.approx(8.3)
    text = log({("r", 32): 1.0, ("f", 32): 1.0})
    assert dd.read_phase(text, 32) == ph
    with pytest.raises(dd.DriftError):
        dd.read_phase(text.replace("period_f_odd_ps_c32 = 124", ""), 32)
    with pytest.raises(dd.DriftError):
        dd.read_phase(text.replace("lead_f_ps_c32 = -2.8", "lead_f_ps_c32 = inf"), 32)
    with pytest.raises(dd.DriftError):
        dd.read_phase(text, 35)


def test_the_tables(tmp_path):
    fake_tree(tmp_path)
    rows = dd.collect(tmp_path, nominals=NOM)
    md = dd.markdown(rows)
    ss32 = next(ln for ln in md if ln.startswith("| ss | 32 |"))
    # 192 ps at code 32, 4 ps later at -1 %, 4 earlier at +1 %, 2 ps earlier at -10 C, no +10 C at ss
    assert "| 192.00 / 192.00 | +4.00 / +4.00 | -4.00 / -4.00 | -2.00 / -2.00 | - |" in ss32
    assert "| -4.00 / -4.00 | +2.00 / +2.00 | 8.30 |" in ss32
    desk = next(ln for ln in md if ln.startswith("| tt | 82.00"))
    assert desk.endswith("| yes / yes |")
    assert rows and all(len(r) == 5 for r in rows)
    assert ("dqs_drift.phase_spread_ps_c54", "tt") in {(f, c) for f, c, _, _, _ in rows}


def rule_fig(shift_m=5.1, shift_p=-4.9, t_m=-1.35):
    return {("dqs_deskew.step_ps_max_r", "ss"): 3.6, ("dqs_deskew.step_ps_max_f", "ss"): 4.0,
            ("dqs_drift.phase_spread_ps_c32", "ss"): 8.0,
            ("dqs_drift.shift_ps_r_c32_vdd_m1pct", "ss"): shift_m, ("dqs_drift.shift_ps_f_c32_vdd_m1pct", "ss"): 5.0,
            ("dqs_drift.shift_ps_r_c32_vdd_p1pct", "ss"): shift_p, ("dqs_drift.shift_ps_f_c32_vdd_p1pct", "ss"): -4.8,
            ("dqs_drift.shift_ps_r_c32_temp_m10c", "ss"): t_m, ("dqs_drift.shift_ps_f_c32_temp_m10c", "ss"): -1.3}


def test_the_rule_arithmetic():
    eyes = {("long", "ss"): 0.512}
    (r,) = dd.rule_rows(rule_fig(), eyes, [("long", "ss", 32)], -0.1, 1.0, 20.0)
    assert r["half_eye"] == pytest.approx(0.512 * 62.5 / 2)          # 16.0 ps
    assert r["step"] == pytest.approx(2.0) and r["phase"] == pytest.approx(4.0)
    assert r["budget"] == pytest.approx(16.0 - 2.0 - 4.0)
    assert r["vdd"] == pytest.approx(5.2)                          # 5.1 and the slicer's 0.1
    assert r["temp"] == pytest.approx(2.7)                         # 1.35 a 10 C, twice
    assert r["kept"] == pytest.approx(10.0 - 5.2 - 2.7)
    # the larger shift counts whichever side or sign it is on
    (r2,) = dd.rule_rows(rule_fig(shift_m=4.0, shift_p=-6.0, t_m=-1.0), eyes, [("long", "ss", 32)], 0.1, 2.0, 10.0)
    assert r2["vdd"] == pytest.approx(12.2) and r2["temp"] == pytest.approx(1.3)
    with pytest.raises(dd.DriftError):
        dd.rule_rows(rule_fig(), eyes, [("short", "ss", 32)], 0.1)
    f = rule_fig()
    del f[("dqs_drift.shift_ps_r_c32_temp_m10c", "ss")], f[("dqs_drift.shift_ps_f_c32_temp_m10c", "ss")]
    with pytest.raises(dd.DriftError):
        dd.rule_rows(f, eyes, [("long", "ss", 32)], 0.1)


def test_reading_the_eye_widths_and_the_csv(tmp_path):
    v = tmp_path / "values.csv"
    v.write_text("eye_width_long,ss,0.512494,UI,schematic\neye_width_short,ss,0.755565,UI,schematic\n"
                 "eye_height,ss,110.2,mV,schematic\n")
    assert dd.read_eyes(v) == {("long", "ss"): 0.512494, ("short", "ss"): 0.755565}
    for bad in ("eye_width_long,ss,abc,UI\n", "eye_width_long,ss,1.5,UI\n", "eye_height,ss,1,mV\n",
                "eye_width_long,ss,0.5,UI\neye_width_long,ss,0.6,UI\n"):
        v.write_text(bad)
        with pytest.raises(dd.DriftError):
            dd.read_eyes(v)
    c = tmp_path / "d.csv"
    dd.write_csv([("dqs_drift.x", "ss", -4.5, "ps", "run a, b")], c, "how")
    assert dd.read_csv_rows(c) == {("dqs_drift.x", "ss"): -4.5}
    c.write_text(c.read_text().replace("-4.5000", "nan"))
    with pytest.raises(dd.DriftError):
        dd.read_csv_rows(c)


def test_the_rules_aperture_slope():
    fig = {("dqs_drift.aperture_ps_per_pct_vdd", "ss"): -0.1059}
    assert dd.aperture_slope(fig, "ss") == -0.1059
    assert dd.aperture_slope(fig, "-0.2") == -0.2
    with pytest.raises(dd.DriftError):
        dd.aperture_slope(fig, "tt")
