"""Phase noise of the locked main by source, from the jitter estimate's phase_noise.dat.

    build/venv/bin/python benches/plot_phase_noise.py RUN_FOLDER OUT.png
"""

import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main():
    folder, out = sys.argv[1], sys.argv[2]
    data = np.genfromtxt(os.path.join(folder, "phase_noise.dat"), names=True)
    f = data["offset_hz"]
    fig, axis = plt.subplots(figsize=(5.2, 3.4))
    # a part that is zero has no place on a log scale
    for name, label, style in (("free_thermal", "free ring, thermal", "C0:"),
                               ("free_flicker", "free ring, flicker", "C1:"),
                               ("ring_thermal", "ring thermal, locked", "C0-"),
                               ("ring_flicker", "ring flicker, locked", "C1-"),
                               ("reference", "reference path x N", "C2-"),
                               ("total", "total, locked", "k-")):
        values = np.where(data[name] > 0, data[name], np.nan)
        axis.semilogx(f, 10 * np.log10(values), style, lw=1.4 if name == "total" else 1.0, label=label)
    axis.set_xlabel("offset from 3.2 GHz (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title("chetrack main at tt, locked (estimate)", fontsize=9)
    axis.grid(True, which="both", lw=0.3)
    axis.legend(fontsize=7, loc="upper right")
    fig.tight_layout()
    fig.savefig(out, dpi=80)


if __name__ == "__main__":
    main()
