"""benches/lane.py's run and measurement glue: `measure` on a synthetic lane.dat whose bits, errors,
eye and supply currents are known (rows prbs_*, eye_height, energy, energy_wire2x), and
`run_ngspice` with a stand-in ngspice that ends with or without the completion line and exits 0 or 1."""
import numpy as np
import pytest

import fake_ngspice
import lane
import lanemeas as lm

UI = lane.UI
VDD = 0.7
NBITS = lane.PREAMBLE_BITS + lane.COMPARED_BITS + lane.TAIL_BITS      # 320, a whole number of words
TSTOP = (NBITS + 1) * UI
PAD_LATENCY = 10           # bit k sits at the slicer input from (k + 10) UI to (k + 11) UI
WORD_LATENCY = 16          # word w sits on b0..b7 from (8 w + 16) UI for 8 UI
FLIPPED = (40, 100, 250)   # received bits read wrong (all inside the compared window)
LOW_ONE, HIGH_ZERO = 150, 151     # compared bits whose level is nearer Vref
# mA drawn from each block's supply (benches/lane.py ENERGY_BLOCKS, in its order) inside the compared
# window, unequal, 3 mA in all (ngspice's i(vsrc) is their negative while a source delivers)
BLOCK_MA = (0.1, 0.2, 0.6, 0.3, 0.9, 0.15, 0.45, 0.2, 0.1)
LATE_ONE = 200             # a one after it may be made low late in its bit (lane_dat late_one)


def first_one_zero(sent, lo):
    k1 = next(k for k in range(lo, NBITS) if sent[k] == 1)
    k0 = next(k for k in range(lo, NBITS) if sent[k] == 0)
    return k1, k0


def lane_dat(path, sent, t_end=TSTOP, drop=None, dt=2.5e-12, late_one=None):
    """A wrdata file of the lane's saved vectors (benches/lane.py SAVED and SUPPLY_VECTORS).

    pad_rx - vref is +50 mV for a one and -30 mV for a zero, except the first one at or after bit
    LOW_ONE (+20 mV) and the first zero at or after HIGH_ZERO (-10 mV): eye 30 mV; bit 300 (after
    the compared window) is a one at +1 mV, which must not count. ck_r and ck_f rise at the middle
    of alternate bits. b0..b7 carry the sent words, with FLIPPED bits inverted, read at ck2_rx's
    falling edge in each word's middle. The supplies draw BLOCK_MA in the compared window
    (from bit PREAMBLE_BITS to the end of the compared bits, at the serializer's input) and five
    times as much outside it. late_one = (delay, level): the first one at or after bit LATE_ONE
    sits at `level` from `delay` after its bit's middle (where the strobes cross) to its end."""
    t = np.arange(0.0, t_end + dt / 2, dt)
    ui = t / UI
    vref = 0.49
    slot = np.floor(ui).astype(int) - PAD_LATENCY
    lvl = np.where(sent[np.clip(slot, 0, NBITS - 1)] == 1, 0.05, -0.03)
    k1, k0 = first_one_zero(sent, LOW_ONE)
    k1b = next(k for k in range(300, NBITS) if sent[k] == 1)
    lvl = np.where(slot == k1, 0.02, lvl)
    lvl = np.where(slot == k0, -0.01, lvl)
    lvl = np.where(slot == k1b, 0.001, lvl)
    lvl = np.where(slot < 0, -0.03, lvl)
    if late_one is not None:
        kl = next(k for k in range(LATE_ONE, NBITS) if sent[k] == 1)
        frac = ui - PAD_LATENCY - slot
        lvl = np.where((slot == kl) & (frac >= 0.5 + late_one[0] / UI), late_one[1], lvl)
    cols = {"v(pad_tx)": np.zeros(t.size), "v(pad_rx)": vref + lvl, f"v({lane.VREF_NET})": np.full(t.size, vref)}
    ph = (ui - PAD_LATENCY - 0.5) % 2.0
    cols["v(ck_r)"] = np.where(ph < 1.0, VDD, 0.0)
    cols["v(ck_f)"] = np.where(ph >= 1.0, VDD, 0.0)
    cols["v(ck2_rx)"] = np.where((ui - WORD_LATENCY) % 8.0 < 4.0, VDD, 0.0)
    cols["v(dqs_t_rx)"] = cols["v(ck_r)"]
    cols["v(dqs_c_rx)"] = cols["v(ck_f)"]
    rx = sent.copy()
    rx[list(FLIPPED)] ^= 1
    word = np.clip(np.floor((ui - WORD_LATENCY) / 8.0).astype(int), 0, NBITS // 8 - 1)
    for k in range(8):
        cols[f"v(b{k})"] = np.where(rx[8 * word + k] == 1, VDD, 0.0)
    t0, t1 = lane.PREAMBLE_BITS * UI, (lane.PREAMBLE_BITS + lane.COMPARED_BITS) * UI
    inside = (t >= t0 - dt / 2) & (t <= t1 + dt / 2)
    for k, (_, src, _) in enumerate(lane.ENERGY_BLOCKS):
        amps = BLOCK_MA[k] * 1e-3
        cols[f"i({src})"] = np.where(inside, -amps, -5 * amps)
    names = ["v(%s)" % n for n in lane.SAVED] + lane.SUPPLY_VECTORS
    if drop:
        names.remove(drop)
    rows = np.column_stack([t] + [cols[n] for n in names])
    np.savetxt(path, rows, fmt="%.12e", header=" ".join(["time"] + names), comments="")


@pytest.fixture
def sent():
    return lm.prbs7(NBITS, lane.DQ_SEED)


def test_measure_known_errors_eye_and_energy(tmp_path, monkeypatch, sent):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    lane_dat(tmp_path / "lane.dat", sent)
    f = lane.measure(tmp_path, sent, TSTOP, 0.0)
    assert f["errors"] == len(FLIPPED) and f["bits"] == lane.COMPARED_BITS
    assert f["align_shift_bits"] == lane.PREAMBLE_BITS          # word 0 is the first read
    assert f["match_fraction"] == pytest.approx(1 - len(FLIPPED) / lane.COMPARED_BITS)
    assert f["eye_mv"] == pytest.approx(30.0, abs=1e-6)
    assert f["strobes_compared"] == lane.COMPARED_BITS
    assert f["strobe_gap_min_ui"] == pytest.approx(1.0) and f["strobe_gap_max_ui"] == pytest.approx(1.0)
    # 3 mA x 0.7 V over the compared bits' window, per compared bit; 0.04375 pJ/bit a mA
    want = 1e12 * VDD * 3e-3 * UI
    assert want == pytest.approx(0.13125)
    assert f["energy_pj_bit"] == pytest.approx(want, rel=1e-6)
    per_ma = 0.04375
    for (blk, _, _), ma in zip(lane.ENERGY_BLOCKS, BLOCK_MA):
        assert f[f"energy_{blk}_pj_bit"] == pytest.approx(per_ma * ma, rel=1e-6), blk
    # the DQ's own five blocks 2.1 mA, the DQS pair's four 0.9 mA; a byte's DQ carries its own DQS
    # path (dqs_rx, 0.1 mA) and 1/8 of the pair's shared blocks (0.8 mA)
    assert f["energy_dq_pj_bit"] == pytest.approx(per_ma * 2.1, rel=1e-6)
    assert f["energy_dqs_pj_bit"] == pytest.approx(per_ma * 0.9, rel=1e-6)
    assert f["energy_byte_dq_pj_bit"] == pytest.approx(per_ma * (2.1 + 0.1 + 0.8 / 8), rel=1e-6)
    eye = np.load(tmp_path / "eye.npz")
    assert eye["strobes"].size == lane.COMPARED_BITS and float(eye["ui"]) == UI
    assert lane.measure.strobes.size > lane.COMPARED_BITS
    assert f["aperture_ps"] == 0.0 and f["eye_crossing_mv"] == pytest.approx(30.0, abs=1e-6)


def test_measure_reads_the_eye_at_the_decision_instant(tmp_path, monkeypatch, sent):
    """The eye is read at each strobe's crossing plus the aperture delay: one compared one drops to
    +5 mV from 10 ps after its crossing, so with a 12 ps aperture the eye is 5 - (-10) = 15 mV
    while the eye at the crossings stays 30 mV; with -12 ps (a sign slip) and with 8 ps the
    decision is before the drop (30 mV); the decision instants are the crossings + 12 ps; an
    aperture of half a UI or a non-number fails."""
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    lane_dat(tmp_path / "lane.dat", sent, late_one=(10e-12, 0.005))
    f = lane.measure(tmp_path, sent, TSTOP, 12e-12)
    assert f["eye_mv"] == pytest.approx(15.0, abs=1e-6)
    assert f["eye_crossing_mv"] == pytest.approx(30.0, abs=1e-6)
    assert f["aperture_ps"] == pytest.approx(12.0)
    mid = (np.arange(NBITS) + PAD_LATENCY + 0.5) * UI
    got = lane.measure.strobes
    assert np.min(np.abs(got[:, None] - (mid[None, :] + 12e-12)), axis=1).max() < 1e-15
    for ap in (-12e-12, 8e-12):
        assert lane.measure(tmp_path, sent, TSTOP, ap)["eye_mv"] == pytest.approx(30.0, abs=1e-6)
    for bad in (UI / 2, float("nan"), "12p"):
        with pytest.raises(SystemExit):
            lane.measure(tmp_path, sent, TSTOP, bad)


def test_decision_instants_are_both_clocks_crossings_plus_the_delay():
    """lane.decision_instants: ck_r rising at 10 and 110 ps, ck_f at 60 ps (vdd/2 crossings of
    ramps), 7 ps of aperture: 17, 67, 117 ps in time order; ck_f's falling edges do not count."""
    t = np.arange(0, 200e-12, 0.5e-12)
    ramp = lambda c: np.clip((t - c) / 4e-12 + 0.5, 0, 1) * VDD  # noqa: E731
    ck_r = ramp(10e-12) - ramp(50e-12) + ramp(110e-12) - ramp(150e-12)
    ck_f = ramp(60e-12) - ramp(100e-12)
    got = lane.decision_instants(t, ck_r, ck_f, VDD, 7e-12)
    assert got == pytest.approx([17e-12, 67e-12, 117e-12], abs=1e-15)
    with pytest.raises(ValueError):
        lane.decision_instants(t, ck_r, ck_f, VDD, -40e-12)


def test_measure_energy_scales_with_the_current(tmp_path, monkeypatch, sent):
    """Twice the current in the window, twice the energy a bit: the window is the compared bits'."""
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    lane_dat(tmp_path / "lane.dat", sent)
    e1 = lane.measure(tmp_path, sent, TSTOP, 0.0)["energy_pj_bit"]
    w = np.loadtxt(tmp_path / "lane.dat", skiprows=1)
    head = (tmp_path / "lane.dat").read_text().splitlines()[0]
    w[:, -len(lane.SUPPLY_VECTORS):] *= 2
    np.savetxt(tmp_path / "lane.dat", w, fmt="%.12e", header=head, comments="")
    assert lane.measure(tmp_path, sent, TSTOP, 0.0)["energy_pj_bit"] == pytest.approx(2 * e1, rel=1e-9)


def test_measure_fails_on_a_short_run(tmp_path, monkeypatch, sent):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    lane_dat(tmp_path / "lane.dat", sent, t_end=0.9 * TSTOP)
    with pytest.raises(SystemExit, match="ended early"):
        lane.measure(tmp_path, sent, TSTOP, 0.0)


@pytest.mark.parametrize("drop", ["i(vvddq_rx)", "i(vvdd_dqsrx)", "v(ck_f)", "v(b3)"])
def test_measure_fails_on_a_missing_vector(tmp_path, monkeypatch, sent, drop):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    lane_dat(tmp_path / "lane.dat", sent, drop=drop)
    with pytest.raises(ValueError, match="not in the header"):
        lane.measure(tmp_path, sent, TSTOP, 0.0)


def test_measure_fails_without_its_file_or_its_supply(tmp_path, monkeypatch, sent):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(ValueError, match="not found"):
        lane.measure(tmp_path, sent, TSTOP, 0.0)
    lane_dat(tmp_path / "lane.dat", sent)
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(SystemExit, match="SIGNOFF_VDD"):
        lane.measure(tmp_path, sent, TSTOP, 0.0)


def test_measure_fails_on_a_garbled_file(tmp_path, monkeypatch, sent):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    lane_dat(tmp_path / "lane.dat", sent)
    lines = (tmp_path / "lane.dat").read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    (tmp_path / "lane.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="not a number"):
        lane.measure(tmp_path, sent, TSTOP, 0.0)


def test_measure_fails_on_a_lost_strobe(tmp_path, monkeypatch, sent):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    lane_dat(tmp_path / "lane.dat", sent)
    w = np.loadtxt(tmp_path / "lane.dat", skiprows=1)
    head = (tmp_path / "lane.dat").read_text().splitlines()[0].split()
    c = head.index("v(ck_r)")
    t = w[:, 0]
    w[(t > 120.2 * UI) & (t < 121.8 * UI), c] = 0.0             # one ck_r strobe in the window lost
    np.savetxt(tmp_path / "lane.dat", w, fmt="%.12e", header=" ".join(head), comments="")
    with pytest.raises(SystemExit, match="no eye at the strobes"):
        lane.measure(tmp_path, sent, TSTOP, 0.0)


# ---- run_ngspice

RUSAGE = "Total iterations = 15300\nTransient iterations = 15288\n"


def run_dir(tmp_path):
    d = tmp_path / "run"
    d.mkdir()
    (d / "lane.sp").write_text("* deck\n")
    return d


def test_run_ngspice_returns_the_iterations_of_a_complete_run(tmp_path, monkeypatch):
    fake_ngspice.install(tmp_path, monkeypatch, "ngspice ...\n" + RUSAGE + "lane_run_complete\n")
    d = run_dir(tmp_path)
    cpu, iters = lane.run_ngspice(d)
    assert iters == 15288 and cpu >= 0
    (call,) = fake_ngspice.calls(tmp_path)
    assert call["argv"] == ["-b", "lane.sp"] and call["cwd"] == str(d)
    assert "set num_threads=1" in call["spiceinit"].splitlines()
    assert "lane_run_complete" in (d / "lane.log").read_text()


@pytest.mark.parametrize("stdout, rc", [(RUSAGE, 0),                               # no completion line
                                        (RUSAGE + "lane_run_complete\n", 1),        # exit 1
                                        (RUSAGE, 1),
                                        ("Error: no such vector\n" + RUSAGE + "lane_run_complete\n", 0),
                                        ("doAnalyses: timestep too small\n" + RUSAGE + "lane_run_complete\n", 0),
                                        ("singular matrix\n" + RUSAGE + "lane_run_complete\n", 0)])
def test_run_ngspice_fails_on_an_unfinished_or_failed_run(tmp_path, monkeypatch, stdout, rc):
    fake_ngspice.install(tmp_path, monkeypatch, stdout, rc=rc)
    with pytest.raises(SystemExit, match="lane: ngspice"):
        lane.run_ngspice(run_dir(tmp_path))


def test_run_ngspice_fails_without_the_iteration_count(tmp_path, monkeypatch):
    fake_ngspice.install(tmp_path, monkeypatch, "lane_run_complete\n")
    with pytest.raises(ValueError):
        lane.run_ngspice(run_dir(tmp_path))


def test_run_ngspice_fails_without_pdk_root(tmp_path, monkeypatch):
    fake_ngspice.install(tmp_path, monkeypatch, RUSAGE + "lane_run_complete\n")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(SystemExit, match="PDK_ROOT"):
        lane.run_ngspice(run_dir(tmp_path))
    assert fake_ngspice.calls(tmp_path) == []


def test_energy_figures_refuse_a_missing_or_extra_block():
    parts = {b: 0.01 for b, _, _ in lane.ENERGY_BLOCKS}
    f = lane.energy_figures(parts, 0.09)
    assert f["energy_dq_pj_bit"] == pytest.approx(0.05) and f["energy_dqs_pj_bit"] == pytest.approx(0.04)
    assert f["energy_byte_dq_pj_bit"] == pytest.approx(0.05 + 0.01 + 0.03 / 8)
    assert f["energy_pj_bit"] == 0.09
    with pytest.raises(ValueError):
        lane.energy_figures({k: v for k, v in parts.items() if k != "dqs_odt"}, 0.08)
    with pytest.raises(ValueError):
        lane.energy_figures(dict(parts, vbench=0.01), 0.1)


def test_the_lane_top_has_one_supply_source_a_block():
    """benches/lane.sp: its sources are ENERGY_BLOCKS' and the bench's, every block's net feeds an
    instance, and no instance sits on a plain vdd or vddq (which no source would count)."""
    top = (lane.HERE / "lane.sp").read_text()
    lane.check_supplies(top)
    cards = [ln.split() for ln in top.splitlines() if ln[:1] == "x"]
    nets = {n for c in cards for n in c[1:-1]}
    assert not nets & {"vdd", "vddq"}
    for _, src, _ in lane.ENERGY_BLOCKS:
        assert src[1:] in nets, src
    assert lane.DQ_PER_DQS == 8


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("Vvdd_rx vdd_rx 0 {vdd}\n", ""),                 # a block's source gone
    lambda t: t.replace("Vbench vbench 0 {vdd}\n", "Vbench vbench 0 {vdd}\nVvdd vdd 0 {vdd}\n"),
    lambda t: t.replace("Vvddq_rx vddq_rx 0 {vdd}", "Vvddq_rx vddq_rx 0 0.75"),
    lambda t: t.replace("Vvddq_rx vddq_rx 0 {vdd}", "Vvddq_rx vddq_odt 0 {vdd}"),
    lambda t: t.replace("Vvddq_rx vddq_rx 0 {vdd}", "Vvddq_rx 0 vddq_rx {vdd}"),
])
def test_check_supplies_refuses_a_changed_source(edit):
    top = (lane.HERE / "lane.sp").read_text()
    bad = edit(top)
    assert bad != top
    with pytest.raises(ValueError):
        lane.check_supplies(bad)
