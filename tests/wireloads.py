"""Nets that carry a leaf cell's own wire load and the level's again.

Every leaf cell (build/xschem/CELL.spice) carries one unit wire load, {wire_ff*cap_scale*1f}, on each
of its output pins; a level (spice/*.sp) adds one only on the nets that no leaf drives, and a long
route as an expression of its length. `doubled` lists each one-unit capacitor of a level on a net
that a leaf's output with its own unit drives.
"""
import re

UNIT = "{wire_ff*cap_scale*1f}"


def leaf_outputs(text):
    """{cell: set of output pins that carry the cell's own wire load} of a leaf netlist's text."""
    out = {}
    for m in re.finditer(r"^\.subckt (\S+) (.*?)\n(.*?)^\.ends", text, re.M | re.S):
        name, body = m.group(1), m.group(3)
        info = re.search(r"^\*\.PININFO (.*)$", body, re.M)
        if info is None:
            raise ValueError(f"leaf {name}: no PININFO line")
        kinds = dict(x.rsplit(":", 1) for x in info.group(1).split())
        own = {ln.split()[1] for ln in body.splitlines()
               if ln[:1] in "Cc" and len(ln.split()) >= 4 and "wire_ff" in ln}
        out[name] = ([p for p in m.group(2).split() if "=" not in p],
                     {p for p, k in kinds.items() if k == "O" and p in own})
    return out


def _cards(body):
    cards = []
    for ln in body.splitlines():
        if ln.startswith("+") and cards:
            cards[-1] += " " + ln[1:]
        elif ln.strip() and not ln.startswith("*"):
            cards.append(ln)
    return cards


def doubled(level_text, leaves):
    """[(subckt, capacitor, net, 'instance.pin')] for every one-unit capacitor of the level's
    subcircuits on a net that a leaf output with its own wire load drives (leaves: leaf_outputs)."""
    found = []
    for m in re.finditer(r"^\.subckt (\S+) .*?\n(.*?)^\.ends", level_text, re.M | re.S):
        driven = {}
        cards = _cards(m.group(2))
        for c in cards:
            w = c.split()
            if not w[0][:1] in "xX":
                continue
            toks = [t for t in w[1:] if "=" not in t]
            cell, nets = toks[-1], toks[:-1]
            if cell not in leaves:
                continue
            ports, own = leaves[cell]
            if len(ports) != len(nets):
                raise ValueError(f"{m.group(1)}: {w[0]} gives {len(nets)} nets to {cell}'s {len(ports)} pins")
            for p, n in zip(ports, nets):
                if p in own:
                    driven.setdefault(n, f"{w[0]}.{p}")
        for c in cards:
            w = c.split()
            if w[0][:1] in "cC" and len(w) >= 4 and w[3] == UNIT and w[1] in driven:
                found.append((m.group(1), w[0], w[1], driven[w[1]]))
    return found
