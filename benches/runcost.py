"""A bench run's own cost, printed as its last two figures when the run ends (pass or fail):

    wall_s_run   seconds from the bench process's start (its start time in /proc/self/stat,
                 against the machine's uptime) to its end
    cpu_s_run    CPU seconds, user and system, of the bench process and of every child process
                 it waited for (each ngspice run, Verilator build and logic run: getrusage's
                 RUSAGE_SELF plus RUSAGE_CHILDREN)

`behind_the_long_lanes()` lowers a bench run's priority (and its children's): every bench but the
long-channel lane at the corners' own wire load calls it, since those three lanes (training, block
runs, then the longest deck, one after the other) are the chain that `signoff run` ends on; with the
machine's cores shared by every run, the others then take what those leave. The short lane and the
model bench at the corners' own wire load call it only once their training and block runs are made:
the long lane at their corner may be waiting to read those runs from the store of runs
(benches/runstore.py). It changes what runs when, never what a run computes.

These are the figures of the CI time table (docs/attempts/ci_time.md): each bench run's wall and
CPU time read from its own log. A child that is still running when the bench ends is not counted
(the benches wait for every ngspice run they start).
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


#: the niceness of a bench run that yields to the long lanes (os.nice: 0 is the default, 19 the lowest)
BEHIND = 10


def behind_the_long_lanes():
    """Lower this process's priority by BEHIND (its ngspice runs inherit it); returns the new
    niceness. Raising one's own niceness needs no privilege."""
    return os.nice(BEHIND)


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


if __name__ == "__main__":
    print("\n".join(lines()))
    sys.exit(0)
