"""Known answers for the zq_loop bench's readers (benches/zq_loop.py) and its case's pin levels
(tb/test_zq_loop.py): byte_top's port list, the byte's wiring of the zq level's pins, the found codes
against the replica table. No simulator is run."""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT / "benches"))
import test_zq_loop as tzl  # noqa: E402
import zq_bench  # noqa: E402
import zq_loop as zl  # noqa: E402

MODULE = """// a header comment (a, b)
module top #(parameter int N = 2) (
    input  logic           clk,   // a comment, with a comma
    output logic [6:0]     code,
    output logic           sel,
    input  logic           hi,
    output logic           clk1
);
endmodule
"""


def test_rtl_ports_reads_directions_and_widths():
    ports = zl.rtl_ports(MODULE, "top")
    assert ports == {"clk": ("input", 1), "code": ("output", 7), "sel": ("output", 1), "hi": ("input", 1),
                     "clk1": ("output", 1)}


def test_rtl_ports_of_byte_top():
    ports = zl.rtl_ports(zl.BYTE_TOP.read_text())
    assert ports["zq_hi"] == ("input", 1) and ports["zq_sel"] == ("output", 1) and ports["clk1"] == ("output", 1)
    assert ports["pu_en"] == ("output", 162) and ports["addr"] == ("input", 8)


@pytest.mark.parametrize("text, match", [
    (MODULE.replace("module top", "module other"), "no module top"),
    (MODULE.replace("output logic [6:0]     code", "output wire [6:0] code"), "does not parse"),
    (MODULE.replace("[6:0]", "[6:1]"), r"\[N:0\]"),
    (MODULE.replace("sel,", "code,"), "twice"),
])
def test_rtl_ports_fails_on_a_header_it_cannot_read(text, match):
    with pytest.raises(ValueError, match=match):
        zl.rtl_ports(text, "top")


PORTS = {"clk1": ("output", 1), "zq_sel": ("output", 1), "zq_swap": ("output", 1), "zq_code": ("output", 7),
         "pu_code": ("output", 7), "zq_hi": ("input", 1), "addr": ("input", 8)}
CODES = [f"zq_code{b}" for b in range(7)] + [f"pu_code{b}" for b in range(7)]


def test_wire_by_name_with_bus_bits_and_the_clock():
    pins = ["zq_pad"] + CODES + ["zq_sel", "zq_swap", "ck", "zq_hi", "vdd", "vddq", "vss"]
    wiring, unconnected = zl.wire(pins, PORTS)
    assert unconnected == []
    assert wiring["zq_code3"] == ("zq_code", 3) and wiring["pu_code6"] == ("pu_code", 6)
    assert wiring["zq_sel"] == ("zq_sel", None) and wiring["zq_hi"] == ("zq_hi", None)
    assert wiring["ck"] == ("clk1", None) and "zq_pad" not in wiring and "vss" not in wiring


def test_wire_names_the_pins_with_no_port_of_their_name():
    pins = ["zq_pad"] + [f"pu_code{b}" for b in range(7)] + [f"pd_code{b}" for b in range(7)] + \
        ["zq_sel", "zq_swap", "ck", "zq_hi", "vdd", "vddq", "vss", "zq_code7"]
    wiring, unconnected = zl.wire(pins, PORTS)
    assert unconnected == [f"pd_code{b}" for b in range(7)] + ["zq_code7"]      # bit 7 beyond [6:0]
    assert wiring["pu_code0"] == ("pu_code", 0)


@pytest.mark.parametrize("ports, match", [
    ({**PORTS, "zq_hi": ("output", 1)}, "input is due"),
    ({**PORTS, "zq_sel": ("input", 1)}, "output is due"),
    ({k: v for k, v in PORTS.items() if k != "zq_hi"}, "zq_hi has no byte_top input"),
    ({**PORTS, "clk1": ("output", 2)}, "clock pin ck"),
    ({**PORTS, "zq_sel": ("output", 2)}, "not one line"),
])
def test_wire_fails_on_a_wrong_direction_or_a_missing_decision(ports, match):
    pins = CODES + ["zq_sel", "zq_swap", "ck", "zq_hi"]
    with pytest.raises(ValueError, match=match):
        zl.wire(pins, ports)


def test_the_shipped_level_is_wired_to_byte_top():
    """The level's pins as spice/zq.sp has them against byte_top's ports: every logic pin connected."""
    wiring, unconnected = zl.wire(zq_bench.level_pins(), zl.rtl_ports(zl.BYTE_TOP.read_text()))
    assert unconnected == []
    assert set(wiring) == set(zq_bench.input_pins()) | {"ck", "zq_hi"}


def test_levels_take_each_pin_from_its_port_bit_and_hold_the_unconnected_low():
    wiring = {"zq_code0": ("zq_code", 0), "zq_code2": ("zq_code", 2), "zq_sel": ("zq_sel", None)}
    inputs = ["zq_code0", "zq_code2", "zq_sel", "pd_code0"]
    got = tzl.levels({"zq_code": 0b101, "zq_sel": 1}, wiring, ["pd_code0"], inputs)
    assert got == {"zq_code0": 1, "zq_code2": 1, "zq_sel": 1, "pd_code0": 0}
    got = tzl.levels({"zq_code": 0b010, "zq_sel": 0}, wiring, ["pd_code0"], inputs)
    assert got == {"zq_code0": 0, "zq_code2": 0, "zq_sel": 0, "pd_code0": 0}
    with pytest.raises(ValueError, match="neither wired nor unconnected"):
        tzl.levels({"zq_code": 0, "zq_sel": 0}, wiring, [], inputs)
    assert tzl.label({"pu_code": 80, "zq_sel": 0}, ["pu_code", "zq_sel"]) == "pu_code80_zq_sel0"


def test_the_case_limit_covers_four_passes_at_their_watchdog():
    assert zl.MAX_CLOCKS > 4 * 16 * (128 + 15 + 4) and zl.HOLD_CLOCKS < 128
