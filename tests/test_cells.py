"""Every transistor leaf cell holds only the kit's FinFETs, resistors and capacitors.

Reads the netlists the build writes from the xschem schematics (build/xschem/CELL.spice) for each
cell listed in [library] cells of signoff/bytepodslice.toml, and a planted bad netlist of each kind
to show the check catches it.
"""
import pathlib
import tomllib

import pytest

from cellcheck import offences

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / 'tests' / 'cases' / 'cells'


def listed_cells():
    cfg = tomllib.loads((ROOT / 'signoff' / 'bytepodslice.toml').read_text())
    return [c for c in cfg['library']['cells'] if not c.endswith('_ASAP7_75t_R')]


def test_cells_are_listed():
    assert len(listed_cells()) >= 12


@pytest.mark.parametrize('cell', listed_cells())
def test_leaf_holds_only_kit_devices(cell):
    net = ROOT / 'build' / 'xschem' / f'{cell}.spice'
    assert net.exists(), f'{net} not built: run make cells'
    assert (ROOT / 'cells' / f'{cell}.sch').exists()
    assert offences(net.read_text(), cell) == []


@pytest.mark.parametrize('case', sorted(p.name for p in CASES.glob('bad_*.spice')))
def test_planted_bad_cells_are_caught(case):
    text = (CASES / case).read_text()
    assert offences(text, 'leaf') != []


def test_clean_case_passes():
    assert offences((CASES / 'good.spice').read_text(), 'leaf') == []


def test_missing_cell_raises():
    with pytest.raises(ValueError):
        offences((CASES / 'good.spice').read_text(), 'nosuchcell')
