"""A bench run's own cost, printed as its last two figures when the run ends (pass or fail):

    wall_s_run   seconds from the bench process's start (its start time in /proc/self/stat,
                 against the machine's uptime) to its end
    cpu_s_run    CPU seconds, user and system, of the bench process and of every child process
                 it waited for (each ngspice run, Verilator build and logic run: getrusage's
                 RUSAGE_SELF plus RUSAGE_CHILDREN)

These are the figures of the CI time table (docs/attempts/ci_time.md): each bench run's wall and
CPU time read from its own log. A child that is still running when the bench ends is not counted
(the benches wait for every ngspice run they start).

A bench that is not a Python script (the flow's Tcl) runs under this file as its command:

    python benches/runcost.py tclsh flow/flow.tcl

runs the command with this process's standard streams, waits for it, prints the two figures (its
CPU is the command's and its waited-for children's, its wall time this process's age) and exits
with the command's exit code (128 + N for a command killed by signal N; 127 when it cannot start,
after saying why). Without a command it prints its own two figures.
"""
import atexit
import os
import resource
import sys


def process_age_s(stat_text=None, uptime_text=None, ticks=None):
    """Seconds since this process started: uptime minus the start time (field 22 of
    /proc/self/stat, in clock ticks since boot). Raises on a text it cannot read."""
    stat_text = open("/proc/self/stat").read() if stat_text is None else stat_text
    uptime_text = open("/proc/uptime").read() if uptime_text is None else uptime_text
    ticks = os.sysconf("SC_CLK_TCK") if ticks is None else ticks
    # the command name (field 2) is in parentheses and may hold spaces: split after its last ')'
    rest = stat_text[stat_text.rindex(")") + 2:].split()
    start = int(rest[19]) / ticks           # field 22 is the 20th after the name
    age = float(uptime_text.split()[0]) - start
    if age < 0:
        raise ValueError(f"process_age_s: uptime before the process's start ({age:.3f} s)")
    return age


def cpu_s():
    """CPU seconds (user + system) of this process and of its waited-for children."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime


def lines():
    """The two figure lines, 'wall_s_run = ...' and 'cpu_s_run = ...'."""
    return [f"wall_s_run = {process_age_s():.1f}", f"cpu_s_run = {cpu_s():.1f}"]


def at_exit(bench_file):
    """Print the run's cost when the process ends, whether it passes or fails, when `bench_file`
    (the calling bench's __file__) is the script this process runs; a test that calls a bench's
    main() in its own process registers nothing. Returns the report function, or None."""
    def report():
        for line in lines():
            print(line, flush=True)
    try:
        ours = os.path.samefile(sys.argv[0], bench_file)
    except (OSError, IndexError, TypeError):
        ours = False
    if ours:
        atexit.register(report)
        return report
    return None


def wrap(cmd):
    """Run `cmd` (a list), print lines() after it ends, whether it passes or fails; returns the exit
    code for this process (module text)."""
    import subprocess
    sys.stdout.flush()
    try:
        rc = subprocess.call(cmd)
    except OSError as e:
        print(f"runcost: cannot run {cmd[0]!r}: {e}", flush=True)
        rc = 127
    if rc < 0:
        rc = 128 - rc
    print("\n".join(lines()), flush=True)
    return rc


if __name__ == "__main__":
    if len(sys.argv) > 1:
        sys.exit(wrap(sys.argv[1:]))
    print("\n".join(lines()))
    sys.exit(0)
