# Spacing under mismatch

## 1. Bench

scripts/spacing.tcl (`make spacing`, and the spacing bench of the sign-off) runs the line and band
chain with the combiner, the output buffer and the serializer's 20 fF at a 1.2 GHz reference in x4
mode, at tt. Every transistor gets a seeded delvtrand draw of 10 mV sigma from
scripts/mismatch.tcl, whose generator depends only on the seed and the device's full hierarchical
name. The ten seeds are the integers 1 to 10. A device written m=N takes the mean of its N draws
(sigma/sqrt(N)) instead of N instances, because expanding multiplies the deck's cost and the N
parallel devices share their bias to first order. For each seed the bench finds the band for
1.2 GHz as the sequencer's search finds it (section 2) and the vc at which tb8's edge lands on the
next tb0r edge (open loop, vc forced, section 3), then takes the worst |phase - ideal| of clk_out's
eight edges in a reference cycle against a grid of T/8 anchored on the first rising edge, so that
the seed's lock error shows on the last edges. Outside the sign-off it also prints the delay ratio
of the two lowest bands (D(code 0)/D(code 1)) for each seed.

The procedure lives in scripts/spacinglib.tcl, which the wire-load bench (scripts/wires.tcl)
shares. It first measures lockdet's window at the corner, then the nominal line: the sequencer's
binary search, a one-edge deck at a first vc guess for the line's kappa, running decks until the
residual is within 2 ps, and one more one-edge deck at the lock point. For each seed the band
search starts at the nominal code and runs one code a step, each aimed from the measured codes. A
one-edge deck at a first vc guess gives the seed's own kappa, and the running decks follow by
secant steps (at most three). The low-band decks run beside the search.

## 2. Band

lockdet compares tb8 with tb0r, the reference buffer's output through the replica lead stage. In
the search (dll_ctrl holds run low in SEARCH and CHECK) refbuf feeds the line from the pattern
retimed by its latch L2, while tb0r keeps following ck. The latch puts tb0 about 19 ps after tb0r,
against 0.8 ps when the reference feeds the line, and leaves D = tb8 - tb0 within 0.1 ps. Table 1
gives the nominal line at tt, one-edge decks at the preset.

| code | D, reference fed (ps) | L = tb8 - tb0r, reference fed (ps) | D, pattern fed (ps) | L, pattern fed (ps) | L - (T - tau), pattern fed (ps) |
|---|---|---|---|---|---|
| 9 | 790.05 | 790.88 | 789.94 | 808.94 | 13.99 |
| 10 | 660.04 | 660.90 | 660.08 | 678.96 | -116.00 |

The band is therefore the smallest code whose L, on a one-edge deck at the preset with run low and
the pattern rising 50 ps ahead of the reference edge, lies under T - tau. tau is lockdet's early
window edge, measured at the corner by the fit's sweep deck (nbm::fit_lockwindow,
bench/fit/lockdet.sp): 38.38 ps at tt, so T - tau is 794.95 ps and the nominal band is 10. The
search replayed on the transistors of the present netlist (scripts/search.tcl at 1200 MHz, tt)
gives 10 as well, with code 9 read late. The former rule, the smallest code with D < T - 35 ps,
gave 9, because D(9) = 790.05 ps lies under 798.33 ps.

lockdet's window is swept in 4 ps steps and each edge is the midpoint of a flip, so its decision
is not checked within half a step (2 ps) of the edge. Where the searched code's L lies within 2 ps
under T - tau, the search can read it late and settle a code higher. Where the code below lies
within 2 ps over T - tau, the search can settle there. In either case the bench measures both
bands, keeps the worse spacing and prints both figures and the band it kept.

## 3. Lock point

The running decks stop once the residual r = tb8 - next tb0r lies within 2 ps, and r's share is
then taken back: k r/8 from clk_out's edges 1-7 and from taps 1-8. The next cycle's tb0 edge
(edge 8) follows the reference and keeps its error. Table 2 compares pairs of running decks of one
seed and band at two values of vc, from runs of this bench at a 2 ps step that stopped at 0.5 ps
(nominal) and 1 ps (seeds), under the sign-off's settings on the working tree over 3aeccde. After
the take-back their phase errors agree within 8.1 % of the step in residual, and the worst error
within 0.09 ps, where the errors as run move by up to 2.2 ps.

| seed, band | residuals (ps) | largest change of a phase error, as run (ps) | after the take-back (ps) | worst error, after the take-back (ps) |
|---|---|---|---|---|
| nominal, 10 | -0.883 / 0.022 | 0.791 | 0.017 | 0.677 / 0.669 |
| 1, 12 | -1.380 / -0.126 | 1.124 | 0.102 | 16.037 / 16.054 |
| 2, 9 | -1.783 / -0.172 | 1.505 | 0.095 | 21.578 / 21.672 |
| 2, 10 | 1.521 / -0.070 | 1.481 | 0.089 | 21.769 / 21.680 |
| 5, 9 | 1.177 / 0.077 | 1.017 | 0.054 | 17.589 / 17.535 |
| 10, 10 | 2.238 / -0.240 | 2.201 | 0.056 | 10.611 / 10.573 |

Held within 0.5 ps and not taken back, as before, the residual could put up to 0.44 ps on edge 7.

## 4. Cost of the bench

The running decks (line, combiner and output buffer, 2.9 ns) run at a 3 ps maximum step, about
1000 time points against 1500 at 2 ps. Table 3 compares single decks of the former bench with
1 ps runs of the same decks at the same vc: the nominal line at its lock point and the final decks
of seeds 1 and 2.

| maximum step | deck | largest change of a phase error | worst error, against 1 ps | residual, against 1 ps | CPU time |
|---|---|---|---|---|---|
| 2 ps | nominal | 0.068 ps (edge 1) | 2.291 / 2.266 ps | -0.459 / -0.481 ps | 71 s / 102 s |
| 2 ps | seed 1 | 0.067 ps (edge 7) | 16.267 / 16.216 ps | -0.074 / -0.084 ps | 67 s |
| 2 ps | seed 2 | 0.058 ps (edge 7) | 19.641 / 19.699 ps | -0.040 / -0.047 ps | 65 s |
| 3 ps | nominal | 0.221 ps (edge 3) | 2.289 / 2.266 ps | -0.516 / -0.481 ps | about 50 s (wall) |
| 4 ps | nominal | 0.349 ps (edge 1) | 2.472 / 2.266 ps | -0.233 / -0.481 ps | about 39 s (wall) |

The line's taps move by at most 0.02 ps at 2 and 3 ps and 0.13 ps at 4 ps, so the larger steps
lose their accuracy in the combiner and output buffer, on clk_out's falling edges first. Tighter
step control did not buy it back for less than the 1 ps cost (doc/failures.md). Table 4 compares
the whole bench at 3 and 2 ps on the present netlist (the runs of section 5 and the same bench
with run_step 2p, both on the working tree over 3aeccde). Every seed kept its band and its
number of running decks, and each seed's worst error moved by at most 0.34 ps.

| seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| 3 ps, ps | 16.170 | 21.649 | 8.322 | 11.043 | 17.685 | 15.300 | 11.500 | 24.641 | 27.851 | 10.513 |
| 2 ps, ps | 16.037 | 21.769 | 8.541 | 11.038 | 17.589 | 15.639 | 11.612 | 24.493 | 27.800 | 10.573 |

Every one-edge deck at the preset starts Newton from the nominal line's operating point at the same
code, written once per code by an op-only deck. The operating point then takes about ten
iterations instead of some 1200, half the cost of such a deck, and the delays move by less than
0.1 ps. The same start gained nothing on the decks with vc forced (the first-guess decks and the
running decks).

Under signoff ($SIGNOFF_DIR set) the bench runs at every corner, but only tt has a row: at the
other corners it prints one line and exits at once (runtime_s 0). The low band feeds no row, so
the sign-off run leaves it out (`-low yes` puts it back), and signoff's benches run one ngspice at
a time. The run of section 5 made 66 ngspice runs, which summed to 983.4 s of ngspice analysis
time (16.4 CPU-minutes) in 1021 s of wall time. The same bench at 2 ps took 1054 s (17.6
CPU-minutes), and the former bench on 5455eef 1876 s with the low band (31.3 CPU-minutes). Table 5
splits the sum.

| decks | runs | time |
|---|---|---|
| lock window deck | 1 | 22 s |
| one-edge band decks | 32 | 298 s |
| op-only decks | 7 | 22 s |
| one-edge decks at a first vc guess | 12 | 141 s |
| one-edge deck at the nominal lock point | 1 | 8 s |
| running decks (nominal and seeds) | 13 | 493 s |

The lock window deck has no ngspice time of its own in its log, so its wall time is counted. The
band search runs one code a step, 2 to 4 decks a seed. A seed whose code or code below lies in the
unchecked zone adds a first-guess deck and a running deck. Where the first running deck misses
the 2 ps stop (seed 10 here, at 2.2 ps) a second one follows. The low-band decks, outside the
sign-off, stop when tb8 has risen and cost most where the line is slowest (88 s for seed 1 on
5455eef, whose code 0 delay is 46 ns).

## 5. Results

Table 6 gives the run of `make spacing` (`tclsh scripts/spacing.tcl`, tt, with the low band) on
the working tree over fb93efa, the present netlist (every device drawable with its junction areas,
and the combiner whose set and reset edges match within 2 ps), started 23 December 2026 at 04:00
UTC beside other simulations, 1217 s of wall time and 85 ngspice runs. Each deck's seed, code, vc
and corner were read back from the deck. lockdet's early window edge read 37.96 ps. Without
mismatch the same bench gives 2.020 ps at band 9, vc 0.358184 V. The margins are L - (T - tau)
of the searched code and of the code below it, and the vc, residual and figures are those of the
band kept.

| seed | search code | margin, code below (ps) | margin, code (ps) | band kept | vc (V) | residual (ps) | spacing (ps) | worst edge | tap spacing (ps) | running decks | low step |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 10 | 156.10 | -12.65 | 10 | 0.356786 | -1.711 | 9.049 | 4 | 7.685 | 1 | 1.3119 |
| 2 | 9 | 129.91 | -18.86 | 9 | 0.358279 | -0.219 | 10.511 | 3 | 16.962 | 1 | 1.1893 |
| 3 | 10 | 26.89 | -103.98 | 10 | 0.322220 | -0.232 | 7.942 | 5 | 8.728 | 1 | 1.1961 |
| 4 | 8 | 37.04 | -87.09 | 8 | 0.325519 | -0.267 | 12.101 | 4 | 10.753 | 1 | 1.2378 |
| 5 | 8 | 145.50 | -1.30 | 9 | 0.317291 | 0.730 | 9.091 | 7 | 8.483 | 1 | 1.2105 |
| 6 | 9 | 135.50 | -19.65 | 9 | 0.358892 | -0.804 | 8.270 | 4 | 12.038 | 1 | 1.2788 |
| 7 | 8 | 102.11 | -31.54 | 8 | 0.354269 | -0.384 | 12.649 | 7 | 15.462 | 1 | 1.1760 |
| 8 | 9 | 151.61 | -1.73 | 9 | 0.366923 | -0.498 | 19.121 | 4 | 17.235 | 1 | 1.1999 |
| 9 | 10 | 133.31 | -28.69 | 10 | 0.353471 | -0.315 | 13.734 | 3 | 7.436 | 1 | 1.2430 |
| 10 | 9 | 117.41 | -29.68 | 9 | 0.352320 | -0.015 | 15.201 | 5 | 12.304 | 1 | 1.2094 |

spacing_error_ps is 19.121 (seed 8, limit 5). Seeds 5 and 8 lie within the unchecked zone, so
both of their bands were measured (seed 5: 9.075 ps at band 8 and 9.091 ps at band 9; seed 8:
19.121 ps at band 9 and 19.119 ps at band 10) and the worse kept. No deck stopped.
low_step_max, the largest ratio of the two lowest band delays over the seeds, is 1.3119 (seed 1).
On the netlist before the combiner's set and reset edges were matched the sign-off's run gave
23.057 ps (seed 10, clean-clone CI run of 9da1937).

## 6. Earlier runs and attempts

Table 7 gives the run of `tclsh scripts/spacing.tcl tt` in the sign-off's form ($SIGNOFF_DIR,
$SIGNOFF_CORNER, $SIGNOFF_HEADER and $SIGNOFF_NETLIST set, the low band left out) on the working
tree over 3aeccde, on the netlist before drawable devices, with the replica lead stage loaded
as the line's (8abffd9). Each deck's seed, code, vc and corner
were read back from the deck (TT, 25 C, 0.70 V, wfac 1.0, offsets on all 738 devices). lockdet's
early window edge read 38.38 ps. Without mismatch the same bench gives 0.561 ps at band 10, vc
0.312021 V. The margins are L - (T - tau) of the searched code and of the code below it, and the
vc, residual and figures are those of the band kept.

| seed | search code | margin, code below (ps) | margin, code (ps) | band kept | vc (V) | residual (ps) | spacing (ps) | worst edge | tap spacing (ps) | running decks |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 12 | 149.80 | -40.81 | 12 | 0.345427 | -1.157 | 16.170 | 1 | 16.785 | 1 |
| 2 | 9 | 156.42 | -0.46 | 10 | 0.304028 | 1.681 | 21.649 | 7 | 29.730 | 1 + 1 |
| 3 | 11 | 20.87 | -119.30 | 11 | 0.311828 | 0.347 | 8.322 | 5 | 9.277 | 1 |
| 4 | 8 | 39.18 | -82.46 | 8 | 0.330527 | -0.515 | 11.043 | 4 | 10.626 | 1 |
| 5 | 9 | 53.62 | -80.93 | 9 | 0.341037 | 1.189 | 17.685 | 7 | 16.979 | 1 |
| 6 | 9 | 69.48 | -64.01 | 9 | 0.343474 | 0.031 | 15.300 | 7 | 18.218 | 1 |
| 7 | 8 | 98.31 | -31.05 | 8 | 0.359404 | -0.024 | 11.500 | 7 | 13.682 | 1 |
| 8 | 10 | 65.54 | -72.86 | 10 | 0.334710 | -0.758 | 24.641 | 4 | 23.483 | 1 |
| 9 | 10 | 102.26 | -47.32 | 10 | 0.342972 | -0.215 | 27.851 | 6 | 26.142 | 1 |
| 10 | 10 | 21.41 | -114.10 | 10 | 0.310924 | -0.217 | 10.513 | 5 | 13.862 | 2 |

spacing_error_ps is 27.851 (seed 9, limit 5). Seed 2 is the one seed within the unchecked zone:
its code 9 lies 0.46 ps under T - tau, so bands 9 and 10 were both measured (21.494 and 21.649 ps)
and 10 kept. No deck stopped. The low band was not run. On 5455eef low_step_max was 1.3744 (seed
1).

The seeds' bands are those the former bench found on 5455eef, and the nominal line's moves from 9
to 10. On 5455eef, before the replica lead stage's load, the former bench gave 29.48 ps (seed 9).

The runs of this section used the former bench, with the band by D < T - 35 ps, the residual held
within 0.5 ps and not taken back, and running decks at 2 ps. Table 8 gives the earlier runs on the
working tree over bbca856, before the taps' wire loads were added (doc/failures.md). The breakdown
runs put offsets on one group of devices only, for seeds 1 and 2.

| run | devices with offsets | spacing_error_ps (limit 5) | runtime |
|---|---|---|---|
| attempt 1, ten seeds | all | 27.18 (low_step_max 1.375) | 2778 s |
| breakdown | line's starving devices | 26.98 | 652 s |
| breakdown | line's switches and coupling pairs | 3.78 | 524 s |
| breakdown | tap buffers | 3.07 | 556 s |
| breakdown | combiner and output buffer | 3.62 | 510 s |
| breakdown | v2i, edac and bias | 1.31 | 684 s |
| breakdown | reference buffer, pump, reference driver | 1.87 | 492 s |

The starving devices carry the error. Each is one rvt device of 2 fins, written m=4, at a gm/Id of
about 19.6 /V at 14 uA, so 5 mV of averaged offset moves a stage's current by about 10 % and its
104 ps delay by about 10 ps, against a budget of about 0.55 ps a stage. Without mismatch the
bench then gave 1.18 ps.

The largest single term is the lead stage s0 against its replica s0r: at seed 2 it moved the lock
point by 31 ps, 7/8 of which lands on the last edge of the grid.

A second attempt replaced each starving position by eight units in series, each m=8 (64 units at
a quarter of the W/L), with v2i's vbn, vbp and icp replicas built the same way: gm/Id 10.2 /V
(nmos) and 7.9 /V (pmos), 1.3 % and 1.0 % of current a sigma. Over the ten seeds it gave 14.15 ps
(seeds 1-10: 9.90, 6.69, 10.79, 12.68, 8.61, 8.64, 8.99, 8.18, 8.74, 14.15 ps; low_step_max 1.38),
still over the limit: with offsets on the composites alone seed 10 read 5.74 ps, and the rest
comes from the switches, tap buffers and combiner. It also moved the one-edge line delay at the
preset (code 0 -7 %, code 8 -29 %, code 15 +20 %), because the stacks' inner nodes fall to the rail
between edges and give their charge back at each edge, and at code 15 the copy of vbn into v2i's
vbp diode left saturation. It is not adopted, and the netlists were put back.

A third attempt ran on the working tree over 5455eef with spice/dstage.sp, v2i.sp, bias.sp,
tapbuf.sp, combiner.sp, outbuf.sp and refbuf.sp resized (and dline.sp's comment and the bias
mirrors of scripts/blocks.tcl and bench/unit/ to match). It buys matching with area at about the
first cut's W/L, because the supply leaves no headroom for a lower gm/Id at code 15. The kit's DRC
deck allows a single drawn gate length (GATE.W.1, exactly 20 nm, at a fixed 54 nm pitch) while its
BSIM-CMG cards take any L, so a longer channel can only be a stack of minimum gates, each with its
own draw. The changes were these:

- Each starving position is three nmos_rvt or pmos_rvt gates of nfin=1 l=21n m=18 in series (54
  draws, about 1.4 mV of averaged offset against 5 mV), each coupling source two gates of m=6,
  and v2i's vbn, vbp and icp replicas the same stacks.
- The line's switches and the tap buffers keep their widths, written as single fins (m=4 and
  m=2). The combiner's pulse path, its output inverter and the output buffer's first two stages
  have twice their widths in single fins, and the reference buffer's twin paths are written as
  single fins.
- The bias core and v2i's op-amp tail are 16 single fins, with Rb 8.2 kohm for 5 uA (12 kohm gave
  3.5 uA), and the tap capacitors are 2.6 fF.

Writing an N-fin device as N single fins leaves the circuit as it was (the line bench gave the
same delays) but gives it N draws here, which is the matching of its area. The bench's rule gives
a multi-fin device the sigma of one fin.

Over the ten seeds attempt 3 gave 15.93 ps (seeds 1-10: 4.63, 3.85, 9.80, 15.93, 4.62, 3.39, 11.02,
15.16, 2.79, 5.37 ps, low_step_max 1.227). Without mismatch the same bench gave 2.64 ps against
1.18 ps for attempt 1 (measured on bbca856, before the taps' wire loads), and the taps (tb0-tb8)
already carry 2.57 ps of it. The worst seeds come from single stages that run 9-11 ps (about 10 %)
off T/8, for example s2 at seed 8 and s1, s2 and s5 at seed 4. Every breakdown figure of attempt 3
includes the 2.64 ps without mismatch. The starving group alone gave 11.00 ps at seed 8 and 8.53 ps
at seed 4, so it still carries most of the error. At seed 4 the tap buffers alone put 4.1 ps on
tb8, a lock offset between xtb0 and xtbr, and the switches added 2-5 ps to single taps. The
reference buffer, pump and driver left the figure at the systematic value. At seed 8, s2 runs 11 ps
slow with every offset and 3.3 ps slow with the starving devices alone. Tap buffer offsets do not
carry on to the next tap, so the rest of that step comes from the switches group, in which the
coupling switches are single 1-fin devices (10 mV a sigma). Coupling sources of four gates of 12
fins (48 draws against 12) left seeds 4 and 8 at 16.38 and 14.35 ps, so they are not the lever.
Table 9 compares the band delays at the preset with those of 5455eef (line bench decks, tt).

| code | 0 | 2 | 4 | 6 | 8 | 10 | 12 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|
| 5455eef, ps | 4327 | 3021 | 2068 | 1401 | 952 | 660 | 474 | 357 | 317 |
| attempt 3, ps | 4380 | 3044 | 2063 | 1375 | 916 | 623 | 440 | 328 | 291 |
| change | +1.2 % | +0.7 % | -0.3 % | -1.9 % | -3.8 % | -5.7 % | -7.2 % | -8.2 % | -8.1 % |

Codes 0-9 stay within 5 %, and codes 10-15 run 5.7-8.2 % fast. Part of that is a correction,
because at 5455eef v2i's vbp copy (gm/gds 10.9) lost 10 % of Iline at code 15, against 4.5 % with
the stacks. At codes 0 and 15 every v2i and bias device that carries a mirror current has gm/gds of
7 or more (icp's copy 7.1 at code 15, against 8.8 at 5455eef), except the op-amp input Nin2 at code
15 (3.8, against 3.4 at 5455eef). A stack's inner gates run in triode, as the segments of one long
channel would. A whole-dll deck (1 GHz, code 8, loop released, 4 ns at a 2 ps maximum step) took
23.9 CPU-s a simulated ns against 22.0 for 5455eef, run side by side (1066 devices against 914),
and the bench's running decks took 106 s each. It is not adopted. The netlists stay as they were,
and the bench's figure of the present netlist is that of section 5.

## 7. Fourth attempt: 25 copies

The fourth attempt ran on the working tree over 4ac171b. The line, its replica, the tap buffers
and the combiner were written as 25 copies (m=25 on every device and 25 times the tap and
decoupling capacitors), so that each device's offset averages over 25 draws. The reference
buffer's splitters were tapered into the larger s0 input, and v2i's vbn and vbp came from diodes
of 25 copies behind a one-copy diode. Table 10 gives the breakdown that chose it, on the
present netlist (`tclsh scripts/spacing.tcl tt -only GROUP -seeds "8 10 2" -low no`, 2.020 ps
without mismatch in every run).

| offsets on | seed 8 (ps) | seed 10 (ps) | seed 2 (ps) |
|---|---|---|---|
| starving devices | 10.903 | 6.579 | 12.917 |
| switches and coupling pairs | 3.181 | 2.095 | 5.649 |
| tap buffers | 6.311 | 4.582 | 4.191 |
| combiner and output buffer | 1.223 | 4.438 | 5.886 |
| v2i, edac and bias | 2.090 | 2.064 | 1.756 |
| reference buffer, pump, driver | 2.384 | 2.657 | 1.289 |

With 25 copies the same three seeds gave 3.782, 1.715 and 2.855 ps before clk_out's edges were
rebalanced (3.056 ps without mismatch, every fall early), and 1.165 ps without mismatch after.
The attempt is not adopted: seed 1's running deck found no operating point, v2i's new 1:25
mirrors leave saturation at the high codes, and the area estimate grew to 3264 um2
(doc/failures.md). The figure of the present netlist is that of section 5.

## 8. What bounds the spacing

The bench gives every device the same 10 mV of threshold offset whatever its fins, so a larger
device does not match better, and a device written m=N takes sigma over sqrt(N). Only the number
of devices that share a delay, or resistors in their sources (the kit's resistors carry no
offset), can lower the error. Written as K copies of the line, its tap buffers and the combiner,
the error of those blocks falls as 1/sqrt(K), while v2i, the bias and the pump keep their share
(2.1 ps or less in Table 10). From the 19.121 ps of section 5 the error reaches the 5 ps limit at
about K = 15 and 4 ps at about K = 23. At K = 25 seed 8 read 3.78 ps in section 7, its 19.121 ps
over sqrt(25) within 0.05 ps. Seeds 10 and 2 read 1.72 and 2.86 ps there, with 3.06 ps of the
unbalanced clk_out edges in every run.

The cost at K = 25 follows from the supply currents of section 7 at tt, 1.0 GHz: the line, tap
buffers and combiner draw 158 uA, so 3.95 mA, and v2i about eight times its 129 uA to drive the
larger bias lines at the same settling. With the pump, output buffer and the rest unchanged the
loop draws about 5.3 mA, 3.7 mW at 0.70 V, inside the 12 mW limit. The area estimate rises to
3264 um2, over the 2500 um2 stretch row. Power and area do not bound the row, so it is not out of
reach. What holds it is the build: v2i's mirrors at 1:25 leave saturation at the high codes, and
the mismatch decks need an operating point method that finds seed 1's. Source resistors under the
starving devices, the second lever, would cut their share (10.9 ps of seed 8) by about 1 + gm Rs
but take 100 mV or more of the 0.665 V supply at ss, where the line's stack already runs with
little headroom; it has not been tried.

## 9. The m=N rule at 32 copies

scripts/mcheck.tcl (`make mcheck`) checks the rule of section 1 at tt on two small decks sized as
the line and tap buffers will be at K = 32 copies. The first is one half of spice/dstage.sp: the
switch Nnso at m=32 and the starving stack Nno/Nnos at m=128 each, biased by a diode of the same
stack at 320 uA, discharging Cto of 80 fF. The second is spice/tapbuf.sp at m=32 driving 32 taps'
load (27.2 fF of gates and 32 fF of wire). Offsets of seed 1 and 10 mV sigma are placed on the
stack alone and on all four devices of the tap buffer. Each deck runs without offsets, in the mean
form and in the expanded form, in which a device of m=N is written as N instances of m=1 and
instance k takes draw k of its parent, so that both forms hold the same draws. Both forms are
also run with every offset negated. Half the difference of such a pair is the first-order part of
the shift, and half the sum is its even part. The rule holds where the two shifts agree within
5 %. The decks carry no rshunt, because ngspice places it on every device's internal nodes (#di
and #t) as well, so that N instances draw N times the shunt current of one m=N device. In a run of
the same decks with rshunt=1e9 the expanded stack's shift read 0.082 ps.

Table 11 gives the run of `make mcheck` (`tclsh scripts/mcheck.tcl`) on the working tree over
bc2f114, ten ngspice runs one at a time in 70 s of wall time. Delays are taken at half the
supply, the stack's from the switch's gate to Cto, and the stack's current where Cto crosses half
the supply.

| figure | no offsets | shift, mean form | shift, expanded | ratio | first-order part, mean / expanded | ratio of first-order parts | even part, expanded |
|---|---|---|---|---|---|---|---|
| stack delay (ps) | 77.316 | 0.889 | 0.093 | 0.105 | 0.880 / 0.865 | 0.983 | -0.772 |
| stack current (uA) | 309.77 | -3.350 | -0.036 | 0.011 | -3.351 / -3.368 | 1.005 | 3.332 |
| tap buffer, rising (ps) | 27.700 | -0.076 | -0.090 | 1.188 | -0.076 / -0.076 | 0.998 | -0.014 |
| tap buffer, falling (ps) | 27.775 | -0.173 | -0.178 | 1.033 | -0.173 / -0.173 | 0.999 | -0.006 |

The check fails (scripts/mcheck.tcl exits 1, so `make mcheck` fails), because the two shifts agree
within 5 % only on the tap buffer's falling edge. The first-order parts agree within 1.8 % on every
figure, so the mean form carries the first-order term as the N instances do. What it leaves out is
the even term. N devices with offsets sigma z_k carry the sum of their currents, whose second-order
part grows with the sum of z_k squared (about N sigma squared) and does not average out, while in
the mean form it grows with the square of their sum divided by N (about sigma squared). At this
bias the expanded stack carries 1.08 % more current than without offsets (0.77 ps less delay), and
about as much at any seed, while seed 1's first-order term is 0.88 ps. It makes the tap buffer's
edges 0.014 and 0.006 ps faster. The expanded form is the physical one, since the copies are
separate devices with their own offsets.

The even term is nearly the same on every copy of a stage, because the mean of z_k squared over
N = 128 draws spreads by sqrt(2/N), 12.5 %. That leaves about 0.1 ps from stage to stage at this
bias, and the common part moves the line's delay at a band, which the loop takes up in vc. The
spacing bench has not been run in the expanded form.

tests/test_mcheck.tcl holds the known answer on one stack at m=8 (gates at the diode's 0.368 V,
drain at 0.35 V, 19.89 uA). 10 mV on both gates of one of 8 instances gives 0.9998 times the
first-order current shift of 10/8 mV on the m=8 stack and 1.051 times its whole shift. 20/8 mV
reads 2.000 times and -10/8 mV -1 times, which a 5 % comparison rejects. The same file tests the
expansion itself (instance k at exactly draw k of its parent, a device of m=1 left as it is, a bad
m failing) and the check's comparison and deck read-back.

## 10. Fifth attempt: 32 columns, taken back

This attempt met the row and was taken back, because the model's cold start at ss_hot then took
a band one too low at 1160-1164 MHz (doc/failures.md). Its netlist is that of commit a0f5d25 (v2i's
op-amp at 40 uA in f2e2dc8); the present netlist is one copy, with the figure of section 5.

The line (s0..s9), its replica (s0r, s1r), the tap buffers and the combiner were written as
K = 32 copies: every device carries 32 times a copy's m and every capacitor of theirs 32 times a
copy's, the local nets' wire (4.8 fF) and the tap and bias lines (32 fF) included, so that the
netlist was 32 columns side by side and each column timed as one copy did. With the long nets left
at 1 fF the tap buffers drove a third of their load and clk_out's shortest half fell to 44.68 % at
ss_hot (doc/failures.md). The reference buffer drives the lead stage and the replica through
equal tapers of 24 and 128 fins; tb0r and tb8 carry gates of 31 copies beside the PFD and lockdet
inputs, as every combiner tap carries its slices; clk carries 31 copies of the output buffer's
input. v2i drives the 32-copy diodes of vbn and vbp straight from its output stage, and s8, s9 and
the replica's two stages sit on their own pair (vbne, vbpe) at the same current density with half
the decoupling. The pump's copy stays one line copy, so beta and the bandwidth are unchanged.

K follows from section 8: the line, tap buffers and combiner carried 19.1 ps at one copy, 3.4 ps
over sqrt(32); the nominal line 0.525 ps; the groups that stay one copy read 0.665 ps (reference
buffer, pump and driver) and 0.663 ps (v2i, edac and bias) at seed 3 with offsets on them alone,
against 0.339 ps without offsets (`tclsh scripts/spacing.tcl tt -only GROUP -seeds 3`, on an
intermediate netlist of this attempt with 1 fF tap wires and a switched fast path in v2i; the
other seeds of that run were not finished). 32 leaves the worst seed clear of the 5 ps limit,
where 25 left 3.78 ps of seed 8 at a 1.17 ps systematic part.

Table 12 gives the spacing bench of the sign-off on the adopted netlist (`signoff sim
signoff/newbandmultiplier.toml spacing --corner tt` on the working tree over bc2f114 that became
commit a0f5d25, 1153 s, 55 ngspice runs with 579.7 s of analysis). lockdet's early window edge
read 38.05 ps. Without mismatch the bench gives 0.525 ps at band 9, vc 0.357912 V. Each deck's
seed, code, vc and corner were read back from the deck.

| seed | band | vc (V) | residual (ps) | spacing (ps) | worst edge | tap spacing (ps) |
|---|---|---|---|---|---|---|
| 1 | 10 | 0.351808 | -0.111 | 2.453 | 2 | 6.909 |
| 2 | 9 | 0.354026 | -0.006 | 1.433 | 6 | 3.089 |
| 3 | 9 | 0.353575 | 0.003 | 3.345 | 3 | 2.231 |
| 4 | 9 | 0.325002 | -0.487 | 2.299 | 2 | 2.087 |
| 5 | 9 | 0.322900 | 0.466 | 1.897 | 5 | 1.688 |
| 6 | 9 | 0.362980 | -0.303 | 1.884 | 6 | 5.772 |
| 7 | 9 | 0.336253 | -0.815 | 2.664 | 7 | 3.306 |
| 8 | 9 | 0.368202 | 0.208 | 2.364 | 7 | 2.887 |
| 9 | 10 | 0.324564 | -0.128 | 1.703 | 5 | 1.092 |
| 10 | 9 | 0.358930 | 0.007 | 2.766 | 5 | 1.947 |

spacing_error_ps was 3.345 (seed 3), under the 5 ps limit. Seed 8 lay within the unchecked zone
of the band search, so both of its bands were measured. Every seed gave its figure. The running
deck of seed 5 found no operating point with any method of the solver, nor carried from 125 C,
and took it from its own offsets grown in steps of a quarter (doc/failures.md; that path of
scripts/spacinglib.tcl was taken back with the attempt); the others converged at once. The m=N rule of section 1 holds to first order (section 9), and the bench has
not been run with the offsets of expanded instances. The low band was not run at 32 copies.

## 11. Sixth attempt: 32 columns with a faster band chain, taken back

This attempt took the netlist of section 10 again and moved the slow pole out of v2i. The fine
pairs, their tails, the tail reference and the sum diode on ps were written at the 32-copy
density of vbn (ps mirrored 1:1 into the diodes instead of 1:48), the pairs' reference ladder at
56 uA (its resistors over 32), and vbp and vbpe mirrored from vbf, a quarter-density copy of the
line current without decoupling, so that they settle alongside vbn (commits c5416b2 to 2ab0781).
It met the row and was taken back, because the 32-copy band chain found no operating point in
some of the fit's pump decks at ss_cold and ff_cold, so the loop, model and pump benches gave no
figure there, and the benches would sum to about 242 CPU-minutes (doc/failures.md, the last two
notes). The operating points failed on the form of the fine pairs (m=1024); section 12 takes
them as 32 gates of 64 fins. The present netlist is one copy, with the figure of section 5.

Table 13 gives the spacing bench of the sign-off run on commit 2ab0781 (`signoff run
signoff/newbandmultiplier.toml` on main, 1382 s, 770.4 s of ngspice analysis). lockdet's early
window edge read 38.05 ps. Without mismatch the bench gives 0.421 ps at band 9, vc 0.358782 V.
Each deck's seed, code, vc and corner were read back from the deck. The margins are L - (T - tau)
of the searched code and of the code below it.

| seed | search code | margin, code below (ps) | margin, code (ps) | band kept | vc (V) | residual (ps) | spacing (ps) | worst edge | tap spacing (ps) |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 10 | 24.43 | -107.18 | 10 | 0.313966 | -0.176 | 2.426 | 2 | 5.095 |
| 2 | 10 | 9.44 | -118.55 | 10 | 0.305706 | 0.572 | 1.347 | 6 | 2.488 |
| 3 | 9 | 152.38 | -4.13 | 9 | 0.365831 | 0.070 | 3.259 | 3 | 2.214 |
| 4 | 9 | 40.98 | -87.06 | 9 | 0.325005 | 0.118 | 2.336 | 2 | 2.166 |
| 5 | 9 | 118.63 | -28.43 | 9 | 0.354096 | -0.084 | 2.091 | 5 | 1.929 |
| 6 | 9 | 157.43 | -0.42 | 10 | 0.303758 | 0.232 | 1.709 | 6 | 3.407 |
| 7 | 9 | 133.27 | -16.72 | 9 | 0.359567 | -0.153 | 2.863 | 7 | 3.458 |
| 8 | 10 | 11.61 | -114.69 | 10 | 0.309824 | 0.169 | 2.541 | 7 | 2.982 |
| 9 | 10 | 8.29 | -120.14 | 10 | 0.306503 | -0.053 | 1.749 | 5 | 1.180 |
| 10 | 9 | 99.07 | -43.51 | 9 | 0.347332 | 0.199 | 2.660 | 5 | 1.836 |

spacing_error_ps was 3.259 (seed 3), under the 5 ps limit. Seed 6 lay within the unchecked zone
of the band search, so both of its bands were measured and the worse kept. Seed 5's running deck
again found no operating point by itself and took it from its offsets grown in steps; a supply
ramp from 0 V reaches the same state (doc/failures.md). In the same run blocks_duty_spacing read
0.458 ps at most over the five corners (ss_cold), blocks_clk_half 45.26 % at ss_hot, power
5.67 mW at tt, and the loop settled from the 90 degree lag in 36 cycles at tt. The model bench at
ss_hot on the same netlist (signoff sim on a working tree over 1068667 with vbf) gave cold_start 0,
lock_time 247.2 cycles and bandwidth_low 16.24 MHz with a fitted v2i pole of 2.56 ns. The v2i unit
bench of that netlist settled every code step of the search's paths to 1 % within 19.9 ns (600 MHz
paths) and 8.7 ns (1200 MHz path) at ss_hot, against waits of 20 and 10 ns (doc/design_review.rst,
V24). The group breakdown of section 8 was not rerun on this netlist.

## 12. Seventh attempt: the fine pairs as wide gates, taken back

This attempt took the netlist of section 11 again with v2i's fine pairs Nna1-4 and Nnb1-4 written
as 32 gates of 64 fins each instead of 1024 gates of two (the same fins, junction areas for 64
fins), and the loop bench's first run sized at twice the model's settling (commit f0de6d9, fits of
that netlist in be64151). Every operating point was found: the pump decks at ss_cold and ff_cold
at the first try, seed 5's spacing deck at its first run. It met this row and was taken back,
because the model leaves out the fine pairs' gates on vc, about 207 fF beside the 700 fF loop
capacitor, so that model_tracks read 21.74-30.20 % at the five corners, and the loop bench read
4.045 ps of static error at ff_cold (doc/failures.md, the last note). The present netlist is one
copy, with the figure of section 5.

Table 14 gives the spacing bench of the sign-off run on the working tree of be64151 (`signoff run
signoff/newbandmultiplier.toml -j 7`, 817 s, 546.7 s of ngspice analysis in 54 runs). lockdet's
early window edge read 38.05 ps. Without mismatch the bench gives 0.450 ps at band 9, vc
0.358781 V. Each deck's seed, code, vc and corner were read back from the deck; every seed's
deck ran once.

| seed | search code | margin, code below (ps) | margin, code (ps) | band kept | vc (V) | residual (ps) | spacing (ps) | worst edge | tap spacing (ps) |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 10 | 32.40 | -101.01 | 10 | 0.314677 | 0.427 | 2.370 | 2 | 5.102 |
| 2 | 10 | 8.71 | -119.27 | 10 | 0.303286 | 1.010 | 1.311 | 6 | 2.486 |
| 3 | 9 | 147.11 | -8.31 | 9 | 0.364551 | 0.323 | 3.236 | 3 | 2.223 |
| 4 | 9 | 38.02 | -89.20 | 9 | 0.323659 | 0.347 | 2.336 | 2 | 2.176 |
| 5 | 9 | 113.70 | -32.42 | 9 | 0.353243 | 0.249 | 2.128 | 5 | 1.927 |
| 6 | 10 | 1.67 | -124.79 | 10 | 0.302479 | 1.051 | 1.774 | 6 | 3.414 |
| 7 | 9 | 134.33 | -15.86 | 9 | 0.359159 | -0.103 | 2.863 | 7 | 3.465 |
| 8 | 10 | 13.12 | -113.58 | 10 | 0.307817 | 0.892 | 2.550 | 7 | 3.024 |
| 9 | 10 | 8.62 | -119.78 | 10 | 0.307623 | -0.189 | 1.742 | 5 | 1.179 |
| 10 | 9 | 97.48 | -44.61 | 9 | 0.345580 | 0.355 | 2.663 | 5 | 1.828 |

spacing_error_ps was 3.236 (seed 3), under the 5 ps limit. Seed 6 lay within the unchecked zone
of the band search (1.67 ps below T - tau at code 9), so both of its bands were measured (1.672
ps at code 9, 1.774 ps at code 10) and the worse kept. In the same run blocks_duty_spacing read
0.183-0.446 ps at the five corners, blocks_clk_half 45.26 % at ss_hot, power 5.6726 mW at tt,
cold_start 0 and bandwidth_low 15.85 MHz (ss_cold) in the model, and the area estimate 6746.8 um2
(stretch row, 2500 um2). The benches summed to 187.6 CPU-minutes: the loop bench took 677-1512 s
a corner, its first run 53-79 cycles long and never rerun, the transistors settling in 31-35
cycles.

## 13. The band window under mismatch

v2i's op-amp runs its pair, loads and both mirrors in weak inversion, so each mirror's offset
refers to the input one to one: about 2.8 mV sigma in all with 10 mV a device, not the 1.25 mV
of the pair alone. That offset moves every band's current alike and leaves the steps between
bands to the edac ladder, but the edac, bias and line devices take their own offsets. `make
bandseeds` (scripts/bandseeds.tcl) runs the line bench's sixteen preset decks, codes 0-15, with
every transistor's offset of the spacing bench (seeds 1-10, 10 mV sigma, a device written m=N the
mean of its N draws) at ss_hot, the corner of the lowest band steps, and reads the band window
and steps as the line bench does (tau 35 ps). Each flat deck's seed, code, preset vc and corner
were read back from it; offsets were on 675 of 675 devices.

Table 15 gives the run on the working tree of 15fdf19 (the present one-copy netlist; 696 s, two
decks at a time). The margin is the band window's (0 or more: every reference from 600 to 1200
MHz has a band at 0.67-1.0 periods), at its worst reference.

| seed | window margin (UI) | worst reference (MHz) | bands in use | lowest step | highest step |
|---|---|---|---|---|---|
| 1 | 0.0845 | 645 | 8-12 | 1.1628 | 1.2183 |
| 2 | 0.0956 | 665 | 6-11 | 1.1513 | 1.1903 |
| 3 | 0.0926 | 625 | 7-11 | 1.1605 | 1.1959 |
| 4 | 0.0966 | 690 | 5-10 | 1.1433 | 1.1942 |
| 5 | 0.0949 | 625 | 6-10 | 1.1538 | 1.1880 |
| 6 | 0.0881 | 635 | 7-11 | 1.1582 | 1.2051 |
| 7 | 0.0997 | 670 | 5-10 | 1.1448 | 1.1766 |
| 8 | 0.0934 | 655 | 7-11 | 1.1531 | 1.1889 |
| 9 | 0.0886 | 680 | 8-11 | 1.1758 | 1.2056 |
| 10 | 0.0952 | 665 | 6-11 | 1.1511 | 1.1973 |

Every seed holds the window (0.0845 UI at least, against 0.0956 without mismatch in run F) and no
step comes near 1.4 (1.1433-1.2183), so the op-amp is left as it is. The lowest step, seed 4's
1.1433, lies under run F's 1.1511 without mismatch; the band_step_low row (1.14) is read without
mismatch.
