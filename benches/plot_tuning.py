"""Plots the tuning curves from the ring bench's ring_map.npz: f against the split, and each band's
fine range.

    build/venv/bin/python benches/plot_tuning.py RUN_FOLDER OUT.png
"""

import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main():
    folder, out = sys.argv[1], sys.argv[2]
    d = np.load(os.path.join(folder, "ring_map.npz"))
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(8, 3.4))
    a1.plot(d["xs"], d["f_m"] / 1e9, "o-", label="main")
    a1.plot(d["xs"], d["f_r"] / 1e9, "x--", label="replica")
    a1.set_xlabel("split x = ilat / (isig + ilat)")
    a1.set_ylabel("f (GHz)")
    a1.set_title("f against the split (R1)")
    a1.legend()
    fbm = d["fbm"]
    words = np.arange(fbm.shape[1])
    for band in range(fbm.shape[0]):
        a2.plot(words[::64], fbm[band, ::64] / 1e9, lw=0.8)
    a2.axhline(2.0, color="k", lw=0.5, ls=":")
    a2.axhline(3.2, color="k", lw=0.5, ls=":")
    a2.set_xlabel("fine word")
    a2.set_ylabel("f (GHz)")
    a2.set_title("16 bands, main ring")
    fig.tight_layout()
    fig.savefig(out, dpi=80)


if __name__ == "__main__":
    main()
