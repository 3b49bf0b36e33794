"""logic/verilated.py build_once: one build when runners side by side ask for the same build at once
(a stand-in verilator on PATH that counts its calls), a rebuild when a source changes, and a failed
build raised."""
import os
import pathlib
import stat
import sys
import threading

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from logic import verilated  # noqa: E402

FAKE = """#!/bin/sh
# stand-in verilator: counts its calls, takes a while, writes the executable named by -Mdir / -o
echo call >> "{count}"
sleep 0.3
mdir=""; out=""
while [ $# -gt 0 ]; do
  case "$1" in -Mdir) mdir="$2"; shift;; -o) out="$2"; shift;; esac
  shift
done
[ -n "{fail}" ] && exit 1
mkdir -p "$mdir" && printf '#!/bin/sh\\n' > "$mdir/$out" && chmod +x "$mdir/$out"
"""


def install(tmp_path, monkeypatch, fail=""):
    bindir = tmp_path / "bin"
    bindir.mkdir()
    count = tmp_path / "count"
    exe = bindir / "verilator"
    exe.write_text(FAKE.format(count=count, fail=fail))
    exe.chmod(exe.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{bindir}{os.pathsep}{os.environ['PATH']}")
    return count


def calls(count):
    return len(count.read_text().splitlines()) if count.exists() else 0


def test_side_by_side_requests_build_once(tmp_path, monkeypatch):
    count = install(tmp_path, monkeypatch)
    sv = tmp_path / "m.sv"
    sv.write_text("module m; endmodule\n")
    owner = tmp_path / "runner.py"
    owner.write_text("# runner\n")
    out = []
    threads = [threading.Thread(target=lambda: out.append(
        verilated.build_once("t", tmp_path / "b", "m", sv, "int main(){}", owner))) for _ in range(3)]
    for t in threads:
        t.start()
    for t in threads:
        t.join()
    assert calls(count) == 1 and len(out) == 3 and all(p.is_file() for p in out)
    # unchanged: no build; a changed source: one more
    verilated.build_once("t", tmp_path / "b", "m", sv, "int main(){}", owner)
    assert calls(count) == 1
    sv.write_text("module m; wire a; endmodule\n")
    verilated.build_once("t", tmp_path / "b", "m", sv, "int main(){}", owner)
    assert calls(count) == 2


def test_a_failed_build_raises(tmp_path, monkeypatch):
    install(tmp_path, monkeypatch, fail="1")
    sv = tmp_path / "m.sv"
    sv.write_text("module m; endmodule\n")
    with pytest.raises(RuntimeError, match="build failed"):
        verilated.build_once("t", tmp_path / "b", "m", sv, "int main(){}", sv)
