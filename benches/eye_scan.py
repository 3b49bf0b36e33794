#!/usr/bin/env python3
"""Eye height at the strobes against a common shift of the strobes, from a lane run's eye.npz.

    .venv/bin/python benches/eye_scan.py RUN_DIR/eye.npz [STEP_PS] [SPAN_PS]
    .venv/bin/python benches/eye_scan.py --plot OUT.png "NOTE" LABEL=RUN_DIR/eye.npz ...

Prints one line a shift (from -SPAN_PS to +SPAN_PS in STEP_PS, defaults 2 and 40) and the shift
with the widest eye: how far the DQS delay would have to move the strobes to centre them
(lanemeas.eye_scan). With --plot it draws the scans of several runs (one curve a LABEL, 1 ps steps
over +-40 ps) into OUT.png, with NOTE (the runs' command, corners and commit) under the axes. It
reads the runs' waveforms of the slicer input and their kept strobes; it runs no simulation."""
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import lanemeas as lm  # noqa: E402


def plot(out, note, runs):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    shifts_ps = np.arange(-40.0, 40.5, 1.0)
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for run in runs:
        label, _, path = run.partition("=")
        if not path:
            sys.exit(f"eye_scan: {run!r} is not LABEL=PATH")
        d = np.load(path)
        eyes = lm.eye_scan(d["t"], d["vin"], d["strobes"], d["bits"], shifts_ps * 1e-12)
        ax.plot(shifts_ps, 1e3 * eyes, label=f"{label} (best {1e3 * eyes.max():.0f} mV at "
                f"{shifts_ps[int(np.argmax(eyes))]:+.0f} ps)")
    ax.axhline(0.0, color="k", lw=0.8)
    ax.axvline(0.0, color="k", lw=0.8, ls=":")
    ax.set_xlabel("strobe shift from the run's own (ps)")
    ax.set_ylabel("eye height at the strobes (mV)")
    ax.set_ylim(bottom=-50)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    fig.text(0.01, 0.01, note, fontsize=6)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(out)


def main(argv):
    if len(argv) >= 2 and argv[1] == "--plot":
        if len(argv) < 5:
            sys.exit(__doc__)
        plot(argv[2], argv[3], argv[4:])
        return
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
