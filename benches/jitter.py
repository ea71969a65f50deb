"""Jitter of the locked main at 3.2 GHz, an estimate for the model bench (jitter_figures)."""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import edges  # noqa: E402
from measure import MeasureError, finite, stable_branch  # noqa: E402

N, FREF = 32, 100e6
F0 = N * FREF
BAND = (10e3, 50e6)
OFFSETS = np.logspace(4, math.log10(BAND[1]), 38)
TMAX = "1.5p"                   # 208 steps a cycle at 3.2 GHz, over the 200 that jitter needs
START = 3e-9                    # the rings start from their balanced point and settle by then
KICKS = 32                      # one a 32nd of the cycle
SPACING = 3                     # cycles from one kick to the next
READ_FROM = 1.5                 # cycles after a kick before its shift is read: at tt the edges
                                # took their whole shift within two edges
CHARGE = 0.25e-15               # about 1 % of an output's swing charge: 0.1 to 1 ps of shift
KICK_WIDTH = 10e-12
KICK_EDGE = 2e-12
LINEAR_TOLERANCE = 0.1          # the double kick's shift against twice the single one's
HARMONICS = 8
STATES = 16                     # bias points over one cycle for .noise
NOISE_SWEEP = (1e3, 20e9, 10)   # from, to, points a decade
WHITE_BAND = (0.3e9, 1e9)       # the sources' white level: above every flicker corner, below the poles

# Stated figures, not simulated here. BETA_STATED is the per-injection correction taken where no
# phase transfer function is handed in, and BETA_RANGE the range it comes from: the inject bench's
# segments within 0.06 % of zero offset at tt, whose last moves shrink by 0.23 to 0.36 a pulse in
# one direction (beta = 1 - ratio). REFERENCE_JITTER is the reference path's added jitter, the
# refbuf and pulsegen budgets of 0.1 ps rms each, taken as white up to fref/2.
BETA_STATED = 0.7
BETA_RANGE = (0.64, 0.77)
REFERENCE_JITTER = math.hypot(0.1e-12, 0.1e-12)
STAGES = 4
NODES = [f"o{s}{side}" for s in range(STAGES) for side in "pn"]


def integrated_jitter(f, ssb, f0, band=BAND):
    """rms jitter (s) of a single-sideband phase noise ssb (linear, 1/Hz) at offsets f (Hz,
    ascending), over band: sqrt(2 x integral of ssb) / (2 pi f0). Between points ssb is taken as a
    power law in f, so that c / f^2 integrates exactly."""
    f, ssb = np.asarray(f, float), np.asarray(ssb, float)
    finite("integrated_jitter", f, ssb, [f0, *band])
    if f.ndim != 1 or f.shape != ssb.shape or len(f) < 2:
        raise MeasureError(f"integrated_jitter: need two or more offsets with one value each ({f.shape}, {ssb.shape})")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise MeasureError("integrated_jitter: offsets are not positive and strictly increasing")
    if np.any(ssb < 0):
        raise MeasureError("integrated_jitter: negative phase noise")
    if not (f0 > 0 and 0 < band[0] < band[1]):
        raise MeasureError(f"integrated_jitter: no band {band} or carrier {f0!r}")
    if band[0] < f[0] * (1 - 1e-9) or band[1] > f[-1] * (1 + 1e-9):
        raise MeasureError(f"integrated_jitter: the band {band[0]:.3g} to {band[1]:.3g} Hz is not inside "
                           f"the offsets {f[0]:.3g} to {f[-1]:.3g} Hz")
    inside = (f > band[0]) & (f < band[1])
    grid = np.concatenate([[band[0]], f[inside], [band[1]]])
    values = np.array([power_law(f, ssb, x) for x in grid])
    total = 0.0
    for f1, f2, l1, l2 in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        if l1 <= 0 or l2 <= 0:
            total += 0.5 * (l1 + l2) * (f2 - f1)
            continue
        slope = math.log(l2 / l1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += l1 * f1 * math.log(f2 / f1)
        else:
            total += l1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return math.sqrt(2 * total) / (2 * math.pi * f0)


def power_law(f, values, x):
    """values(f) at x, a power law between the neighbouring points (linear where one is zero)."""
    k = int(np.clip(np.searchsorted(f, x) - 1, 0, len(f) - 2))
    f1, f2, v1, v2 = f[k], f[k + 1], values[k], values[k + 1]
    if v1 <= 0 or v2 <= 0:
        return float(v1 + (v2 - v1) * (x - f1) / (f2 - f1))
    return float(v1 * (x / f1) ** (math.log(v2 / v1) / math.log(f2 / f1)))


def kick_shifts(kicked, free, kicks, period, read_from=READ_FROM, before=3):
    """(shifts, drift): the delay (s, positive = later) that each kick adds to a clock's edges, and
    the delay the kicked run gains a cycle against the free run, over period, from the rising
    edges of both runs and the kick times (ascending). The edges are paired by count from the free
    edge nearest the first kicked edge read, so that a delay growing past half a period stays
    whole. The two runs need not start in step (a ring starts from its balanced point by numerical
    noise, which differs between the copies), nor run at one frequency (a mismatch sample gives
    each copy its own devices), so the delay is fitted as a constant, a drift a cycle and a step
    at each kick, by least squares over the edges of the last `before` periods before the first
    kick and those from read_from periods after each kick to the next (to the end after the
    last)."""
    kicked, free, kicks = (np.asarray(a, float) for a in (kicked, free, kicks))
    finite("kick_shifts", kicked, free, kicks, [period])
    if not period > 0:
        raise MeasureError(f"kick_shifts: period {period!r} is not positive")
    if kicks.ndim != 1 or len(kicks) < 2 or np.any(np.diff(kicks) <= 0):
        raise MeasureError("kick_shifts: the kick times are not two or more ascending times")
    for name, rising in (("kicked", kicked), ("free", free)):
        if rising.ndim != 1 or len(rising) < 4 or np.any(np.diff(rising) <= 0):
            raise MeasureError(f"kick_shifts: the {name} run's edges are not four or more ascending times")
    settled = np.flatnonzero(kicked > kicks[0] - before * period)
    if not len(settled):
        raise MeasureError("kick_shifts: the kicked run has no edge after the first kick")
    first = settled[0]
    offset = int(np.argmin(np.abs(free - kicked[first]))) - first
    count = min(len(kicked), len(free) - offset)
    if count - first < 4:
        raise MeasureError("kick_shifts: the free run's edges end before the kicked run's")
    kicked = kicked[first:count]
    delay = kicked - free[first + offset:count + offset]
    jumps = np.abs(np.diff(delay))
    if np.any(jumps > period / 4):
        at = kicked[int(np.argmax(jumps)) + 1]
        raise MeasureError(f"kick_shifts: the delay jumps {jumps.max():.3e} s at {at:.6e} s, more than a "
                           "quarter period: an edge is missing or extra")
    starts = np.concatenate([[kicks[0] - before * period], kicks + read_from * period])
    stops = np.concatenate([kicks, [np.inf]])
    used = np.zeros(len(kicked), bool)
    for j, (start, stop) in enumerate(zip(starts, stops)):
        chosen = (kicked > start) & (kicked < stop - 0.1 * period)
        if not np.any(chosen):
            what = "before the first kick" if j == 0 else f"after kick {j - 1}"
            raise MeasureError(f"kick_shifts: no edge to read {what} ({start:.6e} to {stop:.6e} s)")
        used |= chosen
    # the drift counted in edges, not in time: the kicked edges' times carry the shifts themselves
    t = kicked[used]
    columns = [np.ones_like(t), np.flatnonzero(used).astype(float)] + [(t > kick).astype(float) for kick in kicks]
    solution = np.linalg.lstsq(np.column_stack(columns), delay[used], rcond=None)[0]
    return solution[2:], float(solution[1] / period)


def kick_phases(rising, kicks):
    """Phase (cycles, 0 to 1) of each kick after the last rising edge before it."""
    rising, kicks = np.asarray(rising, float), np.asarray(kicks, float)
    finite("kick_phases", rising, kicks)
    if rising.ndim != 1 or len(rising) < 2 or np.any(np.diff(rising) <= 0):
        raise MeasureError("kick_phases: the edges are not two or more ascending times")
    k = np.searchsorted(rising, kicks) - 1
    if np.any(k < 0) or np.any(k + 1 >= len(rising)):
        raise MeasureError("kick_phases: a kick lies outside the edges")
    return (kicks - rising[k]) / (rising[k + 1] - rising[k])


def fourier_fit(phases, values, harmonics=HARMONICS):
    """Coefficients [a0, a1, b1, a2, b2, ...] of the periodic function a0 + sum a_n cos(2 pi n p) +
    b_n sin(2 pi n p) through samples at phases p (cycles), by least squares. The samples must
    leave no gap of more than half the shortest period fitted."""
    phases, values = np.asarray(phases, float), np.asarray(values, float)
    finite("fourier_fit", phases, values)
    if phases.ndim != 1 or phases.shape != values.shape:
        raise MeasureError(f"fourier_fit: one value a phase needed ({phases.shape}, {values.shape})")
    if len(phases) < 2 * harmonics + 2:
        raise MeasureError(f"fourier_fit: {len(phases)} samples cannot fit {harmonics} harmonics")
    wrapped = np.sort(np.mod(phases, 1.0))
    gap = float(np.max(np.diff(np.concatenate([wrapped, [wrapped[0] + 1]]))))
    if gap > 0.5 / harmonics:
        raise MeasureError(f"fourier_fit: the samples leave a gap of {gap:.3f} of a cycle, "
                           f"more than {0.5 / harmonics:.3f}")
    return np.linalg.lstsq(fourier_matrix(phases, harmonics), values, rcond=None)[0]


def fourier_matrix(phases, harmonics):
    columns = [np.ones_like(phases)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(2 * np.pi * n * phases), np.sin(2 * np.pi * n * phases)]
    return np.column_stack(columns)


def fourier_eval(coefficients, phases):
    phases = np.asarray(phases, float)
    harmonics = (len(coefficients) - 1) // 2
    return fourier_matrix(phases.ravel(), harmonics).dot(coefficients).reshape(phases.shape)


def hajimiri(f, f0, isf, white, flicker):
    """(thermal, flicker) single-sideband phase noise (linear, 1/Hz) at offsets f of an oscillator
    at f0, Hajimiri's model in the edge's time: each source has an impulse sensitivity isf[source,
    state] (s of edge delay per C) at states equally spaced over one cycle, a white current density
    white[source, state] (A^2/Hz) and a flicker density flicker[source, state, offset] (A^2/Hz).
    Thermal is f0^2 / (2 f^2) times the sum over sources of the cycle's mean of isf^2 white (the
    rms term); flicker is f0^2 / (2 f^2) times the sum of the squared cycle's mean of
    isf sqrt(flicker) (the dc term, the source's own swing over the cycle as its noise-modulating
    function)."""
    f, isf, white, flicker = (np.asarray(a, float) for a in (f, isf, white, flicker))
    finite("hajimiri", f, isf, white, flicker, [f0])
    if isf.ndim != 2 or white.shape != isf.shape or flicker.shape != isf.shape + f.shape:
        raise MeasureError(f"hajimiri: shapes do not agree: isf {isf.shape}, white {white.shape}, "
                           f"flicker {flicker.shape}, offsets {f.shape}")
    if np.any(white < 0) or np.any(flicker < 0):
        raise MeasureError("hajimiri: a negative noise density")
    if np.any(f <= 0) or not f0 > 0:
        raise MeasureError("hajimiri: offsets and carrier must be positive")
    scale = f0 ** 2 / (2 * f ** 2)
    thermal = scale * np.sum(np.mean(isf ** 2 * white, axis=1))
    dc = np.mean(isf[:, :, None] * np.sqrt(flicker), axis=1)
    return thermal, scale * np.sum(dc ** 2, axis=0)


def injection_corner(beta, fref=FREF):
    """Corner (Hz) of the injection's first-order high-pass on the ring's own phase: beta fref /
    (2 pi), where a correction of beta of the phase error at each of fref's edges meets the error's
    growth; beta in (0, 2), where the correction neither fails nor rings up."""
    finite("injection_corner", [beta, fref])
    if not 0 < beta < 2 or not fref > 0:
        raise MeasureError(f"injection_corner: beta {beta!r} is outside (0, 2) or fref {fref!r} is not positive")
    return beta * fref / (2 * math.pi)


def injection_highpass(f, beta, fref=FREF):
    """Power transfer of the ring's own phase noise to the locked output: (f/fc)^2 / (1 + (f/fc)^2)."""
    x = np.asarray(f, float) / injection_corner(beta, fref)
    return x ** 2 / (1 + x ** 2)


def injection_lowpass(f, beta, fref=FREF):
    """Power transfer of the reference's phase, times N^2 in phase: 1 / (1 + (f/fc)^2)."""
    x = np.asarray(f, float) / injection_corner(beta, fref)
    return 1 / (1 + x ** 2)


def reference_noise(f, jitter, fref, f0):
    """Single-sideband phase noise (1/Hz) at the output carrier f0 of a reference path whose added
    jitter is white with rms jitter (s) up to fref/2, before the injection's low-pass: the edge's
    time density 2 jitter^2 / fref, times (2 pi f0)^2 / 2. In the reference's own phase that is N^2
    (N = f0 / fref) times its phase noise."""
    finite("reference_noise", [jitter, fref, f0])
    if jitter < 0 or not (fref > 0 and f0 > 0):
        raise MeasureError(f"reference_noise: jitter {jitter!r}, fref {fref!r}, f0 {f0!r}")
    return np.full(np.shape(f), (2 * math.pi * f0) ** 2 * jitter ** 2 / fref)


def beta_from_ptf(phases, gains):
    """beta of a phase transfer function given as the contract's ptf lines: the main's edge phase
    before an injection (output periods, positive = late, equal steps over one period) and the
    phase it gains (output periods, positive = earlier). The phase after the pulse is then
    phase - gain, and beta is minus the slope of -gain at its stable zero (stable_branch)."""
    phases, gains = np.asarray(phases, float), np.asarray(gains, float)
    finite("beta_from_ptf", phases, gains)
    if phases.ndim != 1 or phases.shape != gains.shape or len(phases) < 9:
        raise MeasureError("beta_from_ptf: need eight or more phases with one gain each")
    if abs(phases[-1] - phases[0] - 1) < 1e-9:
        phases, gains = phases[:-1], gains[:-1]
    return stable_branch(2 * np.pi * (phases - phases[0]), -2 * np.pi * gains)[0]


def ring_copy(b, tag, isig, ilat, ib, ibx):
    """Bench lines: the main ring on ideal inputs equal to the DAC's currents, loaded as in the top
    (the mux behind oa, the output buffer's input on ob), on its own supplies and package, with
    every node suffixed by tag, so that two copies in one deck do not meet."""
    return f"""
Vvcc_{tag} vcc_pad_{tag} 0 {b.vdd}
Vvddl_{tag} vddl_pad_{tag} 0 {b.vddl}
Xsup_{tag} vcc_pad_{tag} vddl_pad_{tag} vcc_{tag} vddl_{tag} vss_{tag} vccr_{tag} vssr_{tag} supply
Is_{tag} vcc_{tag} sm_{tag} dc {isig:.6e} ac 1
Il_{tag} vcc_{tag} lm_{tag} {ilat:.6e}
Ib_{tag} vcc_{tag} bm_{tag} {ib:.6e}
Ix_{tag} vcc_{tag} bx_{tag} {ibx:.6e}
Rinj_{tag} inj_{tag} vss_{tag} 1k
Ren_{tag} en_{tag} vddl_{tag} 1k
Rmen_{tag} men_{tag} vss_{tag} 1k
Rsel_{tag} sel_{tag} vss_{tag} 1k
Xr_{tag} vcc_{tag} vddl_{tag} vss_{tag} sm_{tag} lm_{tag} bm_{tag} en_{tag} inj_{tag} oap_{tag} oan_{tag} obp_{tag} obn_{tag} ring
Xm_{tag} vcc_{tag} vddl_{tag} vss_{tag} bx_{tag} men_{tag} sel_{tag} oap_{tag} oan_{tag} vss_{tag} vss_{tag} mp_{tag} mn_{tag} mux
Cmp_{tag} mp_{tag} vss_{tag} 20f
Cmn_{tag} mn_{tag} vss_{tag} 20f
Cwa1_{tag} oap_{tag} vss_{tag} 8f
Cwa2_{tag} oan_{tag} vss_{tag} 8f
Cwb1_{tag} obp_{tag} vss_{tag} 26f
Cwb2_{tag} obn_{tag} vss_{tag} 26f
"""


def kick_source(times, charge):
    """Bench line: the kicks' current into stage 0's p output, a trapezoid of charge a kick."""
    points = ["0 0"]
    for t, q in zip(times, charge):
        level = q / KICK_WIDTH
        half = KICK_WIDTH / 2
        points += [f"{t - half - KICK_EDGE / 2:.9e} 0", f"{t - half + KICK_EDGE / 2:.9e} {level:.6e}",
                   f"{t + half - KICK_EDGE / 2:.9e} {level:.6e}", f"{t + half + KICK_EDGE / 2:.9e} 0"]
    return f"Ikick vss_k xr_k.o0p PWL({' '.join(points)})"


def differential_rising(w, tag, stage=0):
    return edges.crossings(w["time"], w[f"v(xr_{tag}.o{stage}p)"] - w[f"v(xr_{tag}.o{stage}n)"], 0.0, order=3)


def kick_run(b, currents):
    """(ISF of stage 0's p output as Fourier coefficients in s/C, the free copy's waveform, the
    kicked copy's period, the double kick's shift over the fit's at its phase, the fit's rms
    residual over the ISF's rms, the kicked copy's drift against the free one a cycle over the
    period): a short run of both copies finds the kicked copy's period and the phase of its stage
    0, then one transient holds a kicked copy and a kick-free copy of the ring."""
    saved = " ".join(f"v(xr_f.{node})" for node in NODES)
    saved_k = " ".join(f"v(xr_k.{node})" for node in ("o0p", "o0n"))
    copies = ring_copy(b, "f", *currents) + ring_copy(b, "k", *currents)
    pre_stop = START + 2e-9
    # both copies, in the kick run's order, so that a mismatch sample draws the same devices
    b.run("jitter_start", copies + f"""
.option method=trap
.control
set wr_singlescale
set wr_vecnames
tran {TMAX} {pre_stop:.4g} 0 {TMAX}
wrdata jitter_start.dat {saved_k}
.endc
""", "the kicked copy's period and phase before the kicks")
    w = edges.read_wrdata(b.path("jitter_start.dat"))
    rising = differential_rising(w, "k")
    rising = rising[rising > START - 1.5e-9]
    if len(rising) < 4:
        raise MeasureError(f"jitter: the ring gave {len(rising)} edges before {pre_stop:.3g} s")
    period = float(np.polyfit(np.arange(len(rising)), rising, 1)[0])
    first = rising[-1] + period * math.ceil((START + period - rising[-1]) / period)
    times = first + np.arange(KICKS + 1) * SPACING * period + np.arange(KICKS + 1) * period / KICKS
    charge = [CHARGE] * KICKS + [2 * CHARGE]
    tstop = times[-1] + (SPACING + 2.5) * period

    b.run("jitter_kicks", copies + kick_source(times, charge) + f"""
.option method=trap
.control
set wr_singlescale
set wr_vecnames
tran {TMAX} {tstop:.6g} 0 {TMAX}
wrdata jitter_kicks.dat {saved} {saved_k} v(oap_f) v(oan_f) v(oap_k) v(oan_k)
.endc
""", "a kicked and a kick-free copy of the ring in one transient")
    w = edges.read_wrdata(b.path("jitter_kicks.dat"))
    t = w["time"]
    out_free = edges.crossings(t, w["v(oap_f)"] - w["v(oan_f)"], 0.0, order=3)
    out_kicked = edges.crossings(t, w["v(oap_k)"] - w["v(oan_k)"], 0.0, order=3)
    shifts, drift = kick_shifts(out_kicked, out_free, times, period)
    phases = kick_phases(differential_rising(w, "k"), times)
    isf = shifts / np.array(charge)
    coefficients = fourier_fit(phases[:KICKS], isf[:KICKS])
    print("# kicks: phase (cycles) and shift (ps): " + ", ".join(
        f"{p:.3f} {s * 1e12:+.4f}" for p, s in zip(phases, shifts)))

    # The double kick is read against the fit at its own phase: the copies' start from numerical
    # noise differs between the runs, so it lands up to a few hundredths of a cycle off the first.
    linear = isf[KICKS] / float(fourier_eval(coefficients, phases[KICKS]))
    if not abs(linear - 1) <= LINEAR_TOLERANCE:
        raise MeasureError(f"jitter: a kick of {2 * CHARGE:.3g} C shifted the edges {linear:.3f} times twice "
                           f"as far as one of {CHARGE:.3g} C at its phase: the kicks are not small enough to be linear")
    residual = isf[:KICKS] - fourier_eval(coefficients, phases[:KICKS])
    return coefficients, w, period, linear, float(np.sqrt(np.mean(residual ** 2)) / np.sqrt(np.mean(isf ** 2))), drift


def bias_states(w, period):
    """{node: volts} of the free copy's outputs at STATES equally spaced phases of one cycle that
    starts at stage 0's rising edge, and each stage's delay after stage 0 (cycles)."""
    t = w["time"]
    rising = differential_rising(w, "f")
    start = rising[rising < t[-1] - 1.5 * period][-1]
    at = start + np.arange(STATES) * period / STATES
    states = [{node: float(np.interp(x, t, w[f"v(xr_f.{node})"])) for node in NODES} for x in at]
    delays = []
    for s in range(STAGES):
        own = differential_rising(w, "f", s)
        own = own[own >= start]
        delays.append(float(np.mod((own[0] - start) / period, 1.0)))
    return states, delays


def noise_run(b, currents, states):
    """(W[source, state], S[source, state, frequency], frequencies in Hz): the white and the whole
    density (A^2/Hz) of each stage's differential (i_p - i_n)/2 and common (i_p + i_n)/2
    short-circuit noise current into its outputs, with the ring's outputs held at each state's
    voltages. The white level is the median over WHITE_BAND."""
    holds = []
    for node in NODES:
        holds += [f"Vh_{node} h_{node} 0 {states[0][node]:.6f}", f"Vs_{node} h_{node} xr_f.{node} 0"]
    outputs = []
    for s in range(STAGES):
        for mode, sign in (("d", -1), ("c", 1)):
            outputs += [f"F{mode}p{s} 0 n{mode}{s} Vs_o{s}p 0.5", f"F{mode}n{s} 0 n{mode}{s} Vs_o{s}n {0.5 * sign}",
                        f"G{mode}{s} n{mode}{s} 0 n{mode}{s} 0 1"]
    lo, hi, per = NOISE_SWEEP
    control, count = [], 0
    for k, state in enumerate(states):
        control += [f"alter vh_{node} dc = {state[node]:.6f}" for node in NODES]
        for s in range(STAGES):
            for mode in "dc":
                count += 1
                control += [f"noise v(n{mode}{s}) is_f dec {per} {lo:g} {hi:g}", f"setplot noise{2 * count - 1}",
                            f"wrdata jitter_noise_{k}_{mode}{s}.dat onoise_spectrum"]
    # ngspice's own solver: KLU breaks .noise
    b.run("jitter_noise", ring_copy(b, "f", *currents) + "\n".join(holds + outputs) + """
.control
set wr_singlescale
set wr_vecnames
""" + "\n".join(control) + "\n.endc\n", ".noise of the ring's outputs at bias states over one cycle")
    rows, frequency = [], None
    for s in range(STAGES):
        for mode in "dc":
            row = []
            for k in range(len(states)):
                name = f"jitter_noise_{k}_{mode}{s}.dat"
                w = edges.read_wrdata(b.path(name))
                if sorted(w) != ["frequency", "onoise_spectrum"]:
                    raise MeasureError(f"jitter: {name} holds {', '.join(w)}")
                if frequency is None:
                    frequency = w["frequency"]
                elif not np.array_equal(frequency, w["frequency"]):
                    raise MeasureError(f"jitter: {name} has other frequencies than the first state's")
                row.append(w["onoise_spectrum"] ** 2)
            rows.append(row)
    spectra = np.array(rows)
    white_at = (frequency >= WHITE_BAND[0]) & (frequency <= WHITE_BAND[1])
    if not np.any(white_at):
        raise MeasureError("jitter: the noise sweep has no point in the white band")
    return np.median(spectra[:, :, white_at], axis=2), spectra, frequency


def flicker_at(spectra, white, frequency, offsets):
    """Low-frequency density (A^2/Hz) at offsets, the devices' flicker noise and the bias lines'
    filtered noise: the whole density less the white level, log-log interpolated, never negative."""
    out = np.empty(white.shape + (len(offsets),))
    logf = np.log(frequency)
    for i in range(white.shape[0]):
        for k in range(white.shape[1]):
            whole = np.exp(np.interp(np.log(offsets), logf, np.log(np.maximum(spectra[i, k], 1e-60))))
            out[i, k] = np.maximum(whole - white[i, k], 0.0)
    return out


def stage_isf(coefficients, delays, phases):
    """isf[source, state] (s/C) of each stage's differential and common current, from stage 0's p
    output's ISF: stage s is stage 0 delayed by its own delay, and the n output is the p output
    half a cycle later."""
    rows = []
    for delay in delays:
        p = fourier_eval(coefficients, phases - delay)
        n = fourier_eval(coefficients, phases - delay - 0.5)
        rows += [p - n, p + n]
    return np.array(rows)


def jitter_figures(b, dmap, split, ptf=None, offsets=OFFSETS):
    """Jitter of the locked main at 3.2 GHz, 10 kHz to 50 MHz (an estimate, not a measurement of a
    noisy transient), and its parts; each printed as `name = value` through b.figure and returned
    as {name: value}, with the spectra written to phase_noise.dat in the run folder.

    b is the calling bench's common.Bench. dmap is a maps.DacMap or maps.BandMap of the same
    corner, of which the ring's total current itot and the bias currents ib['vbm'] (the isolation
    buffers) and ib['vbx'] (the mux) are used. split is the main's x = ilat / (isig + ilat) at
    3.2 GHz. ptf is None or (phases, gains) as the fit file's ptf lines; with it, beta is minus the
    slope of the transfer at its stable zero, and without it beta is BETA_STATED (printed as
    jitter_beta_stated, with the estimate at both ends of BETA_RANGE beside it).

    The ring runs on ideal inputs equal to the DAC's currents (as maps.ring_freqs runs it), so the
    DAC's and the bias's own noise is not in the estimate. Its impulse sensitivity function (ISF)
    comes from 32 kicks of 0.25 fC into stage 0's p output, one a 32nd of the cycle apart in phase,
    three cycles apart, in one transient beside a kick-free copy at the same time step; one kick of
    twice the charge near the first kick's phase must shift the edges twice as far as the ISF's fit
    gives there, within 10 %. The noise sources are the whole ring's devices at 16 bias states over one cycle: the ring's
    eight outputs held at their voltages at each state, .noise gives each stage's differential and
    common short-circuit noise current. Stages 1 to 3 take stage 0's ISF delayed by their own
    measured delays, and each n output the p output's half a cycle later. The sources are combined
    by Hajimiri's model (hajimiri), the ring's phase noise high-passed at the injection's
    corner beta fref / (2 pi), the reference path's noise (a stated 0.1 ps rms each for refbuf and
    pulsegen, white up to fref/2) low-passed at the same corner, and each part integrated."""
    itot = dmap.itot
    currents = (itot * (1 - split), itot * split, dmap.ib["vbm"], dmap.ib["vbx"])
    cpu_before = b.cpu
    coefficients, w, period, linear, residual, drift = kick_run(b, currents)
    states, delays = bias_states(w, period)
    white, spectra, frequency = noise_run(b, currents, states)
    f0 = 1 / period
    phases = np.arange(STATES) / STATES
    isf = stage_isf(coefficients, delays, phases)
    flicker = flicker_at(spectra, white, frequency, offsets)
    thermal, flick = hajimiri(offsets, f0, isf, white, flicker)

    if ptf is None:
        beta = BETA_STATED
        print(f"# jitter: beta stated ({BETA_STATED}), no phase transfer function handed in")
    else:
        beta = beta_from_ptf(*ptf)
    high, low = injection_highpass(offsets, beta), injection_lowpass(offsets, beta)
    reference = reference_noise(offsets, REFERENCE_JITTER, FREF, f0) * low
    parts = {"ring_thermal": thermal * high, "ring_flicker": flick * high, "reference": reference}
    total = sum(parts.values())
    figures = {"jitter_ps": integrated_jitter(offsets, total, f0) * 1e12}
    figures.update({f"jitter_{name}_ps": integrated_jitter(offsets, value, f0) * 1e12 for name, value in parts.items()})
    figures[f"jitter_beta{'_stated' if ptf is None else ''}"] = beta
    if ptf is None:
        for end, value in zip(("low", "high"), BETA_RANGE):
            ring = (thermal + flick) * injection_highpass(offsets, value)
            locked = ring + reference_noise(offsets, REFERENCE_JITTER, FREF, f0) * injection_lowpass(offsets, value)
            figures[f"jitter_ps_beta_{end}"] = integrated_jitter(offsets, locked, f0) * 1e12
    figures["jitter_corner_mhz"] = injection_corner(beta) / 1e6
    figures["jitter_ring_f0_ghz"] = f0 / 1e9
    at_1mhz = float(np.interp(math.log(1e6), np.log(offsets), np.log(thermal + flick)))
    figures["jitter_ring_pn_1mhz_dbc"] = 10 * at_1mhz / math.log(10)
    figures["jitter_isf_rms_ps_fc"] = float(np.sqrt(np.mean(fourier_eval(coefficients, phases) ** 2))) * 1e-3
    figures["jitter_isf_fit_residual"] = residual
    figures["jitter_isf_linearity"] = linear
    figures["jitter_copy_drift_ppm"] = drift * 1e6
    figures["jitter_cpu_s"] = b.cpu - cpu_before
    print("# jitter_ps is an estimate: Hajimiri's model on the kicked ring's ISF and .noise at 16 bias states, "
          "high-passed at the injection's corner; the stage delays (cycles) "
          + " ".join(f"{d:.4f}" for d in delays))
    for name, value in figures.items():
        b.figure(name, value)
    np.savetxt(b.path("phase_noise.dat"),
               np.column_stack([offsets, thermal, flick, parts["ring_thermal"], parts["ring_flicker"], reference, total]),
               header="offset_hz free_thermal free_flicker ring_thermal ring_flicker reference total",
               comments="")
    return figures
