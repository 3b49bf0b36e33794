"""A stand-in for ngspice on PATH, for tests of the code that runs ngspice and reads its log.

`install(tmp_path, monkeypatch, stdout, rc)` writes an executable `ngspice` into tmp_path/bin,
puts that folder first on PATH and sets PDK_ROOT to a folder of tmp_path. The stand-in prints
`stdout`, exits with `rc`, and appends one JSON line to tmp_path/bin/calls.jsonl for each call:
its arguments, its working folder and the .spiceinit it found there (None when there was none).
`calls(tmp_path)` reads those lines back.

`install_deck_driven(tmp_path, monkeypatch)` writes another stand-in, for runs made side by side:
it does what the deck's first line says, `* tag=T cpu=S rc=R complete=C`: burns S CPU seconds,
writes T.dat (columns time and v(x), two rows), T.span (its start and end, wall clock) and a log
with a `Transient iterations = 111` line, prints `T_run_complete` when C is 1, and exits with R."""
import json
import os
import pathlib
import sys

SCRIPT = '''#!{python}
import json, os, pathlib, sys
here = pathlib.Path(__file__).resolve().parent
init = pathlib.Path(".spiceinit")
with open(here / "calls.jsonl", "a") as f:
    f.write(json.dumps({{"argv": sys.argv[1:], "cwd": os.getcwd(),
                        "spiceinit": init.read_text() if init.is_file() else None}}) + "\\n")
sys.stdout.write((here / "stdout.txt").read_text())
sys.exit({rc})
'''


def install(tmp_path, monkeypatch, stdout, rc=0):
    bindir = pathlib.Path(tmp_path) / "bin"
    bindir.mkdir(parents=True, exist_ok=True)
    (bindir / "stdout.txt").write_text(stdout)
    exe = bindir / "ngspice"
    exe.write_text(SCRIPT.format(python=sys.executable, rc=int(rc)))
    exe.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bindir}{os.pathsep}{os.environ.get('PATH', '')}")
    monkeypatch.setenv("PDK_ROOT", str(pathlib.Path(tmp_path) / "pdk"))
    return exe


def calls(tmp_path):
    f = pathlib.Path(tmp_path) / "bin" / "calls.jsonl"
    if not f.is_file():
        return []
    return [json.loads(ln) for ln in f.read_text().splitlines() if ln.strip()]


DECK_SCRIPT = '''#!{python}
import sys, time
args = sys.argv[1:]
if len(args) != 2 or args[0] != "-b":
    sys.exit("stand-in ngspice: usage: ngspice -b DECK")
kv = dict(w.split("=", 1) for w in open(args[1]).readline().split()[1:])
start = time.time()
t0 = time.process_time()
while time.process_time() - t0 < float(kv["cpu"]):
    pass
with open(kv["tag"] + ".dat", "w") as f:
    f.write("time v(x)\\n0 0\\n1e-09 1\\n")
with open(kv["tag"] + ".span", "w") as f:
    f.write(repr(start) + " " + repr(time.time()) + "\\n")
print("Transient iterations = 111")
if kv["complete"] == "1":
    print(kv["tag"] + "_run_complete")
sys.exit(int(kv["rc"]))
'''


def install_deck_driven(tmp_path, monkeypatch):
    bindir = pathlib.Path(tmp_path) / "bin"
    bindir.mkdir(parents=True, exist_ok=True)
    exe = bindir / "ngspice"
    exe.write_text(DECK_SCRIPT.format(python=sys.executable))
    exe.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bindir}{os.pathsep}{os.environ.get('PATH', '')}")
    monkeypatch.setenv("PDK_ROOT", str(pathlib.Path(tmp_path) / "pdk"))
    return exe
