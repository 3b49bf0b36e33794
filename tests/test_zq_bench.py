"""benches/zq_bench.py replica_table: the replica's table from a stand-in ngspice that prints known
operating-point rows (bit b carries 2^b units of current), and the runs it must refuse: a failed or
unfinished run, an error in the log, a garbled or missing row, a whole code off the bit sum."""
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
        for pas, a, b in (("A", ip, 0.98 * ip), ("B", 1e-12, -c * I_PD)):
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
