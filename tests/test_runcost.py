"""benches/runcost.py: a bench run's wall and CPU seconds (the CI time table's figures)."""
import pathlib
import subprocess
import sys
import time

import pytest

import runcost

STAT = "4242 (py thon (x)) S 1 4242 4242 0 -1 4194560 1 0 0 0 5 2 0 0 20 0 1 0 {start} 1 1 1"


def test_process_age_reads_the_start_field_after_the_name():
    """Start at 1500 ticks of 100 a second (15 s after boot), uptime 40.25 s: 25.25 s old, with a
    command name holding spaces and parentheses; a start after the uptime fails."""
    assert runcost.process_age_s(STAT.format(start=1500), "40.25 100.0", 100) == pytest.approx(25.25)
    assert runcost.process_age_s(STAT.format(start=3000), "40.25 100.0", 100) == pytest.approx(10.25)
    with pytest.raises(ValueError):
        runcost.process_age_s(STAT.format(start=5000), "40.25 100.0", 100)
    with pytest.raises((ValueError, IndexError)):
        runcost.process_age_s("4242 (python) S 1", "40.25", 100)


def test_cpu_counts_a_waited_child_and_wall_counts_the_sleep():
    """A child that spins for about 0.6 CPU-s adds at least 0.5 s to cpu_s; the process's age
    grows by at least the 0.3 s slept; both lines are figures."""
    before, age0 = runcost.cpu_s(), runcost.process_age_s()
    subprocess.run([sys.executable, "-c",
                    "import time\nt = time.process_time()\nwhile time.process_time() - t < 0.6: pass"],
                   check=True)
    time.sleep(0.3)
    assert runcost.cpu_s() - before >= 0.5
    assert runcost.process_age_s() - age0 >= 0.3
    names = [ln.split(" = ")[0] for ln in runcost.lines()]
    assert names == ["wall_s_run", "cpu_s_run"]


def test_at_exit_prints_on_a_failing_run_of_the_bench_only(tmp_path):
    """A bench script that exits non-zero still prints both figures; a process that runs another
    script (a test calling the bench's main) registers nothing."""
    here = str(pathlib.Path(runcost.__file__).resolve().parent)
    bench = tmp_path / "bench.py"
    bench.write_text(f"import sys\nsys.path.insert(0, {here!r})\nimport runcost\n"
                     "runcost.at_exit(__file__)\nsys.exit('failed')\n")
    out = subprocess.run([sys.executable, str(bench)], capture_output=True, text=True)
    assert out.returncode == 1
    assert "wall_s_run = " in out.stdout and "cpu_s_run = " in out.stdout
    assert runcost.at_exit(str(bench)) is None



def test_a_command_run_under_it_gets_its_cost_and_keeps_its_exit_code(tmp_path):
    """`runcost.py CMD`: the command's own output first, then both figures, the CPU counting the
    command's 0.6 CPU-s spin; its exit code 3 passes through; a command that cannot start exits
    127 with its figures and a line naming it."""
    spin = ("import time\nt = time.process_time()\nwhile time.process_time() - t < 0.6: pass\n"
            "print('child done', flush=True)\nraise SystemExit(3)")
    out = subprocess.run([sys.executable, runcost.__file__, sys.executable, "-c", spin],
                         capture_output=True, text=True)
    assert out.returncode == 3
    lines = out.stdout.splitlines()
    assert lines[0] == "child done"
    assert [ln.split(" = ")[0] for ln in lines[1:]] == ["wall_s_run", "cpu_s_run"]
    assert float(lines[2].split(" = ")[1]) >= 0.5
    assert float(lines[1].split(" = ")[1]) >= 0.5
    gone = subprocess.run([sys.executable, runcost.__file__, str(tmp_path / "no_such_tool")],
                          capture_output=True, text=True)
    assert gone.returncode == 127
    assert "cannot run" in gone.stdout and "cpu_s_run = " in gone.stdout
