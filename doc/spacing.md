# Spacing under mismatch

## 1. Bench

scripts/spacing.tcl (`make spacing`) runs the line and band chain with the combiner, the output
buffer and the serializer's 20 fF at a 1.2 GHz reference in x4 mode, at tt. Every transistor gets
a seeded delvtrand draw of 10 mV sigma from scripts/mismatch.tcl, whose generator depends only on
the seed and the device's full hierarchical name; the ten seeds are the integers 1 to 10. A device
written m=N takes the mean of its N draws (sigma/sqrt(N)) instead of N instances, because expanding
multiplies the deck's cost and the N parallel devices share their bias to first order. For each
seed the bench finds the band for 1.2 GHz by the search's rule and the vc at which tb8's edge lands
on the next tb0r edge (open loop, vc forced, residual within 0.5 ps), then takes the worst
|phase - ideal| of clk_out's eight edges in a reference cycle against a grid of T/8 anchored on the
first rising edge, so that the seed's lock error shows on the last edges. It also prints the delay
ratio of the two lowest bands (D(code 0)/D(code 1)) for each seed.

The procedure lives in scripts/spacinglib.tcl, which the wire-load bench (scripts/wires.tcl)
shares. The nominal line takes the sequencer's binary search, then running decks from a first vc
guess until the residual is within 0.5 ps, and one more one-edge deck at the lock point. For each
seed the band search runs the nominal code and the code below it side by side and, if neither
closes the band, aims at the next pair from the measured step between codes. A one-edge deck at a
first guess gives the seed's own kappa, and the running decks follow by secant steps (at most
three, the last accepted within 1 ps). The low-band decks run beside the search.

## 2. Cost of the bench

The running decks (line, combiner and output buffer, 2.9 ns) run at a 2 ps maximum step. Table 1
compares them with 1 ps runs of the same decks at the same vc: the nominal line at its lock point
and the final decks of seeds 1 and 2. The 3 and 4 ps rows are the nominal deck alone.

| maximum step | deck | largest change of a phase error | worst error, against 1 ps | residual, against 1 ps | CPU time |
|---|---|---|---|---|---|
| 2 ps | nominal | 0.068 ps (edge 1) | 2.291 / 2.266 ps | -0.459 / -0.481 ps | 71 s / 102 s |
| 2 ps | seed 1 | 0.067 ps (edge 7) | 16.267 / 16.216 ps | -0.074 / -0.084 ps | 67 s |
| 2 ps | seed 2 | 0.058 ps (edge 7) | 19.641 / 19.699 ps | -0.040 / -0.047 ps | 65 s |
| 3 ps | nominal | 0.221 ps (edge 3) | 2.289 / 2.266 ps | -0.516 / -0.481 ps | about 50 s (wall) |
| 4 ps | nominal | 0.349 ps (edge 1) | 2.472 / 2.266 ps | -0.233 / -0.481 ps | about 39 s (wall) |

The line's taps move by at most 0.02 ps at 2 and 3 ps and 0.13 ps at 4 ps, so the larger steps
lose their accuracy in the combiner and output buffer, on clk_out's falling edges first. Tighter
step control did not buy it back for less than the 1 ps cost (doc/failures.md).

A seed's one-edge decks at the preset start Newton from the nominal line's operating point at the
same code, written once per code by an op-only deck. The operating point then takes about ten
iterations instead of some 1200, half the cost of such a deck; the delays move by less than
0.1 ps. A seed's running deck started from the nominal operating point of another code gained
nothing, and its phase errors moved by 0.006 ps at most.

The run of section 3 made 90 ngspice runs, which summed to 1876 s of ngspice analysis time
(31.3 CPU-minutes) in 1653 s of wall time, against 46 CPU-minutes for attempt 1 at 1 ps. Table 2
splits the sum.

| decks | runs | time |
|---|---|---|
| running decks (nominal and seeds) | 17 | 999 s |
| one-edge band decks | 34 | 398 s |
| low-band decks (20 ps step) | 20 | 290 s |
| one-edge decks at the first vc guess | 10 | 139 s |
| one-edge deck at the nominal lock point | 1 | 16 s |
| op-only decks | 8 | 34 s |

One running deck a seed at the 4 ps cost (about 40 s) would bring the ten seeds near 12
CPU-minutes, but 4 ps moves the phase errors by up to 0.35 ps. The first running deck of six seeds missed
the 0.5 ps residual (it read -1.55 to 1.81 ps), because the one-edge delay predicts the running
line's lock point only to about 2 ps under mismatch. The low-band decks stop when tb8
has risen; they cost most where the line is slowest (88 s for seed 1, whose code 0 delay is 46 ns).

## 3. Results

Table 3 gives the run of `make spacing` on the working tree over 5455eef, with the bench as
described above (the procedure in scripts/spacinglib.tcl, running decks at 2 ps). It is the
figure of the present netlist, with the taps' and dummy flops' wire loads. Each deck's seed,
code, vc and corner were read back from the deck (TT, 25 C, 0.70 V, wfac 1.0, offsets on all 735
devices). Without mismatch the same bench gives 2.291 ps at code 9, vc 0.375181 V.

| seed | code | vc (V) | residual (ps) | spacing (ps) | worst edge | tap spacing (ps) | running decks | D(0)/D(1) |
|---|---|---|---|---|---|---|---|---|
| 1 | 12 | 0.371035 | -0.087 | 16.269 | 1 | 17.042 | 2 | 1.3744 |
| 2 | 10 | 0.305552 | -0.043 | 19.638 | 7 | 27.406 | 2 | 1.1953 |
| 3 | 11 | 0.312912 | 0.037 | 7.473 | 1 | 7.841 | 1 | 1.2279 |
| 4 | 8 | 0.331004 | 0.012 | 10.167 | 4 | 9.689 | 2 | 1.1739 |
| 5 | 9 | 0.342013 | 0.049 | 16.195 | 7 | 15.510 | 2 | 1.2229 |
| 6 | 9 | 0.344201 | -0.459 | 13.702 | 7 | 16.473 | 1 | 1.1885 |
| 7 | 8 | 0.359960 | -0.266 | 10.115 | 7 | 12.197 | 1 | 1.1487 |
| 8 | 10 | 0.335383 | -0.020 | 23.204 | 4 | 22.107 | 2 | 1.2136 |
| 9 | 10 | 0.343868 | -0.473 | 29.479 | 6 | 27.731 | 1 | 1.1858 |
| 10 | 10 | 0.311861 | -0.219 | 12.117 | 5 | 12.922 | 2 | 1.2217 |

spacing_error_ps is 29.48 (seed 9, limit 5) and low_step_max 1.3744 (seed 1). No deck stopped.

Table 4 gives the earlier runs on the working tree over bbca856, before the taps' wire loads were
added (doc/failures.md). The breakdown runs put offsets on one group of devices only, for seeds 1
and 2.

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
vbp diode left saturation. It is not adopted; the netlists were put back.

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
Table 5 compares the band delays at the preset with those of 5455eef (line bench decks, tt).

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
and the bench's running decks took 106 s each. It is not adopted; the netlists stay as they were, and the bench's figure of the present
netlist is that of section 3.

The bench costs 31 CPU-minutes for its ten seeds, more than the sign-off's budget can take beside
the other benches, so it runs outside the sign-off.
