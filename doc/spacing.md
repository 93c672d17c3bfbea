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

## 2. Results

Table 1 gives the runs on the working tree over bbca856, before the taps' wire loads were added
(doc/failures.md). The breakdown runs put offsets on one group of devices only, for seeds 1 and 2.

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
104 ps delay by about 10 ps, against a budget of about 0.55 ps a stage. Without mismatch the same
bench gives 1.18 ps.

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

The bench costs 46 CPU-minutes for its ten seeds, so it runs outside the sign-off for now and
spacing_error stands on signoff/pending with the figure of attempt 1.
