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

The results below come from one run on the netlist of commit fb93efa (every device drawable, with
its junction areas, and the combiner whose set and reset edges match), from the working tree over
that commit, started on 23 December 2026 at 04:05 UTC beside other simulations on the eight cores:

    make crossings

It took 762 s, two ngspice runs at a time. Below 0 C each deck's operating point is carried from
25 C by a dc sweep of the temperature, as at the locked corners.

## 4. Results

Table 2 gives every figure at every crossing. Entries marked "miss" fail their row or budget.

| figure | limit | ss_cold_hv | ff_hot_lv | ff_cold_rc12 | ss_hot_rc08 |
|---|---|---|---|---|---|
| clk_out mean period error (%) | <= 0.5 | 0.111 | 0.107 | 0.063 | 0.140 |
| clk_out duty, lowest (%) | >= 45 | 49.12 | 49.59 | 49.40 | 50.13 |
| clk_out duty, highest (%) | <= 55 | 50.13 | 50.35 | 50.00 | 51.10 |
| combiner pulse, shortest (ps) | >= 20 | 39.24 | 36.72 | 27.14 | 54.67 |
| combiner pulse, longest (ps) | <= 60 | 39.81 | 37.38 | 27.62 | 55.41 |
| clk_out shortest half period (% of x4 period) | >= 45 | 47.98 | 48.53 | 48.95 | 47.56 |
| spacing against the reference duty (ps) | <= 0.8 | 1.239 (miss) | 1.068 (miss) | 1.106 (miss) | 0.699 |
| div4 at 250-2500 MHz from four start states | 1 | 1 | 1 | 1 | 1 |
| refmon time-out (ns) | 3-6 | 5.345 | 3.392 | 6.239 (miss) | 2.937 (miss) |
| ref_lost while 600 MHz runs | 0 | 0 | 0 | 0 | 0 |
| ref_lost while 250 MHz runs | | 0 | 1 | 0 | 1 |
| every slower reference flagged or divided | 1 | 1 | 1 | 1 | 1 |
| bias start (ns) | <= 16.7 | 2.55 | 0.18 | 1.24 | 0.37 |
| bias current (uA) | | 3.99 | 8.29 | 3.32 | 6.78 |
| bias starts on both ramps | 1 | 1 | 1 | 1 | 1 |
| band at 1.2 GHz | | 11 | 7 | 11 | 7 |
| lock window, early edge (ps) | 25-50 | 42.1 | 34.2 | 38.0 | 42.1 |
| lock window, late edge (ps) | 25-50 | 42.1 | 38.3 | 41.9 | 42.1 |
| vc at lock, 1.2 GHz (V) | | 0.3583 | 0.3267 | 0.3801 | 0.3140 |
| pump mismatch at lock (%) | <= 4 | 0.00 | 0.11 | 0.08 | 0.08 |
| pump vc span within 4 % (V) | | 0.128-0.525 | 0.153-0.463 | 0.119-0.553 | 0.162-0.438 |
| PFD reset pulse (ps) | 25-50 | 46.6 | 44.9 | 35.7 | 60.6 (miss) |
| blocks bench runtime (s) | | 174.5 | 140.4 | 160.9 | 141.0 |

Every block works at every crossing: the combiner gives four or two whole pulses a reference
cycle, div4 divides from every start state, refmon flags a stopped reference and never a running
one, the bias starts on both ramps within 2.6 ns, and the pump stays within 0.11 % at the lock
point with at least 0.12 V of vc either side of it.

## 5. Misses

The spacing against the reference duty misses its 0.8 ps budget at three crossings, as it does at
four of the five locked corners (README). The combiner's edges now match within 2 ps, so what is
left is the line's own pattern: the reference's falling edge runs half a period behind the rising
one and moves the last taps through the coupling pairs and the bias lines. The entry stands on
signoff/pending with the line's resizing for matching.

refmon's time-out leaves its 3-6 ns window at both crossings of the passives against the
transistors: 6.24 ns with the passives high against fast transistors, 2.94 ns with them low
against slow ones. The time-out follows R x C of its ideal passives, with only part of the charge
on the MOS capacitor, which does not follow cfac, and the threshold of its detector, which follows
the transistors. The window is 2x wide, and the two crossings alone span 2.12x. The monitor still
holds low through a 600 MHz reference (1.67 ns between edges) and fires within 6.3 ns of a stop,
so nothing fails in use. A time-out made of parts that track each other (a MOS capacitor for the
whole charge, or R against a bias current) would narrow it. No fix is made here, and the case
stands on signoff/pending (crossings).

The PFD's reset pulse is 60.6 ps with the passives low against slow transistors, over the 25-50 ps
of the block table, as at two locked corners (60.7 ps at ss_hot and 51.0 ps at ss_cold, tpr of the
fits model/fit_CORNER.spice). Its delay is made of transistors only, which run slowest hot and at
the low supply. A longer reset pulse adds to the time both pump branches conduct, which the pump's
matching (0.08 % at the lock point) keeps from the static error. It stands on signoff/pending
(crossings).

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
7807fc2).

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
