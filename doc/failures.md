# Design failures

Each failure met while building the design: what was seen, its cause, and the fix.

## Behavioural loop never moved (bench/loop_behav.sp, first two runs)
Seen: the phase error stayed at its start value (+-250 ps) for 200 cycles.
Cause: the PFD release flop had its asynchronous set tied high, then its data inverted, so the
PFD was held in reset for the whole run.
Fix: the release flop takes the reset request as data and as asynchronous set, clocked by tb4:
reset at once, released at the first tb4 edge after the request falls (architecture 3.2).
Both starts then lock, to a 2 ps residue set by the behavioural line's time step.

## Whole-loop operating point did not converge (first integration, tt)
Seen: ngspice's operating point of the whole dll failed (NaN on every node; gmin and source
stepping failed); later one run of a sweep failed the same way after alterparam and reset.
Cause: the OSDI BSIM-CMG models with minimum inverters and latches sitting at the rails leave
nodes whose conductance to anything is near zero, and the matrix goes singular.
Fix: `.options rshunt=1e9` in every whole-dll deck (scripts/lib.tcl): 1 nS from each node to
ground, 0.35 nA at mid-supply, far below any current here (6 fs of static error on the loop
capacitor). 1e10 was not enough for every operating point.

## Loop rang at beta 0.5 (loop bench, tt, Cloop 350 fF)
Seen: from both 90 degree starts the phase error overshot by 70-90 ps and rang with a period of
about 14 cycles; settling took 33-34 cycles (run/loop, first whole loop).
Cause: the pump current is 4 Iline (57 uA at lock) and kappa measured 3.1 /V, so beta = Icp kappa
T / Cloop was 0.5 with 350 fF, not the 0.25 planned; with the v2i and bias-line poles (300 fF on
vbn and vbp) and the PFD's one-cycle delay inside the loop, the loop is then underdamped.
Fix: Cloop 700 fF (beta 0.25, about 40 MHz at 1.0 GHz).

## Operating point failed at ff_cold and ss_hot in the first sign-off run
Seen: "trouble with node xdll.xrefbuf.ck1" (ff_cold, code 0) and "... ck" (ss_hot, a fine-range
run): the operating point failed even with rshunt = 1e9, and the line bench stopped.
Cause: the reference is exactly at 0 V at t = 0 and gmin stepping did not find the state of the
reference buffer's first inverters.
Fix: a .nodeset of that state (ck1 high, ck low) in every whole-dll deck; and, should an operating
point still fail, the run is repeated once with rshunt = 1e8 (scripts/lib.tcl, nbm::finish).

## Sign-off run of 3a3c218 ran out of time
Seen: on a clean clone (`bash .ci/run`, started 17:36) the loop bench at tt, ss_hot and ss_cold and
the line bench at tt were stopped at their 60-minute limit; the loop at ff_hot then did not
settle with 50 cycles to spare in 80 (lead start: settled at cycle 31) and began a 300-cycle rerun.
Cause: the ten benches share eight cores (load 12-23), so a loop run of 80 cycles took about 35
minutes instead of 20, on top of the band search and D(vc) runs; the 300-cycle rerun was sized for
a loop far slower than this one.
Fix: the benches' limit is 100 minutes; the loop runs 95 cycles, and a rerun is only as long as
the settling it found needs (settle + 60 cycles). The loop figures of tt, ss_hot and ss_cold were
taken from `signoff sim` runs of the same netlist (README, results).

## A rerun of a loop deck read the last run's exit status
Seen: `signoff sim ... loop --corner ss_hot` (and ss_cold) stopped with "ngspice did not finish its
analysis" seconds after a longer rerun of the lag start began.
Cause: nbm::start did not remove the earlier run's exit-status file, so nbm::finish took the rerun
as ended and read its fresh log.
Fix: nbm::start deletes DECK.log.rc before it starts ngspice.

## Static error and spur at the slow corners
Seen: the loop locked at every corner, but its static error was 13.9 ps at ss_hot and 4.15 ps at
ss_cold, and the spur at ss_hot -24.1 dBc (loop bench on the netlist of 3a3c218).
Cause: the loop bench found the band (10 at ss_hot and ss_cold, 7 at ff_hot and ff_cold) but
wrote its loop decks without the code, so every corner ran at the deck writer's default, code 8.
At ss_hot code 8 starts at 1.38 T; the loop pulled vc to about 0.49 V, past the pump's 0.44 V
compliance, where up and down currents no longer match.
Fix: the loop decks take the searched code, and every bench reads the code, trim, preset, vc and
corner back from the deck it wrote and prints them beside its figures (nbm::readback).
