"""benches/tx_bench.py: the deck's code pins set from the ALU's enables (known codes, both sides and
both taps told apart), the deck's figure lines read back (missing, doubled, garbled or void output
fails), and main on stand-ins for the replica table, the trainer, the ALU and ngspice."""
import sys
import types

import pytest

import lane
import printed
import tx_bench as tb


def en_of(pu, pd, odt, post=(), pre=()):
    return {"pu_en": lane.side_code(pu), "pd_en": lane.side_code(pd), "odt_en": lane.side_code(odt),
            "sel_post": [int(k in post) for k in range(18)], "sel_pre": [int(k in pre) for k in range(18)]}


def deck():
    return tb.DECK.read_text()


def test_the_decks_own_codes_give_the_deck_back():
    # the deck holds pu = pd = 80, sel_post on groups 3 and 4 and the ODT at code 53
    assert tb.with_codes(deck(), en_of(80, 80, 53, post=(3, 4))) == deck()


def test_codes_land_on_their_own_pins():
    out = tb.with_codes(deck(), en_of(104, 101, 61, post=(5,), pre=(6,)))
    lines = out.splitlines()
    k = lines.index("xtx dpre dm dpost")
    word = lambda c, hi="hi", lo="lo": " ".join(hi if b else lo for b in lane.side_code(c))  # noqa: E731
    assert lines[k + 1] == "+ " + word(104)
    assert lines[k + 2] == "+ " + word(101)               # pd second: a swap of the sides is caught
    assert lines[k + 3] == "+ " + " ".join("hi" if b == 6 else "lo" for b in range(18))   # pre third
    assert lines[k + 4] == "+ " + " ".join("hi" if b == 5 else "lo" for b in range(18))   # post fourth
    assert lines[k + 5] == "+ pad_tx vdd vddq 0 tx_drv"
    odt = [l for l in lines if l.startswith("xodt ")]
    assert odt == [f"xodt pad_rx {word(61, 'ohi', 'olo')} vdd vddqr 0 odt"]
    assert out.count("\n") == deck().count("\n")


def test_with_codes_refuses_a_deck_without_its_code_lines_and_a_bad_enable():
    with pytest.raises(ValueError, match="xtx"):
        tb.with_codes(deck().replace("xtx dpre dm dpost", "xtx2 dpre dm dpost"), en_of(80, 80, 53))
    with pytest.raises(ValueError, match="xodt"):
        tb.with_codes(deck().replace("xodt pad_rx", "* xodt pad_rx"), en_of(80, 80, 53))
    bad = en_of(80, 80, 53)
    bad["pd_en"] = bad["pd_en"][:17]
    with pytest.raises(ValueError, match="18 bits"):
        tb.with_codes(deck(), bad)


def test_deck_text_includes_the_header_the_netlist_and_absolute_paths():
    text = tb.deck_text("/h/header.spice", "/n/cells.spice", en_of(80, 80, 53, post=(3, 4)))
    assert text.splitlines()[0].startswith("tx bench:")
    assert '.include "/h/header.spice"' in text and '.include "/n/cells.spice"' in text
    assert f'.include "{tb.ROOT / "spice" / "ser8to1.sp"}"' in text
    assert f'.include "{tb.ROOT / "channels" / "chan_long.sp"}"' in text
    assert "\n.include spice/" not in text and "\n.include channels/" not in text


def output(**change):
    vals = {k: float(i + 1) for i, k in enumerate(tb.FIGURES)}
    vals.update(change)
    return "Circuit: tx\n" + "".join(f"{k} = {v}\n" for k, v in vals.items()) + "Note: done\n"


def test_read_figures_known_answer():
    f = tb.read_figures(output(latency_ps=76.37))
    assert f["latency_ps"] == 76.37 and f["e_odt_fj_bit"] == float(len(tb.FIGURES))
    assert set(f) == set(tb.FIGURES)


@pytest.mark.parametrize("text, match", [
    (output().replace("latency_fall_ps = 3.0\n", ""), "missing"),
    (output() + "latency_ps = 5\n", "twice"),
    (output().replace("latency_ps = 1.0", "latency_ps = abc"), "not a number"),
    (output().replace("latency_ps = 1.0", "latency_ps = nan"), "not finite"),
    ("tx: void: 0 alignments of dm match the stream (one expected): tree timing\n"
     "tx: the run is void: no figures\n", "void"),
    ("", "missing"),
])
def test_read_figures_refuses(text, match):
    with pytest.raises(ValueError, match=match):
        tb.read_figures(text)


def run_main(tmp_path, monkeypatch, capsys, out_text, rc=0):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "h.sp"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "n.sp"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "0.665")
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    tab = {s: [1e9] + [19200.0 / k for k in range(1, 128)] for s in ("pu", "pd", "pu_copy")}
    monkeypatch.setattr(tb.zq_bench, "replica_table", lambda *a: (tab, 1e-5))
    monkeypatch.setattr(tb.zq_bench, "cmp_offset", lambda *a: (-10.8, 0.2))
    plants = []

    def train(plant, workdir):
        plants.append(plant)
        return {"done": True, "error": 0, "pu_code": 104, "pd_code": 101, "cycles": {"total": 5}}
    monkeypatch.setitem(sys.modules, "run", types.SimpleNamespace(train=train))
    calls = []

    def alu(pu, pd, drive_sel, odt_sel, tap_pre, tap_post):
        calls.append((pu, pd, drive_sel, odt_sel, tap_pre, tap_post))
        return en_of(pu, pd, 61, post=(3, 4))
    monkeypatch.setitem(sys.modules, "alu_run", types.SimpleNamespace(alu=alu))

    def fake_run(run_dir, deck_name, log):
        assert deck_name == "tx.sp"
        return rc, out_text
    monkeypatch.setattr(tb.ngbatch, "run", fake_run)
    tb.main()
    return printed.figures(capsys.readouterr().out), (tmp_path / "tx.sp").read_text(), calls, plants


def test_main_runs_the_deck_on_the_codes_the_logic_found(tmp_path, monkeypatch, capsys):
    f, text, calls, plants = run_main(tmp_path, monkeypatch, capsys, output(latency_ps=77.5))
    tap = lane.fixed_codes("ss", "long")["tap_post_db"]
    assert calls == [(104, 101, 0, 0, 0, tap)]
    assert plants[0]["zq"]["ref_ohm"] == 240.0 and plants[0]["vddq"] == 0.665
    assert plants[0]["zq"]["cmp_offset_mv"] == -10.8 and f["zq_cmp_offset_mv"] == -10.8
    assert (f["zq_pu_code"], f["zq_pd_code"], f["tap_post_db"]) == (104, 101, tap)
    assert f["latency_ps"] == 77.5
    assert "+ " + " ".join("hi" if b else "lo" for b in lane.side_code(101)) in text


@pytest.mark.parametrize("out_text, rc, match", [
    (output(), 1, "exit 1"),
    (output().replace("latency_ps = 1.0\n", ""), 0, "missing"),
])
def test_main_fails_on_a_failed_or_short_run(tmp_path, monkeypatch, capsys, out_text, rc, match):
    with pytest.raises(SystemExit) as e:
        run_main(tmp_path, monkeypatch, capsys, out_text, rc)
    assert match in str(e.value.code)
