# Crossings of the operating ranges

## 1. Conditions

The locked corners pair the slow process with the low supply and the passives at +20 %, and the
fast process with the high supply and the passives at -20 %. The ranges of the specification also
allow the combinations in Table 1, which no locked corner holds. Each crossing changes one pairing
and keeps the rest of its process corner. The passives are set against the transistors at the
temperature where the most sensitive timing sits nearest its limit: refmon's time-out is longest
at the cold end and shortest at the hot end (4.80 against 4.53 ns between ss_cold and ss_hot), and
the bias starts slowest cold.

Table 1 lists the crossings, named as in scripts/lib.tcl.

| crossing | process | supply | temperature | rfac, cfac | pairing changed |
|---|---|---|---|---|---|
| ss_cold_hv | SS | 0.735 V | -40 C | 1.2 | slow and cold at the high supply |
| ff_hot_lv | FF | 0.665 V | 125 C | 0.8 | fast and hot at the low supply |
| ff_cold_rc12 | FF | 0.735 V | -40 C | 1.2 | passives high against fast transistors |
| ss_hot_rc08 | SS | 0.665 V | 125 C | 0.8 | passives low against slow transistors |

Wire loads stay at wfac 1.0.

## 2. Benches

`make crossings` (scripts/crossings.tcl) runs each block's shortest bench once at every crossing,
outside signoff, with the corner header that scripts/lib.tcl writes. The blocks bench
(scripts/blocks.tcl) covers the reference buffer, the line with its replica, tap buffers and band
chain (edac, v2i, bias), the combiner, the output buffer, div4, refmon and the bias start-up. Three
fit decks cover the rest, each at the band that the blocks bench finds for 1.2 GHz and at its lock
point:

- bench/fit/lockdet.sp: the lock-detect window, from the sweep of tb8 against tb0r;
- bench/fit/pump.sp: the pump's up and down currents against vc at trim 4, with the band
  chain's current into icp;
- bench/fit/pfd.sp: the phase detector's reset pulse at zero phase error.

The blocks figures are judged against the blocks rows of signoff/newbandmultiplier.toml, the rest
against the architecture's block table: lock window 25-50 ps, reset pulse 25-50 ps, pump mismatch
at most 4 %.

## 3. Run

The results below come from one run on commit 6bc4d4a (the start-up branch of the bias as one
diode), started on 21 December 2026 at 17:44 UTC beside other simulations on the eight cores:

    make crossings

It took 995 s, two ngspice runs at a time. An earlier run on the working tree over bbca856, with
the start-up branch as two diodes in series, gave the same figures within 0.5 ps and 0.02 ns except
the bias start (16.39, 0.36, 7.18 and 0.80 ns) and the spacing against the reference duty (0.864,
1.411, 0.858 and 2.572 ps), which changed with the taps' wire loads.

## 4. Results

Table 2 gives every figure at every crossing. Entries marked "miss" fail their row or budget.

| figure | limit | ss_cold_hv | ff_hot_lv | ff_cold_rc12 | ss_hot_rc08 |
|---|---|---|---|---|---|
| clk_out mean period error (%) | <= 0.5 | 0.013 | 0.043 | 0.008 | 0.075 |
| clk_out duty, lowest (%) | >= 45 | 49.80 | 50.11 | 49.79 | 50.40 |
| clk_out duty, highest (%) | <= 55 | 50.65 | 50.80 | 50.43 | 51.60 |
| combiner pulse, shortest (ps) | >= 20 | 36.04 | 36.50 | 25.28 | 53.05 |
| combiner pulse, longest (ps) | <= 60 | 36.55 | 37.00 | 25.71 | 53.65 |
| clk_out shortest half period (% of x4 period) | >= 45 | 48.83 | 49.19 | 49.10 | 48.71 |
| spacing against the reference duty (ps) | <= 0.8 | 0.902 (miss) | 1.211 (miss) | 1.284 (miss) | 1.849 (miss) |
| div4 at 250-2500 MHz from four start states | 1 | 1 | 1 | 1 | 1 |
| refmon time-out (ns) | 3-6 | 4.814 | 3.098 | 5.991 | 2.482 (miss) |
| ref_lost while 600 MHz runs | 0 | 0 | 0 | 0 | 0 |
| ref_lost while 250 MHz runs | | 0 | 1 | 0 | 1 |
| every slower reference flagged or divided | 1 | 1 | 1 | 1 | 1 |
| bias start (ns) | <= 16.7 | 4.04 | 0.20 | 1.89 | 0.42 |
| bias current (uA) | | 3.34 | 7.47 | 2.93 | 6.83 |
| bias starts on both ramps | 1 | 1 | 1 | 1 | 1 |
| band at 1.2 GHz | | 11 | 8 | 11 | 8 |
| lock window, early edge (ps) | 25-50 | 38.4 | 34.0 | 38.0 | 37.9 |
| lock window, late edge (ps) | 25-50 | 42.2 | 34.0 | 42.0 | 37.9 |
| vc at lock, 1.2 GHz (V) | | 0.3681 | 0.3452 | 0.3907 | 0.3192 |
| pump mismatch at lock (%) | <= 4 | 0.01 | 0.23 | 0.18 | 0.05 |
| pump vc span within 4 % (V) | | 0.136-0.536 | 0.155-0.469 | 0.126-0.561 | 0.165-0.447 |
| PFD reset pulse (ps) | 25-50 | 36.8 | 37.0 | 29.4 | 48.3 |
| blocks bench runtime (s) | | 187.5 | 144.6 | 198.4 | 192.8 |

Every block works at every crossing: the combiner gives four or two whole pulses a reference
cycle, div4 divides from every start state, refmon flags a stopped reference and never a running
one, the bias starts on both ramps within 4.1 ns, and the pump stays within 0.25 % at the lock
point with at least 0.12 V of vc either side of it.

## 5. Misses

The spacing against the reference duty misses its 0.8 ps budget at every crossing, as it does at
four of the five locked corners (section 7). It is worst with the passives low against slow
transistors (1.85 ps), where the tap capacitors carry the least of each tap's load and the devices
the most. The pattern is the line's: the reference's falling edge runs half a period behind the
rising one and moves the last taps through the coupling pairs and the bias lines. The entry stands
on signoff/pending with the line's resizing for matching.

refmon fires 2.48 ns after the last edge with the passives low against slow transistors, under the
3 ns that the block table gives. The time-out follows R x C of its ideal passives (0.64 of nominal
here), with only part of the charge on the MOS capacitor, which does not follow cfac. The monitor
still holds low through a 600 MHz reference (1.67 ns between edges), so nothing fails in use. The
3-6 ns window cannot hold across the passives' full spread, which moves the ideal RC 2.25x, while
the time-out already spans 3.2-4.8 ns over the five corners. A time-out made of parts that track
each other (a MOS capacitor for the whole charge, or R against a bias current) would narrow it. No
fix is made here, and the case stands on signoff/pending (crossings).

## 6. Junction capacitance

The kit's BSIM-CMG cards (7nm_TT.pm, 7nm_SS.pm, 7nm_FF.pm) leave their junction section empty, so
BSIM-CMG's defaults apply: cjs = cjd = 5e-4 F/m2, cjsws = cjswd = 5e-10 F/m, cjswgs = cjswgd = 0,
with bulkmod = 1. The junction areas and perimeters are instance parameters (asej, adej, psej,
pdej) that default to 0, so a device without them has no junction capacitance. Since commit
7807fc2 every device carries them, from the kit's diffusion geometry (ASAP7 PDK Design Rule
Manual, sections 3.3 to 3.5): an active area nfin x 27 nm tall, 25 nm of diffusion at its end
(three free edges), and 34 nm between the two gates of a stack, split half and half. The
perimeter term dominates.

Table 3 gives the drain of a 2-fin device at vdd/2, gate off, at the end of an active area and
in the middle of a stack (`tclsh scripts/unit.tcl bench/unit/junction.sp tt`, working tree over
7807fc2). The crossings of sections 1 to 5 ran before the areas were added.

| drain | junction | drain capacitance at 1 GHz |
|---|---|---|
| end of an active area (54 by 25 nm) | 47.7 aF | 70.2 aF |
| between two gates (half of 54 by 34 nm) | 15.8 aF | 38.4 aF |

## 7. The locked corners

For comparison, Table 4 gives the blocks bench at the four locked corners beside tt (`make
blocks` on commit 6bc4d4a, started 21 December 2026 at 17:25 UTC, two ngspice runs at a time, no
deck repeated at a shorter step). Since a5be9f0 the blocks bench runs at every corner in the
sign-off (README); its run there, with the replica's dummy tap buffer, moved the spacing against
the reference duty to 1.547, 0.670, 0.857 and 1.058 ps and left every other figure within 0.01.

| figure | limit | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| clk_out mean period error (%) | <= 0.5 | 0.077 | 0.031 | 0.044 | 0.008 |
| clk_out duty, lowest (%) | >= 45 | 50.39 | 50.13 | 49.97 | 49.79 |
| clk_out duty, highest (%) | <= 55 | 51.60 | 51.13 | 50.60 | 50.43 |
| combiner pulse, shortest (ps) | >= 20 | 53.06 | 42.74 | 31.76 | 25.28 |
| combiner pulse, longest (ps) | <= 60 | 53.65 | 43.34 | 32.25 | 25.69 |
| clk_out shortest half period (% of x4 period) | >= 45 | 48.69 | 49.24 | 49.02 | 49.11 |
| spacing against the reference duty (ps) | <= 0.8 | 1.616 (miss) | 0.739 | 1.211 (miss) | 1.697 (miss) |
| div4 at 250-2500 MHz from four start states | 1 | 1 | 1 | 1 | 1 |
| refmon time-out (ns) | 3-6 | 4.529 | 4.795 | 3.237 | 3.409 |
| ref_lost while 600 MHz runs | 0 | 0 | 0 | 0 | 0 |
| every slower reference flagged or divided | 1 | 1 | 1 | 1 | 1 |
| bias start (ns) | <= 16.7 | 0.46 | 11.63 | 0.10 | 1.69 |
| bias starts on both ramps | 1 | 1 | 1 | 1 | 1 |
| band at 1.2 GHz | | 12 | 11 | 8 | 8 |
| blocks bench runtime (s) | | 235.5 | 212.7 | 177.8 | 191.2 |

With two diodes in series in the bias start-up branch, the same bench gave 32.41 ns at ss_cold
(doc/failures.md); one diode starts it in 11.63 ns.
