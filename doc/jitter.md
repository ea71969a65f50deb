# Jitter estimate

The jitter row (model.jitter_ps, random jitter from 10 kHz to 50 MHz at 3.2 GHz, at most 5 ps) is an
estimate, not the reading of a noisy transient. It is made by `jitter_figures` in benches/jitter.py,
which the model bench calls with its bench object, its DAC map and the main's split at 3.2 GHz. The
free ring's phase noise comes from Hajimiri's model: the ring's impulse sensitivity function (ISF)
from charge kicks in one transient, and its noise sources from .noise at bias states taken from the
cycle. Injection high-passes the ring's phase noise, and the reference path's noise reaches the
output times N inside the same bandwidth.

## Method

The main ring runs on ideal inputs equal to the DAC's currents at the split, loaded as in the top
(the mux behind oa, the output buffer's input and its wire on ob), as the ring bench runs it. The
time step is 1.5 ps, 208 steps a cycle, with trapezoidal integration.

### Impulse sensitivity

One transient holds two copies of the ring, each on its own supplies and package. One copy gets 32
kicks of 0.25 fC (a 10 ps current pulse) into stage 0's p output, three cycles apart, each a 32nd of
a cycle later in phase than the one before, and a 33rd kick of twice the charge at the first kick's
phase. The other copy runs free at the same time steps. A short run of both copies before it gives
the kicked copy's period and the phase of its stage 0, where the kicks are placed. Each copy starts
from its balanced point by numerical noise, which differs between copies and between runs, so every
kick's phase is read again from the kicked copy's own edges in the kick run.

The delay between the copies' output edges, paired by count, is fitted by least squares as a
constant, a drift a cycle and a step at each kick, over the edges from 1.5 cycles after each kick to
the next. The constant takes the copies' different starts, and the drift a difference of frequency,
which a mismatch sample gives the copies (1.2 % in sample 2 at tt). The ISF in seconds of edge delay
per coulomb is a kick's step over its charge, fitted with a Fourier series of eight harmonics. The
double kick must shift the edges twice as far as the fit gives at its phase, within 10 %, or the
bench stops.

### Noise sources

At 16 bias states equally spaced over one cycle of the free copy, the ring's eight outputs are held
at their voltages by sources in series with zero-volt sensors, and .noise gives each stage's
differential current (i_p - i_n)/2 and common current (i_p + i_n)/2 into its outputs, short-circuit,
over every device of the ring. The white level of each is its median density from 0.3 to 1 GHz. The
rest of the density at an offset is the low-frequency part, which holds the devices' flicker noise
and the filtered noise of the ring's bias lines. Stages 1 to 3 use stage 0's ISF delayed by their
own delays, measured on the free copy (0.134, 0.255 and 0.386 cycles at tt), and each n output uses
the p output's ISF half a cycle later. The differential current acts through the difference of the
two outputs' ISFs, the common current through their sum.

### Phase noise and jitter

With h the ISF of a source, W its white density and F its low-frequency density at the offset f, the
free ring's single-sideband phase noise is

    L_thermal(f) = f0^2 / (2 f^2) x sum over sources of mean over states (h^2 W)
    L_flicker(f) = f0^2 / (2 f^2) x sum over sources of (mean over states (h sqrt(F)))^2

which is Hajimiri's model written in the edge's time, with the source's bias over the cycle as its
noise-modulating function. Injection corrects beta of the phase error at each reference edge, so the
ring's phase noise is high-passed at first order with the corner fc = beta fref / (2 pi). The
reference path's jitter follows at the output below the same corner, which is N^2 times its phase
noise. Each part is integrated from 10 kHz to 50 MHz as sqrt(2 x integral of L) / (2 pi f0).

### Stated figures

With no phase transfer function handed in, beta is 0.7. It is the middle of 0.64 to 0.77, read from
the inject bench's segments within 0.06 % of zero offset at tt (signoff sim of commit 7bbe07e,
schematic), whose last moves shrink by 0.23 to 0.36 a pulse in one direction (beta = 1 - ratio). The
estimate is also printed at both ends of that range. Given the fit file's ptf points, beta is minus
the slope of the transfer at its stable zero instead. The reference path's added jitter is taken
from the refbuf and pulsegen budgets, 0.1 ps rms each, white up to fref/2. Neither block is
simulated for noise here.

The DAC's and the bias cell's own noise is not in the estimate, as the ring runs on ideal inputs.
Sources on the two outputs of a stage are taken as uncorrelated beyond the split into differential
and common currents.

## Interface

`jitter_figures(b, dmap, split, ptf=None)` prints each figure as `name = value` through `b.figure`
and returns them as a dict. It writes phase_noise.dat (the parts' phase noise over offset) into the
run folder. Any measurement that fails raises MeasureError, and a failed ngspice run ends the bench.

| argument | meaning |
|---|---|
| b | the calling bench's common.Bench |
| dmap | a maps.DacMap or maps.BandMap of the same corner (itot, ib['vbm'], ib['vbx']) |
| split | the main's x = ilat / (isig + ilat) at 3.2 GHz |
| ptf | None, or the fit file's ptf points (phase before the pulse, output periods, positive late; phase gained, positive earlier) |

| figure | meaning |
|---|---|
| jitter_ps | the estimate, all parts, 10 kHz to 50 MHz (ps rms) |
| jitter_ring_thermal_ps, jitter_ring_flicker_ps, jitter_reference_ps | its parts |
| jitter_beta_stated or jitter_beta | beta used |
| jitter_ps_beta_low, jitter_ps_beta_high | the estimate at 0.64 and 0.77 (stated beta only) |
| jitter_corner_mhz | the injection's corner |
| jitter_ring_f0_ghz | the free ring's frequency in the kick run |
| jitter_ring_pn_1mhz_dbc | the free ring's phase noise at 1 MHz |
| jitter_isf_rms_ps_fc, jitter_isf_fit_residual, jitter_isf_linearity | the ISF's rms, its fit's relative residual, the double kick's ratio |
| jitter_copy_drift_ppm | the kicked copy's period less the free one's, over the period |
| jitter_cpu_s | CPU seconds of its three ngspice runs |

## Results

From `signoff sim` of commit 56a5a4f at tt, at fast and at tt with mismatch samples 1 and 2,
through a test configuration that runs the four-code DAC map, the ring's frequency at four splits
and `jitter_figures` with the stated beta (schematic).

| figure | tt | fast | tt, sample 1 | tt, sample 2 |
|---|---|---|---|---|
| jitter_ps (estimate) | 1.708 ps | 2.161 ps | 1.225 ps | 1.845 ps |
| ring thermal | 1.678 ps | 2.089 ps | 1.215 ps | 1.783 ps |
| ring flicker | 0.311 ps | 0.545 ps | 0.131 ps | 0.467 ps |
| reference path (stated) | 0.077 ps | 0.077 ps | 0.077 ps | 0.077 ps |
| at beta 0.64 / 0.77 | 1.799 / 1.615 ps | 2.277 / 2.042 ps | 1.289 / 1.159 ps | 1.944 / 1.743 ps |
| injection corner | 11.14 MHz | 11.14 MHz | 11.14 MHz | 11.14 MHz |
| split | 0.4278 | 0.4660 | 0.4216 | 0.4235 |
| kicked ring's frequency | 3.2035 GHz | 3.1998 GHz | 3.2033 GHz | 3.2431 GHz |
| free ring at 1 MHz | -83.0 dBc/Hz | -80.9 dBc/Hz | -86.0 dBc/Hz | -82.2 dBc/Hz |
| ISF rms | 0.855 ps/fC | 1.178 ps/fC | 0.592 ps/fC | 0.914 ps/fC |
| ISF fit residual | 3.7 % | 3.6 % | 7.5 % | 2.7 % |
| double kick over the fit | 1.007 | 0.999 | 1.029 | 1.001 |
| copies' period difference | 0.04 ppm | 0.06 ppm | -841 ppm | -12,122 ppm |
| CPU of jitter_figures | 112 s | 107 s | 110 s | 108 s |

CPU moves with the machine's load: the same decks at tt took 139 to 201 s in earlier runs. The
kicks' spacing was checked once at tt: five cycles between kicks, read from 2.5 cycles after each,
gave 1.3794 ps against 1.3795 ps with three cycles, both at beta 1.0. The ring's thermal noise sets
the estimate at every run. `make phase-noise` plots the parts from the model bench's run at tt;
doc/plots/phase_noise.png was made from the model bench's run at tt in the CI run of commit
eb15c1d (schematic). In that run the model bench's estimate read 1.598 / 1.315 / 2.265 / 1.881 ps at tt / slow / fast /
cold, with beta read from its own transfer function (0.758 at tt) and the reference path's stated
0.08 ps.
