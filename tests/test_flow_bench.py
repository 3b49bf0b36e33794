"""flow/flow.tcl's readers (sourced into tclsh: run as a script it runs the flow): the DRC markers of a
detailed router's report, one "name = number" line of a run's output, and the rows' figures as the
worst of the slow and fast corners, with unequal values in both orders."""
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
