"""What the project's command benches do alike: read signoff's environment, and run ngspice in batch
with one thread on the kit's BSIM-CMG models ("Known on these machines", section "ngspice 45 on ASAP7":
one ngspice thread a run, `osdi` in .spiceinit)."""
import os
import pathlib
import subprocess
import sys
import threading
import time


def env(name, who):
    """The value of $name, or exit with a message naming the bench `who` when signoff did not set it."""
    v = os.environ.get(name)
    if not v:
        sys.exit(f"{who}: ${name} is not set (run through signoff)")
    return v


def command_env(who):
    """What a closed-loop command bench (zq_loop, trim_loop) reads from signoff: ($SIGNOFF_HEADER,
    $SIGNOFF_NETLIST, $SIGNOFF_DIR made if missing, $SIGNOFF_VDD as a number); exits naming `who`
    when one is not set."""
    header, netlist = env("SIGNOFF_HEADER", who), env("SIGNOFF_NETLIST", who)
    work = pathlib.Path(env("SIGNOFF_DIR", who))
    work.mkdir(parents=True, exist_ok=True)
    return header, netlist, work, float(env("SIGNOFF_VDD", who))


def spiceinit(run_dir):
    """.spiceinit in run_dir: one thread, the kit's BSIM-CMG OSDI model under $PDK_ROOT (exits with a
    message naming PDK_ROOT when it is not set: no kit path is assumed)."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("ngbatch: $PDK_ROOT is not set (the kit's root, which holds "
                 "asap7/models/osdi/bsimcmg.osdi)")
    osdi = pathlib.Path(pdk) / "asap7/models/osdi/bsimcmg.osdi"
    text = f"set num_threads=1\nset ng_nomodcheck\nosdi {osdi}\n"
    path = pathlib.Path(run_dir) / ".spiceinit"
    if path.exists() and path.read_text() == text:
        return
    # Runs side by side in one folder each call this as their ngspice starts: the file is written
    # whole under another name and moved into place, so that no ngspice reads it half written.
    tmp = path.with_name(f".spiceinit.{os.getpid()}.{threading.get_ident()}")
    tmp.write_text(text)
    os.replace(tmp, path)


def run(run_dir, deck, log):
    """ngspice -b DECK in run_dir (after spiceinit), its output in LOG there; returns (exit code, log text)."""
    rc, text, _ = run_timed(run_dir, deck, log)
    return rc, text


def run_timed(run_dir, deck, log, progress=None):
    """As `run`, and the CPU seconds of that ngspice process alone: (exit code, log text, CPU s).

    The process is reaped with os.wait4, whose resource use is the child's own, so runs made side
    by side from threads of one bench each get their own CPU time (the bench's RUSAGE_CHILDREN would
    mix them). progress, when given, is called with the whole minutes elapsed once a minute while
    ngspice runs (a line that says the run is alive; nothing is limited by time)."""
    run_dir = pathlib.Path(run_dir)
    spiceinit(run_dir)
    with open(run_dir / log, "w") as out:
        p = subprocess.Popen(["ngspice", "-b", deck], cwd=run_dir, stdout=out,
                             stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        rc, cpu = wait_child(p, progress)
    return rc, (run_dir / log).read_text(errors="replace"), cpu


def wait_child(p, progress=None, poll_s=1.0):
    """Wait for the subprocess.Popen p; returns (exit code, its CPU seconds, user plus system).
    A child killed by a signal gives the negative signal number, as subprocess does."""
    t0 = time.monotonic()
    minutes = 0
    while True:
        pid, status, ru = os.wait4(p.pid, os.WNOHANG)
        if pid == p.pid:
            break
        time.sleep(poll_s)
        m = int((time.monotonic() - t0) // 60)
        if progress is not None and m > minutes:
            minutes = m
            progress(minutes)
    rc = os.waitstatus_to_exitcode(status)
    p.returncode = rc
    return rc, ru.ru_utime + ru.ru_stime


def side_by_side(calls, workers=None):
    """Run the callables `calls` (each making its own ngspice run, one thread), at most `workers` at
    a time (default: all at once), each in a thread of its own, and wait for every started one to
    end; returns their results in order. With fewer workers than calls, no further call starts
    after a failure (with all at once, every call has started). The first failure
    in the order of `calls` is raised only after every started call has ended, so that no ngspice is
    left running behind the bench."""
    import concurrent.futures as cf
    import threading
    calls = list(calls)
    if not calls:
        return []
    if workers is None:
        workers = len(calls)
    if isinstance(workers, bool) or not isinstance(workers, int) or workers < 1:
        raise ValueError(f"side_by_side: {workers!r} workers")
    failed = threading.Event()
    skipped = object()
    bounded = workers < len(calls)

    def guarded(c):
        def go():
            if bounded and failed.is_set():
                return skipped
            try:
                return c()
            except BaseException:
                failed.set()
                raise
        return go
    with cf.ThreadPoolExecutor(max_workers=max(1, min(workers, len(calls)))) as ex:
        futs = [ex.submit(guarded(c)) for c in calls]
        cf.wait(futs)
    for f in futs:
        if f.exception() is not None:
            raise f.exception()
    out = [f.result() for f in futs]
    if any(r is skipped for r in out):
        raise RuntimeError("side_by_side: a call did not run, and no failure was raised")
    return out
