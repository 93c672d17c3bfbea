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

Table 1 gives two runs of `make ripple` at tt: on commit 5455eef (whole-dll decks at a 2 ps
maximum step, the taps and the combiner's dummy flops with their wire loads; started 17:08,
2921 s beside other work) and, for the figures it alone printed, on the working tree over 41f20a9
(1 ps step, no tap wire loads; started 12:37, 4655 s).

| figure | 5455eef | 41f20a9 |
|---|---|---|
| band, trim, vc at the start | 8, 2, 0.37720 V | 8, 2, 0.37031 V |
| supply at the IP, peak to peak | 21.11 mV | 21.16 mV |
| jitter_pp_ps (limit 2 ps, stretch) | 10.82 ps | 10.93 ps |
| largest peak-to-peak of one output phase (of four) over the window | 10.82 ps | 10.93 ps |
| peak-to-peak of each cycle's mean edge deviation | | 7.86 ps |
| fixed pattern of the four phases within a cycle | | -0.83, -0.14, 0.16, 0.81 ps |
| phase error at the detector (tb8 against tb0r), peak to peak | | 12.29 ps |

The row is missed by a factor of five. The deviation follows the supply (correlation -0.68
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

Not built yet: the spacing and static-error runs with every wire load doubled against the same
runs at the nominal loads need the spacing bench, which costs 46 minutes for its ten seeds.
