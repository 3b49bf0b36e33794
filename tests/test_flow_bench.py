"""flow/flow.tcl's readers (sourced into tclsh: run as a script it runs the flow): the DRC markers of a
detailed router's report, one "name = number" line of a run's output, a corner's timing run at each
stage, the gate after the clock tree (a hold below zero at either corner stops the flow, with the figures
a stopped run prints), the run's cost, the flow's threads, and the rows' figures as the worst of the slow
and fast corners, with unequal values in both orders."""
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow" / "flow.tcl"
CASES = ROOT / "tests" / "cases" / "flow"


def tcl(script):
    """Runs script after sourcing flow.tcl; (exit code, stdout, stderr)."""
    tclsh = shutil.which("tclsh")
    assert tclsh, "tclsh is not on this machine"
    p = subprocess.run([tclsh], input=f"set argv0 test\nsource {FLOW}\n{script}\n", text=True,
                       capture_output=True, timeout=60)
    return p.returncode, p.stdout, p.stderr


def test_sourced_flow_runs_nothing():
    rc, out, err = tcl("puts sourced")
    assert rc == 0 and out.strip() == "sourced", err


def test_drc_markers_counted():
    rc, out, err = tcl(f"puts [drc_markers {CASES / 'drc_two.rpt'}]")
    assert rc == 0, err
    assert out.strip() == "2"


def test_empty_drc_report_is_zero(tmp_path):
    (tmp_path / "5_route_drc.rpt").write_text("")
    rc, out, err = tcl(f"puts [drc_markers {tmp_path / '5_route_drc.rpt'}]")
    assert rc == 0 and out.strip() == "0", err


@pytest.mark.parametrize("name", ["drc_garbled.rpt", "no_such.rpt"])
def test_unreadable_drc_report_fails(name):
    rc, out, err = tcl(f"puts [drc_markers {CASES / name}]")
    assert rc != 0 and out.strip() == ""
    assert "flow:" in err


def test_figure_of_reads_one_line():
    text = (CASES / "sta_slow.log").read_text()
    rc, out, err = tcl(f"set t [read [open {CASES / 'sta_slow.log'}]]\n"
                       "puts [figure_of $t setup_slack_ps x]\nputs [figure_of $t hold_slack_ps x]")
    assert rc == 0, err
    assert out.split() == ["-12.5", "7.25"]
    assert "setup_slack_ps = -12.5" in text


@pytest.mark.parametrize("text", ["hold_slack_ps = 1\\nhold_slack_ps = 2", "hold_slack_ps = nan-ish",
                                  "hold_slack_ps = nan", "hold_slack_ps = -inf", "hold_slack_ps = 1e30",
                                  "hold slack 3", ""])
def test_figure_of_fails_on_a_missing_doubled_or_garbled_line(text):
    rc, out, err = tcl(f'puts [figure_of "{text}" hold_slack_ps x]')
    assert rc != 0 and out.strip() == "", out


def figures(slow, fast, drc=0):
    def corner(d):
        return "{" + " ".join(f"{k} {v}" for k, v in d.items()) + "}"
    rc, out, err = tcl(f"foreach l [figure_lines {drc} [dict create slow {corner(slow)} fast {corner(fast)}]] "
                       "{puts $l}")
    assert rc == 0, err
    return dict(line.split(" = ") for line in out.strip().splitlines())


CLEAN = {"max_slew_violations": 0, "max_capacitance_violations": 0, "max_fanout_violations": 0}


def test_worst_of_the_corners_in_both_orders():
    a = {"setup_slack_ps": -20, "hold_slack_ps": 15, "antenna_nets": 1, "cells": 10, **CLEAN}
    b = {"setup_slack_ps": 40, "hold_slack_ps": -5, "antenna_nets": 1, "cells": 10, **CLEAN}
    for slow, fast in ((a, b), (b, a)):
        f = figures(slow, fast, drc=3)
        assert float(f["setup_slack_ns"]) == pytest.approx(-0.020)
        assert float(f["hold_slack_ns"]) == pytest.approx(-0.005)
        assert int(f["violations"]) == 4
    f = figures(a, b)
    assert float(f["setup_slack_slow_ns"]) == pytest.approx(-0.020)
    assert float(f["hold_slack_fast_ns"]) == pytest.approx(-0.005)


def test_electrical_violations_of_each_corner_count_in_both_orders():
    a = {"setup_slack_ps": 5, "hold_slack_ps": 5, "antenna_nets": 0, "cells": 10,
         "max_slew_violations": 3, "max_capacitance_violations": 0, "max_fanout_violations": 0}
    b = {"setup_slack_ps": 5, "hold_slack_ps": 5, "antenna_nets": 0, "cells": 10,
         "max_slew_violations": 0, "max_capacitance_violations": 2, "max_fanout_violations": 7}
    for slow, fast in ((a, b), (b, a)):
        f = figures(slow, fast, drc=1)
        assert int(f["electrical_violations"]) == 12
        assert int(f["violations"]) == 13
    f = figures(a, b)
    assert (f["max_slew_slow"], f["max_cap_fast"], f["max_fanout_fast"], f["max_slew_fast"]) == ("3", "2", "7", "0")
    f = figures({**a, **CLEAN}, {**b, **CLEAN})
    assert int(f["violations"]) == 0


@pytest.mark.parametrize("bad", ["-1", "2.5"])
def test_an_electrical_count_that_is_no_count_fails(bad):
    a = {"setup_slack_ps": 5, "hold_slack_ps": 5, "antenna_nets": 0, "cells": 10, **CLEAN}
    rc, out, err = tcl("figure_lines 0 [dict create slow {" + " ".join(f"{k} {v}" for k, v in a.items()) +
                       f" max_fanout_violations {bad}" + "} fast {" +
                       " ".join(f"{k} {v}" for k, v in a.items()) + "}]")
    assert rc != 0 and "not a count" in err


def test_corners_that_disagree_on_antennas_fail():
    clean = " ".join(f"{k} {v}" for k, v in CLEAN.items())
    rc, out, err = tcl(f"figure_lines 0 [dict create slow {{setup_slack_ps 1 hold_slack_ps 1 antenna_nets 0 cells 1 {clean}}} "
                       f"fast {{setup_slack_ps 1 hold_slack_ps 1 antenna_nets 2 cells 1 {clean}}}]")
    assert rc != 0 and "antenna" in err


def test_bench_without_signoff_environment_fails(tmp_path):
    p = subprocess.run(["tclsh", str(FLOW)], capture_output=True, text=True, cwd=ROOT, timeout=60,
                       env={"PATH": "/usr/bin:/bin", "HOME": str(tmp_path)})
    assert p.returncode != 0 and p.stdout == ""
    assert "SIGNOFF_NETLIST" in p.stderr


def tcl_ok(script):
    rc, out, err = tcl(script)
    assert rc == 0, err
    return out


def read_case(name):
    return f"[read [open {CASES / name}]]"


def case_timing(name, stage="cts"):
    """corner_timing of a case file, as a dict of floats."""
    out = tcl_ok(f"dict for {{k v}} [corner_timing {read_case(name)} {stage} x] {{puts \"$k $v\"}}")
    return {k: float(v) for k, v in (line.split() for line in out.strip().splitlines())}


def test_cts_timing_read_from_its_run():
    t = case_timing("sta_cts_neg_hold.log")
    assert t == {"setup_slack_ps": -771.1, "hold_slack_ps": -38.9, "setup_endpoints": 5100, "clocks": 4,
                 "cells": 34000}


def test_routed_timing_reads_the_electrical_counts():
    t = case_timing("sta_routed.log", "routed")
    assert (t["max_slew_violations"], t["max_fanout_violations"], t["antenna_nets"]) == (2, 1, 0)
    # the tree's stage asks nothing of the wires; the routed stage needs them
    rc, out, err = tcl(f"corner_timing {read_case('sta_cts_pos_hold.log')} routed x")
    assert rc != 0 and "antenna_nets" in err


@pytest.mark.parametrize("name, why", [("sta_cts_garbled.log", "lines 'hold_slack_ps = ...'"),
                                       ("sta_cts_six_clocks.log", "clocks defined"),
                                       ("sta_slow.log", "clocks defined")])
def test_a_garbled_run_or_other_count_of_clocks_fails(name, why):
    rc, out, err = tcl(f"corner_timing {read_case(name)} cts x")
    assert rc != 0 and why in err, err


def test_a_missing_run_or_stage_fails():
    rc, out, err = tcl(f"corner_timing [read_text {CASES / 'no_such.log'}] cts x")
    assert rc != 0 and "missing" in err
    rc, out, err = tcl(f"corner_timing {read_case('sta_cts_pos_hold.log')} place x")
    assert rc != 0 and "no stage" in err
    rc, out, err = tcl('corner_timing "setup_slack_ps = 1\nhold_slack_ps = 1\nsetup_endpoints = 12\n'
                       'clocks = 4\ncells = 5" cts x')
    assert rc != 0 and "endpoints" in err


def gate(slow, fast):
    """gate_of on two case files: (stop, {name: value})."""
    out = tcl_ok(f"set g [gate_of [dict create slow [corner_timing {read_case(slow)} cts s] "
                 f"fast [corner_timing {read_case(fast)} cts f]]]\n"
                 "puts [dict get $g stop]\nforeach l [dict get $g lines] {puts $l}")
    first, *lines = out.strip().splitlines()
    return int(first), dict(line.split(" = ") for line in lines)


def test_gate_stops_on_a_negative_hold_at_either_corner():
    for slow, fast in (("sta_cts_neg_hold.log", "sta_cts_pos_hold.log"),
                       ("sta_cts_pos_hold.log", "sta_cts_neg_hold.log")):
        stop, lines = gate(slow, fast)
        assert stop == 1
    stop, lines = gate("sta_cts_neg_hold.log", "sta_cts_pos_hold.log")
    assert float(lines["cts_hold_slack_slow_ns"]) == pytest.approx(-0.0389)
    assert float(lines["cts_hold_slack_fast_ns"]) == pytest.approx(0.0076)
    assert float(lines["cts_setup_slack_slow_ns"]) == pytest.approx(-0.7711)


def test_gate_passes_a_positive_or_zero_hold():
    stop, lines = gate("sta_cts_pos_hold.log", "sta_cts_pos_hold.log")
    assert stop == 0 and float(lines["cts_hold_slack_fast_ns"]) == pytest.approx(0.0076)
    zero = "{setup_slack_ps -5 hold_slack_ps 0 setup_endpoints 500 clocks 4 cells 1}"
    assert tcl_ok(f"puts [dict get [gate_of [dict create slow {zero} fast {zero}]] stop]").strip() == "0"
    # a setup miss is the rows' business, not the gate's
    late = "{setup_slack_ps -900 hold_slack_ps 1 setup_endpoints 500 clocks 4 cells 1}"
    assert tcl_ok(f"puts [dict get [gate_of [dict create slow {late} fast {late}]] stop]").strip() == "0"


def stopped(slow, fast):
    out = tcl_ok(f"foreach l [stopped_lines [dict create slow [corner_timing {read_case(slow)} cts s] "
                 f"fast [corner_timing {read_case(fast)} cts f]] {{\"flow_wall_min = 9.5\" \"flow_cpu_min = 20.0\"}}] "
                 "{puts $l}")
    lines = out.strip().splitlines()
    return lines, dict(line.split(" = ") for line in lines if " = " in line)


def test_a_stopped_run_prints_its_slack_and_where_it_stopped_in_both_orders():
    for slow, fast, corner in (("sta_cts_neg_hold.log", "sta_cts_pos_hold.log", "slow"),
                               ("sta_cts_pos_hold.log", "sta_cts_neg_hold.log", "fast")):
        lines, f = stopped(slow, fast)
        assert float(f["hold_slack_ns"]) == pytest.approx(-0.0389)
        assert float(f["setup_slack_ns"]) == pytest.approx(-0.7711)
        assert float(f[f"hold_slack_{corner}_ns"]) == pytest.approx(-0.0389)
        assert (f["cells"], f["flow_wall_min"], f["flow_cpu_min"]) == ("34000", "9.5", "20.0")
        said = [line for line in lines if "stopped at the hold gate" in line]
        assert len(said) == 1 and f"-0.0389 ns at {corner}" in said[0] and " = " not in said[0]
        # nothing was routed: no violations figure, nor its parts
        assert not f.keys() & {"violations", "drc_markers", "antenna_nets", "electrical_violations"}


def test_cost_is_summed_over_the_makes(tmp_path):
    (tmp_path / "a.time").write_text("wall_s = 60\ncpu_s = 100\nsys_s = 20\n")
    (tmp_path / "b.time").write_text("wall_s = 120\ncpu_s = 200\nsys_s = 40\n")
    out = tcl_ok(f"foreach l [cost_lines {{{tmp_path / 'a.time'} {tmp_path / 'b.time'}}}] {{puts $l}}")
    assert out.split("\n")[:2] == ["flow_wall_min = 3.0", "flow_cpu_min = 6.0"]
    rc, out, err = tcl(f"cost_lines {{{tmp_path / 'a.time'} {tmp_path / 'no.time'}}}")
    assert rc != 0 and "missing" in err
    (tmp_path / "c.time").write_text("wall_s = 60\nCommand terminated by signal 9\n")
    rc, out, err = tcl(f"cost_lines {{{tmp_path / 'c.time'}}}")
    assert rc != 0


@pytest.mark.parametrize("nproc, cores", [(8, 4), (2, 1), (1, 1), (3, 1), (6, 3), (16, 4)])
def test_threads_from_the_machine(nproc, cores):
    assert tcl_ok(f'puts [flow_cores {nproc} ""]').strip() == str(cores)


def test_threads_set_by_hand_and_nonsense_settings():
    assert tcl_ok('puts [flow_cores 8 2]').strip() == "2"
    for bad in ("0", "x", "2.5", "-1"):
        rc, out, err = tcl(f'flow_cores 8 {bad}')
        assert rc != 0 and "BYTEPOD_FLOW_CORES" in err
    rc, out, err = tcl('flow_cores "" ""')
    assert rc != 0 and "nproc" in err


@pytest.mark.skipif(not shutil.which("openroad"), reason="needs openroad")
@pytest.mark.parametrize("stage", ["", "place"])
def test_sta_corner_refuses_a_missing_or_unknown_stage(tmp_path, stage):
    env = {"PATH": "/usr/bin:/bin:/usr/local/bin", "HOME": str(tmp_path), "BYTEPOD_STAGE": stage}
    p = subprocess.run([shutil.which("openroad"), "-no_init", "-no_splash", "-exit",
                        str(ROOT / "flow" / "sta_corner.tcl")], capture_output=True, text=True, cwd=tmp_path,
                       timeout=120, env=env)
    assert p.returncode != 0 and "setup_slack_ps" not in p.stdout


def test_machine_cores_ignore_the_benches_thread_setting():
    """signoff sets OMP_NUM_THREADS=1 for its benches; the flow's count is the cores it may run on."""
    import os
    tclsh = shutil.which("tclsh")
    env = {**os.environ, "OMP_NUM_THREADS": "1", "OMP_THREAD_LIMIT": "1"}
    p = subprocess.run([tclsh], input=f"set argv0 test\nsource {FLOW}\nputs [machine_cores]\n", text=True,
                       capture_output=True, timeout=60, env=env)
    assert p.returncode == 0, p.stderr
    assert int(p.stdout.strip()) == len(os.sched_getaffinity(0))
