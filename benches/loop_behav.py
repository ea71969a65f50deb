"""Runs the behavioural loop deck and prints its lock figures (the lock criterion of edges.py)."""

import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import edges  # noqa: E402

FREF, N, T1, KSTEP = 100e6, 32, 5e-9, 20


def main():
    deck = os.path.join(os.path.dirname(os.path.abspath(__file__)), "loop_behav.sp")
    done = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True)
    if done.returncode or not os.path.exists("loop_behav.dat"):
        sys.exit("ngspice failed:\n" + done.stdout[-2000:] + done.stderr[-2000:])
    w = edges.read_wrdata("loop_behav.dat")
    t = w["time"]
    ref = edges.crossings(t, w["v(ref)"], 0.5)
    out = edges.crossings(t, w["v(x)"], 0.0)
    period = float(np.median(np.diff(out)))
    acq = edges.edge_phases(ref[:KSTEP], out, period)
    after = edges.edge_phases(ref[KSTEP:], out, period)
    _, acq_settle, _ = edges.settling(acq, tail=10)
    final, settle, hold = edges.settling(after)
    print(f"acq_cycles = {acq_settle}")
    print(f"step_err_ps = {(after[0] - final) * 1e12:.2f}")
    print(f"settle_cycles = {settle}")
    print(f"hold_cycles = {hold}")
    print(f"final_phase_ps = {final * 1e12:.2f}")
    div = edges.crossings(t, w["v(div)"], 0.6)
    print(f"div_ratio = {np.median(np.diff(div)) / period:.3f}")


if __name__ == "__main__":
    main()
