#!/usr/bin/env python3
"""The PRBS data sources of the serializer benches, generated from benches/lanemeas.py.

The benches ser8to1_tb.sp, tx_tb.sp and ser_mux2_tb.sp are plain ngspice decks, so their data
streams are PWL lines written out in the deck. This script is their generator: for each deck it
builds the stream from `lanemeas.prbs7` (seed and length as the deck's text states them), splits
it the way the deck's stage takes it, and writes each source as

    vNAME NAME_src 0 pwl(0 {L*vdd} {td+T1p} {L1*vdd} {td+T2p} {L2*vdd} ...)

with the corner points of `lanemeas.pwl_points` (straight edges centred on the bit boundaries,
times in whole ps after the deck's parameter td, levels as fractions of the deck's vdd).

    scripts/bench_pwl.py --check    exit 1 unless every deck's lines equal the generated ones
    scripts/bench_pwl.py --write    rewrite those lines in place (nothing else in the decks)
"""
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import lanemeas as lm  # noqa: E402


def words(bits, n):
    """Bit k of a serial stream is stream k mod n at word k div n (slot i = stream i)."""
    return [bits[i::n] for i in range(n)]


# deck: (stream length, PRBS7 seed, split, UI of each source in ps, edge in ps, source names)
DECKS = {
    "benches/ser8to1_tb.sp": (112, 0x7F, lambda b: words(b, 8), 500, 12, [f"d{i}" for i in range(8)]),
    "benches/tx_tb.sp": (80, 0x69, lambda b: words(b, 8), 500, 12, [f"d{i}" for i in range(8)]),
    "benches/ser_mux2_tb.sp": (72, 0x7F, lambda b: words(b, 2), 125, 10, ["e", "o"]),
}


def source_line(name, bits, ui_ps, edge_ps):
    """The deck's PWL line of source vNAME for the stream ``bits`` (one bit a ui_ps)."""
    bits = np.asarray(bits)
    if bits.size == 0 or not np.isin(bits, (0, 1)).all():
        raise ValueError(f"{name}: bits must be a non-empty 0/1 stream")
    t, v = lm.pwl_points(bits, ui_ps * 1e-12, 0.0, 0.0, 1.0, edge_ps * 1e-12)
    parts = [f"0 {{{int(bits[0])}*vdd}}"]
    if np.any(bits != bits[0]):
        for tk, vk in zip(t, v):
            parts.append(f"{{td+{round(tk * 1e12)}p}} {{{int(round(vk))}*vdd}}")
    return f"v{name} {name}_src 0 pwl(" + " ".join(parts) + ")"


def generated(deck):
    nbits, seed, split, ui_ps, edge_ps, names = DECKS[deck]
    streams = split(lm.prbs7(nbits, seed))
    return {n: source_line(n, s, ui_ps, edge_ps) for n, s in zip(names, streams)}


def compare(deck, text):
    """The names of the sources whose line in ``text`` is missing, doubled or differs."""
    lines = text.splitlines()
    bad = []
    for name, want in generated(deck).items():
        have = [ln for ln in lines if ln.startswith(f"v{name} {name}_src 0 pwl(")]
        if have != [want]:
            bad.append(name)
    return bad


def write(deck, text):
    gen = generated(deck)
    out = []
    for ln in text.splitlines():
        for name, want in gen.items():
            if ln.startswith(f"v{name} {name}_src 0 pwl("):
                ln = want
        out.append(ln)
    return "\n".join(out) + ("\n" if text.endswith("\n") else "")


def main(argv):
    if argv[1:] not in (["--check"], ["--write"]):
        sys.exit("usage: bench_pwl.py --check | --write")
    failed = False
    for deck in DECKS:
        path = ROOT / deck
        text = path.read_text()
        if argv[1] == "--write":
            path.write_text(write(deck, text))
            text = path.read_text()
        bad = compare(deck, text)
        if bad:
            failed = True
            print(f"{deck}: sources differ from the generator: {' '.join(bad)}")
    if failed:
        sys.exit(1)
    print("bench PWL sources: every line equals the generator's")


if __name__ == "__main__":
    main(sys.argv)
