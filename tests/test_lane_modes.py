"""The lane's modes beyond CI's (benches/lane.py options): the PRBS15 and PRBS31 generators against
known answers (rtl/prbs.sv's recurrence, first bits, period), the seed that places the longest run,
the lane's compare on those patterns, and the options' parsing."""
import numpy as np
import pytest

import lane
import lanemeas as lm


def recurrence(n, m, seed, nbits):
    """a[k] = a[k-n] XOR a[k-m], the seed holding a[-1] (bit 0) .. a[-n] (bit n-1): a list."""
    a = [(seed >> (n - 1 - i)) & 1 for i in range(n)]      # a[-n] .. a[-1]
    for _ in range(nbits):
        a.append(a[-n] ^ a[-m])
    return a[n:]


# rtl/prbs.sv's polynomials, written out here (x^N + x^M + 1)
POLYS = {7: (7, 6), 15: (15, 14), 31: (31, 28)}
# the first bits from the all-ones state, worked out by hand from the recurrence: PRBS15 sends 14
# zeros, a one, 13 zeros, two ones; PRBS31 sends 28 zeros, three ones, 25 zeros, six ones
FIRST_ONES = {15: "0" * 14 + "1" + "0" * 13 + "11" + "0" * 12 + "101",
              31: "0" * 28 + "111" + "0" * 25 + "111111"}


def test_polynomials_are_rtl_prbs_ones():
    assert lm.PRBS_POLYS == POLYS


@pytest.mark.parametrize("order", [15, 31])
def test_first_bits_from_all_ones_are_known(order):
    want = FIRST_ONES[order]
    got = "".join(map(str, lm.prbs(order, len(want))))
    assert got == want


@pytest.mark.parametrize("order,seed", [(7, 0x7F), (7, 0x35), (15, 0x7FFF), (15, 0x31BD), (15, 1),
                                        (31, 0x7FFFFFFF), (31, 0x6774B1BD), (31, 0x40000000)])
def test_generator_is_the_recurrence(order, seed):
    n, m = POLYS[order]
    got = lm.prbs(order, 400, seed)
    assert got.dtype == np.uint8
    assert list(got) == recurrence(n, m, seed, 400)


def test_prbs7_is_unchanged():
    assert (lm.prbs(7, 300, 0x7F) == lm.prbs7(300, 0x7F)).all()
    assert (lm.prbs(7, 300, 0x4A) == lm.prbs7(300, 0x4A)).all()


def period_holds(b, p, factors):
    """b (at least 2 p bits) repeats every p bits and at no p / q for the primes q of p."""
    if not (b[:p] == b[p:2 * p]).all():
        return False
    return all(not (b[:p - p // q] == b[p // q:p]).all() for q in factors)


def test_prbs15_period_is_32767():
    b = lm.prbs(15, 2 * 32767)
    assert period_holds(b, 32767, (7, 31, 151))        # 32767 = 7 * 31 * 151
    assert int(b[:32767].sum()) == 16384                # 2^14 ones a period
    # the same check fails a polynomial that is not primitive, x^15 + x^13 + 1
    bad = np.array(recurrence(15, 13, 0x7FFF, 2 * 32767), dtype=np.uint8)
    assert not period_holds(bad, 32767, (7, 31, 151))


def gf2_step_matrix(order):
    """The generator's map of its state over `order` steps (then the state is the last `order`
    outputs: bit k = output order - 1 - k), as a 0/1 matrix, from the generator's output on each
    one-bit seed (the map is linear over GF(2))."""
    cols = []
    for i in range(order):
        out = lm.prbs(order, order, 1 << i)
        cols.append([int(out[order - 1 - k]) for k in range(order)])
    return np.array(cols, dtype=np.int64).T


def gf2_power(a, e):
    r = np.eye(a.shape[0], dtype=np.int64)
    while e:
        if e & 1:
            r = (r @ a) % 2
        a = (a @ a) % 2
        e >>= 1
    return r


def test_prbs31_period_is_2_to_31_minus_1():
    # 2^31 - 1 is prime and 31 does not divide it: the generator's 31-step map A has order 2^31 - 1
    # exactly when A^(2^31 - 1) = I and A != I, and then a single step has that order too
    a = gf2_step_matrix(31)
    eye = np.eye(31, dtype=np.int64)
    assert not (a == eye).all()
    assert (gf2_power(a, 2 ** 31 - 1) == eye).all()
    # the check catches a polynomial whose period is shorter: x^31 + x^27 + 1 (not primitive), on
    # the 31-step matrix of the recurrence written here
    n, m = 31, 27
    cols = []
    for i in range(31):
        out = recurrence(n, m, 1 << i, 31)
        cols.append([out[30 - k] for k in range(31)])
    b = np.array(cols, dtype=np.int64).T
    assert not (gf2_power(b, 2 ** 31 - 1) == eye).all()


def test_a_wrong_polynomial_or_seed_fails_the_known_answers(monkeypatch):
    want = FIRST_ONES[15]
    assert "".join(map(str, lm.prbs(15, len(want), 0x7FFE))) != want     # wrong seed
    monkeypatch.setitem(lm.PRBS_POLYS, 15, (15, 13))                       # wrong polynomial
    assert "".join(map(str, lm.prbs(15, len(want)))) != want
    assert list(lm.prbs(15, 200, 0x31BD)) != recurrence(15, 14, 0x31BD, 200)


@pytest.mark.parametrize("bad", [dict(order=8, nbits=4), dict(order=15, nbits=0),
                                 dict(order=15, nbits=4, seed=0), dict(order=15, nbits=4, seed=1 << 15),
                                 dict(order=31, nbits=4, seed=-1), dict(order=15.0, nbits=4)])
def test_generator_refuses_bad_inputs(bad):
    with pytest.raises(ValueError):
        lm.prbs(**bad)


@pytest.mark.parametrize("order,k", [(7, 40), (15, 47), (31, 63), (31, 31)])
def test_seed_before_run_places_the_longest_runs(order, k):
    seed = lm.prbs_seed_before_run(order, k)
    b = lm.prbs(order, k + order + 2, seed)
    assert (b[k - order:k] == 1).all()
    if k > order:
        assert b[k - order - 1] == 0
    m = POLYS[order][1]
    assert (b[k:k + m] == 0).all() and b[k + m] == 1
    assert (b[k:] == lm.prbs(order, order + 2)).all()        # then the all-ones state's stream


def test_seed_before_run_refuses_bad_inputs():
    with pytest.raises(ValueError):
        lm.prbs_seed_before_run(15, 14)
    with pytest.raises(ValueError):
        lm.prbs_seed_before_run(16, 40)


@pytest.mark.parametrize("order", [15, 31])
def test_lane_streams_of_a_mode(order):
    n = 320
    b = lane.dq_bits(n, order)
    s = lane.RUN_START_BIT
    assert s == lane.PREAMBLE_BITS + 8
    assert (b[s:s + order] == 1).all() and b[s - 1] == 0
    m = POLYS[order][1]
    assert (b[s + order:s + order + m] == 0).all() and b[s + order + m] == 1
    assert list(b) == recurrence(*POLYS[order], lane.dq_seed(order), n)
    for k in range(3):
        nb = lane.neighbour_bits(k, n, order)
        seed7 = lane.NEIGHBOUR_SEEDS[k]
        want = sum(int(x) << i for i, x in enumerate(lm.prbs7(order, seed7)))
        assert lane.NEIGHBOUR_SEEDS_BY_ORDER[order][k] == want
        assert list(nb) == recurrence(*POLYS[order], want, n)
        assert 0.35 < nb[lane.PREAMBLE_BITS:lane.PREAMBLE_BITS + lane.COMPARED_BITS].mean() < 0.65


def test_lane_streams_of_prbs7_are_the_ci_lanes():
    assert (lane.dq_bits(320, 7) == lm.prbs7(320, 0x7F)).all()
    for k, seed in enumerate((0x35, 0x4A, 0x19)):
        assert (lane.neighbour_bits(k, 336, 7) == lm.prbs7(336, seed)).all()
    assert lane.PRBS == 7                           # the default, as the CI lanes run
    with pytest.raises(ValueError):
        lane.dq_bits(10, 9)
    with pytest.raises(ValueError):
        lane.neighbour_bits(0, 10, 23)


@pytest.mark.parametrize("order", [15, 31])
def test_lane_compare_on_a_mode(order):
    sent = lane.dq_bits(320, order)
    compared = sent[lane.PREAMBLE_BITS:lane.PREAMBLE_BITS + lane.COMPARED_BITS]
    shift = 19
    rx = np.concatenate([np.zeros(shift, dtype=np.uint8), compared, np.zeros(5, dtype=np.uint8)])
    rx = rx.copy()
    for k in (shift + 3, shift + 100, shift + 250):   # three bits in error
        rx[k] ^= 1
    got = lm.align(compared, rx, lane.MAX_LATENCY_BITS)
    assert got[0] == shift and got[1] == 3
    # the pattern of another polynomial or seed is not matched
    other = lm.prbs(order, 320, lane.dq_seed(order) ^ 0x5)[lane.PREAMBLE_BITS:][:lane.COMPARED_BITS]
    _, err, nbits = lm.align(compared, np.concatenate([np.zeros(shift, dtype=np.uint8), other]),
                             lane.MAX_LATENCY_BITS)
    assert err > 0.1 * nbits


def test_parse_args():
    ci = {"channel": "long", "prbs": 7, "odt": 60, "pre_db": None}
    assert lane.parse_args([]) == ci
    assert lane.parse_args(["--prbs", "15"]) == dict(ci, prbs=15)
    assert lane.parse_args(["--channel", "short", "--prbs", "31"]) == dict(ci, channel="short", prbs=31)
    for bad in (["--prbs"], ["--prbs", "9"], ["--prbs", "15", "--prbs", "31"], ["--seed", "3"],
                ["--channel", "mid"], ["15"]):
        with pytest.raises(ValueError):
            lane.parse_args(bad)


def test_pattern_figures():
    f = lane.pattern_figures([0, 1, 1, 1, 0, 0, 1, 0])
    assert f == {"run_ones_max": 3, "run_zeros_max": 2, "ones_share": 0.5}
    f = lane.pattern_figures([1, 1, 0, 0, 0, 0, 1, 1])
    assert f["run_ones_max"] == 2 and f["run_zeros_max"] == 4
    with pytest.raises(ValueError):
        lane.pattern_figures([1])
    with pytest.raises(ValueError):
        lane.pattern_figures([0, 2, 1])


# ---- the ODT setting and the pre-cursor tap (--odt, --pre-db)

def test_parse_args_odt_and_pre():
    assert lane.parse_args(["--channel", "short", "--odt", "40"]) == \
        {"channel": "short", "prbs": 7, "odt": 40, "pre_db": None}
    assert lane.parse_args(["--pre-db", "best"])["pre_db"] == "best"
    assert lane.parse_args(["--pre-db", "3"])["pre_db"] == 3
    for bad in (["--odt", "50"], ["--odt", "40", "--odt", "60"], ["--pre-db", "0"],
                ["--pre-db", "7"], ["--pre-db", "most"], ["--pre_db", "2", "--pre-db", "3"]):
        with pytest.raises(ValueError):
            lane.parse_args(bad)


def test_odt_sel_and_the_neighbours_far_end(monkeypatch):
    assert lane.ODT_OHM == 60 and lane.odt_sel() == 0 and lane.neighbour_far_ohm() == 60
    assert lane.odt_sel(40) == 1
    with pytest.raises(ValueError):
        lane.odt_sel(50)
    monkeypatch.setattr(lane, "ODT_OHM", 40)
    assert lane.odt_sel() == 1 and lane.neighbour_far_ohm() == 40
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    _, _, text = lane.stimulus(48)
    for n in ("n1", "n2", "n3"):
        assert f"R{n}t {n}_far vtt 40\n" in text + "\n" and f"R{n}t {n}_far vtt 60" not in text
    monkeypatch.setattr(lane, "ODT_OHM", 45)
    with pytest.raises(ValueError):
        lane.neighbour_far_ohm()


def test_training_and_register_carry_the_odt_setting(tmp_path, monkeypatch):
    """take_choice writes the record's odt_sel into the register and the codes carry what the
    register gave; a 40 ohm record gives odt_sel 1 and ODT enables that differ from 60 ohm's."""
    import lanetrain
    import test_lanetrain as tl
    for sel in (1, 0):
        first, record = tl._first_training()
        record["plant"] = dict(record["plant"], settings=dict(record["plant"]["settings"], odt_sel=sel))
        try:
            c = lanetrain.take_choice(tmp_path / str(sel), "tt", "long",
                                      {"tap_pre_db": 0, "tap_post_db": 5, "vref_code": 30, "dly": 20}, record)
            assert c["odt_sel"] == sel and record["register"]["odt_sel"] == sel
            if sel:
                odt40 = c["enables"]["odt_en"]
            else:
                assert c["enables"]["odt_en"] != odt40
                assert sum(c["enables"]["odt_en"]) < sum(odt40)      # 40 ohm: more legs on
        finally:
            lane.TRAINED.pop(("tt", "long"), None)


def test_tap_units_take_the_codes_odt_setting(monkeypatch):
    import choose
    from logic import alu_run
    seen = []
    monkeypatch.setattr(alu_run, "alu_many", lambda cases: seen.extend(cases) or [None] * len(cases))
    codes = {"pu_code": 80, "pd_code": 80, "sel_post_bits": [3, 4], "vref_code": 32}
    with pytest.raises(Exception):
        choose.tap_units(dict(codes, odt_sel=1), [(0, 0)])     # the stand-in gives no enables
    assert seen[-1]["odt_sel"] == 1
    with pytest.raises(Exception):
        choose.tap_units(codes, [(0, 0)])
    assert seen[-1]["odt_sel"] == 0
    with pytest.raises(ValueError):
        choose.tap_units(dict(codes, odt_sel=2), [(0, 0)])


def test_pick_pre_takes_the_widest_then_the_tallest():
    a = {"eye_width_ui": 0.40, "eye_height_v": 0.050}
    b = {"eye_width_ui": 0.45, "eye_height_v": 0.040}
    assert lane.pick_pre({1: a, 3: b}) == 3 and lane.pick_pre({1: b, 3: a}) == 1
    c = {"eye_width_ui": 0.45, "eye_height_v": 0.045}
    assert lane.pick_pre({1: b, 3: c}) == 3 and lane.pick_pre({1: c, 3: b}) == 1
    assert lane.pick_pre({3: dict(b), 1: dict(b)}) == 1           # a tie: the lower setting
    with pytest.raises(ValueError):
        lane.pick_pre({})
    with pytest.raises(ValueError):
        lane.pick_pre({1: a, 2: {"eye_width_ui": float("nan"), "eye_height_v": 0.01}})
    with pytest.raises(ValueError):
        lane.pick_pre({1: {"eye_width_ui": 0.4}})


def test_pre_choice_tries_each_pre_setting_and_keeps_the_model_choice(monkeypatch):
    import choose
    units = {(q, p): {"pre_units": [0, 0.5, 0.5, 1, 1, 1.5, 2][q], "post_units": p * 0.5}
             for q in range(7) for p in range(7)}
    widths = {1: 0.30, 3: 0.36, 5: 0.33, 6: 0.20}
    calls = []

    def fake_choose(res, chan, crosstalk=True, pre_tap=True, cache=None, pre_db=None):
        calls.append(pre_db)
        return {"tap_pre_db": pre_db, "tap_post_db": 4 - (pre_db or 0) // 2, "eye_width_ui": widths[pre_db],
                "eye_height_v": 0.05, "pre_units": units[(pre_db, 0)]["pre_units"]}
    monkeypatch.setattr(choose, "choose", fake_choose)
    base = {"tap_pre_db": 0, "tap_post_db": 5, "eye_width_ui": 0.40, "eye_height_v": 0.06}
    c = lane.pre_choice({}, "long", base, {"alu": units}, "best", log=lambda m: None)
    assert calls == [1, 3, 5, 6]                 # 2 and 4 give the units of 1 and 3
    assert c["tap_pre_db"] == 3 and c["pre0"] is base
    assert c["pre_table"][5] == (2, 0.33, 0.05)
    f = lane.pre_figures(c)
    assert f["model_pre0_eye_width_ui"] == 0.40 and f["model_pre3_eye_width_ui"] == 0.36
    assert f["model_pre0_tap_post_db"] == 5 and f["model_eye_height_mv"] == pytest.approx(50.0)
    calls.clear()
    c = lane.pre_choice({}, "long", base, {"alu": units}, 5, log=lambda m: None)
    assert calls == [5] and c["tap_pre_db"] == 5
    assert lane.pre_figures(base) == {}


def test_choose_holds_the_asked_pre_setting(monkeypatch):
    """choose with pre_db offers that pre setting alone, the post ranked for it; an unknown setting
    fails."""
    import choose
    import stateye as se
    from test_crosstalk import _fake_run
    res = _fake_run()
    total, _ = se.code_units(res["codes"])
    monkeypatch.setattr(choose, "tap_units", lambda codes, settings: {
        (q, p): {"post_units": 0.5 * p, "pre_units": 0.5 * q, "post_share": 0, "pre_share": 0,
                 "enables": None} for q, p in settings})
    seen = []

    def fake_eye(res_, chan, units, crosstalk):
        seen.append(units)
        n, q = units
        return {"width_ui": 0.5 - abs(n - 2.0) * 0.05 - q * 0.02, "height_v": 0.01, "v_th": 0.5}
    monkeypatch.setattr(choose, "_tap_eye", fake_eye)
    res["timing"].update({"codes": [0, 15, 31], "ck_r": [10e-12, 40e-12, 70e-12],
                          "ck_f": [72e-12, 102e-12, 8e-12], "period": 125e-12})
    c = choose.choose(res, "long", crosstalk=False)
    assert (c["tap_pre_db"], c["tap_post_db"]) == (0, 4)
    seen.clear()
    c = choose.choose(res, "long", crosstalk=False, pre_db=2)
    assert {q for _, q in seen} == {1.0} and (c["tap_pre_db"], c["tap_post_db"]) == (2, 4)
    with pytest.raises(ValueError):
        choose.choose(res, "long", crosstalk=False, pre_db=9)


def test_neighbour_source_carries_the_pre_tap(tmp_path, monkeypatch):
    """With a pre tap the neighbour's source has the pre units' step (the post tap's per-unit edge
    the other way) one UI before the main edge, the main edge n_pre units smaller, and it starts at
    VDD (n + n_pre) / U; without the run's dpre timing it fails."""
    import model_bench as mb
    from test_crosstalk import _table_run
    rd = _table_run(tmp_path)
    out = tmp_path / "lane_neighbours.toml"
    mb.launch_table(out, "runs: a test", (0, 0), [rd])
    monkeypatch.setattr(lane, "NEIGHBOUR_TABLE", out)
    fixed = lane.fixed_codes("tt", "long")
    codes = dict(fixed, pu_code=80, pd_code=80, sel_post_bits=[3, 4], sel_pre_bits=[5])
    monkeypatch.setitem(lane.TRAINED, ("tt", "long"), codes)
    assert lane.pre_units_of(codes) == 2.0
    bits = np.zeros(40, dtype=np.uint8)
    bits[10:] = 1
    vdd = 0.7
    with pytest.raises(ValueError, match="dpre"):
        lane.neighbour_source(bits, "tt", "n1", 0.0, 4e-9, vdd)
    monkeypatch.setitem(lane.PRE_OFFSETS, ("tt", "long"),
                        {k: 0.0 for k in ("even_rise", "even_fall", "odd_rise", "odd_fall")})
    t, v = lane.neighbour_source(bits, "tt", "n1", 0.0, 4e-9, vdd)
    total, n = lane.code_units_of(codes)
    assert (total, n) == (20.0, 4.0)
    assert v[0] == pytest.approx(vdd * (4 + 2) / 20, abs=1e-6)
    t_main = 300e-12 + 10 * lane.UI
    before = np.interp(t_main - lane.UI + 40e-12, t, v)      # the pre step: 2 units down
    mid = np.interp(t_main + 40e-12, t, v)                    # then the main edge: 14 units up
    late = np.interp(t_main + 2 * lane.UI, t, v)              # then the post step: 4 units down
    assert v[0] - before == pytest.approx(2 * 0.035, rel=0.02)
    assert mid - before == pytest.approx(14 * 0.035, rel=0.01)
    assert mid - late == pytest.approx(4 * 0.035, rel=0.02)


# ---- main in a mode, on the stand-ins of tests/test_lane.py's main test

def _main_stand_ins(tmp_path, monkeypatch, trained, choice, model_res):
    import lanetrain
    import stateye
    for k, v in (("SIGNOFF_HEADER", str(tmp_path / "h.sp")), ("SIGNOFF_NETLIST", str(tmp_path / "n.sp")),
                 ("SIGNOFF_DIR", str(tmp_path / "run")), ("SIGNOFF_CORNER", "tt"), ("SIGNOFF_VDD", "0.7"),
                 ("SIGNOFF_WIRE_FF", "0.15")):
        monkeypatch.setenv(k, v)
    for g in ("CHANNEL", "PRBS", "ODT_OHM", "PRE_DB"):
        monkeypatch.setattr(lane, g, getattr(lane, g))        # restored after the test
    monkeypatch.setattr(lane, "CHOSEN_SKEWS", {})
    monkeypatch.setattr(lane, "PRE_OFFSETS", {})
    record = {"aperture_s": 5.5e-12, "aperture_rise_s": 4.0e-12, "aperture_fall_s": 7.0e-12,
              "pu_code": 80, "pd_code": 81, "trim_r": -3, "trim_f": 4, "raw_offset_r_mv": 20.0,
              "raw_offset_f_mv": -25.0, "zq_cmp_offset_mv": -10.8, "train_cycles": 3119,
              "trained": ["zq"], "fixed": []}
    monkeypatch.setattr(lanetrain, "train_lane", lambda *a, **k: ({}, record))
    monkeypatch.setattr(lanetrain, "take_choice", lambda *a, **k: trained)
    monkeypatch.setattr(lanetrain, "copies", lambda text: ({}, None))
    (tmp_path / "n.sp").write_text("* netlist\n")
    monkeypatch.setattr(lane, "run_model", lambda *a, **k: (model_res, choice))
    monkeypatch.setattr(lane, "codes", lambda corner=None, channel=None: trained)
    sent = lane.dq_bits(320, 31)
    monkeypatch.setattr(lane, "stimulus", lambda n: (sent, 2e-8, "* stim"))
    monkeypatch.setattr(lane, "deck", lambda *a: ("* deck", 4358, 2678))
    monkeypatch.setattr(lane, "run_ngspice", lambda run_dir: (100.0, 5000))

    def measure(run_dir, sent_, tstop, aperture):
        measure.strobes = np.array([1e-9, 2e-9])
        return {"errors": 0, "bits": 256, "eye_mv": 100.0}
    monkeypatch.setattr(lane, "measure", measure)
    monkeypatch.setattr(stateye, "lane_model_eye", lambda *a, **kw: {"eye": 0.095})


CHOICE = {"tap_pre_db": 0, "tap_post_db": 4, "vref_code": 33, "dly": 41, "worst_skews_ps": (-10, 10),
          "post_units": 4, "pre_units": 0, "eye_width_ui": 0.577, "eye_height_v": 0.08}


def test_main_in_the_odt40_mode_needs_the_registers_setting(tmp_path, monkeypatch, capsys):
    trained = dict(lane.fixed_codes("tt", "short"), vref_code=33, dly=41, tap_pre_db=0, tap_post_db=4)
    _main_stand_ins(tmp_path, monkeypatch, trained, CHOICE, {"cost": {"data_short": {"cpu_s": 1.0}}})
    with pytest.raises(SystemExit, match="odt_sel None"):
        lane.main(["lane.py", "--channel", "short", "--odt", "40"])
    trained["odt_sel"] = 0
    with pytest.raises(SystemExit, match="odt_sel 0 for 40 ohm"):
        lane.main(["lane.py", "--channel", "short", "--odt", "40"])
    trained["odt_sel"] = 1
    capsys.readouterr()
    lane.main(["lane.py", "--channel", "short", "--odt", "40", "--prbs", "31"])
    out = capsys.readouterr().out
    assert "odt_sel = 1" in out and "prbs = 31" in out and "run_ones_max = 31" in out
    assert "serves the rows (none)" in out and "40 ohm ODT (odt_sel 1)" in out


def test_main_in_the_pre_mode_prints_both_eyes_and_times_the_neighbours_pre_path(tmp_path, monkeypatch,
                                                                                capsys):
    trained = dict(lane.fixed_codes("tt", "long"), vref_code=33, dly=41, tap_pre_db=3, tap_post_db=4,
                   sel_pre_bits=[5])
    base = dict(CHOICE, eye_width_ui=0.60)
    choice = dict(CHOICE, tap_pre_db=3, pre_units=2.0, eye_width_ui=0.55, eye_height_v=0.07,
                  pre0=base, pre_table={1: (4, 0.50, 0.06), 3: (4, 0.55, 0.07)})
    offs = {"even_rise": 1e-12, "even_fall": 2e-12, "odd_rise": 3e-12, "odd_fall": 4e-12, "spread": 9e-12}
    res = {"cost": {"data_long": {"cpu_s": 1.0}}, "timing": {"offsets": {"dpre": offs}}}
    _main_stand_ins(tmp_path, monkeypatch, trained, choice, res)
    lane.main(["lane.py", "--pre-db", "best"])
    out = capsys.readouterr().out
    assert "model_pre0_eye_width_ui = 0.6" in out and "model_pre3_eye_width_ui = 0.55" in out
    assert "model_pre1_eye_height_mv = 60" in out and "tap_pre_db = 3" in out
    assert lane.PRE_OFFSETS[("tt", "long")] == {k: v for k, v in offs.items() if k != "spread"}
    del res["timing"]
    with pytest.raises(SystemExit, match="dpre"):
        lane.main(["lane.py", "--pre-db", "best"])


def test_the_timing_run_keeps_prbs7_in_every_mode(monkeypatch):
    """The model's timing run reads every kind of cursor-input crossing from PRBS7 (a PRBS15 or
    PRBS31 window from the longest run lacks some early on): its stimulus asks for PRBS7 whatever
    the run's pattern, and the lane's own stimulus follows the run's."""
    import blocks
    monkeypatch.setattr(lane, "PRBS", 31)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    sent31, _, _ = lane.stimulus(48)
    sent7, _, _ = lane.stimulus(48, order=7)
    assert (sent31 == lane.dq_bits(48, 31)).all() and (sent7 == lm.prbs7(48, 0x7F)).all()
    asked = []

    class Stop(Exception):
        pass

    def recorder(nbits, order=None):
        asked.append(order)
        raise Stop
    monkeypatch.setattr(lane, "stimulus", recorder)
    with pytest.raises(Stop):
        blocks.timing_deck("tt", "h.sp", "n.sp", 0.7, "long")
    assert asked == [7]
