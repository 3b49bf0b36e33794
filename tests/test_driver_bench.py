"""benches/driver_bench.py: the impedance's settling check (settled_impedance) with known currents, and
main's figures from a synthetic driver.dat with the replica table, the trainer, the ALU and ngspice
replaced by stand-ins (known impedances and de-emphasis; an unsettled current must fail the bench)."""
import math
import sys
import types

import numpy as np
import pytest

import driver_bench as db
import printed  # noqa: E402

VQ = 0.7
T = np.arange(0.0, 781e-12, 1e-12)


def current(r_end, r_mid=None, side="pu"):
    """A pad-source current that reads R = r_mid at T_SETTLE and r_end at T_READ (linear between, and
    flat from T_READ on), positive for a pull-up and negative for a pull-down."""
    r_mid = r_end if r_mid is None else r_mid
    sign = 1.0 if side == "pu" else -1.0
    i_mid, i_end = sign * (VQ / 2) / r_mid, sign * (VQ / 2) / r_end
    return np.interp(T, [0.0, db.T_SETTLE, db.T_READ, T[-1]], [i_mid, i_mid, i_end, i_end])


@pytest.mark.parametrize("side, r", [("pu", 40.0), ("pd", 60.0)])
def test_settled_impedance_known(side, r):
    assert db.settled_impedance(T, current(r, side=side), VQ, side) == pytest.approx(r, rel=1e-12)
    # 0.4 % between the reads passes, and R is the later read's
    assert db.settled_impedance(T, current(r, 1.004 * r, side), VQ, side) == pytest.approx(r, rel=1e-12)


@pytest.mark.parametrize("side", ["pu", "pd"])
@pytest.mark.parametrize("ratio", [1.01, 0.99])      # still falling, still rising
def test_settled_impedance_refuses_an_unsettled_current(side, ratio):
    with pytest.raises(ValueError, match="not settled"):
        db.settled_impedance(T, current(40.0, ratio * 40.0, side), VQ, side)


def test_settled_impedance_refuses_a_wrong_sign_or_a_short_record():
    with pytest.raises(ValueError):
        db.settled_impedance(T, current(40.0, side="pd"), VQ, "pu")     # a pull-down current on pu
    with pytest.raises(ValueError):
        db.settled_impedance(T, current(40.0, side="pu"), VQ, "pd")
    short = T < 700e-12
    with pytest.raises(ValueError):                                     # ends before T_READ
        db.settled_impedance(T[short], current(40.0)[short], VQ, "pu")


# ---- main on stand-ins

def pad(n):
    """A de-emphasis pad of exactly n dB: steady 0.4 / 0.6 V, transition UIs 0.5 -+ 0.1 * 10^(n/20),
    its rising crossing of 0.7 VDDQ near 212 ps and the falling one 4 UI later."""
    half = 0.1 * 10 ** (n / 20)
    tr, tf, ui = 212e-12, 212e-12 + 4 * db.UI, db.UI
    pts = [(0.0, 0.4), (tr - 2e-12, 0.4), (tr + 2e-12, 0.5 + half), (tr + ui - 2e-12, 0.5 + half),
           (tr + ui + 2e-12, 0.6), (tf - 2e-12, 0.6), (tf + 2e-12, 0.5 - half),
           (tf + ui - 2e-12, 0.5 - half), (tf + ui + 2e-12, 0.4), (T[-1], 0.4)]
    return np.interp(T, *zip(*pts))


def enables(units_pu, units_pd, post):
    """ALU outputs of 18 groups: the first groups enabled, `post` groups on the post tap."""
    en = lambda k: [1 if b < k else 0 for b in range(18)]  # noqa: E731
    return {"pu_en": en(units_pu), "pd_en": en(units_pd), "sel_pre": [0] * 18,
            "sel_post": [1 if 3 <= b < 3 + post else 0 for b in range(18)]}


def run_main(tmp_path, monkeypatch, capsys, pu40_mid=40.0):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "h.sp"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "n.sp"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VQ))
    tab = {s: [1e9] + [19200.0 / k for k in range(1, 128)] for s in ("pu", "pd", "pu_copy")}
    monkeypatch.setattr(db.zq_bench, "replica_table", lambda *a: (tab, 1e-5))
    monkeypatch.setattr(db.zq_bench, "cmp_offset", lambda *a: (-10.8, 0.2))
    train = {"done": True, "error": 0, "pu_code": 80, "pd_code": 81,
             "cycles": {"zq_pu": 10, "zq_pd": 12}}

    def trainer(plant, workdir):
        assert plant["zq"]["cmp_offset_mv"] == -10.8        # the comparator's measured offset
        return train
    monkeypatch.setitem(sys.modules, "run", types.SimpleNamespace(train=trainer))
    outs = [enables(13, 13, 0), enables(9, 9, 0)] + [enables(18, 18, n) for n in db.SETTINGS]
    monkeypatch.setitem(sys.modules, "alu_run", types.SimpleNamespace(alu_many=lambda cases: outs))
    cols = {"v(vddq)": np.full(T.size, VQ), "i(vzpu40)": current(40.0, pu40_mid, "pu"),
            "i(vzpd40)": current(40.0, side="pd"), "i(vzpu60)": current(60.0, side="pu"),
            "i(vzpd60)": current(60.0, side="pd")}
    cols.update({f"v(pad{n})": pad(n) for n in db.SETTINGS})

    def fake_run(run_dir, tag, text, marker, outputs=()):
        # the bench names its wrdata file, so that a run read from the store brings it back
        assert tag == "driver" and "wrdata driver.dat" in text and marker in text
        assert tuple(outputs) == ("driver.dat",)
        names = list(cols)
        rows = np.column_stack([T] + [cols[k] for k in names])
        np.savetxt(run_dir / "driver.dat", rows, fmt="%.12e", header=" ".join(["time"] + names),
                   comments="")
    monkeypatch.setattr(db.zq_bench, "run_ngspice", fake_run)
    db.main()
    return printed.figures(capsys.readouterr().out)


def test_main_prints_the_known_impedances_and_de_emphasis(tmp_path, monkeypatch, capsys):
    f = run_main(tmp_path, monkeypatch, capsys)
    assert (f["zq_pu_code"], f["zq_pd_code"], f["zq_cycles"]) == (80, 81, 22)
    assert f["zq_pu_rep_ohm"] == pytest.approx(240.0) and f["zq_pd_rep_ohm"] == pytest.approx(19200 / 81)
    for name, r in (("pu40", 40.0), ("pd40", 40.0), ("pu60", 60.0), ("pd60", 60.0)):
        assert f[f"{name}_ohm"] == pytest.approx(r, abs=1e-4)
    for n in db.SETTINGS:
        assert f[f"deemph_db_{n}"] == pytest.approx(n, abs=1e-4)
        assert f[f"deemph_nom_db_{n}"] == n
    # 18 groups enabled: 0.25 + 0.5 + 1 + 15 x 2 = 31.75 units, n groups of 2 on the post tap
    assert f["deemph_pu_share_db_3"] == pytest.approx(20 * math.log10(1 / (1 - 2 * 6 / 31.75)), abs=1e-4)
    assert f["deemph_err_db"] == pytest.approx(0.0, abs=1e-4)
    assert f["deemph_top_db"] == pytest.approx(6.0, abs=1e-4)


@pytest.mark.parametrize("mid", [40.4, 39.6])
def test_main_fails_on_an_unsettled_impedance(tmp_path, monkeypatch, capsys, mid):
    with pytest.raises(SystemExit) as e:
        run_main(tmp_path, monkeypatch, capsys, pu40_mid=mid)
    assert "pu40" in str(e.value.code) and "not settled" in str(e.value.code)
