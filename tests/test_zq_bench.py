"""benches/zq_bench.py replica_table: the replica's table from a stand-in ngspice that prints known
operating-point rows (bit b carries 2^b units of current), and the runs it must refuse: a failed or
unfinished run, an error in the log, a garbled or missing row, a whole code off the bit sum. The chopped
search: rtl/seq.sv's bisection against fake comparators of known threshold and offset (the probe order, the
straight and swapped codes on either side of the offset, the code nearest their crossing, the pull-down
against the copy at the pull-up code), a decision taken in the wrong pass or a level whose swap does not exchange, a pass that
does not end; the decision runs' deck, reads and log (a missing, garbled or mid-level read, a stalled run run
again at the finer step and failing when that stalls too); the one-code judgment in both directions."""
import pathlib

import pytest

import fake_ngspice
import zq_bench
import zqmeas

VQ = 0.7
I_PU, I_PD = 1e-5, 1.2e-5      # A a unit of code


def rows(skew=None, drop=None, garble=None, vq=VQ):
    out = []
    for c in zq_bench.TABLE_CODES:
        ip = c * I_PU * (skew if skew and c == 106 else 1.0)
        for pas, a, b in (("A", ip, -c * I_PD), ("B", 1e-12, 0.98 * ip)):      # A: pad pull-up, node pull-down; B: copy
            if drop == (pas, c):
                continue
            line = f"ZQROW {pas} {c} {vq} {a:.9e} {b:.9e}"
            out.append(line + " extra" if garble == (pas, c) else line)
    return "\n".join(out) + "\n"


def table(tmp_path, monkeypatch, stdout, rc=0):
    fake_ngspice.install(tmp_path, monkeypatch, stdout, rc=rc)
    d = tmp_path / "run"
    d.mkdir()
    return zq_bench.replica_table(d, "h.sp", "n.sp", VQ), d


def test_replica_table_known_answer(tmp_path, monkeypatch):
    out = "stepping completed\nwarning: singular matrix\n" + rows() + "ZQ_TABLE_DONE\n"
    (tab, err), d = table(tmp_path, monkeypatch, out)
    assert err == pytest.approx(0.0, abs=1e-9)
    assert tab["pu"][0] == 1e9
    assert tab["pu"][80] == pytest.approx(0.35 / (80 * I_PU), rel=1e-9)
    assert tab["pd"][80] == pytest.approx(0.35 / (80 * I_PD), rel=1e-9)
    assert tab["pu_copy"][80] == pytest.approx(0.35 / (0.98 * 80 * I_PU), rel=1e-9)
    assert tab["pu"][127] < tab["pu"][1]
    deck = (d / "replica.sp").read_text()
    assert deck.count(" op\n") + deck.count("\nop\n") == 2 * len(zq_bench.TABLE_CODES)
    (call,) = fake_ngspice.calls(tmp_path)
    assert call["argv"] == ["-b", "replica.sp"]


def test_replica_table_sees_a_whole_code_off_the_bit_sum(tmp_path, monkeypatch):
    with pytest.raises(SystemExit, match="bit sum"):
        table(tmp_path, monkeypatch, rows(skew=1.002) + "ZQ_TABLE_DONE\n")


def test_replica_table_passes_a_whole_code_within_the_tolerance(tmp_path, monkeypatch):
    (_, err), _ = table(tmp_path, monkeypatch, rows(skew=1.0005) + "ZQ_TABLE_DONE\n")
    assert err == pytest.approx(0.0005, rel=1e-3)


@pytest.mark.parametrize("stdout, rc, says", [
    (rows(), 0, "ngspice failed"),                                   # no end line
    (rows() + "ZQ_TABLE_DONE\n", 1, "ngspice failed"),               # exit 1
    ("Error: unknown device\n" + rows() + "ZQ_TABLE_DONE\n", 0, "Error:"),
    ("no convergence in op\n" + rows() + "ZQ_TABLE_DONE\n", 0, "no convergence"),
    (rows(drop=("B", 16)) + "ZQ_TABLE_DONE\n", 0, "code 16 is missing"),
    (rows(garble=("A", 85)) + "ZQ_TABLE_DONE\n", 0, "does not parse"),
    (rows().replace("ZQROW A 4 0.7 ", "ZQROW A 4 0.7 -") + "ZQ_TABLE_DONE\n", 0, "wrong sign"),
    (rows(vq=1.4) + "ZQ_TABLE_DONE\n", 0, "VDDQ"),
])
def test_replica_table_refuses_a_bad_run(tmp_path, monkeypatch, stdout, rc, says):
    with pytest.raises(SystemExit) as e:
        table(tmp_path, monkeypatch, stdout, rc)
    assert says in str(e.value.code)


def test_table_codes_hold_every_one_bit_code_and_the_checks():
    assert set(zqmeas.ONE_BIT) <= set(zq_bench.TABLE_CODES)
    assert {85, 106, 127} <= set(zq_bench.TABLE_CODES)


# ---- the byte's ZQ comparator offset: the mismatched copy in the deck, the offset read back

def test_cmp_offset_runs_the_mismatched_copy_and_reads_its_offset(tmp_path, monkeypatch):
    import mismatch
    from test_zqmeas import cmp_reads
    net = tmp_path / "cells.spice"
    net.write_text((zq_bench.HERE.parent / "build" / "xschem" / "zq_cmp.spice").read_text())
    fake_ngspice.install(tmp_path, monkeypatch, cmp_reads(-10.8, 0.25))
    d = tmp_path / "run"
    d.mkdir()
    off, hyst = zq_bench.cmp_offset(d, "h.sp", str(net), VQ)
    assert off == pytest.approx(-10.8, abs=0.25) and hyst == pytest.approx(0.25, abs=0.5)
    deck = (d / "cmp_offset.sp").read_text()
    assert f"xc inp vref ck q vdd 0 zq_cmp_{zq_bench.ZQ_CMP_TAG}" in deck
    want, _ = mismatch.apply(net.read_text(), "zq_cmp", zq_bench.ZQ_CMP_TAG, mismatch.BYTE_SEED)
    assert want in deck


def test_cmp_offset_fails_on_a_run_without_a_decision_change(tmp_path, monkeypatch):
    from test_zqmeas import cmp_reads
    net = tmp_path / "cells.spice"
    net.write_text((zq_bench.HERE.parent / "build" / "xschem" / "zq_cmp.spice").read_text())
    fake_ngspice.install(tmp_path, monkeypatch, cmp_reads(45.0))
    d = tmp_path / "run"
    d.mkdir()
    with pytest.raises(SystemExit, match="no decision change"):
        zq_bench.cmp_offset(d, "h.sp", str(net), VQ, who="lane")


# ---- the level deck: the zq instance with its swap port, the swap line high only in the swapped phases

def test_level_deck_drives_zq_swap_after_zq_sel_only_in_the_swapped_phases():
    straight = [(0, 80, 0), (0, 81, 0), (1, 80, 79), (1, 80, 80)]
    phases = [(s, 0, u, d) for s, u, d in straight] + [(s, 1, u, d) for s, u, d in straight]
    deck = zq_bench.level_deck("h.sp", "n.sp", phases)
    (inst,) = [ln for ln in deck.splitlines() if ln.startswith("xzq ")]
    ports = inst.split()[1:]
    assert ports[-1] == "zq" and ports[ports.index("zq_sel") + 1] == "zq_swap"
    assert ports.index("zq_sel") == 15 and ports[17:19] == ["ck", "zq_hi"]
    (src,) = [ln for ln in deck.splitlines() if ln.startswith("vs_zq_swap ")]
    pts = src[src.index("pwl(") + 4:src.rindex(")")].split()
    level = {}                                    # the level each phase settles at (its last point)
    for t, v in zip(pts[0::2], pts[1::2]):
        level[int(float(t.rstrip("n")) // zq_bench.PHASE_NS) if t.endswith("n") else 0] = v
    assert [level[i] for i in range(len(phases))] == ["{0}"] * 4 + ["{vdd}"] * 4
    assert "xb_zq_swap 0 vdd s_zq_swap zq_swap BUFx4_ASAP7_75t_R" in deck
    assert deck.count("ZQREAD") == 4 * len(phases) and "v(xzq.cin)" in deck and "v(xzq.cref)" in deck


# ---- the chopped search: seq.sv's bisection, straight and swapped, the code nearest their crossing

def comparator(node, vm, offset, calls=None):
    """A fake level: zq_hi of a comparator with input offset `offset` (zq_hi = 1 when its inp is above
    inn + offset), inp the node and inn the reference vm when straight, the two exchanged when swapped.
    node(sel, pu, pd) is the selected node's level in the same units."""
    def decide(sel, swap, pu, pd):
        if calls is not None:
            calls.append((sel, swap, pu, pd))
        v = node(sel, pu, pd)
        inp, inn = (vm, v) if swap else (v, vm)
        return int(inp > inn + offset)
    return decide


#: the reference at 0; the pad rises one unit a pull-up code and crosses at code x; nd falls one unit a
#: pull-down code and crosses 0.3 units above pd = pu (the pull-down matched to the copy at the pull-up code)
def node_at(x):
    return lambda sel, pu, pd: (pu - x) if sel == 0 else (pu - pd + 0.3)


def test_search_pass_known_threshold_and_seq_sv_probe_order():
    # straight pull-up, zq_hi = 1 above code 80.5: the strongest code not too strong is 80
    code, trace = zq_bench.search_pass(lambda c: int(c > 80.5), "pu", 0)
    assert code == 80
    assert [c for c, _, _ in trace] == [0, 127, 63, 95, 79, 87, 83, 81, 80]
    assert [d for _, _, d in trace] == [0, 1, 0, 1, 0, 1, 1, 1, 0]
    # threshold just above 37: code 37
    assert zq_bench.search_pass(lambda c: int(c > 37.2), "pu", 0)[0] == 37
    # pull-down: zq_hi = 1 (too weak) up to code 52
    code, trace = zq_bench.search_pass(lambda c: int(c < 52.5), "pd", 0)
    assert code == 52 and len(trace) == 9


def test_search_pass_on_a_table_that_is_not_monotone_ends_where_the_probes_go():
    # the pair the RTL's probes reach, not the last crossing
    assert zq_bench.search_pass(lambda c: int(c > 100 or 30 < c < 40), "pu", 0)[0] == 100


def test_search_pass_inverts_zq_hi_only_when_swapped():
    # swapped: zq_hi is the inverse of the straight decision; the pass inverts it back
    code, trace = zq_bench.search_pass(lambda c: int(not c > 80.5), "pu", 1)
    assert code == 80 and [(q, d) for _, q, d in trace][:2] == [(1, 0), (0, 1)]
    # the same zq_hi taken as straight fails at the ends (error code 2 of seq.sv)
    with pytest.raises(zq_bench.SearchError, match="decides 1 at code 0"):
        zq_bench.search_pass(lambda c: int(not c > 80.5), "pu", 0)
    with pytest.raises(zq_bench.SearchError, match="decides 0 at code 0"):
        zq_bench.search_pass(lambda c: int(c < 52.5), "pd", 1)


@pytest.mark.parametrize("x, offset, pu_want, pd_want", [
    (80.9, -5.5, (75, 86, 81), (86, 75, 81)),    # an odd sum: x = 81 on both sides
    # even sums: the pull-up ties (x = 80.5) and keeps 80; the pull-down, against the copy at 80, crosses at
    # 80.3 (x = 80.5 again), taken half a code stronger after the pull-up's tie: 81, the code nearest 80.8,
    # where it matches the pull-up's own crossing (80.5 + 0.3)
    (80.5, 4.7, (85, 75, 80), (75, 85, 81)),
    (80.5, 0.0, (80, 80, 80), (80, 80, 81)),
])
def test_chopped_search_codes_either_side_of_the_offset_and_the_nearest_code(x, offset, pu_want, pd_want):
    # offset -5.5, pad crossing at 80.9: straight zq_hi = 1 above 75.4 (code 75), swapped zq_hi = 0
    # (decision 1) above 86.4 (code 86); x = (75 + 86 + 1) / 2 = 81
    calls = []
    res = zq_bench.chopped_search(comparator(node_at(x), 0.0, offset, calls))
    assert res["pu"] == pu_want and res["pd"] == pd_want
    assert all(c[0] == 0 and c[3] == 0 for c in calls[:18])
    assert all(c[0] == 1 and c[2] == res["pu"][2] for c in calls[18:])
    assert [c[1] for c in calls] == [0] * 9 + [1] * 9 + [0] * 9 + [1] * 9


def test_nearest_as_seq_sv():
    assert zq_bench.nearest(79, 80) == 80 and zq_bench.nearest(80, 79) == 80       # x = 80
    assert zq_bench.nearest(75, 85) == 80 and zq_bench.nearest(75, 86) == 81       # x = 80.5 (the weaker), 81
    assert zq_bench.nearest(80, 80, half=1) == 81 and zq_bench.nearest(79, 80, half=1) == 80
    assert zq_bench.nearest(126, 126, half=1) == 127 and zq_bench.nearest(1, 2) == 2


def test_a_level_whose_swap_does_not_exchange_is_caught():
    # the comparator ignores zq_swap: the swapped pass inverts a straight zq_hi and fails at code 0
    fake = comparator(node_at(80.5), 0.0, -5.2)
    with pytest.raises(zq_bench.SearchError, match=r"pu pass \(zq_swap 1\) decides 1 at code 0"):
        zq_bench.chopped_search(lambda sel, swap, pu, pd: fake(sel, 0, pu, pd))


def test_a_search_that_does_not_end_or_reads_no_decision_fails():
    with pytest.raises(zq_bench.SearchError, match="has not ended after 5 decisions"):
        zq_bench.search_pass(lambda c: int(c > 80.5), "pu", 0, max_decisions=5)
    for bad in (None, 2, True, "1", 0.5):
        with pytest.raises(zq_bench.SearchError, match="is not 0 or 1"):
            zq_bench.search_pass(lambda c, b=bad: b if c == 63 else int(c > 80.5), "pu", 0)
    with pytest.raises(zq_bench.SearchError, match="decides 0 at code 127"):
        zq_bench.search_pass(lambda c: 0, "pu", 0)
    with pytest.raises(zq_bench.SearchError, match="crosses at code 0"):
        zq_bench.search_pass(lambda c: int(c > 0.5), "pu", 0)


# ---- one decision run: its deck, its reads, its log

def dec_text(levels=(0.7, 0.7, 0.0), vp=0.3499, vr=0.3500, end=True):
    out = [f"ZQDEC {k} {z} {vp} {vr}" for k, z in enumerate(levels)]
    return "Initial Transient Solution\n" + "\n".join(out) + ("\nZQ_DEC_DONE\n" if end else "\n")


def test_parse_decision_majority_and_difference():
    q, reads = zq_bench.parse_decision(dec_text(), 0.7)
    assert q == 1 and [r for r, _ in reads] == [1, 1, 0]
    assert reads[0][1] == pytest.approx(-0.1, abs=1e-9)
    assert zq_bench.parse_decision(dec_text((0.0, 0.69, 0.01)), 0.7)[0] == 0


@pytest.mark.parametrize("text, says", [
    (dec_text(end=False), "end line"),
    (dec_text((0.7, 0.7)), "were due"),
    (dec_text((0.7, 0.7, 0.35)), "not a logic level"),
    (dec_text().replace("ZQDEC 1 0.7", "ZQDEC 1 $&zr1"), "does not parse"),
    (dec_text().replace("ZQDEC 2 0.0", "ZQDEC 2 nan"), "does not parse"),
    (dec_text().replace("ZQDEC 2 0.0 0.3499 0.35", "ZQDEC 2 0.0 0.3499"), "does not parse"),
    (dec_text() + "ZQDEC 1 0.7 0.3 0.3\n", "twice"),
])
def test_parse_decision_refuses_a_bad_read(text, says):
    with pytest.raises(zq_bench.SearchError, match=says):
        zq_bench.parse_decision(text, 0.7)


def test_run_faults():
    ok = "Warning: singular matrix\nNote: Dynamic gmin stepping completed\nInitial Transient Solution\nx\n"
    assert zq_bench.run_faults(ok) is None
    assert "did not end" in zq_bench.run_faults("no transient\n")
    assert "in the transient" in zq_bench.run_faults(ok + "Warning: singular matrix\n")
    assert "no stepping" in zq_bench.run_faults("singular matrix\nInitial Transient Solution\n")
    assert "imestep too small" in zq_bench.run_faults(ok + "doAnalyses: timestep too small\n")
    assert "Error:" in zq_bench.run_faults(ok + "Error: no such vector\n")


def cmp_netlist(tmp_path):
    net = tmp_path / "cells.spice"
    net.write_text((zq_bench.HERE.parent / "build" / "xschem" / "zq_cmp.spice").read_text())
    return net


def test_mismatched_level_and_the_decision_deck(tmp_path):
    import mismatch
    net = cmp_netlist(tmp_path)
    path, copy, draws = zq_bench.mismatched_level(tmp_path, net)
    level = path.read_text()
    assert f"xcmp cp cn ck zq_hi vdd vss zq_cmp_{zq_bench.ZQ_CMP_TAG}\n" in level
    body = "\n".join(ln for ln in level.splitlines() if not ln.startswith("*"))
    assert body.count("zq_cmp") == body.count(f"zq_cmp_{zq_bench.ZQ_CMP_TAG}") == 1
    want, want_draws = mismatch.apply(net.read_text(), "zq_cmp", zq_bench.ZQ_CMP_TAG, mismatch.BYTE_SEED)
    assert copy.strip() == want.strip() and draws == want_draws
    deck = zq_bench.pins_deck("h.sp", "n.sp", path, copy, zq_bench.bench_pins(1, 1, 80, 5))
    assert want.strip() in deck and f'.include "{path}"' in deck
    (inst,) = [ln for ln in deck.splitlines() if ln.startswith("xzq ")]
    ports = inst.split()[1:]
    assert ports[15:19] == ["zq_sel", "zq_swap", "ck", "zq_hi"] and ports[-1] == "zq"
    src = {ln.split()[0]: ln.split()[3] for ln in deck.splitlines() if ln.startswith("vs_")}
    # ctl_inv inverts: a line at 1 has its driver's input at 0
    assert src["vs_zq_sel"] == src["vs_zq_swap"] == "{0}"
    assert [src[f"vs_pu_code{b}"] for b in range(7)] == ["{vdd}"] * 4 + ["{0}", "{vdd}", "{0}"]      # 80
    assert [src[f"vs_zq_code{b}"] for b in range(7)] == ["{0}", "{vdd}", "{0}"] + ["{vdd}"] * 4      # 5
    # the pull-up search: its code under test on zq_code as on pu_code
    up = zq_bench.pins_deck("h.sp", "n.sp", path, copy, zq_bench.bench_pins(0, 0, 80, 5))
    src = {ln.split()[0]: ln.split()[3] for ln in up.splitlines() if ln.startswith("vs_")}
    assert [src[f"vs_zq_code{b}"] for b in range(7)] == [src[f"vs_pu_code{b}"] for b in range(7)]
    assert "xb_pu_code0 s_pu_code0 pu_code0 vdd 0 ctl_inv mo=1" in deck
    assert " uic" not in deck and "tran 1p 4.2n 0 5p" in deck
    assert "tran 1p 4.2n 0 2p" in zq_bench.pins_deck("h.sp", "n.sp", path, copy, zq_bench.bench_pins(1, 1, 80, 5), step_ps=2)
    assert deck.count('echo "ZQDEC') == zq_bench.DEC_READS
    assert len({ln.split()[2] for ln in deck.splitlines() if ln.startswith("meas ")}) == 3 * zq_bench.DEC_READS
    for bad in ((2, 0, 80, 0), (0, 0, 128, 0), (0, 0, 80, -1), (0, True, 80, 0)):
        with pytest.raises(ValueError):
            zq_bench.bench_pins(*bad)


def test_level_decider_reads_a_run_and_fails_on_a_bad_one(tmp_path, monkeypatch):
    net = cmp_netlist(tmp_path)
    path, copy, _ = zq_bench.mismatched_level(tmp_path, net)
    fake_ngspice.install(tmp_path, monkeypatch, dec_text((0.0, 0.7, 0.0)))
    dec = zq_bench.LevelDecider(tmp_path, "h.sp", str(net), path, copy, 0.7)
    assert dec(0, 1, 80, 0) == 0 and dec.n == 1 and dec.split == 1
    assert (tmp_path / "chop" / "d00_s0w1_pu80_pd0.sp").is_file()
    (call,) = fake_ngspice.calls(tmp_path)
    assert call["argv"] == ["-b", "d00_s0w1_pu80_pd0.sp"]
    fake_ngspice.install(tmp_path, monkeypatch, dec_text(), rc=1)
    with pytest.raises(zq_bench.SearchError, match="ngspice failed"):
        dec(0, 0, 81, 0)
    fake_ngspice.install(tmp_path, monkeypatch, dec_text() + "Warning: singular matrix\n")
    with pytest.raises(zq_bench.SearchError, match="in the transient"):
        dec(0, 0, 82, 0)
    fake_ngspice.install(tmp_path, monkeypatch, dec_text(end=False))
    with pytest.raises(zq_bench.SearchError, match="end line"):
        dec(0, 0, 83, 0)


def chop_table():
    """pu: 240 ohm between codes 80 (241) and 81 (238.5), 80 nearest; the copy equal to pu; pd
    crossing the copy's 241 ohm at code 80 between codes 60 (242) and 61 (238.0), 60 nearest."""
    pu = [1e9] + [241.0 * 80 / c for c in range(1, 128)]
    pd = [1e9] + [242.0 * 60 / c for c in range(1, 128)]
    return {"pu": pu, "pu_copy": list(pu), "pd": pd}


@pytest.mark.parametrize("pu_mean, pd_delta, bad", [
    (80, 0, []), (81, 1, []), (79, -1, []), (81, -1, []),
    (82, 0, ["pull-up"]), (80, 2, ["pull-down"]), (80, -2, ["pull-down"]), (78, 2, ["pull-up", "pull-down"]),
])
def test_chop_errors_one_code_either_way(pu_mean, pd_delta, bad):
    tab = chop_table()
    pd_t_want = zqmeas.crossing(tab["pd"], tab["pu_copy"][pu_mean])[1]
    assert zqmeas.crossing(tab["pd"], tab["pu_copy"][80])[1] == 60
    assert zqmeas.crossing(tab["pd"], tab["pu_copy"][82])[1] == 62       # the copy at the mean, not at 80
    res = {"pu": (0, 0, pu_mean), "pd": (0, 0, pd_t_want + pd_delta)}
    pu_t, pd_t, e_pu, e_pd, faults = zq_bench.chop_errors(tab, res)
    assert pu_t == 80 and e_pu == pu_mean - 80
    assert pd_t == pd_t_want and e_pd == pd_delta
    assert [f.split()[1] for f in faults] == bad


STALL = "Initial Transient Solution\ndoAnalyses: TRAN:  Timestep too small; time = 3.375e-10: trouble with node \"ck\"\n"


def test_level_decider_runs_a_stalled_decision_again_at_the_finer_step(tmp_path, monkeypatch):
    net = cmp_netlist(tmp_path)
    path, copy, _ = zq_bench.mismatched_level(tmp_path, net)
    runs = []

    def fake_run(run_dir, deck, log):
        text = (pathlib.Path(run_dir) / deck).read_text()
        runs.append(deck)
        return (0, STALL, 4.0) if " 0 5p" in text else (0, dec_text((0.0, 0.0, 0.7)), 9.0)
    monkeypatch.setattr(zq_bench.ngbatch, "run_timed", fake_run)
    dec = zq_bench.LevelDecider(tmp_path, "h.sp", str(net), path, copy, 0.7)
    assert dec(0, 0, 58, 0) == 0
    assert runs == ["d00_s0w0_pu58_pd0.sp", "d00_s0w0_pu58_pd0_op2ps.sp"]
    assert dec.reruns == 1 and dec.cpu_s == pytest.approx(13.0) and dec.n == 1


def test_level_decider_fails_when_the_finer_step_stalls_too(tmp_path, monkeypatch):
    net = cmp_netlist(tmp_path)
    path, copy, _ = zq_bench.mismatched_level(tmp_path, net)
    fake_ngspice.install(tmp_path, monkeypatch, STALL + "zq: the transient stopped early\n")
    dec = zq_bench.LevelDecider(tmp_path, "h.sp", str(net), path, copy, 0.7)
    with pytest.raises(zq_bench.SearchError, match="imestep too small.*_ramp2ps"):
        dec(0, 0, 58, 0)
    assert dec.reruns == 2 and [c["argv"][1] for c in fake_ngspice.calls(tmp_path)] == [
        "d00_s0w0_pu58_pd0.sp", "d00_s0w0_pu58_pd0_op2ps.sp", "d00_s0w0_pu58_pd0_ramp2ps.sp"]


OP_FAILED = ("Warning: source stepping failed\nNote: Transient op started\nError: Transient op failed, timestep "
             "too small\nError: The operating point could not be simulated successfully.\n")


def test_level_decider_starts_from_the_ramp_where_the_operating_point_fails(tmp_path, monkeypatch):
    net = cmp_netlist(tmp_path)
    path, copy, _ = zq_bench.mismatched_level(tmp_path, net)
    runs = []

    def fake_run(run_dir, deck, log):
        text = (pathlib.Path(run_dir) / deck).read_text()
        runs.append(deck)
        if " uic" in text:       # a ramp run prints no operating point
            return 0, dec_text((0.7, 0.7, 0.7)).replace("Initial Transient Solution\n", ""), 20.0
        return 0, OP_FAILED, 3.0
    monkeypatch.setattr(zq_bench.ngbatch, "run_timed", fake_run)
    dec = zq_bench.LevelDecider(tmp_path, "h.sp", str(net), path, copy, 0.7)
    assert dec(0, 1, 95, 0) == 1
    assert runs == ["d00_s0w1_pu95_pd0.sp", "d00_s0w1_pu95_pd0_ramp2ps.sp"] and dec.reruns == 1
    ramp = (tmp_path / "chop" / "d00_s0w1_pu95_pd0_ramp2ps.sp").read_text()
    assert "vdd vdd 0 pwl(0 0 50p {vdd})" in ramp and "tran 1p 9.2n 0 2p uic" in ramp
    assert "pulse(0 {vdd} 5.3n" in ramp and "at=9.100n" in ramp


def test_run_faults_from_the_ramp():
    assert zq_bench.run_faults("ZQ_DEC_DONE\n", "ramp") is None
    assert "singular" in zq_bench.run_faults("Warning: singular matrix\nstepping completed\n", "ramp")
    assert "did not end" in zq_bench.run_faults(OP_FAILED)


def test_a_run_must_write_the_files_that_the_caller_names(tmp_path, monkeypatch):
    """The driver bench reads its deck's wrdata file back (outputs): a run that wrote it passes with
    the file its own; one that did not (here the stand-in writes driver.dat, the caller names
    other.dat) fails, and a file of that name left from an earlier run in the folder is no output."""
    fake_ngspice.install_deck_driven(tmp_path, monkeypatch)
    text = "* tag=driver cpu=0 rc=0 complete=1\n.end\n"
    out = zq_bench.run_ngspice(tmp_path, "driver", text, "driver_run_complete", outputs=("driver.dat",))
    assert "driver_run_complete" in out and (tmp_path / "driver.dat").read_text().startswith("time v(x)")
    (tmp_path / "other.dat").write_text("left from an earlier run\n")
    with pytest.raises(SystemExit, match="wrote no other.dat"):
        zq_bench.run_ngspice(tmp_path, "driver", text, "driver_run_complete", outputs=("other.dat",))
    assert not (tmp_path / "other.dat").exists()


# ---- the level's pins from its subcircuit, and the decision deck on them

def test_subckt_pins_joins_continuation_lines_and_fails_on_no_or_two_definitions():
    text = ".subckt a x y\n+ z w=1\n.ends a\n.subckt b p\n.ends b\n"
    assert zq_bench.subckt_pins(text, "a") == ["x", "y", "z"]
    assert zq_bench.subckt_pins(text, "b") == ["p"]
    for bad in (text.replace(".subckt a", ".subckt c"), text + ".subckt a q\n.ends a\n"):
        with pytest.raises(ValueError, match="definitions"):
            zq_bench.subckt_pins(bad, "a")


def test_level_lines_put_every_pin_on_its_own_net():
    (inst,) = [ln for ln in zq_bench.level_lines() if ln.startswith("xzq ")]
    pins = zq_bench.level_pins()
    assert inst.split()[1:-1] == ["0" if p == "vss" else p for p in pins] and inst.split()[-1] == "zq"
    assert set(zq_bench.input_pins()) == set(pins) - set(zq_bench.NON_CODE_PINS)


def test_pins_deck_wants_every_logic_input_once_at_a_logic_level(tmp_path):
    net = cmp_netlist(tmp_path)
    path, copy, _ = zq_bench.mismatched_level(tmp_path, net)
    pins = {p: 0 for p in zq_bench.input_pins()}
    deck = zq_bench.pins_deck("h.sp", "n.sp", path, copy, pins, label="all low")
    assert deck.startswith("* zq level: one decision, all low")
    assert all(f"vs_{p} s_{p} 0 {{vdd}}" in deck for p in pins)       # a line at 0: its driver's input at vdd
    for bad in ({**pins, "extra": 0}, {k: v for k, v in list(pins.items())[1:]}, {**pins, "zq_sel": 2}):
        with pytest.raises(ValueError):
            zq_bench.pins_deck("h.sp", "n.sp", path, copy, bad)
