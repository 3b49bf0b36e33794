#!/usr/bin/env python3
"""Plot the slicer-input eye of a lane run: docs/img/eye_long_tt.png.

    .venv/bin/python benches/eye_plot.py RUN_DIR/eye.npz OUT.png "caption (command, corner, commit)"

Reads the eye.npz that benches/lane.py leaves in its run folder (time, pad - vref, the compared
strobes, the bits they sampled, vref) and draws the pad voltage at the slicer input folded on two UI
centred on each strobe, ones and zeros in two colours, the strobe instant and Vref marked.
"""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(path, out, caption):
    z = np.load(path)
    t, vin, vref, strobes, bits, ui = z["t"], z["vin"], z["vref"], z["strobes"], z["bits"], float(z["ui"])
    if len(strobes) == 0:
        sys.exit("eye_plot: no strobes in " + path)
    pad = vin + vref
    grid = np.linspace(-ui, ui, 201)
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=80)
    for ts, b in zip(strobes, bits):
        ax.plot(grid * 1e12, 1e3 * np.interp(ts + grid, t, pad), lw=0.5,
                color="tab:blue" if b else "tab:red", alpha=0.35)
    vr = 1e3 * float(np.mean(np.interp(strobes, t, vref)))
    ax.axhline(vr, color="k", ls="--", lw=1, label=f"Vref {vr:.0f} mV")
    ax.axvline(0, color="k", lw=1, label="strobe")
    at = np.interp(strobes, t, vin)
    eye = at[bits == 1].min() - at[bits == 0].max()
    ax.set_xlabel("time from strobe (ps)")
    ax.set_ylabel("slicer input pad_rx (mV)")
    ax.set_title(f"slicer-input eye, {len(strobes)} strobes, height {1e3 * eye:.0f} mV at the strobe", fontsize=9)
    ax.text(0.01, 0.01, caption, transform=ax.transAxes, fontsize=6.5, va="bottom")
    ax.legend(loc="upper right", fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(*sys.argv[1:])
