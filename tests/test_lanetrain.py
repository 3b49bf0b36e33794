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


def test_rx_dq_with_copies_points_each_slicer_at_its_own_copy():
    text = (ROOT / "spice" / "rx_dq.sp").read_text()
    out = lanetrain.rx_dq_with_copies(text)
    calls = {ln.split()[0]: ln.split()[-1] for ln in out.splitlines() if ln.startswith(("xsr ", "xsf "))}
    assert calls == {"xsr": "sa_slicer_r", "xsf": "sa_slicer_f"}
    # nothing else changed
    assert [ln for ln in out.splitlines() if not ln.startswith(("xsr ", "xsf "))] == \
        [ln for ln in text.splitlines() if not ln.startswith(("xsr ", "xsf "))]


def test_rx_dq_with_copies_fails_when_a_slicer_call_is_missing():
    text = "\n".join(ln for ln in (ROOT / "spice" / "rx_dq.sp").read_text().splitlines()
                     if not ln.startswith("xsf "))
    with pytest.raises(ValueError):
        lanetrain.rx_dq_with_copies(text)


def test_slicer_plant_adds_each_raw_offset_to_the_transfer():
    import slicer_bench
    codes = slicer_bench.NOM_CODES
    nominal = [2.0 - 3.0 * c for c in codes]          # a linear trim of -3 mV a code, 2 mV at code 0
    plant = lanetrain.slicer_plant(nominal, 10.0, -20.0)
    r, f = plant["r_offset_mv"], plant["f_offset_mv"]
    assert len(r) == len(f) == 63
    assert r[31] == pytest.approx(10.0) and f[31] == pytest.approx(-20.0)     # code 0: the raw offsets
    assert r[31 + 5] == pytest.approx(10.0 - 15.0) and f[31 - 7] == pytest.approx(-20.0 + 21.0)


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
