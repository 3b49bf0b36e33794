#!/usr/bin/env python3
"""Eye height at the strobes against a common shift of the strobes, from a lane run's eye.npz.

    .venv/bin/python benches/eye_scan.py RUN_DIR/eye.npz [STEP_PS] [SPAN_PS]

Prints one line a shift (from -SPAN_PS to +SPAN_PS in STEP_PS, defaults 2 and 40) and the shift
with the widest eye: how far the DQS delay would have to move the strobes to centre them
(lanemeas.eye_scan). It reads the run's waveform of the slicer input and its kept strobes; it
runs no simulation."""
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import lanemeas as lm  # noqa: E402


def main(argv):
    if len(argv) not in (2, 3, 4):
        sys.exit(__doc__)
    step = float(argv[2]) if len(argv) > 2 else 2.0
    span = float(argv[3]) if len(argv) > 3 else 40.0
    if not (step > 0 and span >= step):
        sys.exit("eye_scan: need STEP_PS > 0 and SPAN_PS >= STEP_PS")
    d = np.load(argv[1])
    shifts_ps = np.arange(-span, span + step / 2, step)
    eyes = lm.eye_scan(d["t"], d["vin"], d["strobes"], d["bits"], shifts_ps * 1e-12)
    for x, e in zip(shifts_ps, eyes):
        print(f"shift {x:+7.1f} ps  eye {1e3 * e:8.2f} mV")
    k = int(np.argmax(eyes))
    print(f"best_shift_ps = {shifts_ps[k]:.1f}")
    print(f"best_eye_mv = {1e3 * eyes[k]:.2f}")


if __name__ == "__main__":
    main(sys.argv)
