"""No net of a level carries a leaf's own wire load and the level's again (tests/wireloads.py)."""
import pathlib

import pytest

from wireloads import doubled, leaf_outputs

ROOT = pathlib.Path(__file__).resolve().parents[1]


def all_leaves():
    texts = [p.read_text() for p in sorted((ROOT / "build" / "xschem").glob("*.spice"))]
    assert texts, "build/xschem holds no cell netlists: run make cells"
    out = {}
    for t in texts:
        out.update(leaf_outputs(t))
    return out


@pytest.mark.parametrize("level", sorted(p.name for p in (ROOT / "spice").glob("*.sp")))
def test_level_adds_no_second_wire_load_on_a_leaf_output(level):
    assert doubled((ROOT / "spice" / level).read_text(), all_leaves()) == []


LEAF = """.subckt inv a y vdd vss
*.PININFO a:I y:O vdd:B vss:B
M1 y a vdd vdd pmos_rvt nfin=1
M2 y a vss vss nmos_rvt nfin=1
Cy y vss {wire_ff*cap_scale*1f}
.ends
"""


def test_a_second_unit_on_a_leaf_output_is_caught_and_a_route_or_an_undriven_net_is_not():
    leaves = leaf_outputs(LEAF)
    assert leaves == {"inv": (["a", "y", "vdd", "vss"], {"y"})}
    level = """.subckt two a y vdd vss
x1 a m vdd vss inv
x2 m y vdd vss inv
cwm m vss {wire_ff*cap_scale*1f}
cwa a vss {wire_ff*cap_scale*1f}
crt y vss {(10*0.2/0.15 - 1)*wire_ff*cap_scale*1f}
.ends two
"""
    assert doubled(level, leaves) == [("two", "cwm", "m", "x1.y")]


def test_a_call_with_the_wrong_pin_count_or_a_leaf_without_pin_kinds_fails():
    with pytest.raises(ValueError):
        doubled(".subckt t a vdd vss\nx1 a vdd vss inv\n.ends\n", leaf_outputs(LEAF))
    with pytest.raises(ValueError):
        leaf_outputs(LEAF.replace("*.PININFO a:I y:O vdd:B vss:B\n", ""))
