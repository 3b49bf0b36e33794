#!/usr/bin/env python3
"""How far a window of fewer compared bits moves the read training's pass edges, on lane runs' eyes.

    .venv/bin/python scripts/rd_lane_bits.py BITS EYE.npz [EYE.npz ...]

For each lane run's eye.npz (benches/lane.py: the slicer input pad - vref, the kept decision instants
and the bits they carry), the strobe shifts (lanemeas.eye_scan, both slicers' instants moved together,
0.5 ps steps over +-45 ps) at which the eye is open (> 0: some Vref decides every bit right) over all
its compared bits, and over each run of BITS consecutive ones of them (from bit 0 in steps of BITS);
prints each window's first and last open shift and their distances from the whole record's
(`span`, `edge_moves`), and the largest distance. It runs no simulation: benches/rdlane.py's search
runs compare fewer bits a code than the lane's 256, and this reads what that costs on the lane's
own eyes."""
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import lanemeas as lm  # noqa: E402

SHIFTS_PS = np.arange(-45.0, 45.25, 0.5)


def span(t, vin, strobes, bits, shifts_ps=SHIFTS_PS):
    """(first, last) shift in ps at which the eye over these strobes and bits is open, or None."""
    eyes = lm.eye_scan(t, vin, strobes, bits, np.asarray(shifts_ps) * 1e-12)
    ok = np.asarray(shifts_ps)[eyes > 0]
    return None if ok.size == 0 else (float(ok.min()), float(ok.max()))


def edge_moves(t, vin, strobes, bits, n, shifts_ps=SHIFTS_PS):
    """The whole record's span, and for each run of n consecutive bits (from 0 in steps of n) its
    span and the two edges' distances from the whole's: [(start, span, (d_first, d_last))]. Raises
    ValueError when n is under 2 or over the record, or the whole record has no open shift."""
    bits = np.asarray(bits)
    if not 2 <= n <= bits.size:
        raise ValueError(f"edge_moves: {n} bits of a record of {bits.size}")
    whole = span(t, vin, strobes, bits, shifts_ps)
    if whole is None:
        raise ValueError("edge_moves: the whole record has no open shift")
    out = []
    for k in range(0, bits.size - n + 1, n):
        s = span(t, vin, strobes[k:k + n], bits[k:k + n], shifts_ps)
        d = None if s is None else (abs(s[0] - whole[0]), abs(s[1] - whole[1]))
        out.append((k, s, d))
    return whole, out


def main(argv):
    if len(argv) < 3:
        sys.exit(__doc__)
    n = int(argv[1])
    worst = 0.0
    for path in argv[2:]:
        d = np.load(path)
        whole, rows = edge_moves(d["t"], d["vin"], d["strobes"], d["bits"], n)
        print(f"{path}: all {d['bits'].size} bits open {whole[0]:+.1f} .. {whole[1]:+.1f} ps")
        for k, s, dd in rows:
            if s is None:
                print(f"  bits {k}..{k + n - 1}: no open shift")
                continue
            print(f"  bits {k}..{k + n - 1}: open {s[0]:+.1f} .. {s[1]:+.1f} ps, edges moved "
                  f"{dd[0]:.1f} / {dd[1]:.1f} ps")
            worst = max(worst, *dd)
    print(f"edge_move_max_ps = {worst:.1f}")


if __name__ == "__main__":
    main(sys.argv)
