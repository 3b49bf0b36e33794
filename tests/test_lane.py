"""Short tests of the lane bench's own code: the hybrid side code and the code nets it ties."""
import pathlib

import numpy as np
import pytest
import tomllib

import lane
import printed


def units(bits):
    """Enabled slice units of an 18-bit side code: quarter, half, one full, then two full each."""
    return 0.25 * bits[0] + 0.5 * bits[1] + 1.0 * bits[2] + 2.0 * sum(bits[3:])


@pytest.mark.parametrize("c7", [0, 1, 2, 3, 4, 7, 8, 53, 80, 127])
def test_side_code_units_are_code_over_four(c7):
    bits = lane.side_code(c7)
    assert len(bits) == 18
    assert units(bits) == pytest.approx(c7 / 4)


def test_side_code_thermometer_fills_from_bit_3():
    bits = lane.side_code(80)          # 80 = 0b1010000: binary part 0, top part 10
    assert bits[:3] == [0, 0, 0]
    assert bits[3:13] == [1] * 10 and bits[13:] == [0] * 5
    bits = lane.side_code(0b0001101)   # binary part 5 (quarter and one full), top part 1
    assert bits[:4] == [1, 0, 1, 1] and sum(bits[4:]) == 0


@pytest.mark.parametrize("bad", [-1, 128])
def test_side_code_out_of_range_fails(bad):
    with pytest.raises(ValueError):
        lane.side_code(bad)


def base_codes(**kw):
    c = dict(pu_code=80, pd_code=80, odt_code=53, sel_post_bits=[], sel_pre_bits=[],
             vref_code=0, dly=0, trim_r=0, trim_f=0)
    c.update(kw)
    return c


def test_code_nets_trim_sign_and_magnitude():
    nets = lane.code_bits(base_codes(trim_r=-5, trim_f=6, vref_code=33, dly=40))
    assert [nets[f"trim_r{i}"] for i in range(6)] == [1, 0, 1, 0, 0, 1]
    assert [nets[f"trim_f{i}"] for i in range(6)] == [0, 1, 1, 0, 0, 0]
    assert sum(nets[f"vref_code{i}"] << i for i in range(6)) == 33
    assert sum(nets[f"dly{i}"] << i for i in range(6)) == 40


def test_code_nets_refuse_a_tap_on_a_disabled_group():
    with pytest.raises(ValueError):
        lane.code_bits(base_codes(sel_post_bits=[16]))     # code 80 enables bits 3..12 only
    with pytest.raises(ValueError):
        lane.code_bits(base_codes(sel_post_bits=[3], sel_pre_bits=[3]))
    nets = lane.code_bits(base_codes(sel_post_bits=[3, 4]))
    assert nets["sel_post3"] == 1 and nets["sel_post4"] == 1 and nets["sel_post5"] == 0


@pytest.mark.parametrize("key,val", [("vref_code", 64), ("dly", -1), ("trim_r", 32), ("trim_f", -32)])
def test_code_nets_out_of_range_fail(key, val):
    with pytest.raises(ValueError):
        lane.code_bits(base_codes(**{key: val}))


def test_every_code_net_has_a_block():
    nets = lane.code_bits(base_codes())
    blocks = {n: lane.code_block(n) for n in nets}
    assert blocks["pu_en3"] == "tx" and blocks["sel_post17"] == "tx" and blocks["dqs_tap_off"] == "tx"
    assert blocks["odt_en0"] == "rx" and blocks["vref_code5"] == "rx" and blocks["trim_f5"] == "rx"
    assert blocks["dly0"] == "dqs" and blocks["dly5"] == "dqs"
    assert set(blocks.values()) == {"tx", "rx", "dqs"}


def test_an_unknown_code_net_fails():
    with pytest.raises(ValueError):
        lane.code_block("zq_code0")


# ---------------------------------------------------------------- the run's cost and its reduction

ROOT = pathlib.Path(__file__).resolve().parents[1]

RUSAGE = """Total iterations = 15300
Transient iterations = 15288
Transient timepoints = 3867
"""


def test_transient_iterations_read_from_rusage():
    assert lane.transient_iterations("noise\n" + RUSAGE) == 15288


@pytest.mark.parametrize("bad", ["", "Total iterations = 15300\n", RUSAGE + RUSAGE,
                                 "Transient iterations = many\n"])
def test_transient_iterations_missing_or_garbled_fails(bad):
    with pytest.raises(ValueError):
        lane.transient_iterations(bad)


def test_static_nets_are_the_code_bits_and_the_tie_outputs():
    nets = lane.static_nets("tt")
    codes = lane.code_bits(lane.codes("tt"))
    assert {k: nets[k] for k in codes} == codes
    assert nets["tx_hi"] == 1 and nets["rx_lo"] == 0 and nets["dqs_hi"] == 1


def test_codes_take_each_corners_delay_code_and_refuse_an_unknown_corner():
    tt, ss, ff = (lane.codes(c) for c in ("tt", "ss", "ff"))
    assert isinstance(tt["dly"], int) and tt["vref_code"] == ss["vref_code"] == ff["vref_code"]
    assert len({tt["dly"], ss["dly"], ff["dly"]}) == 3     # one code a corner, all different
    assert sum(lane.static_nets("ss")[f"dly{i}"] << i for i in range(6)) == ss["dly"]
    with pytest.raises(ValueError, match="nokit"):
        lane.codes("nokit")


# INVx1 stands in for the kit's extracted cell here (two FinFETs): only the levels and leaf cells
# of the project are reduced, and the kit cells sit at the top, where nothing is merged.
INVX1 = """.subckt INVx1_ASAP7_75t_R VSS VDD A Y
NM0 Y A VSS VSS nmos_rvt l=20n nfin=2
NM1 Y A VDD VDD pmos_rvt l=20n nfin=2
.ends
"""


def lane_cells():
    """The project's leaf cells in the lane bench's cell list (signoff/bytepodslice.toml)."""
    cfg = tomllib.loads((ROOT / "signoff" / "bytepodslice.toml").read_text())
    bench = [b for b in cfg["bench"] if b["name"] == "lane"][0]
    return [c for c in bench["cell"] if c in cfg["library"]["cells"]]


def lane_definitions():
    cells = [ROOT / "build" / "xschem" / f"{c}.spice" for c in lane_cells()]
    files = cells + [ROOT / "spice" / f for f in lane.LEVELS] + [ROOT / "channels" / "chan_long.sp"]
    return INVX1 + "\n".join(p.read_text() for p in files)


def test_reduce_top_of_the_lane_keeps_the_probes_and_halves_the_finfets():
    top = (ROOT / "benches" / "lane.sp").read_text()
    probes = list(lane.SAVED) + list(lane.DIV_IC) + [lane.VREF_NET]
    text, defs, before, after = lane.reduce_top(top, lane_definitions(), probes, lane.static_nets("tt"))
    # as drawn: 4392 FinFETs in the lane's top (the 16 INVx1 flop loads as 2 each); 2712 after
    # merging (the DQS driver copies' buffered cursors, the receiver's trim devices and the DQS
    # path's four delay rails, whose cells are in series, merge least)
    assert before == 4392
    assert after < before / 1.6
    # the calls of the driver, the ODT copies, the receiver and the DQS path point at copies
    calls = {line.split()[0]: line.split()[-1] for line in text.splitlines() if line.startswith("x")}
    for inst in ("xtx", "xtxt", "xtxc", "xrx", "xodtt", "xodtc", "xdqs"):
        assert "__r" in calls[inst], inst
    assert calls["xch"] == "chan_long" and calls["xser"] == "ser8to1"
    # the DQS driver copies take one copy: the same codes and one net on their three cursor inputs
    assert calls["xtxt"] == calls["xtxc"] != calls["xtx"]
    assert ".subckt " + calls["xtx"] in defs


def test_reduce_top_fails_on_a_lost_probe():
    top = (ROOT / "benches" / "lane.sp").read_text()
    with pytest.raises(ValueError):
        lane.reduce_top(top, lane_definitions(), ["xrx.nothere"], lane.static_nets("tt"))


def test_codes_of_the_short_channel_differ_only_where_its_table_says():
    long_, short = lane.codes("tt", "long"), lane.codes("tt", "short")
    assert long_["sel_post_bits"] == [3, 4] and short["sel_post_bits"] == []
    assert long_["tap_post_db"] == 4 and short["tap_post_db"] == 0
    tap = ("sel_post_bits", "tap_post_db")
    assert {k: v for k, v in short.items() if k not in tap} == \
        {k: v for k, v in long_.items() if k not in tap}
    with pytest.raises(ValueError, match="nochannel"):
        lane.codes("tt", "nochannel")


def test_top_text_puts_both_channel_instances_on_the_run_channel():
    for ch in ("long", "short"):
        calls = [ln.split()[-1] for ln in lane.top_text(ch).splitlines() if ln.startswith("xch")]
        assert calls == [f"chan_{ch}", f"chan_{ch}"]
    with pytest.raises(ValueError):
        lane.top_text("medium")


@pytest.mark.parametrize("argv", [["lane.py", "--channel"], ["lane.py", "--channel", "medium"],
                                  ["lane.py", "short"]])
def test_main_refuses_a_bad_channel_argument(argv):
    with pytest.raises(SystemExit):
        lane.main(argv)


# ---------------------------------------------------------------- main's decision instant, on stand-ins

def test_main_measures_at_the_mean_of_the_rise_and_fall_apertures(tmp_path, monkeypatch, capsys):
    """main on stand-ins (the training, the model's block runs and choice, the deck and ngspice and the
    measurement replaced; main's own code between them runs): the training's record carries a rising-step
    aperture of 4.0 ps and a falling one of 7.0 ps, whose mean 5.5 ps is the decision instant
    (benches/aperture.py: aperture_s); the model's block runs and the lane's measurement both get 5.5 ps,
    neither of the two edges' own. The model's eye is read at the measurement's own instants."""
    import lanetrain
    import stateye
    for k, v in (("SIGNOFF_HEADER", str(tmp_path / "h.sp")), ("SIGNOFF_NETLIST", str(tmp_path / "n.sp")),
                 ("SIGNOFF_DIR", str(tmp_path / "run")), ("SIGNOFF_CORNER", "tt"), ("SIGNOFF_VDD", "0.7"),
                 ("SIGNOFF_WIRE_FF", "0.15")):
        monkeypatch.setenv(k, v)
    monkeypatch.setattr(lane, "CHOSEN_SKEWS", {})
    record = {"aperture_s": 5.5e-12, "aperture_rise_s": 4.0e-12, "aperture_fall_s": 7.0e-12,
              "pu_code": 80, "pd_code": 81, "trim_r": -3, "trim_f": 4, "raw_offset_r_mv": 20.0,
              "raw_offset_f_mv": -25.0, "zq_cmp_offset_mv": -10.8, "train_cycles": 3119,
              "trained": ["zq"], "fixed": []}
    choice = {"tap_pre_db": 0, "tap_post_db": 4, "vref_code": 33, "dly": 41, "worst_skews_ps": (-10, 10),
              "post_units": 4, "pre_units": 0, "eye_width_ui": 0.577}
    trained = dict(lane.codes("tt"), vref_code=33, dly=41, tap_pre_db=0, tap_post_db=4)
    seen = {}
    monkeypatch.setattr(lanetrain, "train_lane", lambda *a, **k: ({}, record))
    monkeypatch.setattr(lanetrain, "take_choice", lambda *a, **k: trained)
    monkeypatch.setattr(lanetrain, "copies", lambda text: ({}, None))
    (tmp_path / "n.sp").write_text("* netlist\n")

    def run_model(model_dir, corner, channel, aperture, log=print):
        seen["model"] = aperture
        return {"cost": {"data_long": {"cpu_s": 1.0}}}, choice
    monkeypatch.setattr(lane, "run_model", run_model)
    monkeypatch.setattr(lane, "codes", lambda corner=None, channel=None: trained)
    sent = np.zeros(320, dtype=np.uint8)
    monkeypatch.setattr(lane, "stimulus", lambda n: (sent, 2e-8, "* stim"))
    monkeypatch.setattr(lane, "deck", lambda *a: ("* deck", 4358, 2678))
    monkeypatch.setattr(lane, "run_ngspice", lambda run_dir: (100.0, 5000))
    instants = np.array([1e-9, 2e-9])

    def measure(run_dir, sent_, tstop, aperture):
        seen["measure"] = aperture
        measure.strobes = instants
        return {"errors": 0, "bits": 256, "eye_mv": 100.0}
    monkeypatch.setattr(lane, "measure", measure)

    def lane_model_eye(res, sent_, strobes, **kw):
        seen["strobes"] = strobes
        return {"eye": 0.095}
    monkeypatch.setattr(stateye, "lane_model_eye", lane_model_eye)
    lane.main(["lane.py"])
    assert seen["model"] == pytest.approx(5.5e-12, abs=1e-18)
    assert seen["measure"] == pytest.approx(5.5e-12, abs=1e-18)
    assert seen["strobes"] is instants
    out = capsys.readouterr().out
    assert "model_error_pct = 5" in out and "dly_code = 41" in out



# ---------------------------------------------------------------- the energy split of a DQ of the byte

# one block a power of two (pJ/bit), so that every sum names the blocks in it
POW2 = {b: 2.0 ** -(k + 1) for k, (b, _, _) in enumerate(lane.ENERGY_BLOCKS)}


def test_energy_figures_charge_the_dqs_path_to_its_dq_and_share_the_pair():
    """Known answer with unequal blocks: the DQ's five blocks and its own DQS path (dqs_rx) whole, and the
    pair's clock stages and pre-drivers, drivers and ODT over 8 DQ. ser 1/2, txpre 1/4, txdrv 1/8, rx 1/16,
    odt_vref 1/32 (DQ 31/32); dqs_txpre 1/64, dqs_txdrv 1/128, dqs_odt 1/256 (shared 7/256); dqs_rx 1/512."""
    f = lane.energy_figures(POW2, sum(POW2.values()))
    assert [b for b, _, _ in lane.ENERGY_BLOCKS] == ["ser", "txpre", "txdrv", "rx", "odt_vref", "dqs_txpre",
                                                     "dqs_txdrv", "dqs_odt", "dqs_rx"]
    assert f["energy_dq_pj_bit"] == 31 / 32
    assert f["energy_dqs_own_pj_bit"] == 1 / 512
    assert f["energy_dqs_shared_pj_bit"] == 7 / 256
    assert f["energy_dqs_pj_bit"] == 15 / 512
    assert f["energy_byte_dq_pj_bit"] == pytest.approx(31 / 32 + 1 / 512 + 7 / 256 / 8, rel=1e-15)
    assert f["energy_pj_bit"] == pytest.approx(511 / 512, rel=1e-15)
    # the whole pair over 8 (dqs_rx shared too) and the whole pair on the DQ are both other figures
    assert abs(f["energy_byte_dq_pj_bit"] - (31 / 32 + 15 / 512 / 8)) > 1e-4
    assert abs(f["energy_byte_dq_pj_bit"] - (31 / 32 + 15 / 512)) > 1e-2


def test_energy_figures_at_the_ci_runs_tt_blocks():
    """The lane's tt blocks at the nominal load, as the .ci/run of 3158e3a printed them (docs/datasheet.md):
    DQ 0.2821, the DQ's own DQS path 0.030894, the pair's shared blocks 0.17837 + 0.063748 + 0.28998: a DQ
    of the byte 0.37951 pJ/bit, against 0.35247 with the whole pair over 8."""
    parts = {"ser": 0.013324, "txpre": 0.051899, "txdrv": 0.058936, "rx": 0.011845, "odt_vref": 0.1461,
             "dqs_txpre": 0.17837, "dqs_txdrv": 0.063748, "dqs_odt": 0.28998, "dqs_rx": 0.030894}
    f = lane.energy_figures(parts, sum(parts.values()))
    assert f["energy_dq_pj_bit"] == pytest.approx(0.282104, abs=1e-9)
    assert f["energy_byte_dq_pj_bit"] == pytest.approx(0.379511, abs=1e-6)
    assert f["energy_dq_pj_bit"] + f["energy_dqs_pj_bit"] / 8 == pytest.approx(0.35247, abs=1e-5)


def test_byte_own_and_shared_are_the_dqs_blocks():
    dqs = {b for b, _, side in lane.ENERGY_BLOCKS if side == "dqs"}
    assert set(lane.BYTE_OWN) | set(lane.BYTE_SHARED) == dqs
    assert not set(lane.BYTE_OWN) & set(lane.BYTE_SHARED)
    assert lane.BYTE_OWN == ("dqs_rx",)
    src = dict((b, s) for b, s, _ in lane.ENERGY_BLOCKS)
    assert src["dqs_rx"] == "vvdd_dqsrx"
    # that source feeds the DQ's dqs_path and the pair's ODT levels' vdd pins, which odt does not use
    top = (lane.HERE / "lane.sp").read_text()
    users = [ln.split()[0] for ln in top.splitlines() if ln[:1] == "x" and "vdd_dqsrx" in ln.split()]
    assert sorted(users) == ["xdqs", "xodtc", "xodtt"]
    odt = (ROOT / "spice" / "odt.sp").read_text()
    body = odt[odt.index(".subckt odt "):odt.index(".ends")].splitlines()[1:]
    assert body and not any("vdd" in ln.split()[1:] for ln in body if ln and ln[0] != "*")


# ---- the neighbours' sources hold their levels

PERIOD = 127                       # PRBS7's period: bit m and bit m + k PERIOD have the same history


def _levels(t, v, t0, first, n):
    """The source's settled level late in each of n bits from bit `first` (0.9 UI into each)."""
    return np.interp(t0 + (first + np.arange(n) + 0.9) * lane.UI, t, v)


def _drift(t, v, t0, periods):
    """The largest change of the settled level between a bit of the second PRBS7 period and the same
    bit `periods` periods later (the same pattern before it, so any change is drift)."""
    a = _levels(t, v, t0, PERIOD, PERIOD)
    b = _levels(t, v, t0, (1 + periods) * PERIOD, PERIOD)
    return float(np.max(np.abs(b - a))), float(np.ptp(a))


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
@pytest.mark.parametrize("which", ["n1", "n2"])
def test_a_long_prbs7_neighbour_holds_its_levels_only_when_balanced(corner, which):
    """A PRBS7 neighbour on the lane's fixed long-channel taps over six periods (762 bits, 48 ns,
    2.6 times a lane deck): with the balanced shapes every bit's settled level five periods on is
    within 1 mV of the same bit's in the second period; the table's own shapes drift by more than
    20 mV over the same bits (what raised the CI decks' neighbours by 169 to 290 mV)."""
    tab = lane.neighbour_table(corner)
    n = 6 * PERIOD + 8
    bits = lane.neighbour_bits(0, n, 7)
    tstop = tab["t0"] + n * lane.UI
    t, v = lane.neighbour_source(bits, corner, which, 0.0, tstop, 0.7, balanced=True)
    d, swing = _drift(t, v, tab["t0"], 4)
    assert d < 1e-3 and swing > 0.2
    t, v = lane.neighbour_source(bits, corner, which, 0.0, tstop, 0.7, balanced=False)
    d0, _ = _drift(t, v, tab["t0"], 4)
    assert d0 > 0.02




@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_the_lanes_neighbour_lines_hold_their_levels(corner, monkeypatch):
    """The three sources the lane's deck gets (`neighbour_lines`, n1 and n2 beside the DQ, n3 beside
    the DQS pair), over six PRBS7 periods at each corner's table skews: every bit's settled level
    within 1 mV of the same bit's four periods earlier. Fails on sources from the unbalanced
    shapes."""
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    monkeypatch.setattr(lane, "CHOSEN_SKEWS", {})
    monkeypatch.setattr(lane, "CHANNEL", "long")
    tab = lane.neighbour_table(corner)
    n = 6 * PERIOD + 16            # the last period's bits end before tstop
    tstop = (n + 1) * lane.UI

    def drifts():
        text = "\n".join(lane.neighbour_lines(n, 7, tstop, 0.7))
        out = {}
        for net, skew in (("n1", tab["skews"][0]), ("n2", tab["skews"][1]), ("n3", tab["skews"][1])):
            t, v = printed.pwl_of(text, net)
            out[net] = _drift(t, v, tab["t0"] + skew, 4)
        return out

    for net, (d, swing) in drifts().items():
        assert d < 1e-3 and swing > 0.2, (net, d, swing)
    real = lane.neighbour_source
    monkeypatch.setattr(lane, "neighbour_source", lambda *a, **k: real(*a, **dict(k, balanced=False)))
    for net, (d, _) in drifts().items():
        assert d > 0.02, (net, d)
