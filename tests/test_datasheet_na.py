"""scripts/datasheet.py: a spec item that signoff judged n/a (nothing to judge) is not shown as met:
its row reads unmet in the table of figures and stands in the list of unmet rows, and the page does
not say that every row is met. On tests/cases/datasheet/ with one item of the good report made n/a."""
import json
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet  # noqa: E402

CASES = ROOT / "tests" / "cases" / "datasheet"


def _na_report(tmp_path, names):
    d = tmp_path / "run"
    shutil.copytree(CASES / "good", d)
    rep = json.loads((d / "report.json").read_text())
    for it in rep["checks"]["spec"]["items"]:
        if it["name"] in names:
            it["status"] = "n/a"
    (d / "report.json").write_text(json.dumps(rep))
    return d / "report.json"


@pytest.mark.parametrize("status, want", [("pass", "met"), ("fail", "unmet"), ("n/a", "unmet")])
def test_row_status_of_each_item_status(status, want):
    row = {"name": "cases"}
    items = [{"name": "other", "status": "pass"}, {"name": "cases", "status": status, "text": "t"}]
    assert datasheet.row_status(row, items, [])[0] == want
    # the item named NAME/schematic counts as the row's too
    assert datasheet.row_status(row, [{"name": "cases/schematic", "status": status}], [])[0] == want


def test_an_na_item_is_not_shown_as_met(tmp_path):
    rep = _na_report(tmp_path, {"cases", "lat"})
    data = datasheet.collect(rep, CASES / "config.toml", CASES / "pending", recorded_dir=CASES / "recorded")
    rows = {r["row"]["name"]: r for r in data["rows"]}
    assert rows["cases"]["status"] == "unmet" and rows["lat"]["status"] == "unmet"
    assert rows["imp"]["status"] == "met"
    out = tmp_path / "datasheet.md"
    p = subprocess.run([sys.executable, str(ROOT / "scripts" / "datasheet.py"), str(rep), "--run", "a test run",
                        "--out", str(out), "--config", str(CASES / "config.toml"), "--pending",
                        str(CASES / "pending"), "--readme", str(CASES / "README.md"), "--recorded",
                        str(CASES / "recorded")], capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    text = out.read_text()
    figures = [ln for ln in text.splitlines() if ln.startswith("| cases |") or ln.startswith("| lat |")]
    assert len(figures) >= 3             # cases' row in the figures and in the unmet list; lat's
    for ln in figures:
        cells = [c.strip() for c in ln.strip("|").split("|")]
        assert "met" not in cells, ln
    unmet = text.split("## Unmet rows and open items", 1)[1]
    assert "| cases | unmet |" in unmet and "| lat | unmet |" in unmet
    assert "Every row of this run is met." not in text
