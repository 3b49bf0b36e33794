"""cocotb case of rtl/byte_top.sv's lane copies of the dividers' state (g_lane[l].ph_d on clk2, rph_d on
ck2_rx): each copy equals its divider (ph, rph) at every edge after reset, and an upset of one copy (its
value inverted between two edges, as a particle strike would leave it) is gone at the next edge of its
clock: the copy is loaded from the divider (ph_d <= ~ph), not toggled on its own (ph_d <= ~ph_d, which
would keep the lane's word phase inverted until the next reset).

Case byte_divider_copies: after reset, 64 clk2 and 64 ck2_rx edges compared lane by lane; then lane 3's
ph_d and lane 5's rph_d inverted, each checked equal to its divider again after one edge of its clock
and for 16 edges more, and the other lanes never apart."""
import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from record import Case
from test_byte import reset

LANES = 8


def apart(dut, clk_name):
    """The lanes whose copy differs from its divider (ph for clk2, rph for ck2_rx)."""
    div, copy = ("ph", "ph_d") if clk_name == "clk2" else ("rph", "rph_d")
    d = int(getattr(dut, div).value)
    return [l for l in range(LANES) if int(getattr(dut.g_lane[l], copy).value) != d]


async def edges_equal(c, dut, clk_name, n, what):
    clk = getattr(dut, clk_name)
    bad = []
    for k in range(n):
        await RisingEdge(clk)
        await Timer(1, unit="ps")
        a = apart(dut, clk_name)
        if a:
            bad.append((k, a))
    c.check(what, not bad, bad[:4])


@cocotb.test()
async def byte_divider_copies(dut):
    c = Case("byte_divider_copies")
    await reset(dut)
    await edges_equal(c, dut, "clk2", 64, "every ph_d equals ph at 64 clk2 edges after reset")
    await edges_equal(c, dut, "ck2_rx", 64, "every rph_d equals rph at 64 ck2_rx edges after reset")
    for clk_name, copy, lane in (("clk2", "ph_d", 3), ("ck2_rx", "rph_d", 5)):
        clk = getattr(dut, clk_name)
        await FallingEdge(clk)
        h = getattr(dut.g_lane[lane], copy)
        h.value = 1 - int(h.value)
        await Timer(1, unit="ps")
        c.check(f"lane {lane}'s {copy} upset (inverted) between two {clk_name} edges",
                apart(dut, clk_name) == [lane], apart(dut, clk_name))
        await RisingEdge(clk)
        await Timer(1, unit="ps")
        c.check(f"lane {lane}'s {copy} equal to its divider again at the next {clk_name} edge",
                not apart(dut, clk_name), apart(dut, clk_name))
        await edges_equal(c, dut, clk_name, 16, f"every copy equal to its divider for 16 {clk_name} edges after")
    c.end()
