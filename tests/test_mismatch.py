"""benches/mismatch.py: deterministic draws, their spread, the renamed copy and its refusals."""
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import mismatch  # noqa: E402

CASE = (ROOT / "tests" / "cases" / "mismatch" / "pair.sp").read_text()
PAIR = {"NM1": "input pair", "NM2": "input pair"}


@pytest.fixture
def pair_cell(monkeypatch):
    monkeypatch.setitem(mismatch.MATCHED, "pair", dict(PAIR))


def _dv(text, dev):
    for line in text.splitlines():
        f = line.split()
        if f and f[0] == dev:
            vals = [x for x in f if x.startswith("delvtrand=")]
            assert len(vals) == 1, line
            return float(vals[0].split("=")[1])
    raise AssertionError(f"{dev} not in the copy")


def test_same_seed_same_draws(pair_cell):
    a, da = mismatch.apply(CASE, "pair", "s1", 7)
    b, db = mismatch.apply(CASE, "pair", "s1", 7)
    assert a == b and da == db
    # the draw of a device does not depend on the other devices listed or their order
    assert mismatch.draw(7, "s1", "NM2") == dict(da)["NM2"]


def test_other_seed_or_tag_other_draws(pair_cell):
    _, d7 = mismatch.apply(CASE, "pair", "s1", 7)
    _, d8 = mismatch.apply(CASE, "pair", "s1", 8)
    _, dt = mismatch.apply(CASE, "pair", "s2", 7)
    for dev in PAIR:
        assert dict(d7)[dev] != dict(d8)[dev]
        assert dict(d7)[dev] != dict(dt)[dev]
    # the two devices of one instance differ too
    assert dict(d7)["NM1"] != dict(d7)["NM2"]


def test_sigma_of_many_draws():
    x = np.array([mismatch.draw(s, "t", "NM1") for s in range(4000)])
    assert abs(np.std(x) - 0.012) < 0.0006          # 12 mV within 5 % (4000 draws: 1.1 % rms)
    assert abs(np.mean(x)) < 0.0006
    y = np.array([mismatch.draw(s, "t", "NM1", sigma_v=0.024) for s in range(4000)])
    assert abs(np.std(y) - 0.024) < 0.0012           # sigma_v is used, not a fixed 12 mV


def test_copy_is_renamed_and_carries_every_draw(pair_cell):
    text, draws = mismatch.apply(CASE, "pair", "s1", 3)
    lines = text.splitlines()
    assert lines[0].split()[:2] == [".subckt", "pair_s1"]
    assert lines[-1].split() == [".ends", "pair_s1"]
    assert [d for d, _ in draws] == ["NM1", "NM2"]
    for dev, dv in draws:
        assert _dv(text, dev) == pytest.approx(dv, rel=1e-6)
    # the old delvtrand expression is gone, the continuation line was joined, the rest is unchanged
    assert "dv_in1" not in text
    assert "NM2 x2 inn tail vss nmos_rvt delvtrand=" in text and "nfin=10 m=1" in text
    assert "NMt tail inp vss vss nmos_rvt l=20n nfin=24 m=1" in lines
    assert not any(l.split()[0] == "NMt" and "delvtrand" in l for l in lines if l.split())
    # only the asked-for cell is copied
    assert ".subckt other" not in text


def test_parallel_devices_share_one_mean_offset(monkeypatch):
    # m=4: four devices in parallel, their mean offset has half the sigma; the draw is the unit
    # draw of that device scaled by 1/2 (same seed, tag and name)
    case = CASE.replace("NMt tail inp vss vss nmos_rvt l=20n nfin=24 m=1",
                        "NMt tail inp vss vss nmos_rvt l=20n nfin=1 m=4")
    monkeypatch.setitem(mismatch.MATCHED, "pair", {"NMt": "m=4", "NM1": "m=1"})
    _, d = mismatch.apply(case, "pair", "s1", 5)
    assert dict(d)["NMt"] == pytest.approx(mismatch.draw(5, "s1", "NMt") / 2)
    assert dict(d)["NM1"] == pytest.approx(mismatch.draw(5, "s1", "NM1"))
    with pytest.raises(ValueError):
        mismatch.apply(case.replace("m=4", "m=x"), "pair", "s1", 5)


def test_missing_device_fails(pair_cell, monkeypatch):
    monkeypatch.setitem(mismatch.MATCHED, "pair", {**PAIR, "NM9": "not in the cell"})
    with pytest.raises(ValueError, match="NM9"):
        mismatch.apply(CASE, "pair", "s1", 1)


def test_missing_cell_or_list_or_bad_tag_fails(pair_cell):
    with pytest.raises(ValueError):
        mismatch.apply(CASE, "absent", "s1", 1)
    with pytest.raises(ValueError):
        mismatch.apply(CASE, "other", "s1", 1)       # no list of matched devices for it
    with pytest.raises(ValueError):
        mismatch.apply(CASE, "pair", "s 1", 1)
    with pytest.raises(ValueError):
        mismatch.apply(CASE.replace(".ends pair", ""), "pair", "s1", 1)


def test_sa_slicer_list_matches_the_cell():
    net = ROOT / "build" / "xschem" / "sa_slicer.spice"
    text, draws = mismatch.apply(net.read_text(), "sa_slicer", "x", 1)
    assert len(draws) == len(mismatch.MATCHED["sa_slicer"])
    for pair in (("NM1", "NM2"), ("NM3", "NM4"), ("NM5", "NM6"), ("NM9", "NM10")):
        for d in pair:
            assert d in dict(draws)


@pytest.mark.parametrize("cell", ["dqs_rx", "zq_cmp"])
def test_dqs_rx_and_zq_cmp_lists_match_their_cells(cell):
    # every listed device is in the drawn cell and gets a draw; every device with a partner in the
    # cell is listed, and only the bias (dqs_rx) or the clock inverter, tail and output latch
    # (zq_cmp) are left out
    text = (ROOT / "build" / "xschem" / f"{cell}.spice").read_text()
    copy, draws = mismatch.apply(text, cell, "x", 7)
    assert [d for d, _ in draws] == list(mismatch.MATCHED[cell])
    devices = [ln.split()[0] for ln in text.splitlines() if ln.startswith("NM")]
    left = sorted(set(devices) - set(mismatch.MATCHED[cell]))
    if cell == "dqs_rx":
        assert left == ["NMbias"]
    else:
        assert all(d.startswith(("NMC", "NMT", "NMB", "NMS", "NMR")) for d in left) and "NM1" not in left
    assert copy.splitlines()[0].startswith(f".subckt {cell}_x ")


# ---- the DQS path's cells and calls

DQS_CELLS = ["dqs_div", "dqs_lat", "dly_cell", "dqs_xc", "strobe_xor"]
LEVEL = (ROOT / "tests" / "cases" / "mismatch" / "level.sp").read_text()


@pytest.mark.parametrize("cell", DQS_CELLS)
def test_dqs_path_lists_hold_every_finfet_of_their_cells(cell):
    # every FinFET of these cells sits on one of the path's matched races, so each is listed, and
    # the list names no device the cell lacks
    text = (ROOT / "build" / "xschem" / f"{cell}.spice").read_text()
    devices = [ln.split()[0] for ln in text.splitlines() if ln.startswith("NM")]
    assert sorted(devices) == sorted(mismatch.MATCHED[cell])
    copy, draws = mismatch.apply(text, cell, "x", 7)
    assert [d for d, _ in draws] == list(mismatch.MATCHED[cell])
    assert sum("delvtrand=" in ln for ln in copy.splitlines()) == len(devices)


def test_dqs_lat_carries_dqs_div_names_for_its_counterparts():
    # the latch's devices that stand for the divider's carry the divider's names (the pairing the
    # lists' reasons state), and the latch's extra devices are the replica and load inverters; the
    # divider's own are the master's delay inverters (its slave's hold), which the latch has no use for
    div, lat = set(mismatch.MATCHED["dqs_div"]), set(mismatch.MATCHED["dqs_lat"])
    assert sorted(div - lat) == sorted(f"NMd{k}{side}{pol}" for k in (1, 2) for side in ("m", "mb")
                                       for pol in ("p", "n"))
    div -= div - lat
    assert div < lat
    assert sorted(lat - div) == sorted(["NMrm1p", "NMrm1n", "NMrm2p", "NMrm2n",
                                        "NMrqp", "NMrqn", "NMrqbp", "NMrqbn"])


def test_level_calls_and_dqs_path_entries(monkeypatch):
    assert mismatch.level_calls(LEVEL, "dqs_path") == [
        ("xp1", "pair"), ("xd1", "dly_cell"), ("xd2", "dly_cell"), ("xrx", "dqs_xc")]
    monkeypatch.setitem(mismatch.MATCHED, "pair", dict(PAIR))
    entries = mismatch.dqs_path_entries(LEVEL)
    # the receiver's call keeps its tag q; the others are tagged with their call's name
    assert entries == [("pair", "xp1", "dqs_path.sp", "xp1"), ("dly_cell", "xd1", "dqs_path.sp", "xd1"),
                       ("dly_cell", "xd2", "dqs_path.sp", "xd2"), ("dqs_xc", "q", "dqs_path.sp", "xrx")]
    monkeypatch.delitem(mismatch.MATCHED, "pair")
    with pytest.raises(ValueError, match="pair"):
        mismatch.dqs_path_entries(LEVEL)          # a call of a cell with no list fails
    with pytest.raises(ValueError):
        mismatch.level_calls(LEVEL, "absent")


def test_the_real_dqs_path_has_every_leaf_matched():
    entries = mismatch.dqs_path_entries((ROOT / "spice" / "dqs_path.sp").read_text())
    cells = [e[0] for e in entries]
    assert len(entries) == 68 and len({e[1] for e in entries}) == 68
    assert cells.count("dly_cell") == 40 and cells.count("dqs_xc") == 23
    assert cells.count("strobe_xor") == 2 and {"dqs_rx", "dqs_div", "dqs_lat"} <= set(cells)
    assert ("dqs_rx", "q", "dqs_path.sp", "xrx") in entries


def test_level_with_copies_keeps_parameters_and_refuses_a_missing_call():
    entries = [("dly_cell", "xd1", "dqs_path.sp", "xd1"), ("dqs_xc", "q", "dqs_path.sp", "xrx"),
               ("pair", "xp1", "dqs_path.sp", "xp1"), ("dly_cell", "zz", "other.sp", "xd2")]
    out = mismatch.level_with_copies("dqs_path.sp", LEVEL, entries)
    lines = out.splitlines()
    assert "xd1 a n4 s0 vdd vss dly_cell_xd1 w=8 c=8 k=2" in lines
    assert "xd2 n4 y s1 vdd vss dly_cell w=1 c=0.5 k=1" in lines     # another level's entry
    assert "xrx a y vdd vss dqs_xc_q" in lines and "xp1 a y n1 n2 n3 vss pair_xp1" in lines
    assert "* xp1 a y vss pair" in lines and "xo1 a b vss pair" in lines
    assert mismatch.level_with_copies("odt.sp", LEVEL, entries) == LEVEL
    with pytest.raises(ValueError, match="xd3"):
        mismatch.level_with_copies("dqs_path.sp", LEVEL, [("dly_cell", "xd3", "dqs_path.sp", "xd3")])
    twice = LEVEL.replace("xrx a y vdd vss dqs_xc", "xrx a y vdd vss dqs_xc\nxrx a y vdd vss dqs_xc")
    with pytest.raises(ValueError, match="found 2"):
        mismatch.level_with_copies("dqs_path.sp", twice, entries[1:2])


def test_copies_give_each_instance_its_own_draws_and_refuse_a_tag_twice():
    text = (ROOT / "build" / "xschem" / "dly_cell.spice").read_text()
    entries = [("dly_cell", "xa0", "dqs_path.sp", "xa0"), ("dly_cell", "xab0", "dqs_path.sp", "xab0")]
    copy, draws = mismatch.copies(text, entries, 7)
    assert [ln.split()[1] for ln in copy.splitlines() if ln.startswith(".subckt")] == \
        ["dly_cell_xa0", "dly_cell_xab0"]
    # the copies keep the cell's parameters and differ in every draw
    assert all(ln.split()[-3:] == ["w=1", "c=1", "k=1"] for ln in copy.splitlines() if ln.startswith(".subckt"))
    assert all(a != b for (_, a), (_, b) in zip(draws["xa0"], draws["xab0"]))
    with pytest.raises(ValueError, match="twice"):
        mismatch.copies(text, entries + entries[:1], 7)
