"""Check and figure records of the logic bench's cocotb tests.

Each test writes one line of JSON a check to the file that $LOGIC_RECORD names (benches/logic_bench.py
sets it): {"case", "check", "ok", "detail"}, and {"case", "figure", "value"} for a figure such as a
latency. A test records every check it makes, then fails (assert) if any of them failed, so that a
failed check neither hides the ones after it nor passes unseen.
"""
import json
import os


class Case:
    def __init__(self, name):
        self.name = name
        self.failed = []
        path = os.environ.get("LOGIC_RECORD")
        if not path:
            raise RuntimeError("LOGIC_RECORD is not set (the logic bench sets it)")
        self.path = path

    def _write(self, rec):
        with open(self.path, "a") as f:
            f.write(json.dumps(rec) + "\n")

    def check(self, what, ok, detail=""):
        ok = bool(ok)
        self._write({"case": self.name, "check": what, "ok": ok, "detail": str(detail)})
        if not ok:
            self.failed.append(f"{what}: {detail}")
        return ok

    def figure(self, name, value):
        self._write({"case": self.name, "figure": name, "value": value})

    def end(self):
        assert not self.failed, f"{self.name}: " + "; ".join(self.failed)
