"""Every [[fault]] patch of the sign-off configurations applies to the tree as it is (patch -p1 --dry-run),
and names in its first line that it is a deliberate test bug: a patch that no longer applies after a change
to the file it plants its slip in would make the faults check fail on the patch, not on the slip."""
import pathlib
import subprocess
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIGS = sorted((ROOT / "signoff").glob("*.toml"))


def fault_patches():
    out = []
    for cfg in CONFIGS:
        data = tomllib.loads(cfg.read_text())
        for f in data.get("fault", []):
            out.append((cfg.name, f["name"], f["patch"]))
    return out


def test_the_configurations_name_fault_patches():
    assert len(fault_patches()) >= 4


@pytest.mark.parametrize("cfg, name, patch", fault_patches())
def test_each_fault_patch_applies_to_the_tree(cfg, name, patch):
    path = ROOT / patch
    assert path.is_file(), f"{cfg}: fault {name}: no patch {patch}"
    assert path.read_text().splitlines()[0].startswith("Deliberate test bug"), f"{patch}: first line"
    r = subprocess.run(["patch", "-p1", "--dry-run", "-s", "-f", "-i", str(path)], cwd=ROOT,
                       capture_output=True, text=True)
    assert r.returncode == 0, f"{cfg}: fault {name}: {patch} does not apply: {r.stdout}{r.stderr}"
