"""What the logic's small Verilator runners do alike (logic/alu_run.py, logic/regs_run.py): build one
module with a C++ main once into a folder of build/logic/, again only when a source, the runner or
this file changes, and run the executable on one stdin line a case.

    build_once(who, build_dir, top, sv, harness_text, owner, extra_args=()) -> the executable
    run_lines(who, exe, text, count) -> its stdout lines, exactly `count` of them

Every failure raises RuntimeError naming `who`: a missing verilator, a failed build (its log in
build_dir/build.log), a non-zero exit, or a count of output lines other than the cases'."""
import hashlib
import pathlib
import shutil
import subprocess


def _digest(paths):
    h = hashlib.sha256()
    for p in paths:
        h.update(pathlib.Path(p).read_bytes())
    return h.hexdigest()


def build_once(who, build_dir, top, sv, harness_text, owner, extra_args=()):
    """Build module `top` of `sv` (a source file, or a list of them: the top's and the modules it
    instantiates) with the C++ main `harness_text` into build_dir/obj (executable `<top>_sim`), unless
    the digest of the sources, the runner file `owner` and this file is the one built.
    Benches run side by side may ask for the same build at once: the check and the build hold an
    exclusive lock on build_dir/.lock, so one process builds and the others then find it built."""
    import fcntl
    build_dir = pathlib.Path(build_dir)
    build_dir.mkdir(parents=True, exist_ok=True)
    with open(build_dir / ".lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        return _build_locked(who, build_dir, top, sv, harness_text, owner, extra_args)


def _build_locked(who, build_dir, top, sv, harness_text, owner, extra_args):
    exe = build_dir / "obj" / f"{top}_sim"
    stamp = build_dir / "digest"
    svs = [sv] if isinstance(sv, (str, pathlib.Path)) else list(sv)
    digest = _digest([*svs, owner, __file__])
    if exe.is_file() and stamp.is_file() and stamp.read_text() == digest:
        return exe
    if shutil.which("verilator") is None:
        raise RuntimeError(f"{who}: verilator is not on PATH")
    shutil.rmtree(build_dir / "obj", ignore_errors=True)
    if stamp.exists():
        stamp.unlink()
    harness = build_dir / f"{top}_main.cpp"
    harness.write_text(harness_text)
    cmd = (["verilator", "--cc", "--exe", "--build", "-j", "2", "-Wall", "--top-module", top]
           + list(extra_args)
           + ["-Mdir", str(build_dir / "obj"), "-o", f"{top}_sim", "-CFLAGS", "-O1", *[str(x) for x in svs], str(harness)])
    r = subprocess.run(cmd, cwd=build_dir, capture_output=True, text=True)
    (build_dir / "build.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0 or not exe.is_file():
        raise RuntimeError(f"{who}: the Verilator build failed ({build_dir / 'build.log'}):\n"
                           + (r.stdout + r.stderr)[-3000:])
    stamp.write_text(digest)
    return exe


def run_lines(who, exe, text, count):
    """Run exe with `text` on stdin; its stdout lines, which must be `count`."""
    r = subprocess.run([str(exe)], input=text, capture_output=True, text=True)
    if r.returncode != 0:
        raise RuntimeError(f"{who}: the model exited with {r.returncode}: {r.stderr[-2000:]}")
    lines = r.stdout.splitlines()
    if len(lines) != count:
        raise RuntimeError(f"{who}: {len(lines)} output lines for {count} cases")
    return lines
