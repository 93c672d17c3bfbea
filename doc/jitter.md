# Random jitter

Random jitter at 4.0 GHz out (1.0 GHz reference, x4) is an estimate. ngspice has no periodic noise
analysis and its devices are silent in transient, so the figure comes from .noise of each block at
its bias point, the delay sensitivity of each block, and the loop's transfer functions, integrated
from 10 kHz to 100 MHz. It is not a transient noise simulation. The reference is taken as clean.
`tclsh scripts/jitter.tcl CORNER [beta]` runs it at one corner and prints `rj_ps` and each
source's share. The model bench calls `nbm::jitter` with its own beta. `tclsh scripts/noise.tcl
CORNER [-fit FILE]` runs the budget alone with the model bench's loop gain, taken from the stored
fit (model/fit_CORNER.spice), and writes each source's phase noise at the x4 carrier with its
integrated rms to run/noise/CORNER/phase_noise.txt (`model/jitter_budget.py INPUTS RESULT
--spectra FILE`). At tt it gives beta 0.179 and rj_ps 1.67, against 1.41 at beta 0.25 in Table 2
(`tclsh scripts/noise.tcl tt` on a clean export of 2ce8ddb). doc/plots/phase_noise_tt.png is drawn
from it by `tclsh scripts/plots.tcl noise`.

## Operating point

The estimate is made at the lock point that the corner's own circuit gives. A DC run of the band
chain (ladder, bias, v2i) tabulates the line current against vc for all 16 codes. One transient
of three copies of the line's first stages, on one reference edge, gives the delay of three
stages at a probe code, and the same delay with the nmos rail raised and with the pmos rail
lowered by 2 mV. The lock current then follows from D scaling as a power of the current, the
band is the first code whose preset delay is below T - 40 ps, and vc is read from the table at
the lock current. A short PFD transient on the real pump gives the overlap of up and dn at zero
phase error.

## Sources and their shaping

The output's in-band phase is the mean of the four rising edges in a reference period (taps t0,
t2, t4 and t6). Differences between taps sit near the reference frequency, outside the band. A
timing disturbance e at the PFD moves the mean rising edge by -H e / 2, where
H = beta / (1 - (1 - beta) z^-1) with z = exp(j 2 pi f / fref). Table 1 lists how each block's
noise is turned into timing and how it reaches the output.

| source | noise taken from | timing | reaches the output |
|---|---|---|---|
| line stages | .noise of a starving nmos and pmos (m=4) and a coupling device (m=2) at the lock rail voltages, flicker included | dD/D = s dI/I per rail, s measured | each stage by its share of the mean edge, less H/2 of its share of tb8 - tb0r |
| v2i and bias | .noise of vbn and vbp, with the line on them, at the lock code and vc, and their correlation | dD/D = s gm/I dv on each rail, all stages together | high-passed, (T/2) (1 - H) |
| pump | .noise of the current into vc with up and dn both on | noise charge over the overlap, divided by Icp | low-passed, H/2 |
| PFD | four inverter crossings on each path | input-referred noise over the edge slew | low-passed, H/2 |
| tap buffers | two crossings each; the first sees the tap's slow edge | as the PFD | set taps direct (1/4 each), tb8 and tb0r low-passed |
| reference buffer | two shared crossings, four on lin's path, four on ckr's | as the PFD | shared direct, lin's 1 - H/2, ckr's H/2 |
| combiner | three crossings for each set tap, one shared | as the PFD | direct |
| output buffer | four crossings | as the PFD | direct |

A noise current that matters only while an edge is made is seen once a period. Its flicker part
passes as it is and its white part aliases into the band as W T / tau, where tau is the window
(the stage delay for a starved stage, the overlap for the pump, the edge's transition time for
a gate). Rail noise moves the whole line over a full period and is taken without aliasing.

Two parts are rougher than the rest. Every gate crossing uses the noise of one 2-fin rvt inverter
at its trip point, with its input tied to its output, and the slew measured at a tap buffer's
middle node; wider gates are quieter than that. The crossing counts of the PFD, reference
buffer, combiner and output buffer are counts of inverter-equivalent stages on each path, not
simulated. The ASAP7 model cards set no noise parameters, so flicker noise comes from the
BSIM-CMG default coefficients.

## Results

Table 2 gives the estimate at each corner with beta 0.25 and a 1.0 GHz reference, from
`tclsh scripts/jitter.tcl CORNER`. Gates are the PFD, tap buffers, reference buffer, combiner
and output buffer together. The limit is 5 ps rms.

| corner | rj_ps | line % | v2i and bias % | pump % | gates % | code | vc (V) |
|---|---|---|---|---|---|---|---|
| tt | 1.41 | 6.5 | 92.8 | 0.4 | 0.3 | 8 | 0.377 |
| ss_hot | 0.90 | 12.1 | 85.1 | 1.5 | 1.3 | 11 | 0.305 |
| ss_cold | 0.94 | 8.5 | 89.4 | 1.1 | 1.0 | 10 | 0.342 |
| ff_hot | 1.81 | 5.4 | 94.2 | 0.3 | 0.1 | 7 | 0.379 |
| ff_cold | 1.48 | 6.0 | 93.6 | 0.3 | 0.1 | 7 | 0.351 |

The rail noise of the v2i and bias chain dominates at every corner. It is white up to the pole
of the rail decoupling (300 fF on vbn and vbp, above 100 MHz) and lies mostly above the loop's
bandwidth, so the loop removes little of it. The line's own devices add their flicker noise,
which the loop removes only in part, because it corrects the line as a whole and not stage by
stage. The band is found here from the probe delay and the current table, not by the search;
at ss_hot it comes out one code above the search's band on the transistor loop.
