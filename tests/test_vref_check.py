"""The model bench's Vref DAC check: the readers of its two runs (model/blocks.py read_swing_run,
read_swing_file, read_dac_log), the DAC run's deck (dac_deck), the band and the decision
(benches/model_bench.py vref_band, check_vref_dac), and its place in the bench (before the
training)."""
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402
import lane  # noqa: E402
import model_bench  # noqa: E402

CASES = ROOT / "tests" / "cases" / "vref_check"
VDD = 0.7
# known answers of the synthetic runs: an uneven DAC (no two steps alike) and uneven pad levels
TARGETS = [0.3512, 0.4171, 0.4213, 0.4862, 0.4907, 0.5558, 0.5601, 0.6249]
PAD_HI, PAD_LO = 0.6987, 0.2811


def swing_run(pad_lo=PAD_LO, pad_hi=PAD_HI):
    """Waveforms of a vref_swing run: dm rises at SWING_DM_RISE (a 12 ps edge) after a start-up
    glitch (up through its middle and back within 20 ps, as the zero-volt start gave at tt);
    pad_rx holds pad_lo until the edge and ramps to pad_hi over 2 ns."""
    t = np.arange(0.0, blocks.SWING_STOP + 0.05e-9, 0.01e-9)
    r = blocks.SWING_DM_RISE
    dm = np.interp(t, [0, r - 6e-12, r + 6e-12, t[-1] + 1], [0, 0, VDD, VDD])
    dm = np.where((t > 5e-12) & (t < 15e-12), 0.4, dm)
    pad = np.interp(t, [0, r, r + 2e-9, t[-1] + 1], [pad_lo, pad_lo, pad_hi, pad_hi])
    return {"time": t, "v(dm)": dm, "v(pad_rx)": pad}


def dac_log(values=TARGETS, complete=True):
    """A vref_dac log: ngspice's chatter, one echo a code (an empty value for None)."""
    rows = ["Circuit: * bytepodslice model Vref check vref_dac", "Note: Starting dynamic gmin stepping"]
    for c, v in zip(blocks.VREF_CHECK_CODES, values):
        rows.append(f"vref_dac code {c} vref" + ("" if v is None else f" {v}"))
    rows.append("Total analysis time (seconds) = 1.25")
    if complete:
        rows.append("vref_dac_run_complete")
    return "\n".join(rows) + "\n"


def test_read_swing_run_known_answers():
    r = blocks.read_swing_run(swing_run(), VDD)
    assert r == pytest.approx({"swing_lo_v": PAD_LO, "swing_hi_v": PAD_HI}, abs=1e-9)
    r = blocks.read_swing_run(swing_run(0.3102, 0.6890), VDD)     # the levels are read, not assumed
    assert r == pytest.approx({"swing_lo_v": 0.3102, "swing_hi_v": 0.6890}, abs=1e-9)


def test_read_swing_run_refuses_an_unsettled_level():
    w = swing_run()
    t = w["time"]
    w["v(pad_rx)"] = w["v(pad_rx)"] + 0.2e6 * np.clip(t - 2e-9, 0, None) * (t < blocks.SWING_DM_RISE)
    with pytest.raises(ValueError, match="low level.*not settled"):         # 1 mV over 5 ns
        blocks.read_swing_run(w, VDD)
    w = swing_run()
    w["v(pad_rx)"] = w["v(pad_rx)"] + 0.2e6 * np.clip(t - blocks.SWING_DM_RISE - 3e-9, 0, None)
    with pytest.raises(ValueError, match="high level.*not settled"):
        blocks.read_swing_run(w, VDD)
    w = swing_run()                                                # 0.3 mV over 5 ns passes
    w["v(pad_rx)"] = w["v(pad_rx)"] + 0.06e6 * np.clip(t - blocks.SWING_DM_RISE - 3e-9, 0, None)
    blocks.read_swing_run(w, VDD)


def test_read_swing_run_refuses_missing_garbled_or_short_records():
    for net in ("v(dm)", "v(pad_rx)"):
        w = swing_run()
        del w[net]
        with pytest.raises(ValueError, match="no vector"):
            blocks.read_swing_run(w, VDD)
        w = swing_run()
        w[net] = w[net].copy()
        w[net][100] = np.nan
        with pytest.raises(ValueError, match="not a finite record"):
            blocks.read_swing_run(w, VDD)
        w = swing_run()
        w[net] = w[net][:-5]
        with pytest.raises(ValueError):
            blocks.read_swing_run(w, VDD)
    w = swing_run()
    keep = w["time"] < blocks.SWING_PAD_HI - 1e-9                   # ends before the last reading
    with pytest.raises(ValueError, match="record spans"):
        blocks.read_swing_run({k: v[keep] for k, v in w.items()}, VDD)
    w = swing_run()
    w["v(dm)"] = VDD - w["v(dm)"]                                  # dm falls where it should rise
    with pytest.raises(ValueError):
        blocks.read_swing_run(w, VDD)
    w = swing_run()                                                # a second dm edge, late
    w["v(dm)"] = np.where((w["time"] > 25e-9) & (w["time"] < 26e-9), 0.0, w["v(dm)"])
    with pytest.raises(ValueError, match="more than once"):
        blocks.read_swing_run(w, VDD)


def test_read_dac_log_known_answers_and_refusals():
    assert blocks.read_dac_log(dac_log()) == {"codes": list(blocks.VREF_CHECK_CODES), "vref_v": TARGETS}
    r = blocks.read_dac_log(dac_log([None] + TARGETS[1:]))         # no operating point at code 0
    assert r["vref_v"][0] is None and r["vref_v"][1:] == TARGETS[1:]
    with pytest.raises(ValueError, match="did not complete"):
        blocks.read_dac_log(dac_log(complete=False))
    with pytest.raises(ValueError, match="echoed codes"):           # a code missing
        blocks.read_dac_log(dac_log().replace("vref_dac code 47 vref 0.5558\n", ""))
    with pytest.raises(ValueError, match="echoed codes"):           # two codes swapped
        blocks.read_dac_log(dac_log().replace("code 15 ", "code X ").replace("code 16 ", "code 15 ")
                            .replace("code X ", "code 16 "))
    with pytest.raises(ValueError, match="not a number"):
        blocks.read_dac_log(dac_log().replace("0.4907", "0.49o7"))
    with pytest.raises(ValueError):
        blocks.read_dac_log(dac_log().replace("0.4907", "nan"))
    with pytest.raises(ValueError):
        blocks.read_dac_log("")


def test_read_check_files():
    r = blocks.read_swing_file(CASES / "swing_good.dat", VDD)
    assert (r["swing_lo_v"], r["swing_hi_v"]) == pytest.approx((PAD_LO, PAD_HI), abs=1e-9)
    for name in ("swing_garbled.dat", "swing_missing_column.dat", "empty.dat", "absent.dat"):
        with pytest.raises(ValueError):
            blocks.read_swing_file(CASES / name, VDD)
    assert blocks.read_dac_log((CASES / "dac_good.log").read_text())["vref_v"] == TARGETS
    with pytest.raises(ValueError):
        blocks.read_dac_log((CASES / "dac_garbled.log").read_text())


def test_dac_deck_takes_the_levels_own_call(monkeypatch):
    """The DAC run instantiates spice/rx_dq.sp's own xvref card (vss as the ground), so a slip in
    that card is in the run; a card that is not a vref_dac call is refused."""
    text = blocks.dac_deck("HEADER", "NETLIST", VDD)
    card = next(ln for ln in text.splitlines() if ln.startswith("xvref "))
    assert card.split()[-4:] == ["vref", "vddq", "0", "vref_dac"]
    assert text.count("\nop\n") == len(blocks.VREF_CHECK_CODES)
    assert text.count("destroy all") == len(blocks.VREF_CHECK_CODES)
    # each code's six alterparam lines spell the code, bit 0 first
    lines = text.splitlines()
    for c in blocks.VREF_CHECK_CODES:
        k = lines.index(f"echo vref_dac code {c} vref $&v(vref)")
        bits = [int(lines[k - 9 + b].split()[-1]) for b in range(6)]
        assert [lines[k - 9 + b].split()[1] for b in range(6)] == [f"b{b}" for b in range(6)]
        assert sum(v << b for b, v in enumerate(bits)) == c
    real = blocks._level_card
    monkeypatch.setattr(blocks, "_level_card", lambda lvl, name: real(lvl, name).replace(
        " vref vddq vss vref_dac", " vref vss vddq vref_dac"))
    card = next(ln for ln in blocks.dac_deck("H", "N", VDD).splitlines() if ln.startswith("xvref "))
    assert card.split()[-4:] == ["vref", "0", "vddq", "vref_dac"]
    monkeypatch.setattr(blocks, "_level_card", lambda lvl, name: real(lvl, name).replace(
        " vref_dac", " vref_dac2"))
    with pytest.raises(ValueError):
        blocks.dac_deck("H", "N", VDD)


def test_vref_band_known_answer_and_refusals():
    assert model_bench.vref_band(0.28, 0.70) == pytest.approx((0.385, 0.595), abs=1e-12)
    assert model_bench.vref_band(0.35, 0.70) == pytest.approx((0.4375, 0.6125), abs=1e-12)
    for lo, hi in ((0.70, 0.28), (0.5, 0.5), (float("nan"), 0.7), (0.28, float("inf"))):
        with pytest.raises(ValueError):
            model_bench.vref_band(lo, hi)


def readings(v=TARGETS, lo=PAD_LO, hi=PAD_HI):
    return {"codes": list(blocks.VREF_CHECK_CODES), "vref_v": list(v), "swing_lo_v": lo,
            "swing_hi_v": hi}


def test_check_vref_dac_passes_a_healthy_dac_with_its_figures():
    figs = model_bench.check_vref_dac(readings())
    assert figs == pytest.approx({"vref_dac_lo_v": TARGETS[0], "vref_dac_hi_v": TARGETS[-1],
                                  "swing_lo_v": PAD_LO, "swing_hi_v": PAD_HI}, abs=1e-12)


def test_check_vref_dac_refuses_a_non_monotonic_dac():
    v = list(TARGETS)
    v[3], v[4] = v[4], v[3]                       # the 31 -> 32 carry steps down
    with pytest.raises(ValueError, match="not monotonic.*code 32"):
        model_bench.check_vref_dac(readings(v))
    v = list(TARGETS)
    v[2] = v[1]                                   # a flat step
    with pytest.raises(ValueError, match="not monotonic"):
        model_bench.check_vref_dac(readings(v))
    # a DAC that falls with its code over the same range: the range covers the band, the order fails
    with pytest.raises(ValueError, match="not monotonic"):
        model_bench.check_vref_dac(readings(TARGETS[::-1]))


def test_check_vref_dac_refuses_a_range_outside_the_band():
    band = model_bench.vref_band(PAD_LO, PAD_HI)
    # the bottom just above the band's low end, then just at it
    v = list(TARGETS)
    v[0] = band[0] + 1e-4
    with pytest.raises(ValueError, match="does not cover"):
        model_bench.check_vref_dac(readings(v))
    v[0] = band[0] - 1e-4
    model_bench.check_vref_dac(readings(v))
    # the top just below the band's high end, then just above it
    v = list(TARGETS)
    v[-1] = band[1] - 1e-4
    with pytest.raises(ValueError, match="does not cover"):
        model_bench.check_vref_dac(readings(v))
    v[-1] = band[1] + 1e-4
    model_bench.check_vref_dac(readings(v))
    # a DAC above the whole swing (monotonic, about 1 V), and one squeezed around the middle
    with pytest.raises(ValueError, match="does not cover"):
        model_bench.check_vref_dac(readings([0.95 + 0.01 * k for k in range(8)]))
    with pytest.raises(ValueError, match="does not cover"):
        model_bench.check_vref_dac(readings([0.47 + 0.005 * k for k in range(8)]))
    # the same healthy DAC against a narrower swing (a weak pull-down: low level 0.45 V) fails high
    with pytest.raises(ValueError, match="does not cover"):
        model_bench.check_vref_dac(readings(lo=0.45, hi=0.70))
    # the swing's levels given in the wrong order
    with pytest.raises(ValueError, match="not a swing"):
        model_bench.check_vref_dac(readings(lo=PAD_HI, hi=PAD_LO))


def test_check_vref_dac_refuses_malformed_readings():
    r = readings()
    r["vref_v"] = r["vref_v"][:-1]
    with pytest.raises(ValueError, match="readings"):
        model_bench.check_vref_dac(r)
    r = readings()
    r["codes"] = [63, 48, 47, 32, 31, 16, 15, 0]
    with pytest.raises(ValueError, match="rising order"):
        model_bench.check_vref_dac(r)
    r = readings()
    r["codes"] = r["codes"][1:] + [64]
    with pytest.raises(ValueError, match="rising order"):
        model_bench.check_vref_dac(r)
    r = readings()
    r["vref_v"][0] = None                        # no operating point at code 0
    with pytest.raises(ValueError, match="no operating point at code.s. 0 .read: 0.4171 V at 15"):
        model_bench.check_vref_dac(r)
    r = readings()
    r["vref_v"][5] = float("nan")
    with pytest.raises(ValueError, match="not finite"):
        model_bench.check_vref_dac(r)
    for key in ("codes", "vref_v", "swing_lo_v", "swing_hi_v"):
        r = readings()
        del r[key]
        with pytest.raises(KeyError):
            model_bench.check_vref_dac(r)


def test_check_codes_have_no_tap():
    for corner in ("tt", "ss", "ff"):
        c = blocks.vref_check_codes(corner)
        bits = lane.code_bits(c)
        assert not any(bits[f"sel_post{i}"] or bits[f"sel_pre{i}"] for i in range(18))
        assert [bits[f"pd_en{i}"] for i in range(18)] == lane.side_code(c["pd_code"])
        assert [bits[f"odt_en{i}"] for i in range(18)] == lane.side_code(c["odt_code"])


def test_bench_ends_untrained_on_the_check_before_its_training(tmp_path, monkeypatch, capsys):
    """The bench runs the check first: a DAC above the swing is a training failure decided before
    the training is called: the reason, vref_dac_ok 0 and every row's eye figure 0 (no trained eye),
    exit 0; a check run that fails (its ngspice run) ends the bench with exit 1, no figures."""
    import lanetrain
    for k, v in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_CORNER", "tt"), ("SIGNOFF_HEADER", "h"),
                 ("SIGNOFF_NETLIST", "n"), ("SIGNOFF_VDD", "0.7")):
        monkeypatch.setenv(k, v)
    monkeypatch.setattr(sys, "argv", ["model_bench.py"])

    def no_training(*a, **k):
        raise AssertionError("the training ran before the check")
    monkeypatch.setattr(lanetrain, "train_lane", no_training)
    bad = readings([0.95 + 0.01 * k for k in range(8)])
    monkeypatch.setattr(blocks, "run_vref_check", lambda *a, **k: (bad, {"cpu_s": 1.0}))
    with pytest.raises(SystemExit) as e:
        model_bench.main()
    assert e.value.code == 0
    out = capsys.readouterr()
    assert "training failure" in out.err and "does not cover" in out.err
    figs = dict(ln.split(" = ") for ln in out.out.splitlines() if " = " in ln)
    assert figs["vref_dac_ok"] == "0"
    for k in ("eye_width_long_ui", "eye_width_short_ui", "eye_height_long_mv", "eye_height_short_mv"):
        assert float(figs[k]) == 0.0
    assert float(figs["swing_hi_v"]) == pytest.approx(bad["swing_hi_v"])

    def crashed(*a, **k):
        raise RuntimeError("ngspice failed in block run vref_check (exit 1)")
    monkeypatch.setattr(blocks, "run_vref_check", crashed)
    with pytest.raises(SystemExit) as e:
        model_bench.main()
    assert e.value.code == 1
    out = capsys.readouterr()
    assert "the Vref check did not run: ngspice failed" in out.err
    assert "eye_width_short_ui" not in out.out
