# Random jitter

## 1 Estimate

Random jitter at 4.0 GHz out (1.0 GHz reference, x4) is an estimate. ngspice has no periodic noise
analysis and its devices are silent in transient, so the figure comes from .noise of each block at
its bias point, the delay sensitivity of each block, and the loop's sampled transfer functions,
integrated from 10 kHz to 100 MHz. It is not a transient noise simulation, and the reference is
taken as clean.

The model bench calls `nbm::jitter` with its own beta and the tv2i of its own fit.
`tclsh scripts/noise.tcl CORNER [-fit FILE]` (`make noise` at tt) runs the budget alone with the
model bench's loop gain and v2i pole, both taken from the stored fit (model/fit_CORNER.spice). It
writes each source's phase noise at the x4 carrier with its integrated rms to
run/noise/CORNER/phase_noise.txt (`model/jitter_budget.py INPUTS RESULT --spectra FILE`), from
which `tclsh scripts/plots.tcl noise` draws doc/plots/phase_noise_tt.png.
`tclsh scripts/jitter.tcl CORNER [beta]` runs the budget at a chosen beta (0.25 by default) with
the tv2i of the corner's stored fit.

## 2 Operating point

The estimate is made at the lock point that the corner's own circuit gives. A DC run of the band
chain (ladder, bias, v2i) tabulates the line current against vc for all 16 codes. One transient
of three copies of the line's first stages, on one reference edge, gives the delay of three
stages at a probe code, and the same delay with the nmos rail raised and with the pmos rail
lowered by 2 mV. The lock current then follows from D scaling as a power of the current, the
band is the first code whose preset delay is below T - 40 ps, and vc is read from the table at
the lock current. A short PFD transient on the real pump gives the overlap of up and dn at zero
phase error.

## 3 Loop

The PFD compares tb8 with tb0r once a reference period. A correction decided on the comparison
at reference edge n first reaches the edge that leaves tap 0 at that moment, which the PFD
compares at edge n + 1. The pump's step of vc reaches the line through the v2i pole tv2i, and each
of the eight stages takes the step response at the time it switches, as the fit measures tv2i.
The edge launched k periods after a step therefore carries 1 - c a^k of it, where

    a = exp(-T / tv2i)
    c = mean over j = 0..7 of exp(-(j + 1/2) T / (8 tv2i))

With z = exp(j 2 pi f / fref), the loop gain and the closed loop from a timing disturbance at the
PFD to the line's delay are

    L = beta z^-1 (1 / (1 - z^-1) - c / (1 - a z^-1))
    H = L / (1 + L)

Without the pole, H = beta z^-1 / (1 - (1 - beta) z^-1) and |1 - H| at fref/2 is 2 / (2 - beta),
so noise above the bandwidth passes the loop at full strength or slightly more. The pole delays
the correction further. Table 1 gives the loop at tt with the stored fit's beta and tv2i.

| quantity | value |
|---|---|
| beta, tv2i | 0.1788, 2.39 ns |
| a, c | 0.658, 0.817 |
| \|1 - H\| = 0.707 | 19.5 MHz (26.2 MHz without the pole) |
| \|H\| = 0.707 | 44.0 MHz (31.4 MHz without the pole) |
| peak of \|1 - H\| | 1.35 at 52 MHz (1.10 at fref/2 without the pole) |

## 4 Sources and their shaping

The output's in-band phase is the mean of the four rising edges in a reference period (taps t0,
t2, t4 and t6). Differences between taps sit near the reference frequency, outside the band. A
timing disturbance e at the PFD moves every stage by the same amount and the mean rising edge by
-m H e, with m = 1/2 the mean of (tap + 1) / 8 over the set taps. The correction is taken as
spread evenly over the stages. Table 2 lists how each block's noise is turned into timing and
how it reaches the output.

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

Rail noise enters at vbn and vbp, after the v2i pole, and moves the whole line over a full period.
It is taken without aliasing. A noise current that matters only while an edge is made is seen
once a period. Its flicker part passes as it is and its white part aliases into the band as
W T / tau, where tau is the window (the stage delay for a starved stage, the overlap for the
pump, the edge's transition time for a gate).

Two parts are rougher than the rest. Every gate crossing uses the noise of one 2-fin rvt inverter
at its trip point, with its input tied to its output, and the slew measured at a tap buffer's
middle node. Wider gates are quieter than that. The crossing counts of the PFD, reference buffer,
combiner and output buffer are counts of inverter-equivalent stages on each path, not simulated.
The ASAP7 model cards set no noise parameters, so flicker noise comes from the BSIM-CMG default
coefficients.

## 5 Results

Table 3 gives the estimate at each corner with a 1.0 GHz reference, from
`tclsh scripts/noise.tcl CORNER` on the working tree over 05741c6 (23 December 2026), each corner
with the beta and tv2i of its stored fit (the fits of ead9952). Gates are the PFD, tap buffers,
reference buffer, combiner and output buffer together. The limit is 5 ps rms.

| corner | beta | tv2i (ns) | rj_ps | line % | v2i and bias % | pump % | gates % | code | vc (V) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.1859 | 2.92 | 2.80 | 2.89 | 96.89 | 0.14 | 0.08 | 8 | 0.359 |
| ss_hot | 0.1328 | 4.13 | 2.02 | 4.49 | 94.96 | 0.24 | 0.31 | 10 | 0.306 |
| ss_cold | 0.1470 | 3.22 | 1.78 | 3.87 | 95.55 | 0.26 | 0.31 | 10 | 0.332 |
| ff_hot | 0.1962 | 2.56 | 4.04 | 2.01 | 97.88 | 0.08 | 0.03 | 6 | 0.367 |
| ff_cold | 0.1971 | 1.63 | 2.78 | 2.90 | 96.93 | 0.13 | 0.03 | 7 | 0.343 |

The rail noise of the v2i and bias chain dominates at every corner. It is white up to the pole
of the rail decoupling (300 fF on vbn and vbp, above 100 MHz) and lies mostly above the loop's
bandwidth, so the loop removes little of it. The loop's own delay and the v2i pole raise
|1 - H| above 1 from 26 MHz up at tt (19 MHz at ss_hot, 34 MHz at ff_cold), and there the loop
adds to the rail noise. On the inputs of commit 3aeccde at tt the one-cycle delay alone gave
2.03 ps, and the pole raised it to 2.66 ps. The
line's own devices add their flicker noise, which the loop removes only in part, because it
corrects the line as a whole and not stage by stage. The band is found here from the probe delay
and the current table, not by the search.

## 6 Phase margin

The loop of section 3 is sampled once a reference period, so its margin is read on the unit
circle: the gain crossover is the frequency below fref/2 where |L| = 1, the phase margin is
180 degrees plus arg L there (the phase followed from -90 degrees at low frequency), and the
bandwidth is the lowest frequency where |H| falls to 0.707. `make margin` (scripts/margin.tcl,
`model/jitter_budget.py --margin BETA FREF TV2I`) takes every reference of 600-1200 MHz in 10 MHz
steps on each stored fit, with the band (the smallest k with D(k) < T - twe), the RTL's trim for
it and the v2i pole tv2i (D(k)/dkpole)^ppole of the model bench, and fails on a reference that no
band serves.

Beta takes the line's gain at the reference's lock point, as the model locks. The model's line
delay is D(k, vc) = dk exp(-kap1 dv - kap2 dv^2) with dv = vc - vst (model/dll_model.sp), and the
model locks where D(k, vc) = T + tofs. `nbm::margin::lock` solves that quadratic in dv for the
root nearest vst (`nbm::fit_vlock`, which the model bench also uses to start its phase steps) and
takes kappa = -d ln D / d vc = kap1 + 2 kap2 (vlock - vst), the exact derivative of the model's
form. Because the pump's current is qcp rt / D, the loop gain does not depend on D itself:
beta = kappa qcp rt(trim) / (Cloop cfac). A reference that no vc locks, or whose lock point lies
outside the fit's span vclo-vchi (the pump's compliance edges), is an error, not a clamp. These
are the linearised loop's figures; the signed-off bandwidths are the model bench's, from a phase
step.

Table 4 gives them from `make margin` (`tclsh scripts/margin.tcl`) on the stored fits of commit
15fdf19 (model/fit_CORNER.spice, written by scripts/fit.tcl with the line timed at codes 3-15),
61 references a corner; 5.8 s. Against the fits of 2158b8b, whose codes 0-3 were extended, only
ff_hot moved (its 600 MHz band is code 3), by 0.02 degrees and 0.01 MHz. Each figure is the lowest or highest over the
corner's references, with the reference, band and trim where it lies and, for the bandwidths,
the margin there.

| corner | lowest margin (deg) | at MHz, band, trim | lowest -3 dB (MHz) | at MHz, band, trim (margin) | highest -3 dB (MHz) | at MHz, band, trim (margin) |
|---|---|---|---|---|---|---|
| tt | 55.97 | 1200, 9, 2 | 23.76 | 620, 6, 1 (69.10) | 53.61 | 1200, 9, 2 (55.97) |
| ss_hot | 57.18 | 1130, 10, 2 | 17.32 | 600, 7, 1 (71.36) | 36.32 | 1130, 10, 2 (57.18) |
| ss_cold | 61.17 | 1060, 10, 2 | 16.96 | 600, 7, 1 (73.44) | 38.34 | 1060, 10, 2 (61.17) |
| ff_hot | 56.01 | 920, 5, 2 | 35.63 | 600, 3, 2 (60.44) | 57.73 | 1200, 7, 1 (58.46) |
| ff_cold | 65.01 | 810, 5, 2 | 34.24 | 600, 4, 2 (68.62) | 57.33 | 1180, 7, 1 (65.19) |

The lowest margin over all five is 55.97 degrees, at tt, 1200 MHz (band 9, trim 2). Every lock
point of the grid lies below vst, so kappa follows the sign of kap2 (on the fits of 2158b8b): 1.005-1.039 times kap1 at
tt, 1.026-1.135 at ss_hot, 1.016-1.084 at ss_cold and 1.003-1.017 at ff_hot, where kap2 is
negative, and 0.966-0.996 at ff_cold, where it is positive (0.686 per V^2). It is highest at the
slow end of a band: ss_hot, 600 MHz, band 7, vlock 0.2962 V, kappa 2.862 per V against kap1
2.521. Taken at kap1, as before, the fits of 2158b8b gave a lowest margin of 56.10 degrees (ff_hot,
920 MHz) and a lowest bandwidth of 14.73 MHz (ss_hot, 600 MHz), under the 15 MHz limit. Within a
band the margin falls as the reference rises, since the pole then spans more periods, and it is
lowest at the high end of a band that takes trim 2. At ff_cold, 1.2 GHz (band 8, trim 1) the
margin is 66.53 degrees and the -3 dB bandwidth 56.35 MHz (kappa 0.97 of kap1).

The model bench ran at ss_hot on the same stored fit (`tclsh scripts/model.tcl ss_hot -fit
model/fit_ss_hot.spice` on the same tree, 236 s). Its grid (`nbm::model_grid`) holds the window
ends of bands 7-11 and both ends of the range; 600 MHz is the one point added at ss_hot, where
the window ends stop at 611.92 MHz. It printed bw_min_mhz 15.55 at 600 MHz and bw_max_mhz 36.11
at 1200 MHz, with no cold-start failure. At 600 MHz the model's search took band 6 (trim 1),
where the fitted rule gives band 7: 600 MHz lies 0.9 ps, 0.05 % of the period, inside band 7's
window. Make margin takes the fitted rule's band 7 there (17.32 MHz); in band 6 it gives
14.97 MHz and 73.56 degrees (vlock 0.3617 V, kappa 2.569 per V), 3.7 % under the bench. At the
bench's other ten references, in the bands the search took, make margin lies within -7.0 to
+6.3 % of the bench (at 611.92 MHz 17.48 against 16.88). The bench's phase-step figure itself
moves by up to 10 % when T moves by 0.05-0.1 %: its phase-step deck, with the code, trim and start
of the run, at T times 0.999, 0.9995, 1.0005 and 1.001 gave 32.80-36.04 MHz about 1162.13 MHz,
19.79-22.12 MHz about 824.59 MHz and 13.98-15.63 MHz about 600 MHz (band 6). The two agree about
as closely as the bench resolves.

To rerun on new fits: write model/fit_CORNER.spice with scripts/fit.tcl, run `make margin` and
read CORNER_pm_min_deg, CORNER_bw_min_mhz and CORNER_bw_max_mhz (each with its reference, band,
trim, vlock and kappa), then run the model bench on a stored fit
(`tclsh scripts/model.tcl CORNER -fit model/fit_CORNER.spice`) and compare its bwN_mhz with make
margin's figure at refN_mhz in the band that cold N locked in (coldN_m1_code). A range end that
lies within 1 % of a band boundary may lock in either band of the pair.

The whole transistor loop was run at ff_cold, 1.2 GHz, the highest-bandwidth point of the
figures at kap1 (58.58 MHz and 65.86 degrees on the fits of 2158b8b), from a 90 degree lag (`tclsh scripts/loop.tcl
ff_cold -mhz 1200` on the working tree over 80b80b4, band 8 and trim 1 from the stored fit
model/fit_ff_cold.spice, PFD released at 2 ns, 623 s). Table 5 gives its figures beside the
behavioural loop fitted in the same file, run from the same start.

| figure | whole transistor loop | behavioural loop |
|---|---|---|
| settling to the final window (reference cycles) | 25 | 16 |
| static error (ps) | 1.766 | 2.417 |
| reference spur (dBc) | -38.15 | |
| lockdet samples in window, last 11 | 11 | |
| power (mW) | 0.5074 | |
| model error, edges 3-26 (%) | 16.72 (worst at edge 8) | |

The transistors settle in 25 cycles with 0.025 ps of drift over the final window, and the model
follows them within the 20 % of the model_tracks row.
