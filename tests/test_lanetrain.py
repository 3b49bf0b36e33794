"""The lane's training glue (benches/lanetrain.py) and the lane's use of the ALU's enables."""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import lane  # noqa: E402
import lanetrain  # noqa: E402
import stateye  # noqa: E402


def test_enables_of_unpacks_bit_k_as_group_k():
    out = lanetrain.enables_of({"pu_en": 0b101, "pd_en": 1 << 17, "sel_pre": 0, "sel_post": 0b10,
                                "odt_en": (1 << 18) - 1})
    assert out["pu_en"][:3] == [1, 0, 1] and sum(out["pu_en"]) == 2
    assert out["pd_en"][17] == 1 and sum(out["pd_en"]) == 1
    assert out["sel_post"] == [0, 1] + [0] * 16
    assert out["odt_en"] == [1] * 18


@pytest.mark.parametrize("bad", [1 << 18, -1, 2.0, True])
def test_enables_of_refuses_a_value_that_is_not_18_bits(bad):
    alu = {k: 0 for k in lane.ENABLES}
    alu["pd_en"] = bad
    with pytest.raises(ValueError):
        lanetrain.enables_of(alu)


def test_enables_of_refuses_a_missing_output():
    with pytest.raises(KeyError):
        lanetrain.enables_of({"pu_en": 1})


def test_rx_dq_level_points_each_slicer_at_its_own_copy():
    text = (ROOT / "spice" / "rx_dq.sp").read_text()
    out = lanetrain.level_with_copies("rx_dq.sp", text)
    calls = {ln.split()[0]: ln.split()[-1] for ln in out.splitlines() if ln.startswith(("xsr ", "xsf "))}
    assert calls == {"xsr": "sa_slicer_r", "xsf": "sa_slicer_f"}
    # nothing else changed
    assert [ln for ln in out.splitlines() if not ln.startswith(("xsr ", "xsf "))] == \
        [ln for ln in text.splitlines() if not ln.startswith(("xsr ", "xsf "))]


def test_rx_dq_level_fails_when_a_slicer_call_is_missing():
    text = "\n".join(ln for ln in (ROOT / "spice" / "rx_dq.sp").read_text().splitlines()
                     if not ln.startswith("xsf "))
    with pytest.raises(ValueError):
        lanetrain.level_with_copies("rx_dq.sp", text)


def test_slicer_plant_adds_each_raw_offset_to_the_transfer():
    import slicer_bench
    codes = slicer_bench.NOM_CODES
    nominal = [2.0 - 3.0 * c for c in codes]          # a linear trim of -3 mV a code, 2 mV at code 0
    plant = lanetrain.slicer_plant(nominal, 10.0, -20.0)
    r, f = plant["r_offset_mv"], plant["f_offset_mv"]
    assert len(r) == len(f) == 63
    assert r[31] == pytest.approx(10.0) and f[31] == pytest.approx(-20.0)     # code 0: the raw offsets
    assert r[31 + 5] == pytest.approx(10.0 - 15.0) and f[31 - 7] == pytest.approx(-20.0 + 21.0)


def test_slicer_plant_carries_the_slicer_benchs_noise_and_the_lanes_seed():
    import slicer_bench
    plant = lanetrain.slicer_plant([0.0] * len(slicer_bench.NOM_CODES), 0.0, 0.0)
    assert plant["noise_mv"] == pytest.approx(slicer_bench.NOISE_MV) and plant["noise_mv"] > 0
    assert plant["seed"] == lanetrain.MISMATCH_SEED


def test_code_bits_take_the_alu_enables_when_the_codes_carry_them():
    c = dict(lane.codes("tt"))
    en = {k: [0] * 18 for k in lane.ENABLES}
    en["pu_en"][:4] = [1, 1, 1, 1]
    en["pd_en"][:3] = [1, 1, 1]
    en["sel_post"][3] = 1                      # enabled on the pull-up side only
    en["odt_en"][0] = 1
    c["enables"] = en
    nets = lane.code_bits(c)
    assert [nets[f"pu_en{i}"] for i in range(5)] == [1, 1, 1, 1, 0]
    assert [nets[f"pd_en{i}"] for i in range(5)] == [1, 1, 1, 0, 0]
    assert nets["sel_post3"] == 1 and nets["sel_post4"] == 0 and nets["odt_en0"] == 1
    en["sel_post"][10] = 1                     # a tap on a group neither side enables
    with pytest.raises(ValueError):
        lane.code_bits(c)
    en["sel_post"][10] = 0
    en["odt_en"] = [0] * 17
    with pytest.raises(ValueError):
        lane.code_bits(c)


def test_code_units_count_each_side_and_take_their_mean():
    en = {k: [0] * 18 for k in lane.ENABLES}
    en["pu_en"][:5] = [1] * 5          # 0.25 + 0.5 + 1 + 2 + 2 = 5.75 units
    en["pd_en"][:4] = [1] * 4          # 3.75 units
    en["sel_post"][3] = 1              # 2 units, on both sides
    en["sel_post"][4] = 1              # 2 more, on the pull-up side only
    u, n = stateye.code_units({"enables": en})
    assert u == pytest.approx((5.75 + 3.75) / 2) and n == pytest.approx((4.0 + 2.0) / 2)
    # the fixed codes: pu_code / 4 and the tap bits' units; unequal fixed codes are refused
    assert stateye.code_units({"pu_code": 80, "pd_code": 80, "sel_post_bits": [3, 4]}) == (20.0, 4.0)
    with pytest.raises(ValueError):
        stateye.code_units({"pu_code": 80, "pd_code": 79, "sel_post_bits": [3]})


# ---- step 4: the model's choice (or the fixed settings) through the channel's register

def _first_training(corner="tt", channel="long", tap_post=4):
    """Steps 1 to 3 on a plant of tb/plant.py (no transistor run): the record and TRAINED as
    train_lane leaves them."""
    sys.path.insert(0, str(ROOT / "tb"))
    import plant as P
    from logic.run import train
    plant = P.corner_plant("tt", 1.0, 12.0, -9.0, +1, -1)
    plant["settings"] = {"drive_sel": 0, "odt_sel": 0, "tap_pre": 0, "tap_post": tap_post}
    res = train(plant)
    codes = dict(lane.fixed_codes(corner, channel))
    codes.update({"pu_code": res["pu_code"], "pd_code": res["pd_code"], "trim_r": res["trim_r"],
                  "trim_f": res["trim_f"], "enables": lanetrain.enables_of(res["alu"]),
                  "tap_post_db": tap_post, "tap_pre_db": 0})
    lane.TRAINED[(corner, channel)] = codes
    record = {k: res[k] for k in ("pu_code", "pd_code", "trim_r", "trim_f")}
    record.update({"plant": plant, "trained": ["pu_code", "pd_code", "enables", "trim_r", "trim_f"],
                   "fixed": ["vref_code", "dly", "tap_pre_db", "tap_post_db"]})
    return codes, record


def test_take_choice_writes_the_register_and_takes_the_alus_enables_at_its_taps(tmp_path):
    """The choice's Vref and DQS codes come back from the register; the enables are the ALU's at the
    chosen taps on the same ZQ codes (the 6 dB post tap puts more units on sel_post than 4 dB, the
    1 dB pre tap some on sel_pre); ZQ codes and trims are the first run's."""
    from logic import alu_run
    first, record = _first_training()
    try:
        choice = {"tap_pre_db": 1, "tap_post_db": 6, "vref_code": 37, "dly": 15}
        c = lanetrain.take_choice(tmp_path, "tt", "long", choice, record)
        assert (c["vref_code"], c["dly"], c["tap_pre_db"], c["tap_post_db"]) == (37, 15, 1, 6)
        want = alu_run.alu(first["pu_code"], first["pd_code"], tap_pre=1, tap_post=6)
        assert c["enables"] == want
        assert c["sel_post_bits"] == [i for i in range(18) if want["sel_post"][i]]
        assert c["sel_pre_bits"] and c["sel_pre_bits"] == [i for i in range(18) if want["sel_pre"][i]]
        units = lambda en: sum(stateye.unit_of_bit(b) for b in range(18) if en["sel_post"][b])  # noqa: E731
        assert units(want) > units(first["enables"])
        for k in ("pu_code", "pd_code", "trim_r", "trim_f"):
            assert c[k] == first[k]
        assert lane.TRAINED[("tt", "long")] == c and record["fixed"] == []
        assert record["register"]["vref_code"] == 37 and "vref_code" in record["trained"]
    finally:
        lane.TRAINED.pop(("tt", "long"), None)


def test_take_choice_refuses_a_register_that_drops_a_field_or_a_plant_that_moves(tmp_path, monkeypatch):
    """A register that gives back another Vref code on one channel, or a second training whose trims
    differ from the first's, fails the lane."""
    from logic import regs_run
    first, record = _first_training()
    try:
        choice = {"tap_pre_db": 0, "tap_post_db": 5, "vref_code": 36, "dly": 47}
        real = regs_run.write_banks

        def dropped(**kw):
            r = real(**kw)
            r["outputs"][8] = dict(r["outputs"][8], vref_code=32)
            return r
        monkeypatch.setattr(regs_run, "write_banks", dropped)
        with pytest.raises(RuntimeError, match="register bank gave .* on channel 8"):
            lanetrain.take_choice(tmp_path, "tt", "long", choice, record)
        monkeypatch.setattr(regs_run, "write_banks", real)
        bad = dict(record, trim_r=record["trim_r"] + 1)
        with pytest.raises(RuntimeError, match="trim_r"):
            lanetrain.take_choice(tmp_path, "tt", "long", choice, bad)
    finally:
        lane.TRAINED.pop(("tt", "long"), None)


def test_decoy_differs_in_every_field_and_stays_in_range():
    for want in ({"vref_code": 0, "dly_code": 0, "tap_pre": 0, "tap_post": 0, "drive_sel": 0, "odt_sel": 0},
                 {"vref_code": 63, "dly_code": 47, "tap_pre": 6, "tap_post": 4, "drive_sel": 1, "odt_sel": 1},
                 {"vref_code": 37, "dly_code": 15, "tap_pre": 1, "tap_post": 6, "drive_sel": 0, "odt_sel": 1}):
        d = lanetrain.decoy_of(want)
        assert set(d) == set(want) and all(d[k] != want[k] for k in want), (want, d)
        assert 0 <= d["vref_code"] < 64 and 0 <= d["dly_code"] < 64 and d["tap_pre"] <= 6 >= d["tap_post"]
    want = {"vref_code": 37, "dly_code": 15, "tap_pre": 1, "tap_post": 6, "drive_sel": 0, "odt_sel": 0}
    assert lanetrain.decoy_of(want) == {"vref_code": 5, "dly_code": 47, "tap_pre": 4, "tap_post": 2,
                                        "drive_sel": 1, "odt_sel": 1}


@pytest.mark.parametrize("channel, other", [("long", "short"), ("short", "long")])
def test_a_lane_takes_its_own_channels_bank_not_the_others(tmp_path, channel, other):
    """The long lane reads CHAN_LONG with the decoy in CHAN_SHORT, and the short lane CHAN_SHORT with
    the decoy in CHAN_LONG: each lane's codes are its choice, the register record names its own bank's
    address and mode, and the other bank held the decoy."""
    from logic import regs_run
    first, record = _first_training(channel=channel)
    try:
        choice = {"tap_pre_db": 2, "tap_post_db": 5, "vref_code": 21, "dly": 40}
        c = lanetrain.take_choice(tmp_path, "tt", channel, choice, record)
        assert (c["vref_code"], c["dly"], c["tap_pre_db"], c["tap_post_db"]) == (21, 40, 2, 5)
        reg = record["register"]
        assert reg["mode"] == channel and reg["address"] == regs_run.BANK_ADDR[channel]
        assert reg["readback"] == regs_run.chan_word(21, 40, 2, 5)
        assert reg["other_bank"] == {"vref_code": 53, "dly_code": 8, "tap_pre": 5, "tap_post": 1,
                                     "drive_sel": 1, "odt_sel": 1}
        assert lane.TRAINED[("tt", channel)] == c and ("tt", other) not in lane.TRAINED
    finally:
        lane.TRAINED.pop(("tt", channel), None)


@pytest.mark.parametrize("channel", ["long", "short"])
def test_take_choice_refuses_a_register_that_drives_the_other_bank(tmp_path, monkeypatch, channel):
    """A register block whose MODE selected the other channel's bank (a stand-in for write_banks that
    writes the other mode) gives the decoy on every channel: the lane fails, naming the other bank."""
    from logic import regs_run
    first, record = _first_training(channel=channel)
    try:
        choice = {"tap_pre_db": 0, "tap_post_db": 4, "vref_code": 30, "dly": 12}
        real = regs_run.write_banks
        flip = {"long": "short", "short": "long"}
        monkeypatch.setattr(regs_run, "write_banks", lambda long, short, mode: real(long, short, flip[mode]))
        with pytest.raises(RuntimeError, match="the other bank's"):
            lanetrain.take_choice(tmp_path, "tt", channel, choice, record)
        assert lane.TRAINED[("tt", channel)] == first
        with pytest.raises(ValueError, match="no register bank"):
            lanetrain.through_banks("medium", {"vref_code": 1})
    finally:
        lane.TRAINED.pop(("tt", channel), None)


def test_run_model_makes_its_channels_runs_and_exits_naming_a_failure(monkeypatch):
    """The lane's block runs are its own channel's data run and the timing run on that channel, and
    the choice sees the training's aperture delay; a block run or a choice that fails ends the lane
    with the reason."""
    import blocks
    import choose
    seen = {}

    def fake_runs(run_dir, corner=None, log=print, channels=("long", "short"), timing="long"):
        seen["args"] = (tuple(channels), timing)
        return {"ok": 1}
    monkeypatch.setattr(blocks, "run_blocks", fake_runs)
    monkeypatch.setattr(choose, "choose", lambda res, chan, **kw: {"chan": chan, "ap": res["aperture"], **kw})
    res, c = lane.run_model("unused", "tt", "short", 4.5e-12)
    assert seen["args"] == (("short",), "short") and c["chan"] == "short" and c["ap"] == 4.5e-12
    assert c["crosstalk"] is True and c["pre_tap"] is True

    def broken(*a, **kw):
        raise RuntimeError("ngspice failed in block run data_short")
    monkeypatch.setattr(blocks, "run_blocks", broken)
    with pytest.raises(SystemExit, match="data_short"):
        lane.run_model("unused", "tt", "short", 4.5e-12)


def cells_text(*cells):
    return "\n".join((ROOT / "build" / "xschem" / f"{c}.spice").read_text() for c in cells)


def test_copies_hold_every_mismatched_instance_and_the_dqs_path_calls_its_copies():
    text, draws = lanetrain.copies(cells_text("sa_slicer", "dqs_rx", "dqs_div", "dqs_lat", "dly_cell",
                                              "dqs_xc", "strobe_xor"))
    subckts = [ln.split()[1] for ln in text.splitlines() if ln.startswith(".subckt")]
    dp = (ROOT / "spice" / "dqs_path.sp").read_text()
    calls = [ln.split()[0] for ln in dp.splitlines() if ln.startswith("x")]
    assert len(calls) == 68 and subckts[:4] == ["sa_slicer_r", "sa_slicer_f", "dqs_rx_q", "dqs_div_xda"]
    assert len(subckts) == 2 + 68 and set(draws) == {"r", "f", "q"} | set(calls[1:])
    assert draws["q"] != draws["r"] and dict(draws["xa0"]) != dict(draws["xab0"])
    out = lanetrain.level_with_copies("dqs_path.sp", dp)
    assert [ln for ln in out.splitlines() if ln.startswith("xrx ")] == \
        ["xrx dqi_t dqi_c r0 f0 vdd vss dqs_rx_q"]
    # a rail cell's call keeps its parameters after the copy's name
    assert [ln for ln in out.splitlines() if ln.startswith("xab4 ")] == \
        ["xab4 ab4 ab5 dly2 vdd vss dly_cell_xab4 w=4 c=4 k=1"]
    assert [ln for ln in out.splitlines() if not ln.startswith("x")] == \
        [ln for ln in dp.splitlines() if not ln.startswith("x")]
    only_slicers = lanetrain.MISMATCHED[:2]
    assert lanetrain.level_with_copies("dqs_path.sp", dp, only_slicers) == dp
    odt = (ROOT / "spice" / "odt.sp").read_text()
    assert lanetrain.level_with_copies("odt.sp", odt) == odt
    with pytest.raises(ValueError, match="xrx"):
        lanetrain.level_with_copies("dqs_path.sp", dp.replace("\nxrx ", "\n* xrx "))
