"""Known-answer tests of the routing margin's glue (benches/fext_sweep.py): the figure names, the
variant channels' parameters (k_C - k_L as asked, the committed channel at d = 0), the runs two at a
time, the figures' checks, the plot's input, and that a failed run fails the bench. The ngspice of
the run tests is the stand-in of tests/fake_ngspice.py (install_deck_driven)."""
import json
import math
import pathlib
import sys
import threading
import time

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tests"))
import channel  # noqa: E402
import fake_ngspice  # noqa: E402
import fext_sweep as fs  # noqa: E402


# ---- names

@pytest.mark.parametrize("d, want", [(0.0, "d000"), (-0.0, "d000"), (-0.005, "dm005"),
                                     (-0.011, "dm011"), (-0.015, "dm015"), (-0.02, "dm020"),
                                     (0.005, "d005"), (-0.1, "dm100")])
def test_tag_is_thousandths_with_m_for_minus(d, want):
    assert fs.tag(d) == want


@pytest.mark.parametrize("d", [-0.0105, 0.0004, float("nan"), float("inf"), True, "0", None, 1.0])
def test_tag_refuses_what_is_no_whole_thousandth(d):
    with pytest.raises(ValueError):
        fs.tag(d)


def test_figure_names_of_the_sweep():
    names = fs.figure_names()
    assert len(names) == len(set(names)) == 4 + 7 * len(fs.IMBALANCES)
    assert fs.IMBALANCES == (0.0, -0.005, -0.011, -0.015, -0.02)
    for t in ("d000", "dm005", "dm011", "dm015", "dm020"):
        for k in ("eye_width_long_ui", "eye_height_long_mv", "tap_post_db", "cpu_s_data_long"):
            assert f"{k}_{t}" in names
    assert "eye_width_long_ui_dm011" in names and "cpu_s_timing" in names
    assert not any(n.endswith("dm11") or n.endswith("d0") for n in names)


# ---- the variant channels

@pytest.mark.parametrize("d", fs.IMBALANCES)
def test_variant_params_set_k_cap_to_k_ind_plus_d(d):
    p = fs.variant_params(d)
    base = channel.load_params()
    assert p["k_cap"] - p["k_ind"] == pytest.approx(d, abs=1e-12)
    assert p["k_ind"] == base["k_ind"] == 0.08
    assert {k: v for k, v in p.items() if k != "k_cap"} == {k: v for k, v in base.items() if k != "k_cap"}


def test_variant_params_refuse_a_coupling_out_of_range():
    with pytest.raises(ValueError):
        fs.variant_params(-0.08)            # k_cap 0
    with pytest.raises(ValueError):
        fs.variant_params(0.5)              # k_cap above 0.5


@pytest.fixture(scope="module")
def variants():
    return {d: fs.variant_channel(d) for d in (0.0, -0.011, -0.02)}


def test_variant_channels_carry_their_imbalance(variants):
    for d, (text, info) in variants.items():
        assert info["k_c"] - info["k_l"] == pytest.approx(d, abs=fs.K_TOL)
        assert info["k_l"] == 0.08
        assert info["loss_8ghz_db"] == pytest.approx(10.0, abs=0.01)       # the loss fit made again
        assert ".subckt chan_long near far n1_near n1_far n2_near n2_far gnd" in text
        assert f"k_C = C_m / C_t = {info['k_c']:.4g}" in text
    # d = 0 is the committed channel itself
    assert variants[0.0][0] == (ROOT / "channels" / "chan_long.sp").read_text()
    # the far-end coupling grows with the imbalance: -39.4 dB homogeneous, -19.9 dB at the old
    # normalisation (model/channel.py's note), more at -0.02 (about 6 dB for twice the imbalance)
    f = {d: info["fext_8ghz_db"] for d, (_, info) in variants.items()}
    assert f[0.0] == pytest.approx(-39.4, abs=0.2)
    assert f[-0.011] == pytest.approx(-19.9, abs=0.2)
    assert 4.0 < f[-0.02] - f[-0.011] < 6.5


def test_variant_at_zero_must_be_the_committed_channel(tmp_path, monkeypatch):
    (tmp_path / "channels").mkdir()
    text = (ROOT / "channels" / "chan_long.sp").read_text()
    (tmp_path / "channels" / "chan_long.sp").write_text(text.replace("Cpad_far far gnd", "Cpad_far far 0", 1))
    monkeypatch.setattr(fs, "ROOT", tmp_path)
    with pytest.raises(ValueError, match="committed"):
        fs.variant_channel(0.0)


def test_variant_whose_coupling_is_not_its_d_is_refused(monkeypatch):
    real = fs.variant_params
    monkeypatch.setattr(fs, "variant_params", lambda d, base=None: real(-d))     # a swapped sign
    with pytest.raises(ValueError, match="k_C - k_L"):
        fs.variant_channel(-0.011)


def test_write_variant_names_itself(tmp_path):
    path, info = fs.write_variant(tmp_path / "dm011", -0.011)
    text = path.read_text()
    assert path == tmp_path / "dm011" / "chan_long.sp"
    assert text.startswith("* Variant written by benches/fext_sweep.py: k_cap = k_ind + (-0.011) = 0.069")
    assert info["k_c"] == pytest.approx(0.069, abs=1e-5)


def deck(tag, cpu_s, rc=0, complete=True):
    """The stand-in's deck: its tag, the CPU seconds to burn, the exit code, the end marker."""
    return f"* tag={tag} cpu={cpu_s} rc={rc} complete={int(complete)}\n"


def test_run_jobs_each_in_its_own_folder(tmp_path, monkeypatch):
    fake_ngspice.install_deck_driven(tmp_path, monkeypatch)
    jobs = [(k, tmp_path / k, "data_long", deck("data_long", c), ["x"], 1e-9)
            for k, c in (("d000", 0.6), ("dm005", 0.2), ("dm011", 0.2))]
    out = fs.run_jobs(jobs, log=lambda s: None)
    assert list(out) == ["d000", "dm005", "dm011"]
    assert 0.55 < out["d000"][1] < 1.3 and out["dm005"][1] < 0.55      # each run's own CPU
    spans = {k: [float(x) for x in (tmp_path / k / "data_long.span").read_text().split()] for k in out}
    # two at a time: the third starts after one of the first two ended
    assert spans["dm011"][0] >= min(spans["d000"][1], spans["dm005"][1]) - 0.05
    assert spans["dm005"][0] < spans["d000"][1]


def test_run_jobs_a_failed_run_raises(tmp_path, monkeypatch):
    fake_ngspice.install_deck_driven(tmp_path, monkeypatch)
    for bad in (deck("data_long", 0.0, rc=1), deck("data_long", 0.0, complete=False)):
        jobs = [("d000", tmp_path / "a", "data_long", deck("data_long", 0.0), ["x"], 1e-9),
                ("dm005", tmp_path / "b", "data_long", bad, ["x"], 1e-9)]
        with pytest.raises(RuntimeError, match="block run data_long"):
            fs.run_jobs(jobs, log=lambda s: None)


# ---- the figures

def good_figures():
    figs = {"pu_code": 80, "pd_code": 81, "cpu_s_timing": 300.0, "cpu_s_blocks": 3600.0}
    for i, d in enumerate(fs.IMBALANCES):
        t = fs.tag(d)
        figs.update({f"eye_width_long_ui_{t}": 0.40 - 0.02 * i, f"eye_height_long_mv_{t}": 30.0 - i,
                     f"tap_post_db_{t}": 5, f"tap_pre_db_{t}": 0, f"k_c_{t}": 0.08 + d,
                     f"fext_8ghz_db_{t}": -39.0 + i, f"cpu_s_data_long_{t}": 650.0})
    return figs


def test_figures_of_one_choice():
    c = {"eye_width_ui": 0.31, "eye_height_v": 0.0123, "tap_post_db": 5, "tap_pre_db": 1}
    f = fs.figures_of(-0.011, c, {"k_c": 0.069, "fext_8ghz_db": -19.9}, 654.0)
    assert f == {"eye_width_long_ui_dm011": 0.31, "eye_height_long_mv_dm011": pytest.approx(12.3),
                 "tap_post_db_dm011": 5, "tap_pre_db_dm011": 1, "k_c_dm011": 0.069,
                 "fext_8ghz_db_dm011": -19.9, "cpu_s_data_long_dm011": 654.0}


def test_check_figures_passes_a_whole_set():
    fs.check_figures(good_figures())


@pytest.mark.parametrize("edit", [
    lambda f: f.pop("eye_width_long_ui_dm011"),
    lambda f: f.pop("cpu_s_timing"),
    lambda f: f.update(eye_width_long_ui_dm011=float("nan")),
    lambda f: f.update(eye_height_long_mv_d000=float("inf")),
    lambda f: f.update(eye_width_long_ui_dm020=1.5),
    lambda f: f.update(eye_width_long_ui_dm020=-0.01),
    lambda f: f.update(tap_post_db_dm005="5"),
    lambda f: f.update(eye_width_long_ui_dm11=0.3),
])
def test_check_figures_refuses_a_missing_or_garbled_figure(edit):
    f = good_figures()
    edit(f)
    with pytest.raises(ValueError):
        fs.check_figures(f)


# ---- a failed run fails the bench (main, on the stand-in ngspice)

@pytest.fixture
def bench_env(tmp_path, monkeypatch):
    fake_ngspice.install_deck_driven(tmp_path, monkeypatch)
    run = tmp_path / "run"
    run.mkdir()
    for k, v in {"SIGNOFF_DIR": str(run), "SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": "h.spice",
                 "SIGNOFF_NETLIST": "n.spice", "SIGNOFF_VDD": "0.7"}.items():
        monkeypatch.setenv(k, v)
    import lanetrain
    monkeypatch.setattr(lanetrain, "train_lane",
                        lambda *a, **k: ({}, {"pu_code": 80, "pd_code": 80}))
    monkeypatch.setattr(fs.blocks, "timing_deck",
                        lambda *a, **k: (deck("timing", 0.0), 1e-9, ["x"], {}, [0], [(0, 1)], [0]))
    monkeypatch.setattr(fs, "write_variant",
                        lambda folder, d: (pathlib.Path(folder) / "chan_long.sp",
                                           {"k_c": 0.08 + d, "k_l": 0.08, "fext_8ghz_db": -30.0,
                                            "loss_8ghz_db": 10.0}))
    return run


def test_a_failed_data_run_fails_the_bench(bench_env, monkeypatch, capsys):
    def data_deck(chan, corner, header, netlist, vdd, channel_file=None):
        rc = 1 if pathlib.Path(channel_file).parent.name == "dm011" else 0
        return deck("data_long", 0.0, rc=rc), 1e-9, ["x"], {}
    monkeypatch.setattr(fs.blocks, "data_deck", data_deck)
    monkeypatch.setattr(sys, "argv", ["fext_sweep.py"])
    with pytest.raises(SystemExit) as e:
        fs.main()
    assert e.value.code == 1
    assert "ngspice failed in block run data_long" in capsys.readouterr().err
    assert not (bench_env / "sweep.json").exists()


def test_a_failed_timing_run_fails_the_bench(bench_env, monkeypatch, capsys):
    monkeypatch.setattr(fs.blocks, "timing_deck",
                        lambda *a, **k: (deck("timing", 0.0, complete=False), 1e-9, ["x"], {}, [0],
                                         [(0, 1)], [0]))
    monkeypatch.setattr(fs.blocks, "data_deck",
                        lambda *a, **k: (deck("data_long", 0.0), 1e-9, ["x"], {}))
    monkeypatch.setattr(sys, "argv", ["fext_sweep.py"])
    with pytest.raises(SystemExit) as e:
        fs.main()
    assert e.value.code == 1
    assert "block run timing" in capsys.readouterr().err


def test_a_failed_training_fails_the_bench(bench_env, monkeypatch, capsys):
    import lanetrain

    def train(*a, **k):
        raise RuntimeError("lane: the logic's training did not converge")
    monkeypatch.setattr(lanetrain, "train_lane", train)
    monkeypatch.setattr(sys, "argv", ["fext_sweep.py"])
    with pytest.raises(SystemExit) as e:
        fs.main()
    assert e.value.code == 1 and "did not converge" in capsys.readouterr().err


def test_the_bench_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setattr(sys, "argv", ["fext_sweep.py"])
    with pytest.raises(SystemExit) as e:
        fs.main()
    assert e.value.code == 1


# ---- the plot's input

def write_sweep(folder, corner, figs):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sweep.json").write_text(json.dumps({"corner": corner, "imbalances": list(fs.IMBALANCES),
                                                   "figures": figs}))


def test_width_limit_is_the_rows():
    assert fs.width_limit() == 0.35


def test_read_sweep_and_plot(tmp_path):
    f = good_figures()
    write_sweep(tmp_path / "tt", "tt", f)
    g = dict(f, eye_width_long_ui_d000=0.2)
    write_sweep(tmp_path / "ss", "ss", g)
    corner, ds, ws = fs.read_sweep(tmp_path / "tt")
    assert corner == "tt" and ds == list(fs.IMBALANCES)
    assert ws == pytest.approx([0.40, 0.38, 0.36, 0.34, 0.32])          # in d's order
    assert fs.read_sweep(tmp_path / "ss")[2][0] == 0.2
    out = tmp_path / "m.png"
    fs.plot(out, "note", [tmp_path / "tt", tmp_path / "ss"])
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n" and out.stat().st_size < 100_000
    with pytest.raises(ValueError):
        fs.plot(tmp_path / "n.png", "note", [tmp_path / "tt", tmp_path / "tt"])    # a corner twice


def test_read_sweep_refuses_a_garbled_run(tmp_path):
    f = good_figures()
    del f["eye_width_long_ui_dm015"]
    write_sweep(tmp_path / "tt", "tt", f)
    with pytest.raises(ValueError):
        fs.read_sweep(tmp_path / "tt")
    with pytest.raises(OSError):
        fs.read_sweep(tmp_path / "none")
    (tmp_path / "bad").mkdir()
    (tmp_path / "bad" / "sweep.json").write_text("{")
    with pytest.raises(ValueError):
        fs.read_sweep(tmp_path / "bad")
