"""Ring bench: ring, DAC and bias on transistors, injection off; the mux as the rings' load.

Figures (design review R1, R4, R11):
  fmin_ghz, fmax_ghz     range ends: band 0 fine 0 and band 15 fine 4095, worse of main and replica
  overlap_min_pct        smallest overlap of adjacent bands' fine ranges, % of frequency
  fine_lsb_pct           largest one-LSB frequency step, any band, either ring
  fine_step_min_pct      smallest one-LSB step (negative: the fine word is not monotonic)
  fine_range_min_pct     smallest fine range of a band, % of frequency
  split_ratio, split_monotonic, x<k>, f_x<k>_ghz   the f-against-split sweep (R1)
  r4_fdelta_ppm          the main's free-running frequency with the mux off, on main, on replica
Method (R11): the DAC's DC currents over all codes (maps.DacMap) and the rings' f at nine splits
across the whole range (maps.ring_freqs); a monotone interpolation of ln f in x maps every code.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import Bench  # noqa: E402
import maps  # noqa: E402

NPOINTS = 9


def main():
    b = Bench("ring")
    dmap = maps.DacMap(b)
    b.figure("itot_ua", dmap.itot * 1e6)
    b.figure("itot_spread_pct", float(np.ptp(dmap.total) / dmap.itot) * 100)
    b.figure("super_err_lsb", dmap.super_err_lsb)
    xlo, xhi = dmap.span()
    xs = np.linspace(xlo, xhi, NPOINTS)
    mid = "alter Vmen dc=0\nalter Vsel dc=0\n"
    extra = [mid] * NPOINTS + [mid, f"alter Vmen dc={b.vddl}\nalter Vsel dc=0\n", f"alter Vmen dc={b.vddl}\nalter Vsel dc={b.vddl}\n"]
    xall = list(xs) + [xs[NPOINTS // 2]] * 3
    f_m, f_r, got = maps.ring_freqs(b, dmap, xall, "ring_split", extra)
    f_mux = f_m[NPOINTS:]
    f_m, f_r = f_m[:NPOINTS], f_r[:NPOINTS]
    for k in range(NPOINTS):
        b.figure(f"x{k}", xs[k])
        b.figure(f"f_x{k}_ghz", f_m[k] / 1e9)
    b.figure("split_ratio", float(f_m.max() / f_m.min()))
    b.figure("split_monotonic", float(np.all(np.diff(f_m) < 0) and np.all(np.diff(f_r) < 0)))
    b.figure("swing_mv", got["swing0"] * 1e3)
    b.figure("ring_supply_ma", abs(got["isup0"]) * 1e3)

    def freq(f_pts, xq):
        return np.exp(maps.pchip(xs, np.log(f_pts), xq))
    fbm, fbr = freq(f_m, dmap.x["m"]), freq(f_r, dmap.x["r"])
    b.figure("fmin_ghz", max(fbm[0, 0], fbr[0, 0]) / 1e9)
    b.figure("fmax_ghz", min(fbm[15, -1], fbr[15, -1]) / 1e9)
    overlap = min(((f[bb, -1] - f[bb + 1, 0]) / f[bb + 1, 0]).min() for f in (fbm, fbr) for bb in range(15))
    b.figure("overlap_min_pct", overlap * 100)
    steps = np.concatenate([(np.diff(f, axis=1) / f[:, :-1]).ravel() for f in (fbm, fbr)])
    b.figure("fine_lsb_pct", float(np.abs(steps).max()) * 100)
    b.figure("fine_step_min_pct", float(steps.min()) * 100)
    b.figure("fine_range_min_pct", float(min((f[:, -1] / f[:, 0]).min() - 1 for f in (fbm, fbr))) * 100)
    # fine gain near 3.2 GHz, for the second review's case 1 (gain change over temperature)
    x32 = maps.split_for(xs, f_m, 3.2e9)
    slope = np.gradient(np.log(f_m), xs)[np.argmin(np.abs(xs - x32))]
    b.figure("fine_gain_ppm_lsb", float(abs(slope) * dmap.lsb * 1e6))
    b.figure("r4_fdelta_ppm", float((f_mux.max() - f_mux.min()) / f_mux.mean() * 1e6))
    np.savez(b.path("ring_map.npz"), xs=xs, f_m=f_m, f_r=f_r, fbm=fbm, fbr=fbr)
    b.done()


if __name__ == "__main__":
    main()
