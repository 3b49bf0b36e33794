"""Nets that carry a leaf cell's own wire load and the level's again.

Every leaf cell (build/xschem/CELL.spice) carries one unit wire load, {wire_ff*cap_scale*1f}, on each
of its outputs and internal nets; a level (spice/*.sp) adds one only on the nets that no leaf drives,
and a long route as an expression of its length. `doubled` lists each one-unit capacitor of a level on
a net that a leaf's output with its own unit drives. Netlists are read with benches/lanemerge.py
`parse`; a leaf's pin kinds come from its xschem PININFO line.
"""
import re

from lanemerge import parse

UNIT = "{wire_ff*cap_scale*1f}"


def leaf_outputs(text):
    """{cell: (ports, set of output pins that carry the cell's own wire load)} of a leaf netlist."""
    subs = parse(text)
    out = {}
    for m in re.finditer(r"^\.subckt (\S+) .*?\n(.*?)^\.ends", text, re.M | re.S | re.I):
        name = m.group(1).lower()
        info = re.search(r"^\*\.PININFO (.*)$", m.group(2), re.M)
        if info is None:
            raise ValueError(f"leaf {name}: no PININFO line")
        kinds = {p.lower(): k for p, k in (x.rsplit(":", 1) for x in info.group(1).split())}
        sub = subs[name]
        own = {e.nodes[0] for e in sub.body if e.kind == "c" and "wire_ff" in e.value}
        out[name] = (list(sub.ports), {p for p, k in kinds.items() if k == "O" and p in own})
    return out


def doubled(level_text, leaves):
    """[(subckt, capacitor, net, 'instance.pin')] for every one-unit capacitor of the level's
    subcircuits on a net that a leaf output with its own wire load drives (leaves: leaf_outputs)."""
    found = []
    for name, sub in parse(level_text).items():
        driven = {}
        for e in sub.body:
            if e.kind != "x" or e.model not in leaves:
                continue
            ports, own = leaves[e.model]
            if len(ports) != len(e.nodes):
                raise ValueError(f"{name}: {e.name} gives {len(e.nodes)} nets to {e.model}'s {len(ports)} pins")
            for p, n in zip(ports, e.nodes):
                if p in own:
                    driven.setdefault(n, f"{e.name}.{p}")
        for e in sub.body:
            if e.kind == "c" and e.value == UNIT and e.nodes[0] in driven:
                found.append((name, e.name, e.nodes[0], driven[e.nodes[0]]))
    return found
