"""benches/model_bench.py main's trained path on stand-ins (the Vref check's runs, the lane's training,
the block runs, the model's choice and the consistency checks replaced; the bench's own code between them
runs as it is): the training time of the row training_time is the whole byte's (logic/run.py
byte_train_cycles on the lane's plant), not the one lane's count, which is printed beside it as
train_us_lane; the rows' eye width and height are those of the chosen codes (pre and post taps offered),
not of the post-only choice, which is printed beside them. Every pair of figures that a swapped choice
would exchange is unequal here, in both orders."""
import json
import sys

import numpy as np
import pytest

import blocks
import choose
import lanetrain
import model_bench as mb
import printed

import logic.run as logic_run               # benches/model_bench.py puts the project's root on sys.path

# the Vref check's readings: a DAC from 0.35 to 0.63 V over a swing of 0.28 to 0.70 V (band 0.385 to 0.595)
READINGS = {"codes": [0, 15, 16, 31, 32, 47, 48, 63],
            "vref_v": [0.35 + 0.28 * c / 63 for c in (0, 15, 16, 31, 32, 47, 48, 63)],
            "swing_lo_v": 0.28, "swing_hi_v": 0.70}
PLANT = {"zq": {"ref_ohm": 240}, "tag": "this lane's plant"}


def choice(width, height, pre, post, vref, dly, centre=100e-12):
    """A stand-in for choose.choose's answer: the figures the bench prints and the arrays it stores."""
    u = np.linspace(centre - 30e-12, centre + 30e-12, 5)
    return {"eye": {"u": u, "ber_j": np.full(5, 1e-20)},
            "eye_noxt": {"u": u, "ber_j": np.full(5, 1e-25), "width_ui": width + 0.05, "height": height + 0.01},
            "eye_width_ui": width, "eye_height_v": height, "worst_skews_ps": (-10, 10),
            "scan": {-5: width + 0.01, 0: width + 0.02, 5: width + 0.03},
            "tap_pre_db": pre, "tap_post_db": post, "vref_code": vref, "dly": dly,
            "centre": centre, "strobe_u": (centre + 2e-12, centre - 3e-12),
            "launch_checks": {"n1": {"err": 0.01, "g": 0.5}, "n2": {"err": 0.02, "g": 0.49}},
            "enables": {"pu_en": (1,) * 18}, "post_units": 5, "pre_units": 1 if pre else 0}


# (chosen, post-only) for each channel: unequal widths and heights, the post-only one larger on the
# short channel (the order swapped), so that a figure read from the wrong choice shows either way
CHOICES = {"long": (choice(0.577, 0.121, 2, 4, 33, 41), choice(0.541, 0.104, 0, 5, 35, 43)),
           "short": (choice(0.712, 0.189, 1, 2, 30, 20), choice(0.790, 0.213, 0, 3, 31, 22))}


def run_main(tmp_path, monkeypatch, capsys, byte_cycles=24807, lane_cycles=3119):
    for k, v in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_CORNER", "tt"), ("SIGNOFF_HEADER", "h.sp"),
                 ("SIGNOFF_NETLIST", "n.sp"), ("SIGNOFF_VDD", "0.7")):
        monkeypatch.setenv(k, v)
    monkeypatch.setattr(sys, "argv", ["model_bench.py"])
    monkeypatch.setattr(blocks, "run_vref_check", lambda *a, **k: (dict(READINGS), {"cpu_s": 3.0}))
    record = {"plant": PLANT, "train_cycles": lane_cycles, "pu_code": 80, "pd_code": 81,
              "aperture_s": 5.5e-12}
    monkeypatch.setattr(lanetrain, "train_lane", lambda *a, **k: ({}, record))
    res = {"cost": {"data_long": {"cpu_s": 10.0}, "data_short": {"cpu_s": 11.0}, "timing": {"cpu_s": 12.0}},
           "data": {"long": {}, "short": {}}}
    monkeypatch.setattr(blocks, "run_blocks", lambda *a, **k: res)
    seen = []

    def byte_train(plant, workdir=None):
        seen.append(plant)
        return byte_cycles
    monkeypatch.setattr(logic_run, "byte_train_cycles", byte_train)

    def fake_choose(res_, chan, crosstalk, pre_tap, cache):
        assert crosstalk is True and res_ is res and res_["aperture"] == 5.5e-12
        c = CHOICES[chan][0 if pre_tap else 1]
        return dict(c, eye=dict(c["eye"]), eye_noxt=dict(c["eye_noxt"]))
    monkeypatch.setattr(choose, "choose", fake_choose)
    monkeypatch.setattr(choose, "_victim", lambda *a: None)
    monkeypatch.setattr(mb, "pulse_fft_check", lambda d, chan: (0.01, 0.2e-12))
    monkeypatch.setattr(mb, "pda_check", lambda r, u: (0.0, {}))
    monkeypatch.setattr(mb, "support_check", lambda r, u: (0.0, (-1e-3, 1e-3), 0.0))
    mb.main()
    run_main.plants = seen
    return printed.figures(capsys.readouterr().out)


def test_training_time_is_the_bytes_not_the_lanes(tmp_path, monkeypatch, capsys):
    """train_us (row training_time) from byte_train_cycles on the lane's own plant: 24,807 clocks at 1 GHz
    is 24.807 us; the one lane's 3,119 clocks (3.119 us) are train_us_lane. Then the counts the other way
    round (a lane count above the byte's, which no seq gives, so that a swap shows in either order)."""
    f = run_main(tmp_path, monkeypatch, capsys)
    assert run_main.plants == [PLANT]
    assert f["train_us"] == pytest.approx(24.807, abs=1e-9)
    assert f["train_us_lane"] == pytest.approx(3.119, abs=1e-9)
    assert (f["pu_code"], f["pd_code"]) == (80, 81)
    f = run_main(tmp_path, monkeypatch, capsys, byte_cycles=2001, lane_cycles=30007)
    assert f["train_us"] == pytest.approx(2.001, abs=1e-9)
    assert f["train_us_lane"] == pytest.approx(30.007, abs=1e-9)


def test_rows_eye_is_the_chosen_codes_not_the_post_only_choice(tmp_path, monkeypatch, capsys):
    """Each channel's eye_width_C_ui and eye_height_C_mv (rows eye_width_long, eye_width_short) and its
    codes are those of the choice with both taps offered; the post-only choice's width and post tap are
    printed apart. Long: 0.577 UI chosen against 0.541 post-only; short: 0.712 against 0.790 (the other
    order)."""
    f = run_main(tmp_path, monkeypatch, capsys)
    for chan, (c, c1) in CHOICES.items():
        assert f[f"eye_width_{chan}_ui"] == pytest.approx(c["eye_width_ui"], abs=1e-9), chan
        assert f[f"eye_height_{chan}_mv"] == pytest.approx(1e3 * c["eye_height_v"], abs=1e-6), chan
        assert f[f"eye_width_{chan}_post_only_ui"] == pytest.approx(c1["eye_width_ui"], abs=1e-9), chan
        assert f[f"tap_post_db_{chan}_post_only"] == c1["tap_post_db"]
        for k, key in (("tap_pre_db", "tap_pre_db"), ("tap_post_db", "tap_post_db"),
                       ("vref_code", "vref_code"), ("dly_code", "dly")):
            assert f[f"{k}_{chan}"] == c[key], (chan, k)
        assert f[f"eye_width_{chan}_noxt_ui"] == pytest.approx(c["eye_noxt"]["width_ui"], abs=1e-9)
        assert f[f"strobe_r_ps_{chan}"] == pytest.approx(2.0, abs=1e-6)
        assert f[f"strobe_f_ps_{chan}"] == pytest.approx(-3.0, abs=1e-6)
    assert f["vref_dac_ok"] == 1 and f["aperture_ps"] == pytest.approx(5.5, abs=1e-9)
    m = json.loads((tmp_path / "model.json").read_text())
    for chan, (c, c1) in CHOICES.items():
        assert m["chosen"][chan]["eye_width_ui"] == pytest.approx(c["eye_width_ui"])
        assert m["chosen"][chan]["post_only"]["eye_width_ui"] == pytest.approx(c1["eye_width_ui"])
