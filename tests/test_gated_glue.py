"""Known-answer tests of the glue that carries gated figures from their parts to the rows, each
through the function the bench calls:

- benches/lane.py model_figures: model_error_pct is |model - lane| / lane (row model_agreement);
- benches/lanetrain.py train_lane: each slicer's raw offset in its own plant table, each trim to its
  own slicer in the codes and the record (stand-ins for the ngspice runs and the sequencer RTL);
- model/choose.py choose, crosstalk branch: the eye width at the target BER of 1e-12 both in the
  figure (eye_width_ui, rows eye_width_long / eye_width_short) and in the ranking of the taps
  (stand-ins for the crosstalk eye whose bathtubs are given), and model/xtalk.py CrosstalkEye's
  target itself;
- benches/model_bench.py train_us: the sequencer's cycles at its 1 GHz word clock (row
  training_time).
"""
import inspect
import math
import pathlib
import sys
import types

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT))
import choose  # noqa: E402
import lane  # noqa: E402
import lanetrain  # noqa: E402
import model_bench  # noqa: E402
import stateye as se  # noqa: E402
import xtalk  # noqa: E402

UI = se.UI


# ---- lane.model_figures: the model's error is a share of the transistor eye

@pytest.mark.parametrize("model_v,lane_mv,pct", [(0.080, 100.0, 20.0), (0.100, 80.0, 25.0),
                                                  (0.0925, 92.5, 0.0)])
def test_model_figures_divide_by_the_transistor_eye(model_v, lane_mv, pct):
    """80 mV of model against a 100 mV lane eye is 20 % (25 % if divided by the model's eye);
    100 mV against 80 mV is 25 % (20 % the other way)."""
    res = {"cost": {"data_long": {"cpu_s": 100.0}, "timing": {"cpu_s": 23.5}}}
    f = lane.model_figures(model_v, lane_mv, res, {"eye_width_ui": 0.41})
    assert f["model_error_pct"] == pytest.approx(pct, abs=1e-9)
    assert f["model_eye_mv"] == pytest.approx(1e3 * model_v, rel=1e-12)
    assert f["model_cpu_s"] == pytest.approx(123.5)
    assert f["model_eye_width_ui"] == 0.41


@pytest.mark.parametrize("lane_mv", [0.0, -5.0, float("nan")])
def test_model_figures_refuse_a_closed_or_garbled_transistor_eye(lane_mv):
    res = {"cost": {"data_long": {"cpu_s": 1.0}}}
    with pytest.raises(ValueError):
        lane.model_figures(0.08, lane_mv, res, {"eye_width_ui": 0.4})


def test_model_figures_refuse_a_missing_cost():
    with pytest.raises(KeyError):
        lane.model_figures(0.08, 100.0, {}, {"eye_width_ui": 0.4})


# ---- lanetrain.train_lane: each slicer's offset and trim on its own side

def _nominal_mv(code):
    """The slicer without mismatch: 2 mV at code 0, -3 mV a trim code."""
    return 2.0 - 3.0 * code


def _train_stand_ins(monkeypatch, raw_r, raw_f, seen):
    """train_lane's transistor runs and the sequencer RTL replaced by stand-ins: the slicer pass
    gives each instance its known threshold by name; the sequencer trims each slicer to the code
    nearest zero offset on the plant table it is given (the trims then follow the plant)."""
    import slicer_bench
    import zq_bench
    from logic import run as logic_run

    def run_pass(run_dir, tag, insts, lo, hi, n_it, header, netlist, mism):
        out = []
        for name, cell, code in insts:
            if name.startswith("nominal"):
                assert cell == "sa_slicer" and name == f"nominal{code}"
                out.append(_nominal_mv(code))
            else:
                assert code == 0
                out.append({"lane_r": raw_r, "lane_f": raw_f}[name])
                assert cell == f"sa_slicer_{name[-1]}"
        return out

    def train(plant, workdir=None):
        seen["plant"] = plant
        tr = lambda tab: int(np.argmin(np.abs(np.asarray(tab)))) - 31  # noqa: E731
        return {"done": True, "error": 0, "pu_code": 81, "pd_code": 79,
                "trim_r": tr(plant["slicer"]["r_offset_mv"]), "trim_f": tr(plant["slicer"]["f_offset_mv"]),
                "cycles": {"total": 7491},
                "alu": {k: (1 << 18) - 1 if k != "sel_pre" else 0 for k in lane.ENABLES}}

    tab = {"pu": [200.0 + i for i in range(128)], "pd": [210.0 + i for i in range(128)]}
    import aperture
    monkeypatch.setattr(aperture, "measure", lambda *a, **k: {
        "aperture_s": 9e-12, "aperture_rise_s": 8e-12, "aperture_fall_s": 10e-12, "cpu_s": 1.0})
    monkeypatch.setattr(slicer_bench, "run_pass", run_pass)
    monkeypatch.setattr(zq_bench, "replica_table", lambda *a, **k: (tab, 1e-5))
    monkeypatch.setattr(zq_bench, "cmp_offset", lambda *a, **k: (-10.8, 0.4))
    monkeypatch.setattr(logic_run, "train", train)
    monkeypatch.setattr(lanetrain, "copies", lambda text, *a, **k: ("* copies", {"r": {}, "f": {}}))


@pytest.mark.parametrize("raw_r,raw_f,trim_r,trim_f", [(12.0, -9.0, 4, -3), (-9.0, 12.0, -3, 4)])
def test_train_lane_keeps_each_slicer_on_its_own_side(tmp_path, monkeypatch, raw_r, raw_f,
                                                      trim_r, trim_f):
    """Raw offsets +12 / -9 mV (and the other way): the plant's r table is the rising slicer's raw
    offset plus the -3 mV a code transfer, its f table the falling one's; the trims that null them
    (+4 / -3) reach trim_r / trim_f of both the codes and the record."""
    seen = {}
    _train_stand_ins(monkeypatch, raw_r, raw_f, seen)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    try:
        codes, record = lanetrain.train_lane(tmp_path / "train", "tt", "long", "header.sp",
                                             str(netlist), 0.7, log=lambda s: None)
        sl = seen["plant"]["slicer"]
        assert sl["r_offset_mv"][31] == pytest.approx(raw_r) and sl["f_offset_mv"][31] == pytest.approx(raw_f)
        assert sl["r_offset_mv"][31 + 5] == pytest.approx(raw_r - 15.0)
        assert sl["f_offset_mv"][31 - 7] == pytest.approx(raw_f + 21.0)
        assert (codes["trim_r"], codes["trim_f"]) == (trim_r, trim_f)
        assert (record["trim_r"], record["trim_f"]) == (trim_r, trim_f)
        assert (record["raw_offset_r_mv"], record["raw_offset_f_mv"]) == (raw_r, raw_f)
        assert (record["aperture_s"], record["aperture_rise_s"], record["aperture_fall_s"]) == \
            (9e-12, 8e-12, 10e-12)
        assert record["plant"] is seen["plant"] and record["train_cycles"] == 7491
        assert (codes["pu_code"], codes["pd_code"]) == (81, 79)
        assert lane.TRAINED[("tt", "long")] is codes
    finally:
        lane.TRAINED.pop(("tt", "long"), None)


def test_train_lane_fails_when_the_logic_does_not_converge(tmp_path, monkeypatch):
    seen = {}
    _train_stand_ins(monkeypatch, 12.0, -9.0, seen)
    from logic import run as logic_run
    good = logic_run.train
    monkeypatch.setattr(logic_run, "train", lambda plant, workdir=None: dict(good(plant), done=False))
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    with pytest.raises(RuntimeError):
        lanetrain.train_lane(tmp_path / "train", "tt", "long", "header.sp", str(netlist), 0.7,
                             log=lambda s: None)
    assert ("tt", "long") not in lane.TRAINED


# ---- choose: the crosstalk branch takes the figure and the ranking at the target BER

def _vee(c, floor, slope):
    """log10 BER against u: a V of `slope` decades a ps either side of c, from `floor` up to 0."""
    return lambda u: 10.0 ** np.minimum(0.0, floor + slope * np.abs(u - c) * 1e12)


C = 31e-12
# Tap A: 40 ps wide at 1e-6, 10 ps at 1e-12 (a shallow bathtub); tap B: 30 ps at 1e-6, 25 ps at
# 1e-12 (a steep one). A ranks first at 1e-6, B at 1e-12.
BATH = {"A": _vee(C, -14.0, 0.4), "B": _vee(C, -42.0, 2.4)}
WIDTH_UI = {("A", 1e-6): 40 / 62.5, ("A", 1e-12): 10 / 62.5, ("B", 1e-6): 30 / 62.5,
            ("B", 1e-12): 25 / 62.5}
REAL_EYE = xtalk.CrosstalkEye
TARGET_DEFAULT = inspect.signature(REAL_EYE.__init__).parameters["target"].default


class FakeCrosstalkEye(REAL_EYE):
    """The crosstalk eye of the victim marker r (r.tap names its bathtub) on a 0.25 ps grid: the
    same construction arguments (its target as CrosstalkEye's own default), eye and worst as
    CrosstalkEye's (the width at self.target through stateye.eye_width), a given vertical eye of
    +-40 mV about the threshold, and a centred threshold of 0.49 V."""

    made = []

    def __init__(self, r, nb_paths, skews_ps, du=1e-12, half_span=0.75 * UI, dv=0.25e-3,
                 sigma_v=se.SIGMA_V, sigma_t=se.SIGMA_T, target=TARGET_DEFAULT):
        self.r, self.target, self.skews = r, target, set(int(s) for s in skews_ps)
        self.u = np.arange(0.0, 62.5e-12 + 1e-16, 0.25e-12)
        FakeCrosstalkEye.made.append(self)

    def bathtub(self, ks, v_th):
        assert len(ks) == 2 and all(int(k) in self.skews for k in ks)
        b = BATH[self.r.tap](self.u)
        return b, b

    def eye(self, ks, v_th, vertical=True):
        out = super().eye(ks, v_th, vertical=False)
        if vertical:
            out.update({"top": v_th + 0.04, "bottom": v_th - 0.04, "height": 0.08})
        return out

    def centred_threshold(self, ks):
        return 0.49


def _choose_on_given_bathtubs(monkeypatch, taps):
    """choose(res, "long", crosstalk=True, pre_tap=True) with two settings offered, 0/0 and 0/4 dB
    (taps: their bathtubs' names), the ALU's units, the victim, the neighbours' paths, the eye
    without crosstalk and the strobes given."""
    FakeCrosstalkEye.made = []
    units = {(q, p): {"post_units": float(p), "pre_units": 0.0, "post_share": p / 20, "pre_share": 0.0,
                      "enables": {"setting": (q, p)}} for q in (0, 4) for p in (0, 4)}
    monkeypatch.setattr(choose, "TAP_SETTINGS_DB", (0, 4))
    monkeypatch.setattr(choose, "tap_units", lambda codes, settings: {s: units[s] for s in settings})
    monkeypatch.setattr(choose, "_victim", lambda res, chan, n, q: types.SimpleNamespace(
        tap=taps[(0, int(n))], units=(n, q)))
    monkeypatch.setattr(xtalk, "neighbour_paths", lambda res, chan, n, q: (
        [[], []], {"n1": (0.5, 0.01), "n2": (0.5, 0.02)}))
    monkeypatch.setattr(xtalk, "CrosstalkEye", FakeCrosstalkEye)
    monkeypatch.setattr(se, "stat_eye", lambda r, **k: {"width_ui": 0.5, "height": 0.1})
    monkeypatch.setattr(choose, "_strobes", lambda *a, **k: (40, (30e-12, 32e-12)))
    res = {"codes": {"pu_code": 80, "pd_code": 80, "sel_post_bits": [3, 4], "vref_code": 32},
           "vdd": 0.7, "data": {"long": {"vref": 0.49}}}
    return choose.choose(res, "long", crosstalk=True, pre_tap=True)


@pytest.mark.parametrize("taps,best", [({(0, 0): "A", (0, 4): "B"}, (0, 4)),
                                       ({(0, 0): "B", (0, 4): "A"}, (0, 0))])
def test_choose_ranks_and_reports_the_eye_at_1e12(monkeypatch, taps, best):
    """Tap B (25 ps at 1e-12, 30 at 1e-6) beats tap A (10 ps at 1e-12, 40 at 1e-6), on either
    setting: the choice is B's setting and its figure B's width at 1e-12, 0.4 UI (0.48 UI at 1e-6;
    a ranking at 1e-6 would pick A, 0.16 UI at 1e-12)."""
    c = _choose_on_given_bathtubs(monkeypatch, taps)
    assert (c["tap_pre_db"], c["tap_post_db"]) == best
    assert c["eye_width_ui"] == pytest.approx(WIDTH_UI[("B", 1e-12)], abs=1e-9)
    # the ranking's eyes: each setting's width at 1e-12
    ranked = {k: v["width_ui"] for k, v in c["taps"].items()}
    assert ranked == pytest.approx({f"{a}/{b}": WIDTH_UI[(t, 1e-12)] for (a, b), t in taps.items()},
                                   abs=1e-9)
    assert FakeCrosstalkEye.made and all(x.target == 1e-12 for x in FakeCrosstalkEye.made)
    assert c["scan"] and all(w == pytest.approx(WIDTH_UI[("B", 1e-12)], abs=1e-9)
                             for w in c["scan"].values())


def test_the_given_bathtubs_have_the_widths_they_are_said_to():
    u = np.arange(0.0, 62.5e-12 + 1e-16, 0.25e-12)
    for (tap, target), w in WIDTH_UI.items():
        assert se.eye_width(u, BATH[tap](u), target)[0] / UI == pytest.approx(w, abs=1e-9)


def test_the_target_ber_is_1e12_in_stateye_and_the_crosstalk_eye():
    """stateye's BER_TARGET and CrosstalkEye's default are 1e-12; the crosstalk eye's width of a
    victim alone (two neighbours of nothing) at its default equals the width of its own bathtub
    at 1e-12 and is narrower than at 1e-6."""
    assert se.BER_TARGET == 1e-12 and TARGET_DEFAULT == 1e-12
    assert inspect.signature(se.stat_eye).parameters["target"].default == 1e-12
    assert inspect.signature(se.eye_width).parameters["target"].default == 1e-12
    dt, pre, n = 0.5e-12, 0.2e-9, 4000
    tau = -pre + np.arange(n) * dt
    step = 0.2 * np.clip(tau / 20e-12 + 0.5, 0.0, 1.0)
    r = se.Responses(dt=dt, pre=pre, base=0.0, paths=[se.Path(step, -step, 0)])
    zero = [se.Path(np.zeros(n), np.zeros(n), 0)]
    xe = xtalk.CrosstalkEye(r, [zero, zero], (0,))
    assert xe.target == 1e-12
    e = xe.eye((0, 0), 0.1, vertical=False)
    _, berj = xe.bathtub((0, 0), 0.1)
    w12 = se.eye_width(xe.u, berj, 1e-12)[0]
    w6 = se.eye_width(xe.u, berj, 1e-6)[0]
    assert e["width_s"] == pytest.approx(w12, abs=1e-15) and w6 - w12 > 2e-12


# ---- model_bench.train_us: cycles at the 1 GHz word clock

@pytest.mark.parametrize("cycles,us", [(7491, 7.491), (1000, 1.0), (12345, 12.345)])
def test_train_us_is_cycles_at_the_1ghz_word_clock(cycles, us):
    assert model_bench.train_us(cycles) == pytest.approx(us, rel=1e-12)


@pytest.mark.parametrize("bad", [0, -5, 7491.5, "7491", None, True, math.nan])
def test_train_us_refuses_a_missing_or_garbled_count(bad):
    with pytest.raises(ValueError):
        model_bench.train_us(bad)
