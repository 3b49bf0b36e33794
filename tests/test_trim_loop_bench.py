"""Known answers for the trim_loop bench's readers (benches/trim_loop.py) and its case's labels
(tb/test_trim_loop.py): the byte's wiring of each lane's rx_dq pins, the lanes' pin levels, the decision
deck's pins and reads, the decision parser. No simulator is run."""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT / "benches"))
import trim_loop as tl  # noqa: E402
import zq_bench  # noqa: E402
import zq_loop  # noqa: E402

PINS = (["pad"] + [f"odt_en{b}" for b in range(3)] + [f"trim_r{b}" for b in range(2)] + ["trim_cal"]
        + ["ck_r", "ck_f", "q_r", "q_f", "vdd", "vddq", "vss"])
PORTS = {"odt_en": ("output", 3 * 9), "trim_r": ("output", 2 * 2), "trim_f": ("output", 2 * 2),
         "trim_cal": ("output", 1), "q_r": ("input", 2), "q_f": ("input", 2)}


def test_families_take_a_whole_numbered_run_only():
    assert tl.families(["a0", "a1", "a2", "b1", "c", "c0"]) == {"a": 3}


def test_wire_gives_each_lane_its_share_and_shares_a_one_bit_port():
    wiring, unconnected = tl.wire(PINS, PORTS, lanes=2)
    assert wiring[0]["odt_en2"] == ("odt_en", 2) and wiring[1]["odt_en0"] == ("odt_en", 3)
    assert wiring[1]["trim_r1"] == ("trim_r", 3) and wiring[0]["trim_r0"] == ("trim_r", 0)
    assert wiring[0]["trim_cal"] == ("trim_cal", None) and wiring[1]["trim_cal"] == ("trim_cal", None)
    assert wiring[1]["q_r"] == ("q_r", 1) and wiring[0]["q_f"] == ("q_f", 0)
    # no trim_f pins: every line of byte_top's trim_f is unconnected, lane by lane
    assert unconnected == ["trim_f[0]", "trim_f[1]", "trim_f[2]", "trim_f[3]"]


def test_wire_counts_a_missing_trim_cal_pin_and_a_pin_with_no_port():
    pins = [p for p in PINS if p != "trim_cal"] + [f"trim_f{b}" for b in range(2)] + ["extra"]
    _, unconnected = tl.wire(pins, PORTS, lanes=2)
    assert unconnected == ["pin extra", "trim_cal"]


@pytest.mark.parametrize("ports, match", [
    ({**PORTS, "q_r": ("output", 2)}, "where an input is due"),
    ({**PORTS, "trim_cal": ("input", 1)}, "where an output is due"),
    ({**PORTS, "odt_en": ("output", 5)}, "too few"),
    ({k: v for k, v in PORTS.items() if k != "q_f"}, "decision q_f"),
])
def test_wire_fails_on_a_wrong_direction_a_narrow_port_or_a_missing_decision(ports, match):
    pins = PINS + [f"trim_f{b}" for b in range(2)]
    with pytest.raises(ValueError, match=match):
        tl.wire(pins, ports, lanes=2)


def test_the_shipped_receiver_is_wired_to_byte_top():
    wiring, unconnected = tl.wire(tl.level_pins(), zq_loop.rtl_ports(tl.BYTE_TOP.read_text()))
    assert unconnected == []
    assert wiring[7]["trim_f5"] == ("trim_f", 47) and wiring[3]["vref_code0"] == ("vref_code", 18)
    assert wiring[5]["odt_en17"] == ("odt_en", 5 * 18 + 17) and wiring[7]["q_f"] == ("q_f", 7)
    assert wiring[6]["trim_cal"] == ("trim_cal", None)


def test_lane_levels_take_each_bit_and_hold_the_unconnected_low():
    wiring, _ = tl.wire(PINS + [f"trim_f{b}" for b in range(2)], PORTS, lanes=2)
    ports = {"odt_en": 0b101_000, "trim_r": 0b1000, "trim_f": 0b0001, "trim_cal": 1}
    lv = tl.lane_levels(ports, wiring[1], ["spare"])
    assert lv == {"odt_en0": 1, "odt_en1": 0, "odt_en2": 1, "trim_r0": 0, "trim_r1": 1, "trim_f0": 0,
                  "trim_f1": 0, "trim_cal": 1, "spare": 0}
    assert tl.lane_levels(ports, wiring[0], [])["trim_f0"] == 1


def test_lane_tags_keep_the_lane_benchs_draws_on_lane_0():
    assert tl.lane_tags(0) == ("r", "f") and tl.lane_tags(5) == ("r5", "f5")
    with pytest.raises(ValueError):
        tl.lane_tags(8)


def test_read_times_put_the_falling_slicer_half_a_period_later():
    r, f = tl.read_times_ps("r"), tl.read_times_ps("f")
    assert len(r) == tl.DEC_READS and [b - a for a, b in zip(r, f)] == [62.5] * tl.DEC_READS
    assert r[0] == tl.RAMP_SETTLE_PS + tl.DEC_SKIP * 125.0 + tl.DEC_READ_PS
    assert r[1] - r[0] == 125.0


def test_vref_level_at_codes_32_and_63():
    pins = {f"vref_code{b}": 0 for b in range(6)}
    pins["vref_code5"] = 1
    assert tl.vref_level(pins, 0.7) == pytest.approx(0.49)
    assert tl.vref_level({f"vref_code{b}": 1 for b in range(6)}, 0.7) == pytest.approx(0.7 * 143 / 160)


def _pins():
    pins = {p: 0 for p in tl.logic_pins(tl.level_pins()) if p not in tl.DECISION_PINS}
    pins["vref_code5"] = 1
    return pins


def test_lane_deck_drives_every_input_and_reads_both_slicers(tmp_path):
    level = tmp_path / "rx.sp"
    level.write_text(tl.LEVEL_SP.read_text())
    pins = _pins()
    pins["trim_r0"] = 1
    text = tl.lane_deck("h.spice", "n.spice", "* copies", level, pins, 0.7, "t")
    for p in pins:
        assert f"xb_{p} s_{p} {p} vdd 0 ctl_inv mo=1" in text
    assert "vs_trim_r0 s_trim_r0 0 {0}" in text and "vs_trim_r1 s_trim_r1 0 {vdd}" in text
    assert ".ic v(xrx.vref)=0.49 v(pad)=0.7" in text
    assert text.count("TRREAD r ") == tl.DEC_READS and text.count("TRREAD f ") == tl.DEC_READS
    assert "xrx pad " in text and text.rstrip().endswith(".end")


@pytest.mark.parametrize("change", ["drop", "extra", "value"])
def test_lane_deck_refuses_pins_that_are_not_the_levels_inputs(tmp_path, change):
    level = tmp_path / "rx.sp"
    level.write_text(tl.LEVEL_SP.read_text())
    pins = _pins()
    if change == "drop":
        pins.pop("trim_f3")
    elif change == "extra":
        pins["bogus"] = 0
    else:
        pins["trim_f3"] = 2
    with pytest.raises(ValueError):
        tl.lane_deck("h", "n", "", level, pins, 0.7)


def _log(r, f, end=True):
    lines = [f"TRREAD r {k} {v}" for k, v in enumerate(r)] + [f"TRREAD f {k} {v}" for k, v in enumerate(f)]
    return "\n".join(lines + (["TRIM_DEC_DONE"] if end else []))


def test_parse_decision_takes_the_majority_of_each_slicer():
    q, reads, u = tl.parse_decision(_log([0.7, 0.0, 0.69], [0.01, 0.0, 0.7]), 0.7)
    assert q == {"q_r": 1, "q_f": 0} and u == 0
    assert reads["r"] == [0.7, 0.0, 0.69]
    q, _, _ = tl.parse_decision(_log([0.0, 0.0, 0.7], [0.7, 0.7, 0.0]), 0.7)
    assert q == {"q_r": 0, "q_f": 1}


def test_parse_decision_takes_a_metastable_read_by_half_vdd_and_counts_it():
    q, _, u = tl.parse_decision(_log([0.7, 0.36, 0.0], [0.0, 0.3, 0.0]), 0.7)
    assert q == {"q_r": 1, "q_f": 0} and u == 2


@pytest.mark.parametrize("text, match", [
    (_log([0.7] * 3, [0.0] * 3, end=False), "end line"),
    (_log([0.7] * 2, [0.0] * 3), "reads of q_r"),
    (_log([0.7] * 3, [0.0] * 3) + "\nTRREAD f 1 0.0", "twice"),
    (_log([0.7] * 3, [0.0] * 3).replace("TRREAD f 2 0.0", "TRREAD f 2 "), "does not parse"),
    (_log([0.7] * 3, [0.0, 0.0, float("nan")]), "not a voltage"),
])
def test_parse_decision_fails_on_a_missing_or_garbled_read(text, match):
    with pytest.raises(zq_bench.SearchError, match=match):
        tl.parse_decision(text, 0.7)


def test_trim_value_reads_sign_and_magnitude():
    assert tl.trim_value(0b100101) == -5 and tl.trim_value(0b000101) == 5 and tl.trim_value(0) == 0


def test_the_case_limit_covers_every_phase_at_its_watchdog():
    assert tl.MAX_CLOCKS > 4 * 16 * 147 + 9 * 132 + 16 * 16 * 55
