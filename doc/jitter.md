# Jitter estimate

The jitter row (model.jitter_ps, random jitter from 10 kHz to 50 MHz at 3.2 GHz, at most 5 ps) is an
estimate, not the reading of a noisy transient. It is made by `jitter_figures` in benches/jitter.py,
which the model bench calls with its bench object, its DAC map and the main's split at 3.2 GHz.
The free ring's phase noise comes from Hajimiri's model: the ring's impulse sensitivity function
(ISF) from charge kicks in one transient, and its noise sources from .noise at bias states taken
from the cycle. Injection high-passes the ring's phase noise, and the reference path's noise
reaches the output times N inside the same bandwidth.

## Method

The main ring runs on ideal inputs equal to the DAC's currents at the split, loaded as in the top
(the mux behind oa, the output buffer's input and its wire on ob), as the ring bench runs it. The
time step is 1.5 ps, 208 steps a cycle, with trapezoidal integration.

### Impulse sensitivity

One transient holds two copies of the ring, each on its own supplies and package. One copy
gets 32 kicks of 0.25 fC (a 10 ps current pulse) into stage 0's p output, three cycles apart, each
a 32nd of a cycle later in phase than the one before, and a 33rd kick of twice the charge at the
first kick's phase. The other copy runs free at the same time steps. A short run of the free ring
before it gives the period and the phase of stage 0, so that the kicks fall where they are meant
to. Each kick's shift is the change of the delay between the copies' output edges, read from 1.5
cycles after it, and the ISF in seconds of edge delay per coulomb is shift over charge. The double
kick must shift the edges twice as far within 10 %, or the bench stops. The ISF is fitted with a
Fourier series of eight harmonics.

### Noise sources

At 16 bias states equally spaced over one cycle of the free copy, the ring's
eight outputs are held at their voltages by sources in series with zero-volt sensors, and .noise
gives each stage's differential current (i_p - i_n)/2 and common current (i_p + i_n)/2 into its
outputs, short-circuit, over every device of the ring. The white level of each is its median
density from 0.3 to 1 GHz. The rest of the density at an offset is the low-frequency part, which
holds the devices' flicker noise and the filtered noise of the ring's bias lines. Stages 1 to 3
use stage 0's ISF delayed by their own delays, measured on the free copy (0.134, 0.255 and
0.386 cycles at tt), and each n output uses the p output's ISF half a cycle later. The
differential current acts through the difference of the two outputs' ISFs, the common current
through their sum.

### Phase noise and jitter

With h the ISF of a source, W its white density and F its low-frequency density
at the offset f, the free ring's single-sideband phase noise is

    L_thermal(f) = f0^2 / (2 f^2) x sum over sources of mean over states (h^2 W)
    L_flicker(f) = f0^2 / (2 f^2) x sum over sources of (mean over states (h sqrt(F)))^2

which is Hajimiri's model written in the edge's time, with the source's bias over the cycle as its
noise-modulating function. Injection corrects beta of the phase error at each reference edge, so
the ring's phase noise is high-passed at first order with the corner fc = beta fref / (2 pi). The
reference path's jitter follows at the output below the same corner, which is N^2 times its phase
noise. Each part is integrated from 10 kHz to 50 MHz as sqrt(2 x integral of L) / (2 pi f0).

### Stated figures

With no phase transfer function handed in, beta is 0.7. It is the middle of
0.64 to 0.77, read from the inject bench's segments within 0.06 % of zero offset at tt (signoff
sim of commit 7bbe07e, schematic), whose last moves shrink by 0.23 to 0.36 a pulse in one direction
(beta = 1 - ratio). The estimate is also printed at both ends of that range. Given the fit file's
ptf points, beta is minus the slope of the transfer at its stable zero instead. The reference
path's added jitter is taken from the refbuf and pulsegen budgets, 0.1 ps rms each, white up to
fref/2. Neither block is simulated for noise here.

The DAC's and the bias cell's own noise is not in the estimate, as the ring runs on ideal inputs.
Sources on the two outputs of a stage are taken as uncorrelated beyond the split into differential
and common currents.

## Interface

`jitter_figures(b, dmap, split, ptf=None)` prints each figure as `name = value` through
`b.figure` and returns them as a dict. It writes phase_noise.dat (the parts' phase noise over
offset) into the run folder. Any measurement that fails raises MeasureError, and a failed ngspice
run ends the bench.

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
| jitter_cpu_s | CPU seconds of its three ngspice runs |

## Results

From `signoff sim` at tt of commit 5a99cf2, through a test configuration that runs the four-code
DAC map, the ring's frequency at four splits and `jitter_figures` with the stated beta
(schematic). The main ran at 3.2035 GHz at the split 0.4278.

| figure | tt |
|---|---|
| jitter_ps (estimate) | 1.708 ps |
| ring thermal | 1.678 ps |
| ring flicker | 0.310 ps |
| reference path | 0.077 ps |
| at beta 0.64 / 0.77 | 1.799 / 1.615 ps |
| injection corner | 11.14 MHz |
| free ring at 1 MHz | -83.0 dBc/Hz |
| ISF rms | 0.855 ps/fC |
| ISF fit residual | 3.6 % |
| double kick over twice the single | 0.986 |
| CPU | 162 s (201 s in an earlier run of the same decks on a busier machine) |

The kicks' spacing was checked once at tt: five cycles between kicks, read from 2.5 cycles after
each, gave 1.3794 ps against 1.3795 ps with three cycles, both at beta 1.0. The ring's thermal noise
sets the estimate. `make phase-noise` plots the parts from the model bench's run at tt
(doc/plots/phase_noise.png, made from the run above).
