"""Tests of the lane deck's reduction (benches/lanemerge.py): known answers on small netlists,
refusals where a merge would not be exact, bad input, and one ngspice run of the driver and the
ODT reduced against the same blocks as the schematics give them."""
import os
import pathlib
import shutil
import subprocess

import numpy as np
import pytest

import lane
import lanemeas as lm
import lanemerge as lmg

ROOT = pathlib.Path(__file__).resolve().parents[1]

INV = """
.subckt inv a y vdd vss size=1
NMp y a vdd vdd pmos_rvt l=20n nfin=2 m={size}
NMn y a vss vss nmos_rvt l=20n nfin=2
cy y vss 0.1f
.ends
"""


def pair(load1="1f", load2="1f", extra=""):
    """Two inverters on inputs a1, a2 into private nets y1, y2, each loaded, then into out."""
    return INV + f"""
.subckt pair a1 a2 out vdd vss
x1 a1 y1 vdd vss inv size=2
x2 a2 y2 vdd vss inv size=2
c1 y1 vss {load1}
c2 y2 vss {load2}
x3 y1 out vdd vss inv
x4 y2 out vdd vss inv
{extra}
.ends
"""


def body_of(red, name):
    return red.subckts[name].body


def test_tied_inputs_merge_the_pair_and_push_m_down():
    subs = lmg.parse(pair())
    red = lmg.Reducer(subs)
    name = red.specialise("pair", [("static", 1), ("static", 1), "out", "vdd", "0"])
    assert name != "pair"
    body = body_of(red, name)
    xs = [e for e in body if e.kind == "x"]
    cs = [e for e in body if e.kind == "c"]
    assert len(xs) == 2 and len(cs) == 1
    assert cs[0].mult == "2"
    # the m of each call is pushed into a copy of inv: m={size} becomes m={2*(size)}
    for x in xs:
        assert x.mult == "1"
        inner = body_of(red, x.model)
        p = next(e for e in inner if e.name == "nmp")
        n = next(e for e in inner if e.name == "nmn")
        assert p.mult == "2*(size)" and n.mult == "2"
        assert next(e for e in inner if e.kind == "c").mult == "2"
    assert lmg.count_devices(subs, lmg.parse_elements("xp a a out vdd 0 pair")) == 8
    top = lmg.parse_elements("xp a b out vdd 0 pair")
    new = red.reduce_top(top, {"a": 1, "b": 1})
    assert lmg.count_devices(red.subckts, new) == 4


def test_text_of_a_pushed_down_m():
    subs = lmg.parse(pair())
    red = lmg.Reducer(subs)
    red.specialise("pair", [("static", 0), ("static", 0), "out", "vdd", "0"])
    text = red.definitions()
    assert "m={2*(size)}" in text
    # no X card of the output carries an m (ngspice would not pass it to OSDI devices)
    for line in text.splitlines():
        if line.startswith("x"):
            assert " m=" not in line


def test_inputs_at_different_levels_do_not_tie():
    red = lmg.Reducer(lmg.parse(pair()))
    assert red.specialise("pair", [("static", 1), ("static", 0), "out", "vdd", "0"]) == "pair"


def test_unequal_loads_are_not_merged():
    red = lmg.Reducer(lmg.parse(pair(load2="2f")))
    name = red.specialise("pair", [("static", 1), ("static", 1), "out", "vdd", "0"])
    body = body_of(red, name)     # a copy (the ports are tied) with nothing merged
    assert len([e for e in body if e.kind == "x"]) == 4
    assert len([e for e in body if e.kind == "c"]) == 2


def test_unequal_second_stage_is_not_merged():
    text = pair().replace("x4 y2 out vdd vss inv", "x4 y2 out vdd vss inv size=3")
    red = lmg.Reducer(lmg.parse(text))
    name = red.specialise("pair", [("static", 1), ("static", 1), "out", "vdd", "0"])
    assert len([e for e in body_of(red, name) if e.kind == "x"]) == 4


def test_an_element_across_the_pair_stops_the_merge():
    red = lmg.Reducer(lmg.parse(pair(extra="r9 y1 y2 1k")))
    name = red.specialise("pair", [("static", 1), ("static", 1), "out", "vdd", "0"])
    assert len([e for e in body_of(red, name) if e.kind == "x"]) == 4


def test_ports_are_never_merged():
    text = INV + """
.subckt two a y1 y2 vdd vss
x1 a y1 vdd vss inv
x2 a y2 vdd vss inv
.ends
"""
    red = lmg.Reducer(lmg.parse(text))
    assert red.specialise("two", ["a", "y1", "y2", "vdd", "0"]) == "two"


def test_kept_nets_keep_their_names():
    subs = lmg.parse(pair())
    red = lmg.Reducer(subs, keep={"pair": {"y2"}})
    name = red.specialise("pair", [("static", 1), ("static", 1), "out", "vdd", "0"])
    nets = {n for e in body_of(red, name) for n in e.nodes}
    assert "y2" in nets and "y1" not in nets
    red = lmg.Reducer(lmg.parse(pair()), keep={"pair": {"y1", "y2"}})
    name = red.specialise("pair", [("static", 1), ("static", 1), "out", "vdd", "0"])
    assert len([e for e in body_of(red, name) if e.kind == "x"]) == 4


LEGS = INV + """
.subckt legs a1 a2 out vdd vss
x1 a1 y1 vdd vss inv
x2 a2 y2 vdd vss inv
x3 y1 out vdd vss inv size=4
x4 y2 out vdd vss inv size=4
x5 y2 out vdd vss inv size=4
.ends
"""


def test_a_driver_with_twice_the_load_is_not_merged():
    """Two equal drivers, one into one leg and one into two (as the ODT's single-leg group
    beside a two-leg group): the two legs become one with m=2, so the pair matches in shape
    but not in m, and the nets are not equal."""
    red = lmg.Reducer(lmg.parse(LEGS))
    name = red.specialise("legs", [("static", 1), ("static", 1), "out", "vdd", "0"])
    xs = [e for e in red.subckts[name].body if e.kind == "x"]
    assert len(xs) == 4                     # x1, x2, x3 and x4 with m=2 (x5 joined x4)


def test_groups_in_one_ratio_are_merged():
    """Drivers of m 2 and 1 with their loads in the same ratio carry the same voltages."""
    text = INV + """
.subckt grp a out vdd vss
x1 a y1 vdd vss inv m=2
c1 y1 vss 1f m=2
x3 y1 out vdd vss inv m=2
x2 a y2 vdd vss inv
c2 y2 vss 1f
x4 y2 out vdd vss inv
.ends
"""
    red = lmg.Reducer(lmg.parse(text))
    name = red.specialise("grp", ["a", "out", "vdd", "0"])
    body = red.subckts[name].body
    assert len([e for e in body if e.kind == "x"]) == 2
    assert [e.mult for e in body if e.kind == "c"] == ["3"]
    bad = text.replace("c2 y2 vss 1f", "c2 y2 vss 1f m=2")
    red = lmg.Reducer(lmg.parse(bad))
    name = red.specialise("grp", ["a", "out", "vdd", "0"])      # a copy: the m=2 calls push down
    assert len([e for e in red.subckts[name].body if e.kind == "x"]) == 4


def test_mult_ratio():
    assert lmg._mult_ratio("4", "2") == 2
    assert lmg._mult_ratio("6*(size)", "2*(size)") == 3
    assert lmg._mult_ratio("size", "size") == 1
    assert lmg._mult_ratio("2*(size)", "2") is None
    assert lmg._mult_ratio("size", "max(1,size/4)") is None


def test_parallel_resistors_and_symmetric_capacitors():
    body = [lmg.Element("r1", "r", ("a", "b"), "", "1k", ()),
            lmg.Element("r2", "r", ("b", "a"), "", "1k", ()),
            lmg.Element("r3", "r", ("a", "b"), "", "2k", ())]
    out, merged = lmg.parallel_merge(body)
    assert merged == 1 and [e.mult for e in out] == ["2", "1"]


def test_unsupported_cell_cannot_be_tied():
    text = ".subckt chan a b c\nl1 a b 1n\nr1 b c 1\n.ends\n"
    red = lmg.Reducer(lmg.parse(text))
    assert red.specialise("chan", ["a", "b", "c"]) == "chan"
    with pytest.raises(ValueError):
        red.specialise("chan", [("static", 1), ("static", 1), "c"])
    with pytest.raises(ValueError):
        red.specialise("chan", ["a", "b", "c"], 2)


def test_net_exists_and_keep_for():
    subs = lmg.parse(pair())
    top = lmg.parse_elements("xp a b out vdd 0 pair\nv1 a 0 0.7")
    assert lmg.net_exists(subs, top, "xp.y1")
    assert lmg.net_exists(subs, top, "out")
    assert not lmg.net_exists(subs, top, "xp.nothere")
    assert not lmg.net_exists(subs, top, "xq.y1")
    assert lmg.keep_for(subs, top, ["xp.y1", "out"]) == {"pair": {"y1"}}
    with pytest.raises(ValueError):
        lmg.keep_for(subs, top, ["xq.y1"])


def test_rewrite_top_points_calls_at_copies():
    subs = lmg.parse(pair())
    red = lmg.Reducer(subs)
    text = "* a comment\nxp a b out vdd 0 pair\nVs a 0 0.7\n"
    new = red.reduce_top(lmg.parse_elements(text), {"a": 1, "b": 1})
    out = lmg.rewrite_top(text, new)
    assert out.splitlines()[0].startswith("xp a b out vdd 0 pair__r")
    assert out.splitlines()[1] == "Vs a 0 0.7"


@pytest.mark.parametrize("bad", [
    ".subckt a x y\nr1 x y {1k\n.ends\n",             # unbalanced brace
    ".subckt a x y\nr1 x y 1k\n",                      # no .ends
    ".ends\n",                                         # .ends alone
    ".subckt a x y\nr1 x 1k\n.ends\n",                 # a resistor with one node
    "+ r1 x y 1k\n",                                   # a continuation with nothing before it
])
def test_garbled_netlists_fail(bad):
    with pytest.raises(ValueError):
        lmg.parse(bad)


def test_missing_subcircuit_fails():
    red = lmg.Reducer(lmg.parse(pair()))
    with pytest.raises(ValueError):
        red.specialise("nothere", [])
    with pytest.raises(ValueError):
        red.specialise("pair", ["a", "b"])          # wrong port count


# ---------------------------------------------------------------------- one ngspice run

UI = 62.5e-12
NBITS = 12


def _driver_deck(reduce):
    """The TX driver at code 80 with the post tap on bits 3 and 4 into the ODT at code 53, its
    three cursors from ck_buf cells fed by seeded PWL streams behind 100 ohm. Returns (deck text,
    FinFETs, the OSDI library)."""
    codes = dict(pu_code=80, pd_code=80, odt_code=53, sel_post_bits=[3, 4], sel_pre_bits=[],
                 vref_code=32, dly=20, trim_r=0, trim_f=0)
    bits = lane.code_bits(codes)
    tx_ports = ([f"pu_en{i}" for i in range(18)] + [f"pd_en{i}" for i in range(18)]
                + [f"sel_pre{i}" for i in range(18)] + [f"sel_post{i}" for i in range(18)])
    odt_ports = [f"odt_en{i}" for i in range(18)]
    top = "\n".join([
        "xtx dpre dm dpost " + " ".join(tx_ports) + " pad vdd vddq 0 tx_drv",
        "xodt pad " + " ".join(odt_ports) + " vdd vddq 0 odt",
        "cpadw pad 0 200f",
    ])
    cells = "\n".join((ROOT / "build" / "xschem" / f"{c}.spice").read_text()
                      for c in ("ck_buf", "predrv", "drv_slice", "ctl_inv", "odt_leg"))
    levels = "\n".join((ROOT / "spice" / f).read_text() for f in ("tx_drv.sp", "odt.sp"))
    subs = lmg.parse(cells + "\n" + levels)
    elems = lmg.parse_elements(top)
    if reduce:
        static = {n: bits[n] for n in tx_ports + odt_ports}
        red = lmg.Reducer(subs)
        new = red.reduce_top(elems, static)
        defs, top_text = red.definitions(), lmg.rewrite_top(top, new)
        count = lmg.count_devices(red.subckts, new)
    else:
        defs, top_text, count = "", top, lmg.count_devices(subs, elems)
    stream = lm.prbs7(NBITS + 2, 0x5A)
    src = []
    for k, net in enumerate(("dpost", "dm", "dpre")):       # dpost = bit n-1, dpre = bit n+1
        t, v = lm.pwl_points(stream[2 - k:2 - k + NBITS], UI, 40e-12, 0.0, 0.7, 12e-12)
        src += [lm.bsource_pwl(f"s{net}", f"{net}_s", "0", t, v),
                f"rs{net} {net}_s {net}_r 100", f"xb{net} {net}_r {net} vdd 0 ck_buf mo=3"]
    # Each code bit over its own 1 ohm route from a tie node shared by the block, the tie node
    # 1 kohm from its rail (a tie cell's output), as in the lane bench.
    src += ["Vvdd vdd 0 0.7", "Vvddq vddq 0 0.7", "Vhi hi 0 0.7", "Vlo lo 0 0",
            "rtie_hi hi_t hi 1k", "rtie_lo lo_t lo 1k"]
    src += [f"rt_{n} {n} {'hi' if bits[n] else 'lo'}_t 1" for n in tx_ports + odt_ports]
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "$PDK_ROOT is not set (the kit's root)"
    osdi = pathlib.Path(pdk) / "asap7/models/osdi/bsimcmg.osdi"
    model = pathlib.Path(pdk) / "asap7/models/ngspice/7nm_TT.pm"
    assert model.is_file() and osdi.is_file(), "the kit's models are missing"
    deck = "\n".join([
        "* driver and ODT, reduced or as drawn",
        f".include {model}", ".temp 25",
        ".param vdd=0.7 res_scale=1.0 cap_scale=1.0 wire_ff=0.15",
        cells, levels, defs, top_text, *src,
        ".option abstol=1e-11 klu",
        f".tran 0.25p {(NBITS + 1) * UI:.4e} 0 0.25p uic",
        ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
        "save v(pad) i(vvddq)", "run", "wrdata out.dat v(pad) i(vvddq)", "echo run_complete",
        "quit", ".endc", ".end", ""])
    return deck, count, osdi


def _run(tmp, deck, osdi):
    exe = shutil.which("ngspice")
    assert exe, "ngspice is not on PATH"
    tmp.mkdir(parents=True, exist_ok=True)
    (tmp / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {osdi}\n")
    (tmp / "d.sp").write_text(deck)
    p = subprocess.run([exe, "-b", "d.sp"], cwd=tmp, capture_output=True, text=True, timeout=1800)
    assert p.returncode == 0 and "run_complete" in p.stdout, p.stdout[-2000:] + p.stderr[-2000:]
    return lm.read_wrdata(tmp / "out.dat", ["v(pad)", "i(vvddq)"])


def test_reduced_driver_and_odt_match_the_drawn_ones_in_ngspice(tmp_path):
    """The same 12 bits through the driver and ODT as drawn and as reduced. The reduction must
    cut the FinFETs by more than half and move nothing beyond the solver's tolerance after the
    first 150 ps (the run starts from zero with uic and the code nets charge then): pad within
    0.3 mV, pad crossings within 0.5 ps, VDDQ charge within 0.1 %, on a 0.25 ps step: at the
    lane's own 1 ps bound the two runs' steps differ enough to move the pad by 0.40 mV (with the pad
    row's route load), which is the solver's step, not the merge; a merged set with a wrong m moves
    the pad's levels by tens of mV."""
    deck0, n0, osdi = _driver_deck(False)
    deck1, n1, _ = _driver_deck(True)
    # predrv, slices, the cursor buffers (12 ctl_inv), the ODT's ctl_inv, its legs, as drawn
    assert n0 == 18 * 38 + 33 * 2 + 12 * 2 + 18 * 2 + 33
    assert n1 < n0 / 2
    w0 = _run(tmp_path / "drawn", deck0, osdi)
    w1 = _run(tmp_path / "reduced", deck1, osdi)
    t0 = 150e-12
    t = np.linspace(t0, NBITS * UI, 4000)
    v0 = np.interp(t, w0["time"], w0["v(pad)"])
    v1 = np.interp(t, w1["time"], w1["v(pad)"])
    assert v0.max() - v0.min() > 0.2                    # the pad does switch
    assert np.abs(v1 - v0).max() < 3e-4
    mid = 0.5 * (v0.max() + v0.min())
    for edge in ("rise", "fall"):
        c0 = lm.crossings(w0["time"], w0["v(pad)"], mid, edge)
        c1 = lm.crossings(w1["time"], w1["v(pad)"], mid, edge)
        c0, c1 = c0[c0 > t0], c1[c1 > t0]
        assert len(c0) == len(c1) and len(c0) >= 2
        assert np.abs(c1 - c0).max() < 0.5e-12
    m0, m1 = w0["time"] > t0, w1["time"] > t0
    q0 = np.trapezoid(w0["i(vvddq)"][m0], w0["time"][m0])
    q1 = np.trapezoid(w1["i(vvddq)"][m1], w1["time"][m1])
    assert abs(q1 / q0 - 1) < 1e-3
