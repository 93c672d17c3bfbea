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

Table 1 gives the run of `make ripple` on the working tree over 41f20a9 (tt, started 12:37,
4655 s beside other work).

| figure | value |
|---|---|
| band, trim, vc at the start | 8, 2, 0.37031 V |
| supply at the IP, peak to peak | 21.16 mV |
| jitter_pp_ps (limit 2 ps, stretch) | 10.93 ps |
| largest peak-to-peak of one output phase (of four) over the window | 10.93 ps |
| peak-to-peak of each cycle's mean edge deviation | 7.86 ps |
| fixed pattern of the four phases within a cycle | -0.83, -0.14, 0.16, 0.81 ps |
| phase error at the detector (tb8 against tb0r), peak to peak | 12.29 ps |

The row is missed by a factor of five. The deviation follows the supply (correlation -0.68
between each cycle's mean deviation and the supply), with its maximum and minimum half a ripple
period apart, and the detector's own phase error moves as much, so the line's delay follows the
supply and the loop, at a bandwidth of about 40 MHz, corrects a 10 MHz disturbance only in part.
Which block carries it is not measured yet. The band current and the starved swing both scale with
VDD (vhi is a resistor division of the supply), which cancels to first order, so the sensitivity
that remains has not been traced; the line and band chain alone on a stepped supply is the next
measurement.

## 2. Doubled wire loads

Not built yet: the spacing and static-error runs with every wire load doubled against the same
runs at the nominal loads need the spacing bench, which costs 46 minutes for its ten seeds.
