"""Runs side by side inside a bench (benches/ngbatch.py run_timed and wait_child, model/blocks.py
run_side_by_side) and what a lane run serves (benches/lane.py rows_served).

The ngspice of these tests is a stand-in on PATH (tests/fake_ngspice.py install_deck_driven): it burns the
CPU seconds its deck names, writes the deck's waveform and log, and exits with the code the deck
names, so each run's own CPU time and failure are known answers."""
import pathlib
import subprocess
import sys
import threading
import time

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import ngbatch  # noqa: E402
import lane  # noqa: E402
import blocks  # noqa: E402
sys.path.insert(0, str(ROOT / "tests"))
import fake_ngspice  # noqa: E402


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    return fake_ngspice.install_deck_driven(tmp_path, monkeypatch)


def deck(tag, cpu_s, rc=0, complete=True):
    """A deck for the stand-in: its tag, the CPU seconds to burn, the exit code, the end marker."""
    return f"* tag={tag} cpu={cpu_s} rc={rc} complete={int(complete)}\n"


# ---- wait_child: the child's own CPU time and exit code

def test_wait_child_own_cpu_and_code():
    busy = "import time\nt=time.process_time()\nwhile time.process_time()-t<0.6: pass\nraise SystemExit(3)"
    idle = "import time; time.sleep(0.6)"
    p1 = subprocess.Popen([sys.executable, "-c", busy])
    p2 = subprocess.Popen([sys.executable, "-c", idle])
    rc2, cpu2 = ngbatch.wait_child(p2, poll_s=0.05)
    rc1, cpu1 = ngbatch.wait_child(p1, poll_s=0.05)
    assert rc1 == 3 and p1.returncode == 3
    assert rc2 == 0
    assert 0.55 < cpu1 < 1.2            # its own 0.6 s, not the pair's or half of it
    assert cpu2 < 0.3                   # the idle child's, not the busy one's


def test_wait_child_signal_is_negative():
    p = subprocess.Popen([sys.executable, "-c", "import time; time.sleep(30)"])
    time.sleep(0.2)
    p.kill()
    rc, _ = ngbatch.wait_child(p, poll_s=0.05)
    assert rc < 0


# ---- run_timed and run_side_by_side on the stand-in ngspice

def test_run_timed_reports_this_run(stand_in, tmp_path):
    (tmp_path / "a.sp").write_text(deck("a", 0.4))
    rc, text, cpu = ngbatch.run_timed(tmp_path, "a.sp", "a.log")
    assert rc == 0 and "a_run_complete" in text
    assert 0.35 < cpu < 1.0
    assert "num_threads=1" in (tmp_path / ".spiceinit").read_text()


def test_side_by_side_each_run_its_own_cpu(stand_in, tmp_path):
    jobs = [("slow", deck("slow", 0.9), ["x"], 1e-9), ("fast", deck("fast", 0.2), ["x"], 1e-9)]
    out = blocks.run_side_by_side(tmp_path, jobs, log=lambda m: None)
    assert set(out) == {"slow", "fast"}
    w, cpu_slow, it_slow = out["slow"]
    _, cpu_fast, it_fast = out["fast"]
    assert 0.85 < cpu_slow < 1.6 and 0.15 < cpu_fast < 0.6     # not swapped, not summed
    assert it_slow == 111 and it_fast == 111
    assert list(w["v(x)"]) == [0.0, 1.0]
    # side by side: each run started before the other ended
    (s1, e1), (s2, e2) = [map(float, (tmp_path / f"{t}.span").read_text().split()) for t in ("slow", "fast")]
    assert s1 < e2 and s2 < e1


def test_side_by_side_failure_raised_after_all_end(stand_in, tmp_path):
    jobs = [("bad", deck("bad", 0.0, rc=1), ["x"], 1e-9), ("good", deck("good", 0.5), ["x"], 1e-9)]
    with pytest.raises(RuntimeError, match="block run bad"):
        blocks.run_side_by_side(tmp_path, jobs, log=lambda m: None)
    # the other run was not abandoned: it ran to its end and wrote its waveform
    assert (tmp_path / "good.dat").exists()
    assert "good_run_complete" in (tmp_path / "good.log").read_text()


def test_side_by_side_refuses_an_unfinished_run(stand_in, tmp_path):
    jobs = [("cut", deck("cut", 0.0, complete=False), ["x"], 1e-9)]
    with pytest.raises(RuntimeError, match="ngspice failed in block run cut"):
        blocks.run_side_by_side(tmp_path, jobs, log=lambda m: None)


def test_side_by_side_refuses_repeated_tags(tmp_path):
    jobs = [("a", "", ["x"], 1e-9), ("a", "", ["x"], 1e-9)]
    with pytest.raises(ValueError, match="tags must differ"):
        blocks.run_side_by_side(tmp_path, jobs)


# ---- rows_served: which rows judge a lane run at a corner and load

def names(rows):
    return sorted(r for r, _ in rows)


def test_rows_served_long_lane_at_each_load():
    tt15 = names(lane.rows_served("lane", "tt", 0.15))
    assert tt15 == sorted(["prbs_typical", "prbs_typical_bits", "prbs_corners", "prbs_bits",
                           "energy", "model_agreement"])
    ss15 = names(lane.rows_served("lane", "ss", 0.15))
    assert ss15 == sorted(["prbs_corners", "prbs_bits", "eye_height", "model_agreement",
                           "eye_height_stretch"])
    assert names(lane.rows_served("lane", "tt", 0.30)) == ["energy_wire2x", "prbs_wire2x"]
    assert names(lane.rows_served("lane", "ss", 0.30)) == ["eye_height_wire2x", "prbs_wire2x"]
    assert names(lane.rows_served("lane", "ff", 0.30)) == ["prbs_wire2x"]
    assert names(lane.rows_served("lane_short", "ff", 0.15)) == ["prbs_short", "prbs_short_bits"]
    assert lane.rows_served("lane_short", "tt", 0.30) == []


LIMITS = """
[[corner]]
name = "a"
params = { wire_ff = 0.15 }
[[corner]]
name = "b"
params = { wire_ff = 0.2 }
[[spec]]
name = "r1"
figure = "lane.eye_mv"
[[spec]]
name = "r2"
figure = "lane.errors"
corners = ["b"]
at = { wire_ff = 0.3 }
"""


def test_rows_served_defaults_and_refusals():
    assert names(lane.rows_served("lane", "a", 0.15, LIMITS)) == ["r1"]
    assert names(lane.rows_served("lane", "b", 0.2, LIMITS)) == ["r1"]    # the corner's own load
    assert names(lane.rows_served("lane", "b", 0.3, LIMITS)) == ["r2"]
    assert lane.rows_served("lane", "a", 0.3, LIMITS) == []
    with pytest.raises(ValueError, match="no corner"):
        lane.rows_served("lane", "zz", 0.15, LIMITS)
    with pytest.raises(ValueError, match="no figure"):
        lane.rows_served("lane", "a", 0.15, LIMITS + '\n[[spec]]\nname = "r3"\n')


def test_side_by_side_calls_in_order_and_failure_after_all():
    done = []

    def slow():
        time.sleep(0.3)
        done.append("slow")
        return 2

    def bad():
        raise RuntimeError("first")

    assert ngbatch.side_by_side([slow, lambda: 3]) == [2, 3]
    with pytest.raises(RuntimeError, match="first"):
        ngbatch.side_by_side([bad, slow])
    assert done == ["slow", "slow"]        # the slow call ran to its end before the failure rose



def test_side_by_side_at_most_its_workers_at_a_time_in_order():
    """Six calls, two workers: never more than two at once, the results in the calls' order; no
    worker fails."""
    lock = threading.Lock()
    now = {"n": 0, "most": 0}

    def call(i):
        def go():
            with lock:
                now["n"] += 1
                now["most"] = max(now["most"], now["n"])
            time.sleep(0.05 * (1 + i % 3))
            with lock:
                now["n"] -= 1
            return i * i
        return go

    assert ngbatch.side_by_side([call(i) for i in range(6)], 2) == [0, 1, 4, 9, 16, 25]
    assert now["most"] == 2
    for bad_workers in (0, -1, True, 1.5):
        with pytest.raises(ValueError):
            ngbatch.side_by_side([call(0)], bad_workers)
    assert ngbatch.side_by_side([call(i) for i in range(3)]) == [0, 1, 4]     # all at once
    assert ngbatch.side_by_side([]) == [] and ngbatch.side_by_side([], 2) == []


def test_side_by_side_starts_nothing_after_a_failure_and_raises_the_first():
    """With two workers a failure stops the calls not yet started; of two failures the first in
    order is raised, after both ended."""
    started = []

    def ok(i, s):
        def go():
            started.append(i)
            time.sleep(s)
            return i
        return go

    def bad(i, msg):
        def go():
            started.append(i)
            raise RuntimeError(msg)
        return go

    calls = [ok(0, 0.3), bad(1, "run 1 failed"), ok(2, 0.0), ok(3, 0.0)]
    with pytest.raises(RuntimeError, match="run 1 failed"):
        ngbatch.side_by_side(calls, 2)
    assert 2 not in started and 3 not in started and sorted(started) == [0, 1]
    # of two failures the first in order is raised, after both ended
    with pytest.raises(RuntimeError, match="first"):
        ngbatch.side_by_side([ok(9, 0.2), bad(1, "first"), bad(2, "second")], 3)
