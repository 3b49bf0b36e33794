"""Known-answer tests of the trainer (logic/run.py): the sequencer RTL in Verilator around plants whose
answers are worked out here by hand, the unreachable references, a slicer offset beyond the trim's
range, both trim polarities, and plants that must be refused."""
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from logic import run  # noqa: E402

# A replica of 1/k: R(k) = 19200 / k ohm, exactly 240 ohm at code 80 (the lane's 40 ohm code, a sixth
# of the replica's conductance); code 0 has every leg off.
K240 = 19200.0


def replica(scale=1.0, num=K240):
    return [1e9] + [scale * num / k for k in range(1, 128)]


def slicer(raw_mv, step_mv):
    """Offset at trim t = -31..31: raw + step * t (step < 0: the opposite polarity)."""
    return [raw_mv + step_mv * t for t in range(-31, 32)]


def plant(pu, pd, r, f, ref=240.0, off=0.0):
    return {"zq": {"ref_ohm": ref, "pu_rep_ohm": pu, "pd_rep_ohm": pd, "cmp_offset_mv": off},
            "vddq": 0.7, "slicer": {"r_offset_mv": r, "f_offset_mv": f}}


def test_known_answer():
    # Pull-up: R(80) = 240 exactly is not too strong (the comparator needs the pad above VDDQ/2),
    # R(81) = 237.0 is: the strongest code not too strong is 80. Pull-down of 1.02 x the pull-up:
    # R_pd(81) = 241.8 > 240 (too weak), R_pd(82) = 238.8: the result is 81.
    # Rising slicer: 5 + 2.5 t, q = 1 below zero up to t = -3; the first trim past the crossing from
    # t = -31 is -2 (offset 0). Falling slicer, opposite polarity: -40 - 2.5 t, q = 0 up to t = -16
    # (offset 0), q = 1 from t = -15 (offset -2.5): -15.
    res = run.train(plant(replica(), replica(1.02), slicer(5.0, 2.5), slicer(-40.0, -2.5)))
    assert res["done"] is True and res["error"] == 0
    assert (res["pu_code"], res["pd_code"], res["trim_r"], res["trim_f"]) == (80, 81, -2, -15)
    c = res["cycles"]
    assert c["zq_pu"] > 0 and c["zq_pd"] > 0 and c["trim"] > 0
    assert c["total"] >= c["zq_pu"] + c["zq_pd"] + c["trim"]
    # 9 decisions in each of a ZQ search's two passes, 8 in each trim, each settle + votes + 1 clocks
    # (a ZQ decision's settle 128 clocks, a trim decision's 32), and one clock more after each decision
    # inside the interval (rtl/seq.sv's S_STEP: 7 a ZQ pass, 6 a trim).
    per = run.SETTLE_CYCLES + run.VOTES + 1
    per_trim = run.TRIM_SETTLE_CYCLES + run.VOTES + 1
    assert (per, per_trim) == (144, 48)
    assert c["zq_pu"] == 18 * per + 14 and c["zq_pd"] == 18 * per + 14 and c["trim"] == 16 * per_trim + 12
    assert res["clk_hz"] == 1e9


def test_crossing_between_codes_and_offset():
    # Crossing between codes 63 and 64 (R(63) = 241.3, R(64) = 237.5 for num = 15200); a +20 mV
    # comparator offset moves the first pass's threshold up: zq_hi needs 240 / (R + 240) > 0.5 + 0.02
    # / 0.7, i.e. R < 212.0 ohm: R(71) = 214.1, R(72) = 211.1: that pass ends on 71. The second pass
    # (inputs exchanged, decision inverted) is too strong where 240 / (R + 240) >= 0.5 - 0.02 / 0.7, R
    # <= 269.1 ohm: R(56) = 271.4, R(57) = 266.7: it ends on 56. The mean, rounded up: 64, within a
    # code of 63, the answer without offset; -20 mV gives the two passes the other way round.
    pu = replica(num=15200.0)
    r = slicer(0.0, 2.5)
    assert run.train(plant(pu, replica(num=15200.0), r, r))["pu_code"] == 63
    for off in (20.0, -20.0):
        res = run.train(plant(pu, replica(num=15200.0), r, r, off=off))
        assert res["pu_code"] == 64 and res["error"] == 0


def test_pull_down_follows_pull_up():
    # The pull-down is matched to the pull-up at the code found, not to the reference: with the
    # pull-up at 80 (240 ohm) and R_pd(k) = 28800 / k, R_pd > 240 up to k = 119 and 240 at 120, a tie:
    # the first pass ends on 119 (node at VDDQ/2 is not too weak), the second on 120 (its inverted
    # decision calls the tie too weak), and the mean rounds up to 120.
    res = run.train(plant(replica(), replica(num=28800.0), slicer(0, 2.5), slicer(0, 2.5)))
    assert res["error"] == 0 and (res["pu_code"], res["pd_code"]) == (80, 120)


def test_trim_ends_of_range_and_polarities():
    # Offsets of +75 mV and -75 mV with 2.5 mV steps: crossings at t = -30 and t = +30.
    # Rising, +2.5 / t from +75: q = 1 (below zero) for t < -30, 0 at -30 (offset 0): -30.
    # Falling, -2.5 / t from +75: q = 0 up to t = 30 (offset 0), 1 at 31: 31.
    res = run.train(plant(replica(), replica(), slicer(75.0, 2.5), slicer(75.0, -2.5)))
    assert res["error"] == 0 and (res["trim_r"], res["trim_f"]) == (-30, 31)


@pytest.mark.parametrize("ref, err", [(20.0, 1), (10000.0, 2)])
def test_unreachable_reference(ref, err):
    # 20 ohm: R(127) = 151 ohm is still weaker (zq_hi stays 0): error 1. 10 kohm against a replica of
    # R(k) = 1920 / k: code 1 (1920 ohm) is already too strong, the crossing is at code 0: error 2.
    pu = replica() if ref < 240 else replica(num=1920.0)
    res = run.train(plant(pu, replica(), slicer(0, 2.5), slicer(0, 2.5), ref=ref))
    assert res["done"] is False and res["error"] == err
    # The codes stay at their safe reset values and the trims at 0.
    assert (res["pu_code"], res["pd_code"], res["trim_r"], res["trim_f"]) == (80, 80, 0, 0)
    assert res["cycles"]["zq_pd"] == 0 and res["cycles"]["trim"] == 0


def test_pull_down_unreachable_keeps_pull_up():
    # The pull-down is too weak at every code (R_pd(127) = 302 ohm > 240): error 3; the pull-up is
    # good (80) and stays, the pull-down keeps its safe value.
    res = run.train(plant(replica(), replica(num=38400.0), slicer(0, 2.5), slicer(0, 2.5)))
    assert res["error"] == 3 and res["done"] is False
    assert (res["pu_code"], res["pd_code"]) == (80, 80)


def test_trim_out_of_range():
    # +100 mV with 2.5 mV steps: q = 0 at both ends (offset +22.5 at t = -31): error 8, trims stay 0.
    res = run.train(plant(replica(), replica(), slicer(100.0, 2.5), slicer(0.0, 2.5)))
    assert res["error"] == 8 and res["done"] is False
    assert (res["trim_r"], res["trim_f"]) == (0, 0)
    # The ZQ codes were found before the trim and are kept: a pull-down equal to the pull-up is above
    # R_pu(80) = 240 ohm up to code 79 and equal at 80, a tie: the passes end on 79 and 80, the mean
    # rounded up is 80.
    assert (res["pu_code"], res["pd_code"]) == (80, 80)
    # The falling slicer beyond range the other way (-100 mV, opposite polarity: q = 1 at both ends):
    # error 9, and the rising slicer's trim found before it is kept: 3 + 2.5 t is below zero up to
    # t = -2 and +0.5 mV at t = -1, the result.
    res = run.train(plant(replica(), replica(), slicer(3.0, 2.5), slicer(-100.0, -2.5)))
    assert res["error"] == 9 and (res["trim_r"], res["trim_f"]) == (-1, 0)


@pytest.mark.parametrize("edit", [
    lambda p: p["zq"].pop("pu_rep_ohm"),
    lambda p: p["zq"].__setitem__("pd_rep_ohm", replica()[:127]),
    lambda p: p["slicer"]["r_offset_mv"].__setitem__(3, float("nan")),
    lambda p: p["zq"]["pu_rep_ohm"].__setitem__(5, -1.0),
    lambda p: p.__setitem__("vddq", "0.7 V"),
    lambda p: p.__setitem__("settings", {"tap_post": 7}),
])
def test_garbled_plant_raises(edit):
    p = plant(replica(), replica(), slicer(0, 2.5), slicer(0, 2.5))
    edit(p)
    with pytest.raises(ValueError):
        run.train(p)


def test_parse_result_refuses_garbage():
    with pytest.raises(RuntimeError):
        run.parse_result("finished = 1\npu_code = x\n")
    with pytest.raises(RuntimeError):
        run.parse_result("finished = 1\n")


def test_parameters_are_the_rtl_defaults():
    text = (ROOT / "rtl" / "seq.sv").read_text()
    for name in ("SETTLE_CYCLES", "TRIM_SETTLE_CYCLES", "VOTES"):
        m = re.search(rf"parameter int unsigned {name}\s*=\s*(\d+)", text)
        assert m and int(m.group(1)) == getattr(run, name)
    m = re.search(r"parameter int unsigned TIMEOUT_CYCLES\s*=\s*16 \* \(SETTLE_CYCLES \+ VOTES \+ 4\)", text)
    assert m and run.TIMEOUT_CYCLES == 16 * (run.SETTLE_CYCLES + run.VOTES + 4)


def test_byte_training_cycles():
    # The byte's seq (LANES = 8, NCH = 9) on the known-answer plant: the ZQ searches (4 passes of 9
    # decisions of SETTLE_CYCLES + VOTES + 1 = 144 clocks) as the one lane's, the ALU step over 9
    # channels where the one lane's build has 1 (a channel's run: 1 + 26 ALU_MC clocks of the alu and
    # its load), then 8 lanes' two trims of 8 decisions of TRIM_SETTLE_CYCLES + VOTES + 1 = 48 clocks,
    # one clock more after each decision inside the interval (7 a ZQ pass, 6 a trim), and the start
    # edge: 36 decisions of 144 clocks and 28 more, 128 of 48 and 96 more, 9 channels of 132 and 3
    # clocks: 12643 clocks (12.6 us at 1 GHz); the one lane's 36 and 16 decisions, 28 and 12 more and
    # one channel: 6127.
    p = plant(replica(), replica(1.02), slicer(5.0, 2.5), slicer(-40.0, -2.5))
    per = run.SETTLE_CYCLES + run.VOTES + 1
    per_trim = run.TRIM_SETTLE_CYCLES + run.VOTES + 1
    lane = run.train(p)
    channel = lane["cycles"]["total"] - 36 * per - 28 - 16 * per_trim - 12 - 3
    assert channel == 1 + 26 * 5 + 1 == 132
    assert lane["cycles"]["total"] == 36 * per + 28 + 16 * per_trim + 12 + 3 + channel == 6127
    byte = run.byte_train_cycles(p)
    assert byte == 36 * per + 28 + 8 * (16 * per_trim + 12) + 3 + run.BYTE_CHANNELS * channel == 12643
    assert byte - lane["cycles"]["total"] == 7 * lane["cycles"]["trim"] + 8 * channel
    # the byte's lane 0 ends on the one lane's codes
    res8 = run.train(p, lanes=run.BYTE_LANES)
    assert (res8["pu_code"], res8["pd_code"], res8["trim_r"], res8["trim_f"]) == \
        (lane["pu_code"], lane["pd_code"], lane["trim_r"], lane["trim_f"])


def noisy(p, noise_mv, seed=1):
    p["slicer"]["noise_mv"] = noise_mv
    p["slicer"]["seed"] = seed
    return p


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_trim_keeps_the_nearer_code(seed):
    # 3 mV steps with the crossing between t = -2 and t = -1. Rising slicer (q = 1 below zero from
    # t = -31): 5.7 + 3 t is -0.3 mV at -2 and +2.7 at -1, the nearer below the crossing; 3.3 + 3 t is
    # -2.7 at -2 and +0.3 at -1, the nearer above it. Falling slicer, the opposite polarity (q = 0 from
    # t = -31): -5.7 - 3 t is +0.3 at -2 and -2.7 at -1 (nearer below), -3.3 - 3 t is +2.7 and -0.3
    # (nearer above). With 2 mV rms of noise on every decision the vote counts at the last pair put
    # 0.3 mV from zero at 7 to 8 of 15 ones and 2.7 mV at 1 of 15 (or 14): the nearer code is kept,
    # below or above. Without noise both counts are 0 and 15, which cannot tell: the first code past
    # the crossing, -1, in both cases.
    below = plant(replica(), replica(), slicer(5.7, 3.0), slicer(-5.7, -3.0))
    above = plant(replica(), replica(), slicer(3.3, 3.0), slicer(-3.3, -3.0))
    rb = run.train(noisy(below, 2.0, seed))
    ra = run.train(noisy(above, 2.0, seed))
    assert rb["error"] == 0 and ra["error"] == 0
    assert (rb["trim_r"], rb["trim_f"]) == (-2, -2)
    assert (ra["trim_r"], ra["trim_f"]) == (-1, -1)
    if seed == 1:
        r0 = run.train(plant(replica(), replica(), slicer(5.7, 3.0), slicer(-5.7, -3.0)))
        r1 = run.train(plant(replica(), replica(), slicer(3.3, 3.0), slicer(-3.3, -3.0)))
        assert (r0["trim_r"], r0["trim_f"], r1["trim_r"], r1["trim_f"]) == (-1, -1, -1, -1)


def test_noise_is_seeded_and_checked(tmp_path):
    # the same plant and seed give the same trims (and the same plant file); a negative noise or a
    # seed that is not an integer is refused
    p = noisy(plant(replica(), replica(), slicer(4.5, 3.0), slicer(-4.5, -3.0)), 2.0, 7)
    a = run.train(p, workdir=tmp_path / "a")
    b = run.train(p, workdir=tmp_path / "b")
    assert (a["trim_r"], a["trim_f"]) == (b["trim_r"], b["trim_f"])
    assert (tmp_path / "a" / "plant.txt").read_text() == (tmp_path / "b" / "plant.txt").read_text()
    assert "slicer_noise_mv 2.0\nnoise_seed 7\n" in (tmp_path / "a" / "plant.txt").read_text()
    for bad in ({"noise_mv": -1.0}, {"noise_mv": float("nan")}, {"seed": 1.5}, {"seed": -1}):
        q = plant(replica(), replica(), slicer(0, 2.5), slicer(0, 2.5))
        q["slicer"].update(bad)
        with pytest.raises(ValueError):
            run.train(q)


def test_byte_training_cycles_fails_on_a_failed_training_or_a_garbled_plant():
    with pytest.raises(RuntimeError, match="error 1"):
        run.byte_train_cycles(plant(replica(), replica(), slicer(0, 2.5), slicer(0, 2.5), ref=20.0))
    p = plant(replica(), replica(), slicer(0, 2.5), slicer(0, 2.5))
    p["zq"].pop("pd_rep_ohm")
    with pytest.raises(ValueError):
        run.byte_train_cycles(p)
