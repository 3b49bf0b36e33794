"""What a transistor leaf cell may hold, read from its netlist.

A leaf cell of the slice holds only the kit's FinFETs (BSIM-CMG instances, written N... with a kit
model name), resistors (R) and capacitors (C). Any other element letter (B, E, F, G, H, S, W, A, a
subcircuit call X, a diode D, a source V or I, a MOS line M that ngspice would read as level 1, ...)
or a model that is not the kit's makes the cell fail.
"""
import re

KIT_MODELS = {f'{t}mos_{v}' for t in 'np' for v in ('rvt', 'lvt', 'slvt', 'sram')}
ALLOWED = {'N', 'R', 'C'}


def cell_body(text, cell):
    """Lines of `.subckt CELL ... .ends`, continuation lines joined; raise if absent or doubled."""
    joined = re.sub(r'\n\+', ' ', text)
    lines = [l.strip() for l in joined.splitlines()]
    starts = [i for i, l in enumerate(lines) if re.match(rf'\.subckt\s+{re.escape(cell)}(\s|$)', l, re.I)]
    if len(starts) != 1:
        raise ValueError(f'{cell}: {len(starts)} .subckt definitions')
    body = []
    for l in lines[starts[0] + 1:]:
        if re.match(r'\.ends\b', l, re.I):
            return body
        if l and not l.startswith('*'):
            body.append(l)
    raise ValueError(f'{cell}: no .ends')


def offences(text, cell):
    """Each element of CELL that a leaf may not hold, as 'line: reason'. Empty when clean."""
    bad = []
    body = cell_body(text, cell)
    devices = 0
    for l in body:
        if l.startswith('.'):
            if not re.match(r'\.(param)\b', l, re.I):
                bad.append(f'{l}: control line inside a leaf')
            continue
        kind = l[0].upper()
        if kind not in ALLOWED:
            bad.append(f'{l}: element {kind} is not a FinFET, resistor or capacitor')
            continue
        if kind == 'N':
            f = l.split()
            if len(f) < 6 or f[5].lower() not in KIT_MODELS:
                bad.append(f'{l}: not a kit FinFET model')
                continue
            devices += 1
    if devices == 0:
        bad.append(f'{cell}: no FinFET at all')
    return bad
