#!/usr/bin/env python3
"""Fixed-seed device mismatch for the transistor benches: a renamed copy of a cell with a threshold
offset on every matched device.

The kit has no mismatch models, so the benches draw the specification's mismatch themselves: a
threshold offset of 12 mV sigma on each matched device, set through BSIM-CMG's instance parameter
``delvtrand`` (volts).

``apply(netlist_text, cell, instance_tag, seed, sigma_v=0.012)`` finds ``.subckt CELL`` in
``netlist_text`` (a cell netlist as the build or signoff writes it) and returns ``(text, draws)``:

- ``text``: SPICE text of one subcircuit ``CELL_INSTANCETAG``, a copy of CELL in which every matched
  device (MATCHED[CELL] below) carries ``delvtrand=<draw>`` (an existing delvtrand on the line is
  replaced); every other line is unchanged;
- ``draws``: ``[(device, delvtrand_volts), ...]`` in the order of MATCHED[CELL].

A device line with ``m=M`` stands for M devices in parallel, each with its own offset of sigma
``sigma_v``; they act as one device whose offset is their mean, so its draw has sigma
``sigma_v / sqrt(M)`` (a binary trim group of 16 one-fin fingers: 3 mV). A device without m (or m=1)
is one device, whatever its fin count, and gets ``sigma_v``.

Each draw is one normal sample of that sigma from a numpy Generator seeded from
(seed, instance_tag, device name) alone (SeedSequence over the integer seed and SHA-256 digests of
the two names), so the same three give the same draw in any run, in any order and on any machine,
and two instances of a cell in one deck get independent draws.

MATCHED lists the matched devices of the slicer, the ZQ comparator and every leaf of the DQS path
(dqs_rx, dqs_div, dqs_lat, dly_cell, dqs_xc, strobe_xor); ``dqs_path_entries`` names every leaf call of
spice/dqs_path.sp as a mismatched instance, and ``copies`` and ``level_with_copies`` give the copies and
the level that calls them (the lane's deck and the dqs_path bench use the same entries and seed, so
the two carry the same draws).

It raises ValueError when the cell is not in the text (or defined twice), when a listed device is
missing from it, when a device line has no kit model, when MATCHED has no list for the cell, or on a
tag that is not a plain name.
"""
import hashlib
import re

import numpy as np

#: The matched devices of each cell, with the reason each is matched: devices whose threshold
#: difference from a partner moves the cell's decision. Names as in the cell's netlist.
MATCHED = {
    "sa_slicer": {
        # the input pair: its threshold difference is input-referred one to one
        "NM1": "input pair, inp side (partner NM2)",
        "NM2": "input pair, inn side (partner NM1)",
        # the cross-coupled latch: the pair that regenerates the difference of o1 and o2
        "NM3": "NMOS latch pair, o1 side (partner NM4)",
        "NM4": "NMOS latch pair, o2 side (partner NM3)",
        "NM5": "PMOS latch pair, o1 side (partner NM6)",
        "NM6": "PMOS latch pair, o2 side (partner NM5)",
        # the precharge devices: they release o1/o2 and x1/x2 at the clock edge, and a threshold
        # difference releases one side first
        "NM7": "o1 precharge (partner NM8)",
        "NM8": "o2 precharge (partner NM7)",
        "NM9": "x1 precharge (partner NM10)",
        "NM10": "x2 precharge (partner NM9)",
        # the trim units of the two sides: side 1 (x1) against side 2 (x2); a unit's fingers set its
        # current and its two series switches limit it, so all three carry the unit's strength
        **{f"NM{k}1{j}": f"trim side 1 bit {j}, {what} (partner NM{k}2{j} on side 2)"
           for j in range(5) for k, what in (("f", "finger"), ("w", "bit switch"), ("s", "sign switch"))},
        **{f"NMg1{j}": f"trim side 1 bit {j}, inn-gated finger (matched to side 2's fingers NMf2{j})"
           for j in range(1, 5)},
        **{f"NM{k}2{j}": f"trim side 2 bit {j}, {what} (partner NM{k}1{j} on side 1)"
           for j in range(5) for k, what in (("f", "finger"), ("w", "bit switch"), ("s", "sign switch"))},
    },
    "dqs_rx": {
        # two differential stages, a (dqs_t on its left input) and b (the inputs swapped), their outputs
        # cross-coupled and buffered into ck_r and ck_f: within a stage a difference of its pair or of
        # its mirror load moves the stage's crossing off dqs_t = dqs_c; between the stages a
        # difference moves ck_r against ck_f
        "NMa1": "stage a input pair, dqs_t side (partner NMa2)",
        "NMa2": "stage a input pair, dqs_c side (partner NMa1)",
        "NMa3": "stage a mirror load, diode side (partner NMa4)",
        "NMa4": "stage a mirror load, output side (partner NMa3)",
        "NMb1": "stage b input pair, dqs_c side (partner NMb2)",
        "NMb2": "stage b input pair, dqs_t side (partner NMb1)",
        "NMb3": "stage b mirror load, diode side (partner NMb4)",
        "NMb4": "stage b mirror load, output side (partner NMb3)",
        "NMat": "stage a tail (partner NMbt: the two stages' currents, and so their delays)",
        "NMbt": "stage b tail (partner NMat)",
        "NMiap": "stage a output inverter, PMOS (partner NMibp on stage b)",
        "NMian": "stage a output inverter, NMOS (partner NMibn)",
        "NMibp": "stage b output inverter, PMOS (partner NMiap)",
        "NMibn": "stage b output inverter, NMOS (partner NMian)",
        "NMxap": "cross-couple onto ib, PMOS (partner NMxbp onto ia)",
        "NMxan": "cross-couple onto ib, NMOS (partner NMxbn)",
        "NMxbp": "cross-couple onto ia, PMOS (partner NMxap)",
        "NMxbn": "cross-couple onto ia, NMOS (partner NMxan)",
        "NMorp": "ck_r output buffer, PMOS (partner NMofp on ck_f)",
        "NMorn": "ck_r output buffer, NMOS (partner NMofn)",
        "NMofp": "ck_f output buffer, PMOS (partner NMorp)",
        "NMofn": "ck_f output buffer, NMOS (partner NMorn)",
    },
    "zq_cmp": {
        # a StrongARM as the slicer is, without trim: the input pair is input-referred one to one
        "NM1": "input pair, inp side (partner NM2)",
        "NM2": "input pair, inn side (partner NM1)",
        "NM3": "PMOS latch pair, o1 side (partner NM4)",
        "NM4": "PMOS latch pair, o2 side (partner NM3)",
        "NM5": "NMOS latch pair, o1 side (partner NM6)",
        "NM6": "NMOS latch pair, o2 side (partner NM5)",
        "NM7": "o1 reset (partner NM8)",
        "NM8": "o2 reset (partner NM7)",
        "NM9": "x1 reset (partner NM10)",
        "NM10": "x2 reset (partner NM9)",
    },
}

# ---- The DQS path's cells (spice/dqs_path.sp). The strobes' timing is a race of matched paths: the
# divider's slave (phase a, on r0) against the latch's (phase b, on f0), each of the four rails (a,
# ab, b, bb) against the others, the two XOR gates against each other, and the cross-couples that
# hold each pair together. Every FinFET of these cells sits on one of those paths, so each is
# matched to the same device of its counterpart: in dqs_div and dqs_lat the same device of the
# other cell (dqs_lat's devices carry dqs_div's names) and of the cell's other output side; in a
# dly_cell the same device of the cells at the same place on the other three rails; in a dqs_xc the
# other inverter of the pair; in strobe_xor the same device of the other gate.

def _roles(roles, partner):
    return {d: f"{what} (partner: {partner})" for d, what in roles.items()}


_DIV_SLAVE = {
    "NMc1p": "clock inverter ck -> cki, PMOS", "NMc1n": "clock inverter ck -> cki, NMOS",
    "NMc2p": "clock inverter cki -> ckd, PMOS", "NMc2n": "clock inverter cki -> ckd, NMOS",
    "NMtm1n": "master gate qb -> m, NMOS", "NMtm1p": "master gate qb -> m, PMOS",
    "NMtm2n": "master gate q -> mb, NMOS", "NMtm2p": "master gate q -> mb, PMOS",
    "NMkm1p": "master inverter -> mk, PMOS", "NMkm1n": "master inverter -> mk, NMOS",
    "NMkm2p": "master inverter -> mbk, PMOS", "NMkm2n": "master inverter -> mbk, NMOS",
    "NMfm1n": "master keeper gate mk -> mb, NMOS", "NMfm1p": "master keeper gate mk -> mb, PMOS",
    "NMfm2n": "master keeper gate mbk -> m, NMOS", "NMfm2p": "master keeper gate mbk -> m, PMOS",
    "NMts1n": "slave gate mk -> s, NMOS", "NMts1p": "slave gate mk -> s, PMOS",
    "NMts2n": "slave gate mbk -> sb, NMOS", "NMts2p": "slave gate mbk -> sb, PMOS",
    "NMks1p": "slave keeper inverter s -> sk, PMOS", "NMks1n": "slave keeper inverter s -> sk, NMOS",
    "NMfs1n": "slave keeper gate sk -> sb, NMOS", "NMfs1p": "slave keeper gate sk -> sb, PMOS",
    "NMks2p": "slave keeper inverter sb -> sbk, PMOS", "NMks2n": "slave keeper inverter sb -> sbk, NMOS",
    "NMfs2n": "slave keeper gate sbk -> s, NMOS", "NMfs2p": "slave keeper gate sbk -> s, PMOS",
    "NMqp": "output inverter -> q, PMOS", "NMqn": "output inverter -> q, NMOS",
    "NMqbp": "output inverter -> qb, PMOS", "NMqbn": "output inverter -> qb, NMOS",
}
_LAT_EXTRA = {
    "NMrm1p": "replica master inverter on m, PMOS", "NMrm1n": "replica master inverter on m, NMOS",
    "NMrm2p": "replica master inverter on mb, PMOS", "NMrm2n": "replica master inverter on mb, NMOS",
    "NMrqp": "load inverter on q, PMOS", "NMrqn": "load inverter on q, NMOS",
    "NMrqbp": "load inverter on qb, PMOS", "NMrqbn": "load inverter on qb, NMOS",
}
_DIV_DELAY = {
    "NMd1mp": "master delay inverter m -> md, PMOS", "NMd1mn": "master delay inverter m -> md, NMOS",
    "NMd2mp": "master delay inverter md -> me, PMOS", "NMd2mn": "master delay inverter md -> me, NMOS",
    "NMd1mbp": "master delay inverter mb -> mbd, PMOS", "NMd1mbn": "master delay inverter mb -> mbd, NMOS",
    "NMd2mbp": "master delay inverter mbd -> mbe, PMOS", "NMd2mbn": "master delay inverter mbd -> mbe, NMOS",
}
MATCHED["dqs_div"] = {
    **_roles(_DIV_SLAVE, "the same device of dqs_lat and of this cell's other output side"),
    # the master's delay (dqs_div's text: the slave's hold) has no counterpart in dqs_lat, whose
    # input stage reads its pins; each inverter is matched to the other side's
    **_roles(_DIV_DELAY, "the same device of this cell's other output side"),
}
MATCHED["dqs_lat"] = {
    **_roles({d: w.replace("master inverter", "input inverter") for d, w in _DIV_SLAVE.items()},
             "the same device of dqs_div and of this cell's other output side"),
    **_roles(_LAT_EXTRA, "dqs_div's master inverters and dqs_lat's input inverters, whose loads these copy"),
}
MATCHED["dly_cell"] = _roles({
    "NMap": "input inverter a -> n1, PMOS", "NMan": "input inverter a -> n1, NMOS",
    "NMsp": "select inverter sel -> selb, PMOS", "NMsn": "select inverter sel -> selb, NMOS",
    "NMt1n": "switched load on n1, NMOS", "NMt1p": "switched load on n1, PMOS",
    "NMyp": "output inverter n1 -> y, PMOS", "NMyn": "output inverter n1 -> y, NMOS",
    "NMt2n": "switched load on y, NMOS", "NMt2p": "switched load on y, PMOS",
}, "the same device of the cells at this place on the other three rails")
MATCHED["dqs_xc"] = _roles({
    "NMabp": "inverter a -> b, PMOS", "NMabn": "inverter a -> b, NMOS",
    "NMbap": "inverter b -> a, PMOS", "NMban": "inverter b -> a, NMOS",
}, "the same device of the pair's other inverter")
MATCHED["strobe_xor"] = _roles({
    "NMn1": "pull-down on a, NMOS", "NMn2": "pull-down on bb, NMOS (in series with a's)",
    "NMn3": "pull-down on ab, NMOS", "NMn4": "pull-down on b, NMOS (in series with ab's)",
    "NMp1": "pull-up on a, PMOS", "NMp2": "pull-up on b, PMOS (in series with a's)",
    "NMp3": "pull-up on ab, PMOS", "NMp4": "pull-up on bb, PMOS (in series with ab's)",
    "NMyp": "output inverter x -> y, PMOS", "NMyn": "output inverter x -> y, NMOS",
}, "the same device of the other strobe's gate")

#: the DQS path's level and its one call whose tag is not the call's name: the receiver keeps the tag
#: "q" that its draws have had since the lane first carried them
DQS_PATH_LEVEL = "dqs_path.sp"
DQS_PATH_TAGS = {"xrx": "q"}


def level_calls(level_text, subckt):
    """The calls inside `.subckt SUBCKT` of a level's text: [(instance, cell)], the cell the last
    token that is not a parameter (name=value). Raises ValueError when the subckt is missing or has
    no call."""
    body = _cell_lines(level_text, subckt)
    calls = []
    for line in body[1:-1]:
        f = line.split()
        if not f or not f[0].lower().startswith("x"):
            continue
        names = [x for x in f[1:] if "=" not in x]
        if not names:
            raise ValueError(f"mismatch: call {f[0]} in {subckt} names no cell: {line}")
        calls.append((f[0], names[-1]))
    if not calls:
        raise ValueError(f"mismatch: .subckt {subckt} has no calls")
    return calls


def dqs_path_entries(level_text):
    """Every leaf call of spice/dqs_path.sp as a mismatched instance: [(cell, tag, level, call)], the
    tag the call's name (DQS_PATH_TAGS for the receiver). Raises ValueError on a call of a cell
    that MATCHED has no list for: every cell of the path is matched."""
    out = []
    for inst, cell in level_calls(level_text, "dqs_path"):
        if cell not in MATCHED:
            raise ValueError(f"mismatch: dqs_path calls {cell} ({inst}), which has no list of matched devices")
        out.append((cell, DQS_PATH_TAGS.get(inst, inst), DQS_PATH_LEVEL, inst))
    return out


def level_with_copies(level, text, entries):
    """The text of level file `level` with each of its calls named in `entries` ((cell, tag, level,
    call)) pointing at that call's mismatched copy CELL_TAG, its parameters kept; raises ValueError
    unless each such call is found once. A level that no entry names comes back unchanged."""
    out = text
    for cell, tag, lvl, inst in entries:
        if lvl != level:
            continue
        out, n = re.subn(rf"(?m)^({re.escape(inst)} .*?) {re.escape(cell)}((?: +[A-Za-z_]\w*=\S+)*) *$",
                         rf"\1 {cell}_{tag}\2", out)
        if n != 1:
            raise ValueError(f"{level}: expected one call {inst} of {cell}, found {n}")
    return out


def copies(netlist_text, entries, seed):
    """The mismatched copies (apply) of the cells in `entries`: (SPICE text of every copy,
    {tag: its draws}); raises ValueError on a tag used twice."""
    texts, draws = [], {}
    for cell, tag, _, _ in entries:
        if tag in draws:
            raise ValueError(f"mismatch: instance tag {tag} used twice")
        text, d = apply(netlist_text, cell, tag, seed)
        texts.append(text)
        draws[tag] = d
    return "\n".join(texts), draws


#: the byte's fixed seed: every mismatched instance of the lane and of the ZQ level draws from it
#: (benches/lanetrain.py; the instances' tags tell their draws apart)
BYTE_SEED = 7

KIT_MODEL = re.compile(r"^[np]mos_(rvt|lvt|slvt|sram)$", re.I)


def _digest(name):
    return int.from_bytes(hashlib.sha256(name.encode()).digest()[:8], "little")


def draw(seed, instance_tag, device, sigma_v=0.012):
    """The delvtrand (volts) of one device of one instance: a normal sample of sigma sigma_v from a
    Generator seeded from (seed, instance_tag, device) only."""
    ss = np.random.SeedSequence([int(seed) & 0xFFFFFFFF, _digest(instance_tag), _digest(device)])
    return float(np.random.default_rng(ss).normal(0.0, sigma_v))


def _cell_lines(text, cell):
    """The lines of .subckt CELL .. .ends CELL (continuation lines joined), start and end included."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    starts = [i for i, l in enumerate(lines)
              if re.match(rf"\s*\.subckt\s+{re.escape(cell)}(\s|$)", l, re.I)]
    if len(starts) != 1:
        raise ValueError(f"mismatch: {len(starts)} definitions of .subckt {cell}")
    for k in range(starts[0] + 1, len(lines)):
        if re.match(r"\s*\.ends\b", lines[k], re.I):
            return lines[starts[0]:k + 1]
        if re.match(r"\s*\.subckt\b", lines[k], re.I):
            break
    raise ValueError(f"mismatch: .subckt {cell} has no .ends")


def apply(netlist_text, cell, instance_tag, seed, sigma_v=0.012):
    """A renamed copy of subckt `cell` with delvtrand on every matched device, and the draws."""
    if cell not in MATCHED:
        raise ValueError(f"mismatch: no list of matched devices for cell {cell}")
    tag = str(instance_tag)
    if not re.fullmatch(r"[A-Za-z0-9_]+", tag):
        raise ValueError(f"mismatch: instance tag {tag!r} is not a plain name")
    body = _cell_lines(netlist_text, cell)
    new_name = f"{cell}_{tag}"
    out = [re.sub(rf"^(\s*\.subckt\s+){re.escape(cell)}", rf"\g<1>{new_name}", body[0], flags=re.I)]
    wanted = MATCHED[cell]
    seen = {}
    for line in body[1:-1]:
        f = line.split()
        if f and f[0] in wanted:
            if f[0] in seen:
                raise ValueError(f"mismatch: device {f[0]} appears twice in {cell}")
            if len(f) < 6 or not KIT_MODEL.match(f[5]):
                raise ValueError(f"mismatch: {f[0]} in {cell} has no kit model: {line}")
            mult = [x for x in f[6:] if x.lower().startswith("m=")]
            try:
                m_par = float(mult[-1].split("=", 1)[1]) if mult else 1.0
            except ValueError:
                raise ValueError(f"mismatch: {f[0]} in {cell} has an m that is not a number: {line}")
            if not m_par >= 1:
                raise ValueError(f"mismatch: {f[0]} in {cell} has m = {m_par}")
            dv = draw(seed, tag, f[0], sigma_v / m_par ** 0.5)
            seen[f[0]] = dv
            rest = [x for x in f[6:] if not x.lower().startswith("delvtrand=")]
            line = " ".join(f[:6] + [f"delvtrand={dv:.6e}"] + rest)
        out.append(line)
    out.append(re.sub(r"^(\s*\.ends).*$", rf"\g<1> {new_name}", body[-1], flags=re.I))
    missing = [d for d in wanted if d not in seen]
    if missing:
        raise ValueError(f"mismatch: matched devices missing from {cell}: {', '.join(missing)}")
    return "\n".join(out) + "\n", [(d, seen[d]) for d in wanted]
