"""Lock transient of the loop bench: the edge phase at each injection, from loop_phases.npz.

    build/venv/bin/python benches/plot_lock.py RUN_FOLDER OUT.png
"""

import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main():
    folder, out = sys.argv[1], sys.argv[2]
    data = np.load(os.path.join(folder, "loop_phases.npz"))
    ph, kcode = data["phases"] * 1e12, int(data["kcode"])
    k = np.arange(len(ph))
    final = np.mean(ph[kcode - 20:kcode])
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    for axis in (a1, a2):
        axis.axvline(kcode, color="k", ls="--", lw=0.8)
    a1.plot(k, ph, ".-", lw=0.8)
    a1.set_ylabel("edge phase (ps)")
    a1.set_title("chetrack loop at tt: output edge after each injection")
    a2.plot(k, ph - final, ".-", lw=0.8)
    a2.axhline(2, color="r", lw=0.6)
    a2.axhline(-2, color="r", lw=0.6)
    a2.set_ylabel("from final (ps)")
    a2.plot([-1], [float(data["start_err"]) * 1e12], "o", color="C1", label="free-running, before the first injection")
    a2.legend(loc="lower right", fontsize=7)
    a2.set_ylim(-100, 100)
    a2.set_xlabel("reference cycle (dashed: fine-code step)")
    fig.tight_layout()
    fig.savefig(out, dpi=80)


if __name__ == "__main__":
    main()
