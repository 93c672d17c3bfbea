# Stretch rows: supply ripple and wire loads

## 1. Supply ripple

The whole transistor loop runs at a 1.0 GHz reference in x4 mode with 10 mV (amplitude) of
10 MHz sine on the IP's supply, fed through a 1 ohm grid resistance with no decoupling. The
reference driver keeps a clean supply, and the logic inputs sit at fixed levels. The loop starts
near lock at its searched band (the fit and short-run start of the loop bench) and runs 12
reference cycles before the window, then one whole ripple period of 100 reference cycles.
jitter_pp_ps is the peak-to-peak deviation of clk_out's 400 rising edges in that window from a
4.0 GHz grid whose offset is fitted to them. `make ripple` runs it (scripts/ripple.tcl); it is
too long for the sign-off, so supply_ripple stands on signoff/pending with the figure below.

Table 1 gives the run of `make ripple` at tt on the present netlist with the trim table of
157c01c, in which code 8 takes trim 1 (the working tree over 80b80b4, started 23 December 2026 at
13:28 UTC beside other simulations, 1547 s), and earlier runs: on the same netlist with code 8 at
trim 2 (the working tree over fb93efa, 2350 s), whose first run at a 4 ps maximum step stopped on
a time step too small at 47.8 ns and was run again at 2 ps; on commit 5455eef (2 ps maximum step,
the taps and the combiner's dummy flops with their wire loads; 2921 s) and, for the figures it
alone printed, on the working tree over 41f20a9 (1 ps step, no tap wire loads; 4655 s).

| figure | 80b80b4 | fb93efa | 5455eef | 41f20a9 |
|---|---|---|---|---|
| band, trim, vc at the start | 8, 1, 0.35872 V | 8, 2, 0.35872 V | 8, 2, 0.37720 V | 8, 2, 0.37031 V |
| supply at the IP, peak to peak | 21.17 mV | 21.17 mV | 21.11 mV | 21.16 mV |
| jitter_pp_ps (limit 2 ps, stretch) | 12.466 ps | 11.455 ps | 10.82 ps | 10.93 ps |
| largest peak-to-peak of one output phase (of four) over the window | 12.466 ps | 11.455 ps | 10.82 ps | 10.93 ps |
| peak-to-peak of each cycle's mean edge deviation | | | | 7.86 ps |
| fixed pattern of the four phases within a cycle | | | | -0.83, -0.14, 0.16, 0.81 ps |
| phase error at the detector (tb8 against tb0r), peak to peak | | | | 12.29 ps |

The row is missed by a factor of five to six. Trim 1 lowers the loop gain at code 8, so the loop
takes down less of the disturbance (12.466 against 11.455 ps). The deviation follows the supply (correlation -0.68
between each cycle's mean deviation and the supply in the older run), with its maximum and minimum
half a ripple period apart, and the detector's own phase error moves as much, so the line's delay
follows the supply and the loop, at a bandwidth of about 40 MHz, corrects a 10 MHz disturbance
only in part.

The path is the line's delay against its own supply. Table 2 gives the line and band chain alone
(one-edge decks of the line bench, code 8, vc held at 0.3772 V, tt, commit 6bc4d4a) with the
whole supply stepped by 10 mV, and with the same step while vhi's divider is fed from a fixed
0.70 V.

| supply | D, vhi from the supply | D, vhi from a fixed 0.70 V |
|---|---|---|
| 0.69 V | 981.3 ps | 966.7 ps |
| 0.70 V | 997.6 ps | 997.6 ps |
| 0.71 V | 1013.8 ps | 1029.1 ps |

The delay rises with the supply, 1.6 ps/mV (0.16 %/mV) with the divider and 3.1 ps/mV without it:
a starved stage charges a larger swing from a current that the band chain raises less than in
proportion. vhi's division of the supply cancels half of it. Ten millivolts then move the open-loop
delay by 16 ps, which the loop takes down to the 10.8 ps peak to peak of Table 1. With vhi held,
the delay rises 2.2 % for each 1 % of supply; the divider raises the line current 1.1 % for each
1 %, half of what would cancel it. Meeting 2 ps needs the current to rise about 2.2 % for each 1 %
of supply (vhi from a source that rises faster than VDD), or a line supply that does not follow
VDD; neither is built, and supply_ripple stands on signoff/pending.

## 2. Doubled wire loads

Every wire capacitor in the netlists scales with the corner parameter wfac: {0.15f*wfac} on local
nets and {1f*wfac} on the nets that run the length of the line (bias, control, taps to the
combiner), and the line decks' own tops copy those of spice/dll.sp. `make wires`
(scripts/wires.tcl) measures two figures at tt, each at wfac = 1 and at wfac = 2 in the same run.

- The spacing error is the spacing bench's procedure over its ten seeds (scripts/spacinglib.tcl,
  doc/spacing.md), without the low-band delays.
- The static error is the loop bench's run from near lock at 1.0 GHz, x4: the corner's fit with
  the search's four band decks, then ten cycles of the whole transistor loop from the fitted lock
  point corrected on the running line (scripts/lockrun.tcl, as the loop bench at the corners
  beside tt).

The two factors run side by side, one ngspice each, in run/wires/wfac1 and run/wires/wfac2, and
every figure is printed with its factor (wfac1_..., wfac2_...). Before a factor's figures are
taken, each deck that ran is read back for its corner, wfac, band code and vc, and a deck of
another wfac stops the bench. The rows' figures are spacing_move_pct and static_move_pct,
100 |x2 - x1| / |x1| of the figure at wfac = 2 against wfac = 1 (limit 30 %).

Table 2 gives the run of `make wires` on the working tree over fb93efa, the present netlist with
every device drawable and its junction areas (started 23 December 2026 at 03:53 UTC beside other
simulations, 1492 s of wall time; 89 and 86 decks read back at the two factors).

| figure | wfac = 1 | wfac = 2 | move |
|---|---|---|---|
| spacing_error_ps, worst of ten seeds | 19.121 (seed 8) | 19.148 (seed 8) | 0.1 % |
| static_error_ps, 1.0 GHz, x4 | 0.658 | 0.699 | 6.2 % |
| band and trim at 1.0 GHz | 8, 2 | 8, 2 | |
| vc at the start near lock | 0.3587 V | 0.3649 V | |
| pump gain at lock | 0.0601 mV/ps | 0.0580 mV/ps | |
| band of the line without mismatch at 1.2 GHz | 9 | 10 | |
| spacing of the line without mismatch | 2.020 ps | 0.725 ps | |

Both rows are met. At 1.0 GHz the band stays at 8 and the loop locks 6 mV higher. At 1.2 GHz the
line without mismatch moves from band 9 to 10, and under mismatch four seeds move up by one band
(Table 3), the worst among them (seed 8), whose spacing moves by 0.03 ps.

Table 3 gives the seeds of the same run.

| seed | code at wfac = 1, 2 | spacing at wfac = 1 (ps) | spacing at wfac = 2 (ps) |
|---|---|---|---|
| 1 | 10, 11 | 9.049 | 7.826 |
| 2 | 9, 10 | 10.511 | 9.384 |
| 3 | 10, 10 | 7.942 | 8.674 |
| 4 | 8, 8 | 12.101 | 12.134 |
| 5 | 9, 9 | 9.091 | 10.455 |
| 6 | 9, 10 | 8.270 | 8.180 |
| 7 | 8, 8 | 12.649 | 13.392 |
| 8 | 9, 10 | 19.121 | 19.148 |
| 9 | 10, 10 | 13.734 | 11.494 |
| 10 | 9, 9 | 15.201 | 12.180 |

Table 4, from an earlier netlist (the working tree over 5455eef, before drawable devices and the
replica's dummy tap buffer, whose static error was -2.550 ps), breaks the static error down by the
netlist that holds the wire loads: the same run from near lock with only one group doubled (`tclsh
scripts/wires.tcl -one 2 -only GROUP -parts static`, where the group's capacitors take wfacg = 2
and the rest keep wfac = 1). The counts are capacitor lines in the netlists, and dskew is the
fit's tb0 - tb0r at the preset and the band's code. The row of the line's three files is one run
with dline.sp, dstage.sp and tapbuf.sp doubled together. The group runs took 414-470 s each, two
side by side.

| wire loads doubled | capacitors | band | dskew | static_error_ps | move |
|---|---|---|---|---|---|
| none | 0 | 8 | 2.91 ps | -2.550 | |
| every one | 313 | 9 | 2.61 ps | -2.892 | 13.4 % |
| tap nets of dll.sp (taps) | 10 | 8 | 2.88 ps | -2.542 | 0.3 % |
| the other nets of dll.sp (dll) | 32 | 9 | 1.12 ps | -0.986 | 61.3 % |
| dline.sp (dline) | 22 | 9 | 3.89 ps | -4.629 | 81.5 % |
| dstage.sp and tapbuf.sp (stage) | 9 | 8 | 2.94 ps | -2.709 | 6.2 % |
| dline.sp, dstage.sp and tapbuf.sp | 31 | 8 | 4.68 ps | -4.472 | 75.4 % |
| combiner, output buffer and the other leaves | 240 | 8 | 2.85 ps | -2.630 | 3.1 % |

The static error follows dskew (it stays within 0.75 ps of -dskew in every run), and dskew
follows the balance between the lead stage s0 and its replica s0r. The wire on s0's complementary
output u0 and on the dummy tap buffer it drives is in dline.sp, the wire on the replica's r0 and r0b
in dll.sp, so each file doubled alone loads one side: dskew rises from 2.91 to 3.89 ps with
dline.sp and falls to 1.12 ps with dll.sp, against 2.61 ps with every load doubled at the same
band (9). With every load doubled the two sides move together and the row is met, but 0.15 fF
more on one side of the pair, with the rest of its file, moves the static error by 1.6 to 2.1 ps
(doc/failures.md).

The bench costs about 51 CPU-minutes, well past the sign-off's budget, so it runs outside the
sign-off.
