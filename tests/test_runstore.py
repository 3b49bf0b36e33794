"""benches/runstore.py and its use in model/blocks.py run_ngspice: the key of a deck (everything ngspice
reads, comments aside), one simulation for two benches that need the same deck, none stored from a
failed run, and a store that cannot be read fails. The ngspice is the deck-driven stand-in of
tests/fake_ngspice.py (it burns the CPU seconds its deck names and writes TAG.dat and its log)."""
import json
import threading

import pytest

import blocks
import runstore
import fake_ngspice


def deck(tag, cpu_s=0.0, rc=0, extra=""):
    return (f"* tag={tag} cpu={cpu_s} rc={rc} complete=1\n"
            f".param tag_{tag}=1\n{extra}")


def run(run_dir, text, tag="a", log=None):
    return blocks.run_ngspice(run_dir, tag, text, ["x"], 1e-9, log=log)


# ---- the key

def test_key_leaves_out_comments_and_follows_includes_by_content(tmp_path):
    a, b = tmp_path / "a", tmp_path / "b"
    a.mkdir(), b.mkdir()
    (a / "cells.sp").write_text("* The cells of bench lane\n.subckt inv a y\n.ends\n")
    (b / "cells.sp").write_text("* The cells of bench model\n\n.subckt inv a y\n.ends\n")
    ka = runstore.text_key(f'* lane\n.include "{a}/cells.sp"\nx1 n inv\n', tmp_path)
    kb = runstore.text_key(f".include {b}/cells.sp\n* model\nx1 n inv\n", tmp_path)
    assert ka == kb                              # another path, other comments, same content
    (b / "cells.sp").write_text(".subckt inv a y\nm1 y a 0 0 n\n.ends\n")
    assert runstore.text_key(f".include {b}/cells.sp\nx1 n inv\n", tmp_path) != ka


def test_key_sees_a_change_two_includes_down_and_relative_paths(tmp_path):
    (tmp_path / "lib").mkdir()
    (tmp_path / "lib" / "models.pm").write_text(".model n nmos level=72 vth0=0.25\n")
    (tmp_path / "lib" / "header.sp").write_text(".include models.pm\n.temp 25\n")
    text = ".include lib/header.sp\nx1 n inv\n"
    k1 = runstore.text_key(text, tmp_path)
    (tmp_path / "lib" / "models.pm").write_text(".model n nmos level=72 vth0=0.26\n")
    assert runstore.text_key(text, tmp_path) != k1
    assert runstore.text_key(text.replace("x1 n inv", "x1 n inv m=2"), tmp_path) != k1


def test_key_of_a_missing_include_changes_once_it_is_there(tmp_path):
    k_missing = runstore.text_key(".include nowhere.sp\n", tmp_path)
    assert runstore.text_key(".include elsewhere.sp\n", tmp_path) != k_missing
    (tmp_path / "nowhere.sp").write_text("")
    assert runstore.text_key(".include nowhere.sp\n", tmp_path) != k_missing


@pytest.mark.parametrize("line", ["a1 in out pwl_src file=wave.txt", "source more.sp", "load old.raw"])
def test_key_refuses_a_deck_that_reads_another_file(tmp_path, line):
    with pytest.raises(ValueError, match="does not follow"):
        runstore.text_key(f"x1 n inv\n.control\n{line}\n.endc\n", tmp_path)


def test_spiceinit_key_follows_the_osdi_file(tmp_path):
    osdi = tmp_path / "m.osdi"
    osdi.write_bytes(b"one")
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    k1 = runstore.spiceinit_key(tmp_path)
    osdi.write_bytes(b"two!")
    assert runstore.spiceinit_key(tmp_path) != k1
    (tmp_path / ".spiceinit").unlink()
    with pytest.raises(FileNotFoundError):
        runstore.spiceinit_key(tmp_path)


# ---- run_ngspice through the store

@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    fake_ngspice.install_deck_driven(tmp_path, monkeypatch)
    return tmp_path


def spans(run_dir, tag="a"):
    p = run_dir / f"{tag}.span"
    return p.read_text() if p.exists() else None


def test_a_second_bench_reads_the_first_ones_run(stand_in):
    lines = []
    w1, cpu1, it1 = run(stand_in / "lane", deck("a", 0.3))
    w2, cpu2, it2 = run(stand_in / "model", deck("a", 0.3), log=lines.append)
    assert spans(stand_in / "lane") is not None and spans(stand_in / "model") is None   # one simulation
    assert list(w2["v(x)"]) == list(w1["v(x)"]) == [0.0, 1.0]
    assert cpu2 == 0.0 and 0.25 < cpu1 < 1.0 and it2 == it1 == 111   # its own cost: none
    assert any("read from the store" in ln and "lane" in ln for ln in lines)


def test_another_deck_is_simulated_again(stand_in):
    run(stand_in / "lane", deck("a", 0.0))
    run(stand_in / "model", deck("a", 0.0, extra="r1 x 0 1k\n"))
    assert spans(stand_in / "model") is not None


def test_a_failed_run_is_not_stored(stand_in):
    with pytest.raises(RuntimeError, match="block run a"):
        run(stand_in / "one", deck("a", 0.0, rc=1))
    assert not list(runstore.STORE.glob("*/meta.json"))
    with pytest.raises(RuntimeError, match="block run a"):
        run(stand_in / "two", deck("a", 0.0, rc=1))
    assert spans(stand_in / "two") is not None          # simulated again, not read


def test_two_benches_at_once_make_one_run(stand_in):
    out, waits = {}, []

    def bench(name):
        out[name] = run(stand_in / name, deck("a", 0.8), log=waits.append)

    th = [threading.Thread(target=bench, args=(n,)) for n in ("lane", "model")]
    for t in th:
        t.start()
    for t in th:
        t.join()
    made = [n for n in ("lane", "model") if spans(stand_in / n) is not None]
    assert len(made) == 1
    assert sorted(out[n][1] > 0.7 for n in ("lane", "model")) == [False, True]   # counted once
    assert any("waiting" in ln for ln in waits) and any("read from the store" in ln for ln in waits)


def test_an_unreadable_store_fails(stand_in):
    run(stand_in / "lane", deck("a", 0.0))
    (meta,) = runstore.STORE.glob("*/meta.json")
    meta.write_text("{not json")
    with pytest.raises(RuntimeError, match="not a stored run's meta"):
        run(stand_in / "model", deck("a", 0.0))
    meta.write_text(json.dumps({"cpu_s": 1.0, "made_in": "x"}))
    (meta.parent / "a.dat").unlink()
    with pytest.raises(RuntimeError, match="no a.dat"):
        run(stand_in / "model", deck("a", 0.0))


# ---- ngbatch.run_stored: a run that the caller reads only from its log (the training runs)

import ngbatch  # noqa: E402


@pytest.mark.parametrize("rc, calls_after_two", [(0, 1), (1, 2)])
def test_run_stored_log_only(tmp_path, monkeypatch, rc, calls_after_two):
    fake_ngspice.install(tmp_path, monkeypatch, "RESULT 0 1 2\nbench_complete\n", rc=rc)
    notes = []
    outs = []
    for bench in ("lane", "model"):
        d = tmp_path / bench
        d.mkdir()
        (d / "pass1.sp").write_text("* slicers of bench " + bench + "\nx1 a b sa_slicer\n")
        outs.append(ngbatch.run_stored(d, "pass1.sp", "pass1.log", note=notes.append))
    assert len(fake_ngspice.calls(tmp_path)) == calls_after_two
    (rc1, t1, _, s1), (rc2, t2, _, s2) = outs
    assert rc1 == rc2 == rc and "bench_complete" in t1 and t1 == t2
    assert (s1, s2) == ((False, True) if rc == 0 else (False, False))
    assert any("read from the store" in n for n in notes) == (rc == 0)


def test_key_follows_the_files_read_back(tmp_path, monkeypatch):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    fake_ngspice.install(tmp_path, monkeypatch, "")
    k = runstore.key("x1 n inv\n", tmp_path, ["a.log", "a.dat"])
    assert k == runstore.key("x1 n inv\n", tmp_path, ["a.log", "a.dat"])
    assert k != runstore.key("x1 n inv\n", tmp_path, ["a.log"])
    assert k != runstore.key("x1 n inv\n", tmp_path, ["b.log", "a.dat"])
