"""Short tests of the lane bench's own code: the hybrid side code and the code nets it ties."""
import pytest

import lane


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
