"""A store of ngspice runs that several benches make alike, keyed by everything ngspice reads for them.

At one corner and load the lane (long channel), the short-channel lane and the model bench train
alike first (the ZQ replica table and comparator offset, the slicers' offsets, the slicer's aperture
delay), and on the same trained codes the lane and the model bench need the same block runs of the
long channel (its data run, the timing run with the DQS pair on it) and the short lane and the model
bench the short channel's data run: the same decks, the same included files, the same models. Such
a run is deterministic (no random source, one thread), so the second bench that needs a deck reads
the first's result instead of simulating it again, and each bench's figures are those of the very
deck it wrote. The key is exact, not a guess:

    key = SHA-256( the deck's lines, with each .include / .lib line replaced by the key of the file
                   it names (recursively), comment and blank lines left out;
                   the .spiceinit that ngspice reads, with its OSDI file's own SHA-256;
                   the SHA-256 of the ngspice executable that PATH gives;
                   the names of the files the reader reads back )

so a changed cell, level, channel, model card, parameter, seed, temperature or code is another key and
another run. Comments are left out because they carry the bench's name and corner label (the header
and netlist that signoff writes for each bench open with one), which ngspice does not read. A deck
that reads a file by any other route (file=, source, load) has no key and is refused.

An entry is a folder build/runstore/KEY/ holding the run's log and output files (copies, never
links: a later ngspice writing its own file must not touch a stored one) and meta.json, written last,
so a run that failed or was stopped leaves no entry. A claim is an exclusive lock on KEY.lock
(fcntl), held while the run is made: a bench that needs a run another bench is making waits for it
and reads it. benches/ngbatch.py run_stored is the way in; a bench prints a run read from the store
as such, with the folder that made it and the CPU seconds it took there."""
import contextlib
import fcntl
import hashlib
import json
import os
import pathlib
import re
import shutil

ROOT = pathlib.Path(__file__).resolve().parent.parent
STORE = ROOT / "build" / "runstore"

_INCLUDE = re.compile(r"""^\s*\.(include|inc|lib)\s+("[^"]*"|'[^']*'|\S+)\s*(\S*)""", re.I)
# lines by which ngspice would read a file other than through .include / .lib
_OTHER_READ = re.compile(r"\bfile\s*=|^\s*(source|load|codemodel|osdi)\s", re.I)
_OSDI = re.compile(r"^\s*osdi\s+(\S+)\s*$")
_FILE_KEYS = {}


def _file_sha(path):
    path = pathlib.Path(path)
    st = path.stat()
    memo = (str(path), st.st_size, st.st_mtime_ns)
    if memo not in _FILE_KEYS:
        _FILE_KEYS[memo] = hashlib.sha256(path.read_bytes()).hexdigest()
    return _FILE_KEYS[memo]


def text_key(text, base, _depth=0):
    """The key of a netlist text read from folder `base`: its lines less comments and blank lines,
    each .include / .lib replaced by the key of its file's text (relative paths from `base`). A file
    that is named but not there is keyed as missing, with its path: ngspice reads nothing of it, and
    the key changes once it is there."""
    if _depth > 20:
        raise ValueError("runstore: .include nested more than 20 deep")
    h = hashlib.sha256()
    for line in text.splitlines():
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        if _OTHER_READ.search(s):
            raise ValueError(f"runstore: {s!r} reads a file that the key does not follow")
        m = _INCLUDE.match(s)
        if m:
            p = pathlib.Path(m.group(2).strip("\"'"))
            if not p.is_absolute():
                p = pathlib.Path(base) / p
            # a named file that is not there is keyed as missing: ngspice reads nothing of it
            sub = (text_key(p.read_text(errors="replace"), p.parent, _depth + 1) if p.is_file()
                   else f"missing {p}")
            h.update(f".{m.group(1).lower()} <{sub}> {m.group(3)}\n".encode())
        else:
            h.update((s + "\n").encode())
    return h.hexdigest()


def spiceinit_key(run_dir):
    """The key of run_dir/.spiceinit: its lines, with each OSDI file replaced by its SHA-256. A
    missing .spiceinit or OSDI file raises (ngspice would run without the FinFET model)."""
    init = pathlib.Path(run_dir) / ".spiceinit"
    h = hashlib.sha256()
    for line in init.read_text().splitlines():
        m = _OSDI.match(line)
        h.update((f"osdi <{_file_sha(m.group(1))}>" if m else line.strip()).encode() + b"\n")
    return h.hexdigest()


def ngspice_key():
    """The SHA-256 of the ngspice executable that PATH gives; raises FileNotFoundError when there is
    none (no run can be made, and none is read for it)."""
    exe = shutil.which("ngspice")
    if exe is None:
        raise FileNotFoundError("runstore: no ngspice on PATH")
    return _file_sha(pathlib.Path(exe).resolve())


def key(deck_text, run_dir, files=()):
    """The store's key of a deck run in run_dir (after ngbatch.spiceinit has written its .spiceinit),
    whose reader reads back `files` (their names are part of the key: an entry always holds the files
    its reader asks for)."""
    return hashlib.sha256(f"{text_key(deck_text, run_dir)} {spiceinit_key(run_dir)} "
                          f"{ngspice_key()} {' '.join(files)}".encode()).hexdigest()


@contextlib.contextmanager
def claim(k, store=None, on_wait=None):
    """Hold the exclusive lock of key k for the block; yields its entry folder (not yet made).
    When another process or thread holds it, on_wait() is called once and the claim waits."""
    store = pathlib.Path(store or STORE)
    store.mkdir(parents=True, exist_ok=True)
    with open(store / f"{k}.lock", "w") as f:
        try:
            fcntl.flock(f, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            if on_wait:
                on_wait()
            fcntl.flock(f, fcntl.LOCK_EX)
        try:
            yield store / k
        finally:
            fcntl.flock(f, fcntl.LOCK_UN)


def fetch(entry, run_dir, names):
    """The stored run of `entry` copied into run_dir (the files `names`); returns its meta (dict), or
    None when there is no entry. An entry without one of its files, or with an unreadable meta.json,
    raises: a store that cannot be read is not a run."""
    meta_path = pathlib.Path(entry) / "meta.json"
    if not meta_path.exists():
        return None
    try:
        meta = json.loads(meta_path.read_text())
        float(meta["cpu_s"]), str(meta["made_in"])
    except (ValueError, KeyError, TypeError) as e:
        raise RuntimeError(f"runstore: {meta_path} is not a stored run's meta ({e})")
    for n in names:
        src = pathlib.Path(entry) / n
        if not src.is_file():
            raise RuntimeError(f"runstore: {entry} has meta.json but no {n}")
        shutil.copyfile(src, pathlib.Path(run_dir) / n)
    return meta


def keep(entry, run_dir, names, cpu_s):
    """Store the run just made in run_dir (its files `names`, its CPU seconds) as `entry`; meta.json
    is moved into place last, so an entry is whole or absent."""
    entry = pathlib.Path(entry)
    entry.mkdir(parents=True, exist_ok=True)
    for n in names:
        shutil.copyfile(pathlib.Path(run_dir) / n, entry / n)
    tmp = entry / "meta.json.part"
    tmp.write_text(json.dumps({"cpu_s": float(cpu_s), "made_in": str(run_dir), "files": list(names)}))
    os.replace(tmp, entry / "meta.json")
