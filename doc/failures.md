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

## Line bench headroom judged on the wrong window
Seen: headroom_down_pct 1.6 / -7.5 / -7.5 / 9.0 / 7.5 % and headroom_up_pct 9.1-18.4 % over the
corners (sign-off run of 3a3c218).
Cause: the bench asked every band to slow 1.5x from its preset (the 0.67-1.0 T window) and
judged against fixed vc limits of 0.25 and 0.44 V, while the search picks the smallest k with
D(k) < T - tau, so band k only ever locks between D(k) + tau and D(k-1) + tau; and the pump's
limits were not measured at the current it carries at lock.
Fix: the bench now finds vc at lock at both ends of every band's window and judges it against
the pump's measured compliance at each corner (scripts/line.tcl, scripts/linean.tcl).

## Pump compliance at the lock current (cpump unit bench, ss_hot)
Seen: at 20 uA into icp (the line current at lock at 1.2 GHz, ss_hot) up and down matched within
4 % only over vc 0.24-0.41 V at trim 4 and 0.28-0.38 V at trim 7; down mismatch -7.9 % at 0.44 V,
trim 4. The unit bench had only tested 7 uA in, where the range was 0.18-0.47 V.
Cause: the source and cascode composites were sized for about 1 uA a device; at 2.75 uA a device
they leave weak inversion and lose headroom at both ends of the vc range.
Fix: every source and reference composite 2.5x wider (pmos m=100/200, nmos m=60/120); at 20 uA,
ss_hot, trim 4 the range is now 0.21-0.43 V (trim 7: 0.24-0.40 V).

## Headroom attempts (review F4)
1. Exact criterion, pump as it was, compliance at 20 uA and trim 4 (ss_hot 0.24-0.41 V):
   interpolated from the ss_hot line bench's D(vc) points (ln D linear between 0.21, 0.372 and
   0.43 V): up 14.7 % (band 11 at 1177 MHz), down 19.1 % (band 12 at 1177 MHz). Up unmet.
   Not a bench run at those limits.
2. Pump composites 2.5x wider, compliance remeasured at every corner (trim 4, 20 uA): line bench
   at all five corners meets both limits (figures in the report). No change to v2i or vstart.

## Lock-detect window at the corners
Seen: bench/unit/lockdet.sp gave window edges -22.5/+27.5 ps at ff_cold and -47.5/+52.5 ps at
ss_hot (5 ps grid), outside 25-50 ps at both.
Cause: tau came from long-channel (l=132n) inverters, whose delay spreads about 2x between
ss_hot and ff_cold.
Fix: each tau element is a 2-fin inverter driving 18k x rfac into the gate capacitance of an m=4
dummy inverter; the aperture trim on b0 is 6 fins (was 3) to centre the window. The bench now
sweeps on a 2 ps grid: edges -37/+39 (tt), -45/+45 (ss_hot), -43/+45 (ss_cold), -33/+33 (ff_hot),
-31/+33 ps (ff_cold).

## Larger time steps stop the line decks
Seen: the core deck at 3, 4, 6, 8 and 10 ps maximum step stopped with "Timestep too small" at
xdrv.s1 (the reference driver's RC input) shortly after the reference edge; at ff_cold 15 of 26
decks at 4 ps did, and their 1 ps reruns cost 731 CPU-s for the bench.
Cause: the 1 kohm and 2 fF input of the reference driver (2 ps) with trap integration and steps
above 2 ps after the source's corner.
Fix: the line decks' reference source holds breakpoints every 2 ps up to 0.3 ns, past its
edge, and the maximum step is 4 ps; a deck that still stops is run again at 1 ps (none did in
the final line bench runs). D agrees with a plain 2 ps run within 0.36 ps at ff_cold.

## stop when in a second transient of one ngspice run
Seen: with `stop when v(xdll.tb8) > ...` before each of several `tran` runs separated by
alterparam and reset, the second transient stopped at 0.16 ns and its measure failed (also after
`destroy all` and `delete all`).
Fix: each line delay is its own ngspice run, which costs the same parse and operating point as
a reset.

## v2i unit bench did not run
Seen: "Too many parameters for subcircuit type bias" in bench/unit/v2i.sp.
Cause: the bench still gave bias an ibp port, which the block no longer has.
Fix: the bench instantiates bias with ibn only and sets the nodeset on xb.ibp; vc at vstart is
0.56 VDD, the divider of dll.sp (it was 0.47 VDD).

## Code override lost after power-on reset (logic bench)
Seen: with cfg_code_ovr set before reset, the first calibration still ran the search.
Cause: the register synchronisers left reset together with the sequencer, so RESET read a zero
override on its first cycle.
Fix: the sequence reset is released two logic cycles after the system reset.

## $isunknown reports an unknown on known bits (Icarus 13, logic bench)
Seen: the reset test failed on outputs whose every bit was 0 or 1.
Cause: $isunknown returned 1 on a concatenation holding a one-bit variable.
Fix: the bench checks one wire vector that carries every output.

## A slip hung the logic bench
Seen: with a planted slip the bench never ended.
Cause: waits on rq and ref_lost edges had no bound.
Fix: every wait is bounded by a cycle count, and a watchdog counts a hang as a failure.

## A reference below every band never raised search_failed (model, tt, 206 MHz)
Seen: the model's cold-start check at 206 MHz failed: no search_failed, no lock.
Cause: the slowest band is about 4.4 ns, longer than refmon's 4 ns time-out, so ref_lost rose
before every reference edge and held the sequencer in reset; the search that would have failed
never ran.
Fix: the sequencer counts ref_lost rises on ref_lost itself and fails on the eighth without a
lock, reset or restart in between; after that ref_lost no longer resets the sequence. The count's
clear is registered from the next state, so that a stop just after lock is not counted.

## Bandwidth over 60 MHz at the fast corners (model, trim 4 in every band)
Seen: 33-64 MHz at tt and 37-82 MHz at ff_cold in the model's sweep over the window ends.
Cause: one trim for every band; the band that serves a reference moves by two codes between
corners, and Icp = 4 Iline with the fitted 2.4 ns v2i pole raises the response above beta fref / 2 pi.
Fix: a trim table by band (2 2 2 2 2 2 1 1 2 2 2 1 1 1 1 1 for codes 0-15) chosen from the
model's sweep at tt, ss_hot and ff_cold.

## The sequencer under cosimulation never ran (model)
Seen: the model run hung at its first logic clock edge.
Cause: ngspice lower-cases the netlist, so the path of the compiled RTL in a folder with a
capital letter was not found.
Fix: the compiled RTL sits in the run folder under a lower-case name, named relative to it.

## XSPICE refused delays under 1 ps (model)
Fix: 1 ps on every wiring gate; tb0r passes an idle copy of the line's input select, so that tb0
and tb0r keep equal delays.

## The model's loss-of-lock step kept lock
Seen: a 1.0 GHz to 769 MHz reference step stayed locked.
Cause: the step lay inside the band's fine range.
Fix: the step goes 10 % past the line's delay at the pump's compliance edge, from the fit.

## Bandwidth jumped between trims (model)
Cause: dividing by the measured H(0) amplified 1 ps of quantisation in the settled error.
Fix: H(0) taken as 1, the settled error averaged over 16 samples, a step of 15 % of T.

## The lock-window fit deck stopped at 2 ps steps
Seen: "Timestep too small" on the strobe source's branch in the 1 GHz sweep.
Fix: the strobe is tied to ground in the deck, and the sweep runs at 2 GHz in 4 ps steps.

## dout read -154 ps at ss_hot (fit)
Cause: a fixed measurement delay caught the clk_out edge of the previous set pulse.
Fix: each output edge is read after its own tap edge, and the fit rejects a dout outside 0 to T/8.

## The whole dll at a 2 ps step
Seen: "Timestep too small" at the reference driver's input node (2 ps and 3 ps steps, tt) and at
tstop (2 ps, ss_hot), after minutes of run.
Fix: the whole-dll decks kept a 1 ps maximum step until the combiner's dummy flops got their wire
loads; since then they run at 2 ps (sign-off cost, attempt 11).

## Whole-dll decks stopped at the fast corners (loop, compare and model benches)
Seen: at the fast corners, whole-dll decks at the 2 ps step stopped with "Timestep too small" at
the reference driver's nodes; at ff_cold the loop, compare and model benches reran such decks at
half the step (clean-clone runs of aa99925 and a5be9f0). Option changes, shifted source edges and a stiffer source did not cure it.
Cause: not found.
Fix: none yet. A deck that stops on its step is rerun at half of it, so the figures stand, at
the cost of the rerun's time.

## Static error of a short run from near lock (loop bench, ss_hot)
Seen: ten cycles from near lock gave errors of -1.4 to 3.3 ps still rising; a geometric fit of
their final value read 3.94 ps.
Cause: the 3 ns v2i pole makes the error overshoot, so the error does not converge
geometrically within ten cycles.
Fix: the static error is taken where the pump's net charge in a cycle is zero, from a line
through each cycle's error and vc step (1.29 ps on the same run).

## Jitter budget: control-block traps
Seen: `meas ... deriv` is not supported in a .control block; values made with `let` vanish at the
next op; .noise leaves the integrated plot current; `{vdd/2}` failed inside trig and targ.
Fix: slews from 30 % and 70 % crossing times, each value echoed after its op, `setplot previous`
before writing the spectrum, levels written as numbers.

## Reference spur of the short run at the fast corners (loop bench, ff_hot)
Seen: -29.15 dBc at ff_hot and -30.17 dBc at ff_cold from the ten cycles near lock, with the
phase error between 6 and 9 ps over the spur's window (clean-clone run of 798cb6c).
Cause: the run started from the fit's D(vc), and the whole dll's running line lay about 7 ps
from it; the bias lines also move the first few delays after the start by up to 9 ps. The window
then held a transient, not the locked loop.
Fix: the start comes from six edges of the whole dll run at the fit's lock point with vc forced;
at ff_hot the error over the window is then 2-5.5 ps and the spur -34.31 dBc (`tclsh
scripts/loop.tcl ff_hot` of 4ce17dd).

## Bandwidth after trim over the corners (model bench; attempts)
1. Trim 4 in every band: 33-64 MHz at tt, 37-82 MHz at ff_cold (model sweep on the stored fits).
2. A table flat at tt (7 7 7 6 5 4 3 2 1 0 0 0 0 0 0 0): 28.3-33.3 MHz at tt, but 14.0 MHz at
   ss_hot and 63 MHz at ff_cold (the same sweep).
3. The table chosen over tt, ss_hot and ff_cold (2 2 2 2 2 2 1 1 2 2 2 1 1 1 1 1): 19.1-50.0 MHz at
   tt, 18.8-33.5 at ss_hot, 26.6-59.1 at ff_cold, but 13.04 MHz at ss_cold (band 7, 600 MHz) and
   67.59 MHz at ff_hot (band 8, 1200 MHz) (clean-clone run of 798cb6c).
Cause: the loop capacitor follows cfac while the pump current, a copy of the line current, barely
does, since the tap nodes are not dominated by their ideal capacitors (Icp x D is 51.7-56.7 fC at
all five corners). beta then moves 1.5x with cfac, on top of the 2x of the reference, and one band
sees both ends: band 7 spans 13.0 MHz (ss_cold, 600 MHz) to 50.3 MHz (ff_cold, 1.16 GHz) at one
trim, 3.9x, which the trim steps cannot place inside 15-60 MHz.
Fix: open. The loop gain must track cfac: tap nodes dominated by ideal capacitance as planned, or
a loop capacitor that does not follow cfac.

## The behavioural settling run did not settle at ss_cold (loop bench)
Seen: "settle_model: not settled with 32 cycles to spare" at ss_cold (`signoff sim` of the loop
bench, working tree after b91bfc7); the phase error reached lock by cycle 23, then dithered
between -2.67 and +2.00 ps to the end of the 80 cycles.
Cause: the model line's delay resolution is its time step, 1 ps; at lock the error steps between
neighbouring grid values, and the dither's span touches the 2 ps band of the settling count.
Fix: the settling run takes a 0.5 ps step; the same deck then comes within 2 ps by cycle 22 and
holds 0.00 ps from cycle 37 on, for 8 s of run.

## Sign-off cost (attempts)
Seen: over 317 CPU-minutes of bench runtime in the clean-clone run of 798cb6c (budget 240).
Measured per part, tt, with up to eight simulations on the eight cores: the whole dll costs 31-43
CPU-seconds a nanosecond at its 1 ps maximum step (10.4 ms a Newton iteration, three iterations
a point); the line and band chain 4.5-6.3 ms an iteration; every operating point 730 iterations
(direct Newton fails, gmin stepping converges), a third of a one-edge deck.
1. Larger steps on the whole dll: 2, 3, 4, 5 and 10 ps stopped with "Timestep too small" at the
   reference driver's input or output node, or at the reference buffer's first inverter, within
   0.4-2.9 ns, with gear integration, xmu 0.3, chgtol 1e-16 and 1e-17, vntol 1e-4 and 1e-3,
   abstol 1e-9, itl4 50, gmin 1e-15, KLU, pivtol 1e-10, a 20 fF source capacitor, a smooth
   (tanh) source and a source 10 mV beyond the rails. Kept at 1 ps.
2. The one-edge decks of the fit (band and D(vc) runs) at a 4 ps step behind the 2 ps source
   grid of the line decks, the v2i pole run and the lock-window sweep at 4 ps: fit delays within
   0.16 % and the window within 0.36 ps of the 2 ps fit at tt; the fit took 245-332 s at the five
   corners beside nine other simulations, against 444 s. The loop bench's band search and D(vc)
   runs moved from 1 ps to the same 4 ps decks. At 10 ps the line's short delays read 1.5 ps
   (0.4 %) long; chgtol 1e-17 brings that to 0.25 ps but saves little time.
3. abstol 0.1 nA: a third fewer iterations on the line and band chain, no change on the whole dll.
4. The short run's start (loop bench away from tt) from the line and band chain run at the
   reference with vc forced, in place of the whole dll: at tt its sixth delay read 1006.81 ps
   against the whole dll's 1005.96 ps, in 64 s against 296 s.
5. The whole loop at tt in 44 cycles (settling 25 and the 16-cycle window, with three to spare).
6. The loop and compare benches time only the search's four band codes (their model holds one
   code): their fits took 132-266 s in the CI run of c935a0e, the model bench's full fits 193-301
   s in the same run and 355-512 s in the run of 6a52a16 (eight benches side by side).
7. Six benches side by side rather than eight.
Result: 205.7 CPU-minutes of bench runtime and 39.4 minutes of wall time for the sign-off (CI run
of c935a0e), against 240 and 45; the next clean-clone run (1f81ef2, same benches, same figures)
took 268.6 and 51.4, its model bench's long Icarus runs 3.9-5.4 times slower.
8. The model bench's runs with the sequencer (cold starts, duty, out of band, loss of lock,
   reference stop, mode switch) at an 8 ps step in place of 4 ps: every step is a hand-off to
   Icarus. At ss_cold the loss-of-lock run took 28 s against 51 s, a cold start 6-8 s against
   10-13 s; every check gave the same verdict, lock cycles moved by at most one logic cycle
   (242.9 to 238.9 at one grid point) and D/T at lock by under 0.9 %. The bandwidth runs keep
   their 1 ps step but now start at the fitted lock point of the band that the sequencer chose,
   not at the cold start's last vc (which moved 0.4 mV with the step): bw_min at ss_cold 12.88
   MHz against 13.04, bw_max at tt 52.43 against 51.55 (runs of 41f20a9 beside other work).
9. The whole dll at a 2 ps maximum step behind a 2 ps source grid for 170 ps past each reference
   edge (compare deck, ss_cold): it ran through, but 515 s against 555 s at 1 ps; it held 15651
   time points in 14.84 ns, so the step is set by the truncation error of a line that always
   switches somewhere, not by the maximum step. At 3 ps it stopped at 0.68 ns on the reference
   driver's first inverter. Kept at 1 ps.
10. The operating point: a full nodeset of the named nodes from a converged solution of the same
   deck converges in 4 iterations against 996, but the solution of a neighbouring code did not
   help (still gmin stepping), nor did a nodeset of the logic nodes or of the bias nodes, a
   transient operating point (optran, whose state at the reference buffer differed and whose
   run then failed its measures), gminfactor 3-1000, itl1 up to 400, or gmin stepping off
   (source stepping failed). Not used.
11. Once the combiner's dummy flops carried their wire loads (entry below), the same compare deck
   at ss_cold ran at a 2 ps maximum step with no source grid: 7602 time points in 14.84 ns
   against 15022 at 1 ps, 327 s against 551 s, the phase errors of its 13 cycles within 0.031 ps
   and the final vc within 0.03 mV of the 1 ps run. The unloaded outputs had held the step near
   1 ps whatever its maximum. The whole-dll decks (loop, compare, ripple) now run at 2 ps, and a
   run stopped on its step reruns at 1 ps.

## The model bench stopped at ss_cold: a rerun that waited for itself
Seen: the model bench at ss_cold ran no simulation after 07:33 in the clean-clone run of 6a52a16;
the jitter budget's band deck had failed its operating point (log kept as jitter_band.log.first).
Cause: the rerun with 10 nS to ground renamed the first log and deleted its exit status, but
left it on the list of runs that nbm::start waits for: under signoff, one run at a time, the
rerun waited for a run that could no longer end.
Fix: the rerun takes the first try off that list before it starts.

## A false tb8 edge in the model at lock (cold start, ff_cold)
Seen: coldstart_failures = 2 at ff_cold in the clean-clone run of 6a52a16: the cold starts at
683.36 MHz (band 5, both modes) locked with D = 1.0912 T and were counted as harmonic locks.
Three cycles before lock, tb8 rose again 0.73 ns (T/2) after its edge, the phase detector took it
for a feedback edge and the pump pulled vc 36 mV down in 0.8 ns.
Cause: tb8 was one delay element of D from the line input; once D = T, the input's falling edge
lands in the step of the output's falling edge, and the delay element briefly gave out the new
input value. Tap 4 (D/2 = T/2) has the same coincidence with the other edge.
Fix: taps 4 and 8 follow taps 3 and 7 by D/8. The same deck then locks in the same cycle with
D = 1.0009 T, and the phase errors at lock stay within -3.2 to 3.4 ps as before. A chain of eight
D/8 elements also removed the edge but spread the errors at lock to -23 to 9 ps (one sample of
the 4 ps step lost or gained at each element).


## Block decks stopped at steps above 1 ps (blocks bench)
Seen: "Timestep too small" with the step collapsing to 1e-22 s: the combiner deck at a 2 ps step
at a0, the node between a tap source's 5 kohm and its tap buffer (trap at tt; gear at the slow,
cold, high-supply crossing); div4 decks at T/20 at xdrv.s1 of the reference driver, 20 ps into
the run and before any edge; the running-line deck at 2 ps (gear) at xdrv.s1; the refmon deck at
50 ps as ref_lost switched; the bias deck at 2 ns at ibn1, 36 ns after the ramp (ss_cold). A
rerun at 1 ps cost up to 130 s (div4 at 250 MHz).
Cause: not found. Every failing node is fed through a resistor or a weak device into BSIM-CMG
gates; trap and gear fail alike, and itl4, trtol, gmin, vntol, reltol and KLU did not help.
Fix: chgtol 1e-18 (trap) in every block deck that steps above 1 ps, which keeps the steps short
near each edge and lets the flat stretches take long ones, with these maximum steps: combiner 4
ps (each tap-to-clk_out delay within 0.1 ps of a plain 1 ps run), running line 2 ps (tap pattern
within 0.03 ps), div4 T/20 up to 50 ps, refmon 10 ps, bias 200 ps. The longer steps first tried
(refmon 20 ps, div4 at 207 and 166 MHz T/20, bias 0.5-2 ns) still stopped at some crossings. A
deck that stops is run once more at a short step (1 ps, or 50 ps for the bias).

## The combiner's first set pulse came early (blocks bench, tt)
Seen: the spacing against the reference duty read 3.2 ps at 40 % and 3.5 ps at 60 %, edge 0
alone 3.2-3.5 ps early.
Cause: the tap-to-clk_out delays were taken in the first enabled cycle, in which each set slice
fires for the first time: t0's set came about 2.6 ps early and those of t2, t4 and t6 about 1 ps
late against the next cycle. The x4 to x2 switch moves its own set edge by 0.2 ps only.
Fix: x4 is timed on the second enabled cycle and x2 on the cycle that opens with the switch.

## Spacing against the reference duty over its budget (blocks bench)
Seen: duty_spacing_ps 1.29 (tt, 40 % duty) and 1.46 ps (ss_cold, 60 %) against the 0.8 ps that
the spacing budget gives the systematic part; 0.86-2.57 ps at the four crossings. At tt and 40 %
edge 7 is 1.29 ps late and edge 0 0.84 ps early against the rest, and the line's own taps, their
lock error taken back, give 1.22 ps of it.
Cause: the reference's falling edge runs in the line half a period behind the rising edge and
moves the late taps through the coupling pairs and the bias lines; the combiner adds its own
slice offsets (tap-to-clk_out delays 68.8-69.3 ps at tt, set slices 0.4 ps faster than reset).
Fix (second attempt, on the netlist of 80b80b4): the line's own part comes from the bias lines.
The line holds ten stages and the two replica stages on one vbn and vbp pair but is one period
(eight stages) long, so s8, s9, s0r and s1r switch with s0 and s1 of the next edge and bunch
three to four stage kicks into the two eighth-period slots where an edge enters the line. The
falling edge's bunch lands at duty x T, where the rising edge is passing taps 3-6, so those
stages see another bias. On copies of the blocks bench's line decks at ff_cold (code 8, 1.2 GHz)
the line's own pattern read 1.32, 1.03 and 0.83 ps at 40, 50 and 60 % duty; with every stage's
bias held through 1 Mohm onto 1 uF it read 0.21 and 0.18 ps at 40 and 60 %, and with 600 fF
in place of 300 fF 0.60 and 0.41 ps. With s8 and s9 (in dline.sp) and the replica stages (in
dll.sp) taking their bias through 18.75 kohm onto 75 fF each, and 225 fF left on the common lines:
0.23, 0.19 and 0.13 ps at 40, 50 and 60 %, with the line's delay 0.25 % shorter and 0.3 % of a
code step from code 7 to 8 left after 12 reference periods. An RC on every stage took the
pattern to 0.19-0.30 ps but made the line 2.2 % faster; a filter on s8 and s9 alone, without
the replica's, left a tilt of 1.96 ps because tb8 and tb0r no longer matched. The line bench at
tt then gives a window margin of 0.0868 UI (0.0881 before) and steps of 1.1983-1.2137, and the
loop bench at tt settles in 34 cycles with 0.873 ps of static error, -41.66 dBc, 0.3892 mW and
a model error of 8.87 % (working tree over 80b80b4). The RCs were committed in 9c1272a and taken
out again in 2158b8b: in the clean-clone CI run of 30f1cfa (with them) the model bench at ss_hot
searched band 10 for 1162 MHz, where the fit puts it in band 11 (cold_start 1, met in every run
before), and the fits of that netlist give a v2i pole 0.3-0.5 ns longer (3.11 against 2.84 ns at
tt, 1.2 GHz). A search that reads the line before it settles takes a band one off; that the
longer pole is the cause was not shown. The RCs wait on the v2i settling work.
The combiner's set edge then still reached clk_out 0.9-2.4 ps after the reset edge at four
corners and 0.0 ps at ss_hot (tap-to-clk_out delays at 1.2 GHz), because clk's fall went through
an lvt nmos while every other device of both paths was rvt, and the two flavours part with
temperature at the slow corner. clk's inverter now has a 3-fin slvt nmos and a 3-fin lvt pmos
with one rvt fin beside it, and the keeper's pmos stack is nine devices long against five in
the nmos stack, so that its pull on xb eases each set and slows each reset. Set minus reset is
then -0.25 to +0.23 ps at five corners on the blocks bench's 1.2 GHz combiner deck, and the
first set after the enable comes about 4 ps late at ss_hot (shortest clk_out half 45.94 % of
the x4 period in the start and mode-switch run, limit 45). With both changes the blocks bench
gives duty_spacing_ps 0.267 (tt), 0.187 (ss_cold), 0.326 (ss_hot), 0.315 (ff_cold) and 0.310 ps
(ff_hot) against 0.8 (`tclsh scripts/blocks.tcl CORNER` at five corners on the working tree over
80b80b4; the clean-clone CI run of 30f1cfa gave the same). With the combiner alone, on the line
without the RCs, it reads 0.725 (tt), 0.340 (ss_cold), 0.538 (ss_hot), 1.149 (ff_cold) and 0.797
ps (ff_hot), so the row stands at ff_cold.

## Bias start read ten times too long at 2 ns steps (blocks bench, tt)
Seen: bias_start_ns 28.5 at tt, with the current at 76 % 2.5 ns after the ramp and a tail of
about 18 ns; the same deck at 50 ps steps gave 2.6 ns.
Cause: plain trap at a 2 ns maximum step; the tail was numerical.
Fix: chgtol 1e-18 and a 200 ps maximum step: 2.59 ns at tt, within 0.1 ns of 50 ps and 20 ps
runs at tt and at the slow, cold, high-supply crossing.

## Bias start-up late at the slow, cold corner (blocks bench)
Seen: bias_start_ns 32.4 at ss_cold and 16.4 at the same process and temperature at 0.735 V,
against 16.7 ns (the lock-time budget's 20 reference cycles at 1.2 GHz); 0.4-7.2 ns elsewhere.
The current stays near zero for most of that time and then rises to 90 % and 95 % within
0.2 ns of each other.
Cause: the start-up branch, two minimum diodes in series from ibp to ibn, sees the supply across
two thresholds; with slow devices at -40 C and 0.665 V that leaves it in weak inversion, and it
charges the core's gates slowly until the core's own loop takes over.
Fix: a single minimum rvt diode from ibp to ibn. The bias deck of the blocks bench, run alone on
the netlists of the clean-clone run of bfe4cbd with only the start-up branch changed, gave these
start times (1 ns ramp) and running currents:

| start-up branch | ss_cold | ss_hot | tt | ff_hot | ff_cold | running current, ff_hot |
|---|---|---|---|---|---|---|
| none | 75.2 ns | 1.5 ns | 6.4 ns | 0.4 ns | 22.7 ns | 8.381 uA |
| two rvt diodes (before) | 32.4 ns | 0.8 ns | 2.6 ns | 0.2 ns | 7.2 ns | 8.380 uA |
| two lvt diodes | 23.1 ns | 0.5 ns | 1.7 ns | 0.1 ns | 4.3 ns | 8.366 uA |
| two slvt diodes | 8.4 ns | 0.4 ns | 0.7 ns | 0.0 ns | 1.5 ns | 8.293 uA |
| one rvt diode (adopted) | 11.6 ns | 0.5 ns | 0.9 ns | 0.1 ns | 1.7 ns | 8.378 uA |

One rvt diode starts the core within 11.6 ns at every corner and moves the running current by
0.04 % at most; the slvt pair starts faster but its leakage takes 1 % at ff_hot.

## Wire loads missing on the taps and the combiner's dummy flops
Seen: the line's taps t0-t8 carried no wire load, while their complements u0-u8 and the replica's
r0 and r1 carry 0.15 fF; the outputs of the combiner's five dummy flops (nc1-nc6, ncb1-ncb6)
carried none either. The spacing bench found the second: one of those outputs swung 0.5 V in a
single 4 ps step, and its decks stopped with "Timestep too small" above 1 ps.
Cause: spice/dline.sp leaves the taps' wire to the level above, and spice/dll.sp never added it;
the dummy flops' outputs drive nothing and were left out of the combiner's wire list.
Fix: 0.15 fF on each of t0-t8 in dcore and on each dummy flop output in the combiner, as on every
other local net. Every figure after this fix comes from the netlist with them.

## Running spacing decks at 2 to 4 ps steps (spacing bench)
Seen: the deck of the line, combiner and output buffer at 1.2 GHz stopped with "Timestep too
small" (reported at xdrv.s1 or xdrv.s2) in three of seven runs at a 2 ps maximum step and in every
run at 3 and 4 ps, 0.5-1.3 ns into the run, each time at a switching edge of the combiner.
Cause: the unloaded outputs of the combiner's dummy flops (the entry above). With 0.15 fF on each
of those nets the same deck ran at 4 ps.
Fix: the running decks run at a 2 ps maximum step since the dummy flops carry their wire loads. At
the same vc as a 1 ps run they move the phase errors of the nominal line and of seeds 1 and 2 by
at most 0.07 ps and cost 65-71 CPU-s against 102 s. At 3 and 4 ps every deck ran, but the errors
moved by up to 0.22 and 0.35 ps (clk_out's falling edges first, with the line's taps within 0.13
ps), and neither a tighter trtol nor chgtol (1e-16 to 1e-18) bought the accuracy back for less
than the 1 ps cost: the BSIM-CMG devices add nothing to the step control at the default chgtol,
and at 1e-18 the run took 2436 steps. Gear integration and trap with xmu 0.3 stopped at xdrv.s1,
and xmu 0.4 moved the residual by 2.9 ps. The one-edge decks keep 4 ps behind the 2 ps source
grid, and the low-band decks 20 ps (at 40 ps the code 1 deck of seed 1 stopped at xdrv.s1).

## Bias current under mismatch (spacing bench, seed 1)
Seen: with seed 1 the search at 1.2 GHz found code 12 against 9 without mismatch, and D(code 0)
/ D(code 1) read 1.375 against 1.19. ibn sat at 0.270 V against 0.393 V, and v2i's vx at 53.9 mV
against vk = 100.4 mV at code 10. With offsets on v2i, edac and bias alone the same seed found
code 13, with no effect on the spacing (0.89 ps).
Cause: the beta multiplier's mirror device Np2, a single device, drew -32 mV (3.2 sigma). ibn
fell by 123 mV, and v2i's op-amp tail, a single-device copy of ibn, starved the op-amp, which no
longer held vx at vk.
Fix: open. The bias core and the tail mirror need the averaging given to the line. In the third
sizing (doc/spacing.md) both are 16 single fins, and seed 1 then found code 10 with a low step
of 1.223.

## Static error against the lead stage's wire loads (wire-load bench)
Seen: at 1.0 GHz, x4, tt the static error moved from -2.550 ps to -4.629 ps (82 %) with the wire
loads of spice/dline.sp alone doubled, and to -0.986 ps (61 %) with those of dll.sp's nets other
than the taps alone doubled; with every wire load doubled it moved 13.4 % (doc/stretch.md,
section 2).
Cause: the static error read on tb0 carries dskew, tb0 - tb0r, the lead stage s0 with its tap
buffer against the replica s0r that feeds the phase detector. The wire on s0's complementary
output u0, and on the dummy tap buffer it drives, is in dline.sp, while the wire on the replica's
r0 and r0b is in dll.sp. Doubling one file's loads alone loads one side of the pair: dskew rose
from 2.91 to 3.89 ps (dline.sp) or fell to 1.12 ps (dll.sp), and the static error followed it.
The pair was also unequal at nominal loads: u0 drives s1 and a dummy tap buffer with its 1 fF
load, while r0b drove s1r alone.
Fix: a dummy tap buffer on r0b with the same 1 fF load (spice/dll.sp). The fit at tt (`tclsh
scripts/fit.tcl tt` on the working tree over 69de417) then read dskew 0.81 ps, against 2.91 ps.
The layout must still give u0 and r0b the same wire: 0.15 fF more on one side, with the rest of
its file, moved the static error by 1.6 to 2.1 ps.

## Spacing over its limit after the third sizing (spacing bench)
Seen: spacing_error_ps 15.93 at tt over the ten seeds (seed 4, with 15.16 at seed 8), against the
5 ps limit, with the starving positions as stacks of three minimum gates of 18 single fins and the
other groups written as single fins (doc/spacing.md). Single stages ran 9-11 ps off T/8, and the
bench gave 2.64 ps without mismatch.
Cause: the stage delay still follows the current of its starving stacks, which stay in moderate
inversion because vbn at code 15 must stay below about 0.465 V for v2i's vbp copy to
stay saturated. More area at that W/L adds drain charge at the switch end, and the line then runs
up to 8 % fast at codes 10-15 (14 % with four gates of 24 fins).
Fix: open. The breakdown points next at the switches, the 1-fin coupling switches first, and at
the tap buffers' inputs (2 single fins), whose larger gate load must come out of the tap
capacitors. Coupling sources of 48 draws instead of 12 did not help (seeds 4 and 8). The kit
allows no gate longer than 20 nm, so a lower gm/Id means longer stacks, and their charge moves the
band delays further. A stage whose starving stack keeps conducting between edges, or a trim of
each stage, may be needed for 5 ps.
It is not adopted: the netlists stay as they were.

## Sizing trials kept from the netlists' comments
These figures stood beside the devices they sized and were moved here.
- dstage switches: at ss_hot D(14 uA)/D(20 uA) was 1.26 with rvt 2-fin switches, 1.38 with rvt
  6 fins and 1.39 with lvt 4 fins (2 fF taps, against 1.43 for 1/Iline); 1.39 with 2.5 fF taps.
  The parasitic tap load, about 1.0 fF at tt, was read from the growth of the line delay between
  2 and 3 fF.
- dline bias lines: on the first cut (rvt 2-fin switches, 2 fF taps, tt, 1.2 GHz) the worst tap
  gap was 1.6, 0.6 and 0.2 ps off the mean with 1, 40 and 200 fF on each bias line; on the present
  cut at ff_cold 0.73 ps with 100 fF and 0.33 ps with 300 fF. The 300 fF loads v2i's diodes.
- outbuf: a last stage of 28 fins gave 22 ps edges at ss_hot.
- combiner: with Nrp at 2 fins the falling clk edge is within 1 ps of the rising one at tt (3 fins
  were tried).
- Line decks: a 4 ps step gives D within 0.4 ps of a 2 ps run; without the 2 ps breakpoints, 3
  and 4 ps runs stopped just after the edge; 8 and 16 ps steps moved codes 0-7 by at most 1.4 ps.
- Blocks bench: the line gain was 2.9-3.3 /V over the corners; one cycle of history gives the tap
  pattern within 0.05 ps of two cycles (tt, 40 % duty); the spacing pattern moved 0.04 ps between
  lock errors of -4 and +13 ps.

## The bias unit deck read a device that no longer existed
Seen: bench/unit/bias.sp saved and measured the start-up current of xb1.nsu1, a device of the
two-diode start-up branch, after the branch became the single diode Nsu.
Fix: the deck reads xb1.nsu (isu 10.9 pA once running at tt, `tclsh scripts/unit.tcl
bench/unit/bias.sp tt` on the working tree over 5be27de).

## The DRC figure counted the router's violations only (flow bench)
Seen: the first flow bench printed drc_violations = 0 while the kit's KLayout deck placed 38
markers on the same layout (flow/flow.tcl on the working tree over 0237921).
Cause: the figure read the detailed router's count, and the router does not check the deck's M1
notch, corner and via end-cap rules; 24 markers lie inside the kit's own cells and via masters.
Fix: drc_violations is the router's count plus every marker of the deck's report, printed by part
and by rule (39 on the run of doc/flow.md, 24 of them found in the kit's cells alone by
`tclsh flow/kit_drc.tcl`). Three attempts at the 15 in the top cell did not lower them
(doc/flow.md, section 5); logic_drc stands on the pending list.

## ref_lost as a clock: delay buffers and a removal path (flow bench)
Seen: with ref_lost a clock of its own, the clock tree put 34 delay buffers (1.4 ns) on the way
to hold_n (setup slack 0.84 ns), and hold then missed by 22.4 ps at the removal check from
ref_lost into sequence_sync[0].
Cause: the clock-tree step traced ref_lost through the hold_n gate and balanced it as a clock,
and the hold repair does not pad a path through a clock net.
Fix: CTS_ARGS names the clock nets (clk, ref_lost), and the path from ref_lost into the reset
synchroniser sequence_sync, whose release those two registers retime, is a false path like the
count's crossing (hold slack 0.0220 ns, setup 1.9648 ns).

## CHECK failed references at a band edge (logic bench)
Seen: with the bench's analog model at d8 = 930 ps and a 2.39 ns v2i pole, references of
1035.4-1037.2, 868.52-868.80 and 727.55-727.77 MHz raised search_failed, although both bands
beside each edge serve them.
Cause: CHECK repeated the trials of the code below the band and of the band, and failed unless
they read slow and fast. Each repeat follows a different code step, and at a band edge the part
of the step that v2i has not settled after 12 reference periods turns the reading (at 1036.0 MHz
the band's repeat reads about 931.3 ps against a 930.26 ps threshold, from the model's equations).
Fix: CHECK judges only code 0, which the search never tries, and ignores its repeats of codes
that the search decided. Its trials and timing are unchanged. All nine band-edge references of
the logic bench lock.

## Off-by-one counts passed the logic bench
Seen: the sequencer with LOCK_SAMPLES 14 or 13, LOSS_COUNT 7 or DROP_BIT 4 passed the logic bench
with no failure.
Cause: the bench's cases held the loop in or out of the window for long stretches, so a count
one short or a quarter of its length gave the same outcome.
Fix: cases at exactly 15 and 16 samples in window, 31 and 32 net samples out of window in lock,
and seven and eight reference stops, with the samples forced once a logic cycle. Each slip is a
patch in tests/slips that tests/test_logic.tcl applies to a copy; each fails the bench.

## Settled by its own mean on a slow tail (loop bench)
Seen: at ss_hot the whole transistor loop from the lag, run for 44 cycles, undershot to -4.23 ps
at cycle 29 and still rose 0.14 ps a cycle at cycle 42; the mean of its last 16 cycles read
-3.09 ps as the static error, against -1.25 ps from a run near lock.
Cause: the settling test only asked that the errors stay within 2 ps of the mean of the final
window, which a slow tail meets around its own mean.
Fix: the run also counts as settled only when the errors change by no more than 1 ps (a quarter
of the static error's limit) across the final window of 12 cycles (least-squares slope times 12),
and is otherwise run again, longer. The run is sized from the fitted model's settling count with
six cycles to spare. A first limit of 0.5 ps made the clean-clone CI run of 6ce1d30 run ss_hot and
ss_cold again (drifts of 0.88 and -0.64 ps over 12 cycles, tails of under 0.1 ps a cycle), which
took the sign-off past its 240 CPU-minutes.

## Jitter budget's loop had no one-cycle delay and no v2i pole
Seen: rj_ps 1.23-2.05 ps across the corners; the closed loop H = beta/(1 - (1 - beta) z^-1) gave
|1 - H| = 2(1 - beta)/(2 - beta) at fref/2, below 1.
Cause: a correction decided on one comparison first reaches the next edge, and the line follows
vc through the v2i pole tv2i (1.3-3.2 ns). The budget had neither, so the rail noise above the
bandwidth came out low.
Fix: the loop as a sampled system with the delay and the discrete pole exp(-T/tv2i) from the fit,
checked against an edge-by-edge run of the loop. rj_ps at tt rose from 1.67 to 2.66 ps (1.72-3.38
ps across the corners on the stored fits, `tclsh scripts/noise.tcl CORNER`).

## Spacing and blocks benches: band by D against a constant 35 ps
Seen: both benches chose the band at 1.2 GHz as the smallest code with D = tb8 - tb0 < T - 35 ps,
band 9 for the nominal line at tt, where the search replayed on transistors picks band 10 (and 11
at ss_cold, where the search picks 12).
Cause: lockdet compares tb8 with tb0r, and in the search refbuf feeds the line from the pattern
retimed by its latch, which puts tb0 19 ps after tb0r (0.8 ps with the reference). The early
window edge is 38.38 ps at tt, not 35 ps.
Fix: both benches measure the early edge at the corner (nbm::fit_lockwindow) and decide on
L = tb8 - tb0r from a one-edge deck fed from the pattern. Within half the window sweep's step
(2 ps) of T - tau both bands are measured and the worse kept. The fit's own search still decides
on D (pending, search_band_pattern).

## Sign-off over its cost budget (clean-clone CI run of 6ce1d30)
Seen: the sign-off's benches and faults summed to about 306 CPU-minutes against 240, and its
checks ran past 45 minutes.
Cause: the loop bench's first limit on the drift across its final window (0.5 ps over 12 cycles)
ran ss_hot and ss_cold again at 78 and 55 cycles (2642 s and 1975 s); the whole transistor loop at
every corner and the spacing bench in the sign-off added about 60 CPU-minutes beside it.
Fix: the drift limit is a quarter of the static error's limit (1 ps) and the run is sized with
five cycles to spare; the line bench's fine range (D(vc) of every band, kappa, headroom), which no
row reads, runs in make fine; the model bench's cold starts run in x4 only (x2 repeated them to
the cycle) and one band-edge point a boundary; the reference monitor's resistor slip left the
sign-off, which keeps the specification's four faults (two in circuits, one of them moving a
model row, one in the logic and one in the layout). Its last run caught it at tt
(blocks_refmon_false, 226 s).

## Whole-dll decks 1.4 times slower with drawable devices (tt)
Seen: with every device at l=20n, long devices as stacks of two and junction areas on every
device, the line bench took 60 s where it took 37 s, and the loop bench's run from the lag 10.3 s
a cycle where it took 7.5 s (both at tt, two ngspice runs at a time, outside the sign-off). The
stacks alone gave 51 s, so about two thirds of it is device count and one third junctions.
Cause: the matrix load (BSIM-CMG evaluation) is 95 % of the run time, and the netlist grew from
about 700 to 900 devices; the time points per cycle did not change.
Fix: the whole-dll decks run at a 4 ps maximum step instead of 2 ps. On the first nine cycles
from the lag the phase errors moved by at most 0.05 ps at tt, 0.06 ps at ss_hot and 0.27 ps at
ff_cold (limits: static error 4 ps, drift 1 ps), for 38 % less time. The search's fit in the
loop bench takes the v2i pole at its own band, which is the band it compares, and the pump's
trim fault is caught by a pump bench of 15 s instead of the model bench.

## Operating point lost at ss_cold and ff_cold with junction areas
Seen: whole-dll decks failed their operating point: dynamic and true gmin stepping and source
stepping all failed, first at ss_cold with a singular matrix at the inner nodes of MOS
capacitors (refmon's Ncm, then the dummy tap buffers' gate loads), then in the fit's band run
at some codes at ss_cold and ff_cold; without junction areas gmin stepping converged. ngspice's
operating point by a 20 ns transient (optran) found a point, but one from which the fit's line
edges at ff_cold and ss_cold missed their windows, so it was not kept.
Cause: a device with every terminal on vss leaves its inner drain node without conductance once
its junctions carry areas, and at -40 C nothing else holds it. Past that, gmin stepping sits on
a knife edge that the sparse solver's pivoting decides: at ss_cold the fit's band run converged
with KLU and not with the default solver, and at ff_cold, code 8, the other way round.
Fix: the gate loads of the dummy tap buffers and of the logic's inputs are inverters whose
outputs sit on their own drains; the whole-dll and fit decks use KLU; and a run whose source
stepping failed is made once more with the other solver (nbm::finish), before the retry with a
larger rshunt.
At ss_cold some operating points still failed with both solvers and with the larger rshunt
(the line bench's code 1, the fit's code 15, on 53931ac), and a mismatch deck of the spacing
bench failed at tt. In each, ngspice's own homotopies (gmin and source stepping, then its
transient operating point) ended on NaN node voltages, while the same deck at 25 C (125 C for
the mismatch deck) converged at once.
Fix: the operating point is carried in temperature (nbm::continuation). Below 0 C every deck
first runs a dc sweep of the temperature from 25 C to its own in steps of 5 C, and wrnodev's node
voltages at the end become the deck's nodesets; elsewhere a deck whose operating point fails is
retried that way from 125 C. A deck that changes parameters between analyses (alterparam, then
reset) gets a sweep for each state and nodesets that pick their value by the state's
parameters. The solver switch and the larger rshunt are dropped. On the working tree over
b7e66f8 the line's code 1 deck at ss_cold converges in 2.7 s of sweep plus its own run (it failed
after 87 s before), the fit's vc-step deck with four states at ss_cold converges in every state,
and the tt mismatch deck of seed 1 converges from 125 C. The pump's and the jitter budget's
band tables were one deck of sixteen sweeps, in which some sweeps' first points failed at the
cold corners; they are now one deck a sweep, whose vc source stands at the sweep's first point.
A dc sweep of vc at -40 C still failed between neighbouring points that each converged alone
(codes 0, 6 and 12 at ss_cold, 7 at ff_cold, with 20 mV and with 5 mV steps), so the jitter
budget's band decks sweep the temperature from 25 C to the corner's inside each vc point and
keep the corner's rows (378 points, about 1 s a code).

## Combiner's reset pulse too short for xb with junctions
Seen: with the delay chain's inverters as stacks the set and reset pulses grew from 36 to 57 ps
at tt; with the last two inverters at minimum length (35 ps) clk_out never rose in the unit
bench at tt, because xb reached only 0.36 V in a reset pulse.
Cause: xb joins sixteen stack drains, whose junctions about double its load, and the pmos reset
pair must lift it within the pulse.
Fix: the reset pair is one fin wider (3 and 4 fins), and the chain keeps two-gate stacks in its
first inverter and in the second's nmos: 36.4-37.1 ps at tt, 51.9-52.9 at ss_hot, 44.5-45.3 at
ss_cold and 26.2-26.8 at ff_cold, with 42 clk_out rises at 1200 and 600 MHz at each (combiner
unit bench, `tclsh scripts/unit.tcl bench/unit/combiner.sp CORNER`).

## v2i's op-amp out of saturation at 125 C
Seen: at ss_hot, code 8, vx sat 24 % under vk (50.5 mV for 66.2 mV), ff_hot 16-22 % low; the
DAC's low steps at ss_hot read 1.10-1.15 instead of 1.2, and Icp/Iline ran 1.05 to 0.76 over
the codes.
Cause: the op-amp drove an nmos follower whose source was vx, so its output sat a Vgs above vx,
under the pmos input pair's source, and at 125 C the pair ran out of drain room. The pump's copy
of Iline had no cascode, so its drain voltage differed from its twin's by code.
Fix: a current-mirror OTA whose output drives a pmos output device into Rvi (Miller-compensated
with 100 fF and 10 kohm), the Ic copies on the same gate; the pump's copy repeats the line
current's own mirror chain into an input diode that is the twin of the line's bias diode. On the
v2i unit bench with the line's load, the worst |vx - vk| is 1.09 mV at tt, 2.07 mV at ss_hot,
0.78 mV at ss_cold, 2.08 mV at ff_hot and 0.83 mV at ff_cold (0.6-2.6 % of vk, against an offset
budget of 3.8 mV at 3 sigma), the Ic steps 1.184-1.201, and Icp/Iline 1.0000-1.0001 at every
code (`tclsh scripts/unit.tcl bench/unit/v2i.sp CORNER`, the deck of ead9952 on fb93efa's
netlist).

## v2i unit bench did not converge below 75 C
Seen: the v2i unit bench's code sweep (a dc sweep of the band code in quarter codes) failed at
ss_cold and ff_cold between neighbouring points, and on the present netlist at tt too ("trouble
with node vdd" at code 6.75); at ff_cold code 2's vc sweep failed at 0.2 V even carried in 2.5 C
steps.
Cause: with junction areas on every device the stacks' inner nodes have next to no conductance
in the weakly biased v2i and ladder, so a point does not converge from its neighbour.
Fix: below 75 C every point of each sweep and each operating point is carried to the deck's
temperature by an inner dc sweep of the temperature (from 25 C below 0 C, from 125 C above), the
settling transient starts from nodesets of that carried point, and the deck carries rshunt = 1 nS
as the whole-dll decks do (0.1 % on code 2's line current at ss_cold). Every figure is printed at
the five corners.

## Bias start-up at ss_cold
Seen: with junction areas the beta multiplier took 17.1 ns after a 1 ns supply ramp to reach
5 % of its running current at ss_cold (limit 16.7 ns); 0.24-2.72 ns at the other corners.
Cause: while the core is off ibp sits a pmos threshold under the supply, so the rvt start-up
diode from ibp to ibn sees about 0.27 V, under its own threshold at -40 C, and only its
subthreshold current charges the core's gates and junctions.
Fix: the start-up diode is lvt: 6.7 ns at ss_cold, 0.14-1.23 ns elsewhere, and its leakage moves
the running current by 0.24 % at ff_hot (bias deck of the blocks bench at five corners, run
by hand from /tmp on the working tree over b7e66f8).

## Reference monitor late at ss_cold
Seen: ref_lost rose 6.03 ns after the last reference edge at ss_cold (limit 3-6 ns), 3.94 ns at
ff_hot.
Cause: the time-out spreads 1.53x over the corners and sat high in its 2x window; ss_cold,
first run with junction areas here, came out last.
Fix: Rt from 680 to 600 kohm: 5.38 ns at ss_cold and 3.49 ns at ff_hot (refmon unit bench,
`tclsh scripts/unit.tcl bench/unit/refmon.sp CORNER`). The unit bench's rshunt is 1 nS as in
every other deck; at 1 pS its operating point at ss_cold failed even from 25 C.

## clk_out's rise and fall apart on the drawable netlist
Seen: clk_out's shortest high or low time fell to 44.0-46.0 % of the x4 period (limit 45) and
41.7-45.1 % in the start and mode-switch run, against 50.1-51.6 % on the earlier netlist, and
the spacing of its eight x4 edges at 40 and 60 % reference duty read 5.0-6.6 ps (limit 0.8):
the edge deviations alternated by about 5 ps between rises and falls (clean-clone CI run of
9da1937, all five corners).
Cause: in each combiner slice the set edge passes one inverter more (pn to p) than the reset
edge, which pn drove directly. Timed stage by stage on the fit's outpath deck at tt, the two
edges take the same 12 ps through the NAND and 20 ps at xb, and the set's inverter (6.9 ps) and
clk's slower rise (2.2 ps) make the set 9.8 ps late (8.5-12.4 ps at the five corners). A set
and a reset edge must differ in parity, so no arrangement of inverters alone balances them.
Tried first: a weaker reset pair (xb no longer reached the inverter's threshold in the pulse at
tt), a skewed output inverter (the pmos/nmos ratio moves over temperature: -1.6 to +2.8 ps), and
the reset gated by pr = not p with all slices alike (within 1.3 ps at five corners, but in the
start run the first set of each slice came 4-6 ps late at ss_cold: pr pulsed in the set slices
too and joined their reset node r, charged high while the output was off, to xb during the set,
so clk_out's shortest high time read 44.7 %). Swapping the stack order, enable at xb, left xb at
0.41 V in the set pulse, because the pulse then also had to discharge the stack node.
Fix: the reset pmos is gated by pr = not (p and re), which pulses only in slices whose reset is
enabled, and clk's inverter has a 4-fin pmos and a 3-fin lvt nmos. tb0 to clk_out rising minus tb1
to clk_out falling is +0.64 (tt), -0.69 (ss_hot), +1.92 (ss_cold), +0.63 (ff_hot) and +1.20 ps
(ff_cold) on the fit's outpath deck. The blocks bench gives clk_out duty 48.89-50.35 % and
46.75-48.96 % as the shortest high or low time of the start and mode-switch run (`tclsh
scripts/blocks.tcl CORNER` at five corners on the working tree over 81e456b); the duty spacing
reads 0.44 ps at ss_hot and 0.81-1.45 ps at the other four, over 0.8 ps.

## Error lines in a run's log passed unseen
Seen: a v2i unit deck whose log held "Error:" lines from a failed sweep was taken as run, where
another pattern of the same log did not also match.
Cause: nbm::finish (scripts/lib.tcl) matched such lines with `^\s*(Error|ERROR|Fatal)\b`, and in
a Tcl regular expression \b is a backspace, not a word boundary.
Fix: \y, the word boundary. tests/test_lib.tcl feeds nbm::finish a log with each of the three
words at a line's start (each fails) and one with the word inside a line (it passes); with \b the
three fail cases pass.
The first clean-clone CI run with \y (f3b8397) then failed the loop bench at tt, ss_hot and
ff_hot: after an aborted transient ngspice also prints "Error: incomplete or empty netlist", the
bare Error pattern came first in the list, and so the message no longer named "Timestep too
small", on which nbm::fit_finish reruns a whole-dll deck at half its step. The specific causes
now come before the bare Error line, and a test feeds nbm::finish such an aborted log. Every log
with an Error line in the clean-clone CI runs of 9545dfd and f3b8397 and in the make targets'
run folders is such an aborted run, and gives that message.


## Spacing over its limit: the fourth attempt, 25 copies (spacing bench)
Seen: spacing_error_ps 19.121 at tt (seed 8) on the present netlist. With offsets on one group
at a time (seeds 8, 10 and 2; `tclsh scripts/spacing.tcl tt -only GROUP -seeds "8 10 2"` on the
working tree over 4ac171b), the starving devices gave 10.90, 6.58 and 12.92 ps, the switches
3.18, 2.10 and 5.65 ps, the tap buffers 6.31, 4.58 and 4.19 ps, the combiner and output buffer
1.22, 4.44 and 5.89 ps, v2i, edac and bias 2.09, 2.06 and 1.76 ps, the reference buffer, pump
and driver 2.38, 2.66 and 1.29 ps, each over 2.020 ps without mismatch. The loop drew 0.405 mW
at tt, 1.0 GHz: line 112 uA, pump 163 uA, v2i 129 uA, output buffer 86 uA, combiner 29 uA, tap
buffers 17 uA, the rest 42 uA.
Tried: the line, its replica, the tap buffers and the combiner as 25 copies (m=25 on every
device, 25x the tap and decoupling capacitors), the reference buffer's splitters tapered into
the larger s0 input, and v2i's vbn and vbp from diodes of 25 copies behind a one-copy diode
(vbn0 into vbp 1:25, vbp into vbn 1:1). Over seeds 8, 10 and 2 it gave 3.78, 1.72 and 2.86 ps,
and 1.165 ps without mismatch once clk_out's edges were rebalanced. On the way: the pulse
generator's width shrank from 37 to 24 ps, because its 0.15 fF wires no longer weighed against
the devices, and clk_out stopped (mended with 3.6 fF on each of its delay nodes); clk_out's
falls came 2.2-3.1 ps early (mended with a 5-fin output pmos and a 3-fin pr holding pmos: +0.24
to +0.75 ps at tt and ff_cold, -1.55 ps at ss_hot); the operating point failed at ff_cold
until the combiner's static gates were 5 copies; and a line deck at ss_cold failed at 25 C itself
(mended for every deck, see below).
Not adopted, for three causes. The spacing bench's running deck of seed 1 found no operating
point at tt: gmin stepping, source stepping and ngspice's transient operating point all failed,
with nodesets from the same deck without offsets too, while the deck without offsets converged
at once, and taking the offsets off any one group did not help. v2i's two new 1:25 mirrors
leave saturation at the high codes (at tt, code 15, vbp sits 0.175 V above ground, and the nmos
line gets 23 % less current than v2i's diode), so Icp/Iline read 0.92-1.48 against 1.0000 and
the top band steps fell to 1.06-1.15 (the v2i unit deck adapted to the 25 copies, five corners).
And the area estimate grew to 3264 um2 (stretch 2500), 1165 um2 of it the 17.5 pF of ideal
capacitors. Next: the 25-copy diode fed straight from v2i (Npi and Npn at 25x, one mirror as
before) and an operating point for the mismatch decks. The netlists stay as they were.

## A cold deck's operating point failed at 25 C (fit, ss_cold)
Seen: in the fourth spacing attempt the fit's code-10 deck at ss_cold failed: its temperature
sweep from 25 C failed at its first point (a singular matrix at a line switch's thermal node),
so the deck had no nodesets and its own operating point failed too.
Cause: nbm::finish carried a failed deck only when it had not been carried before, and every
deck below 0 C is carried from 25 C when it starts.
Fix: nbm::retry_from (scripts/lib.tcl) carries a cold deck whose carry from 25 C failed once
more from 125 C; the code-10 deck then converged (2.9 s of sweep). tests/test_lib.tcl checks
that a failed deck carried from 25 C is carried from 125 C, and one carried from 125 C is not
carried again.

## The highest bandwidth set by one trim entry (model bench, ff_cold)
Seen: bandwidth_high 65.64 MHz at ff_cold (limit 60) in band 8 at 1.2 GHz with trim 2.
Cause: the trim table is indexed by band, and band 8 serves 1.2 GHz at ff_cold, the highest
loop gain of any corner.
Fix: code 8 takes trim 1 (rtl/dll_ctrl.sv, and the logic bench's table). The model bench at five
corners on the working tree over 4ac171b gives 54.88 MHz at ff_cold and 36.24-56.56 MHz as the
highest elsewhere; the lowest bandwidths are unchanged (16.33 MHz at ss_cold). The loop bench at
tt, whose 1.0 GHz band is 8, then settles in 29 cycles with 1.300 ps of static error, -41.08
dBc of spur, 0.3895 mW and a model error of 10.80 % (27 cycles, 0.756 ps, -42.45 dBc, 11.92 %
with trim 2).

## Operating point of the whole dll at 32 copies (fifth spacing attempt)
Seen: with the line, its replica, the tap buffers and the combiner at 32 copies, every whole-dll
deck at tt failed its operating point: dynamic and true gmin stepping, source stepping and the
transient operating point all failed, with every node NaN, where one copy converged by gmin
stepping in 5 s. Carried from 125 C the line bench ran, in 477 s against 142 s, but the spacing
bench's running deck and the loop bench's deck still failed.
Cause: the failure needs the line and its tap buffers both at 32 copies, and is not bound to m
(the tap buffer written with nfin=64 failed the same). The solver's node-voltage tolerance of
1 uV is what it does not meet: at 10 uV the line deck converged, but the whole dll still needed
the slow gmin stepping first, and with every block at 100 uV source stepping converges.
Fix: every transistor deck runs with vntol 100 uV and gminsteps 0 (source stepping at once):
the line deck's operating point takes 247 iterations, the spacing bench's running deck 361 and
the loop bench's deck 175, against 1145 for one copy by gmin stepping; reltol alone allows 350 uV
at mid-supply. A deck that still fails gets gmin stepping back, then a carry in temperature from
125 C (25 C above 75 C) in steps of up to 55 C, and at a corner other than tt the nodesets of its
own operating point with the typical models at 25 C: a line deck at ff_cold failed at 125 C and at
-40 C with every method and converged from the typical nodesets in 11 iterations, while at
ss_cold the line deck converges from 125 C (228 iterations) and not from the typical nodesets.
Decks below 0 C are carried from 125 C before they run. A temperature sweep in 5 C steps of a
combiner deck took 75 s against 2 s in 50 C steps, and a single step of 165 C 124 s against 8 s in
three (line and blocks benches at five corners, loop bench at ss_hot and ff_hot, on the working
tree over bc2f114). These settings belong to the attempt (commit a0f5d25) and were taken back
with it.

## A mismatch deck without an operating point at 32 copies (seed 5)
Seen: the running deck of seed 5 failed its operating point at tt with every method of the
solver and on every carry in temperature from 125 C (the carry stops at 60 C), while the deck
without offsets converges at once (fifth and sixth spacing attempts).
Cause: the deck has one operating point, and the solver does not reach it. A supply ramped from
0 V in 3 ns with every logic input on the supply (30 ns of transient from zero), and dc sweeps of
the supply up and down, end in the state the grown offsets below reach. Every driven or latched
node agrees (v2i's vgp 0.3906 against 0.3903 V), while 62 leakage-held nodes (refbuf's search
retiming, the disabled slices, the dummy flops) still drift at 30 ns. Newton from the ramp's end
lands within 0.86 mV of the run's first point, and the running deck from there matches its edges
within 0.011 ps. Source stepping stops at 88 mV of supply, where refbuf's
cross-coupled splitters (lin, linb) and the 32-copy line behind them flip within 0.25 mV of
supply once ck1 overtakes ck, at 78 mV with seed 5's offsets against 63 mV without. Zeroing the
4.06 mV offset of refbuf's Ni2n alone lets it through. The carry from 125 C fails on the
combiner's dummy flops, whose undriven qb nodes fall through their inverters' threshold on the
way down. The combiner's output keeper (xb, clk) has two dc states with the taps static; the
ramp, the sweeps and the grown path all take the same one.
Fix: such a deck takes its operating point from its own offsets grown in steps: the deck with no
offsets, then with a quarter, a half and three quarters of each, each step's operating point the
next one's nodesets (scripts/spacinglib.tcl of the 32-copy attempts). Seed 5's deck then
converges, the four steps in 10 s (runs in a copy of seed 5's decks on the netlist of c5416b2).
The one-copy netlist needs no such path, so it is not in the present scripts.

## A fast path onto vbn and vbp that moved the band (fifth spacing attempt, ss_cold)
Seen: with a second diode and a second copy of the line current switched onto each bias pair
while run is low (the search), the search's one-edge delay at code 12, ss_cold, read 743.5 ps
against 653.4 ps with run high (14 %), and the blocks bench's lock at 1.2 GHz missed by 116 ps.
Cause: the switches sat in the drains of the extra diode and of the extra current copy. At
ss_cold vbn sits at 0.45 V, so an nmos switch there has 0.21 V of drive, and vbp at 0.2 V is too
low for a pmos switch; the extra copy then also lost its headroom. With transmission gates the
difference was still 4.7 % (684.0 ps).
Fix: none yet; the fast path is taken out, so the search reads the line as it runs. The code
settling at ss_hot stays open (signoff/pending).

## clk_out's shortest half at ss_hot with the combiner at 32 copies (fifth spacing attempt)
Seen: blocks_clk_half read 44.68 % at ss_hot (limit 45; 45.94 % with one copy), with the
pulse widths 52.5 and 53.35 ps against 54.68 and 55.41 ps.
Cause: each tap net kept 1 fF of wire while the tap buffers and the combiner grew 32 times, so
each tap buffer copy drove a third of its load and the combiner's edges came sharper than those
it was balanced for.
Fix: the 32 copies are 32 columns side by side, so every net of theirs carries 32 copies' wire,
the taps' and bias lines' 32 fF as well as the local nets' 4.8 fF. The combiner then times as one
copy did: pulse widths 54.67 and 55.40 ps and blocks_clk_half 45.26 % at ss_hot.
The attempt was later taken back (the last note of this file).

## v2i slower than the search's wait with the 32-copy load (fifth spacing attempt)
Seen: with the 32-copy diodes and their load, v2i's op-amp (a 5 uA tail, vgp carrying about nine
times its former gate load) took 29-33 ns to settle vx after a code step at ss_hot, and the
fitted v2i pole grew from 1.5-3 ns to 4.0-6.0 ns (loop bench at four corners). A second attempt
at a fast path, with a 40 uA tail and 8x mirrors, 600 fF on vgp with 40 fF and 20 kohm of Miller
compensation, and the second copies switched at their gates, settled every step of the 600 MHz
search to 1 % within 14.9 ns at ss_hot (7.8 ns at tt, 8.7 ns at ff_hot) with Icp/Iline within
0.6 % (v2i unit bench rewritten for 32 copies, on a working tree over ce79e30).
Cause: the op-amp was sized for one copy's load; in the second attempt the gate-switched copies
left nodes between two off devices.
Fix: none adopted. The second attempt found no operating point at ss_cold and ff_cold (its carry
from 125 C stopped at 10 C and 0 C) and overshot 12 % at code 15 with run high at tt and ff_hot,
so the netlist keeps the first v2i and the settling stays open (signoff/pending). That attempt
also read the pmos side's line current 12-18 % under Iline at code 15, ss_hot, where vbp falls to
0.16 V and Nnp nears triode; it is not traced further.

## Cold start at ss_hot at 32 copies: the fifth spacing attempt taken back (model bench)
Seen: on the netlist of 32 columns (commit a0f5d25) the model's cold start at 1163.65 MHz,
ss_hot, took band 10 where the fit's band rule gives 11 (cold_start 1 at ss_hot; model bench at
that corner), as in the clean-clone CI run of 30f1cfa, when the line's end stages sat behind bias
RCs. With v2i's op-amp at a 40 uA tail, its mirrors 8 times as wide and 600 fF on vgp with 40 fF
and 20 kohm of Miller compensation (commit f2e2dc8) the model took band 10 for 1160.50 MHz.
Cause: the fitted v2i pole, which the model applies to the search's code steps as well, grew from
1.5-3 ns to 4.0-6.0 ns (loop and model benches at tt, ss_hot, ss_cold and ff_hot), so the search
reads the line 1.7 time constants after a code at ss_hot. The fit takes the pole from a step of
vc, whose path runs through the pair current's node ps, and ps now mirrors 1:48 into the 32-copy
and end diodes, about 30 times the gate load of one copy. The faster op-amp left it at 4.0-4.9 ns.
Fix: none in this session. The netlist, the benches' 32-copy loads and the solver settings of the
attempt (commits a0f5d25 and f2e2dc8) are taken back, so that cold_start, met before, holds.
What the next attempt needs: the pair current's node ps driven at the 32-copy diodes' density
(the fine current's tails and pairs scaled with their gate load on vc kept in the loop's gain, or
a buffered copy onto the diodes), and a model that fits the code step's pole apart from the vc
step's.

## A slow tail on the fine current at 32 copies (sixth spacing attempt)
Seen: with the fine current's tails, pairs and sum diode at the 32-copy density (ps as dense as
vbn), the fitted v2i pole at ss_hot read 8.68 ns, longer than the fifth attempt's 4.0-6.0 ns. After
a 100 mV step of vc, ps moved 14 mV within 1 ns and then crept a further 12 mV over 30 ns, with vbn
and vbp (whole-dll pole deck of the model bench at ss_hot, code 7, nodes saved).
Cause: the pairs' reference ladder r1..r4 (400 kohm) now carried the gates of 32 times as many
reference devices. The step of the common sources coupled through their gate capacitance into r1
(-62 mV), which recovered with the ladder's time constant of some 20 ns.
Fix: the ladder at 56 uA, its resistors divided by 32 (ratios kept). r1 recovers within 2 ns, ps
within 4 ns, and the fitted pole at ss_hot is 3.72 ns, as with one copy (3.72 ns in the stored fit
of ead9952); the model's cold start at ss_hot then picks band 11 for 1160 and 1200 MHz (commit
d48bf46, taken back with the attempt, the last note of this file).

## The jitter line deck at ss_hot: time step too small on vc's branch (sixth spacing attempt)
Seen: the jitter budget's line deck stopped at its first time point at ss_hot ("Timestep too
small", trouble with vvc#branch), with method trap or gear and with or without gmin stepping.
Cause: vc now drives 8192 pair gates, and at the default abstol of 1 pA Newton does not
converge on their summed gate current in vc's source.
Fix: abstol 0.1 nA in the jitter line and band decks, as in every other deck of the line. The
line deck then runs in 14 s (commit 1068667, taken back with the attempt).

## Half the bias decoupling: the lowest bandwidth under its limit (sixth spacing attempt, ss_hot)
Seen: with vbn and vbp decoupled by 150 fF a copy instead of 300 fF (4.8 pF each, 2.4 pF on the
end pair), the fitted v2i pole at ss_hot fell from 3.72 to 1.88 ns and bandwidth_low read 14.05 MHz
at 611 MHz (limit 15; model bench at ss_hot on a working tree over d48bf46). The code steps then
settled within 15.9 ns and blocks_duty_spacing read 0.525 and 0.535 ps at ff_cold and ff_hot.
Cause: at the lowest references the loop's first-order bandwidth is 10.8-12.3 MHz, and the
step-response bandwidth above it comes from the peaking of the v2i pole. A shorter pole lowers it.
Fix: the decoupling stays at 300 fF a copy. vbp and vbpe are mirrored from vbf, a quarter-density
copy of the line current without decoupling, so that they settle alongside vbn rather than behind
it. The fitted pole at ss_hot is then 2.56 ns and bandwidth_low 16.24 MHz (model bench at ss_hot,
commit 2ab0781, taken back with the attempt).

## Operating points of the 32-copy band chain below 0 C (sixth spacing attempt)
Seen: in the sign-off run of 2ab0781 (the 32-copy netlist with ps at the line's density, the
56 uA pair ladder and vbf) the pump tables of the fit failed at ss_cold and ff_cold ("Timestep
too small", trouble with vhi, at the sweep's first point), so the loop, model and pump benches
gave no figure at either cold corner. 24 of the 36 rows passed; the others were those benches'
rows and logic_drc.
Cause: the form of the fine pairs, not the circuit. Each 32-copy version of v2i tried (ps at the
line's density, with and without vbf, with either pair ladder) failed some of the 64 pump decks of
those two corners within 60 s of the retry ladder, while the one-copy v2i converges at both (run
L), and a failing deck failed the same way in three runs. On one such deck (ss_cold, trim 2, up)
the carry from 125 C still failed with the sum diode, or the tails and their reference, at their
one-copy sizes, and passed in 1 s with the pair devices Nna and Nnb at m=32 instead of m=1024.
Written as nfin=64 m=32, the same fins at the same current density, the pairs let all 64 decks
converge on that first carry (copies of the sign-off run's decks of 2ab0781, junction areas left
at the two-fin values).
Fix: none adopted. Tried on copies of the decks: a supply ramp from 0 V (2 ns, then 60 ns of
transient from zero) as the deck's start, which converged 8 of 11 decks at once, and with the
carries after it 4 of 4 in 2-107 s; the solver without KLU, which converged all 11 decks it ran,
in 2-108 s; a 1 Mohm keeper on ps and sweeps started at 0.10 or 0.65 V (one deck, from scratch,
failed); the pair ladder at 1/8 and 1/16 of its one-copy resistance (two decks converged, the
next stalled). At 16 decks a bench and corner, the slow ones put 10 minutes or more on each cold
fit. The ramp start and a ramp rung at the end of the retry ladder are in commit c952dbf, taken
back with the attempt. In the seventh attempt (commit f0de6d9) Nna1-4 and Nnb1-4 are 32 gates of
64 fins each, with junction areas for 64 fins (1728 nm of active, 17 nm of shared diffusion a
side, one 25 nm end in a row of 32): the pump bench then ran at ss_cold in 16 s and at ff_cold in
13 s with no deck retried, seed 5's spacing deck found its operating point at the first run, and
the sign-off run's cold fits retried four decks a corner at most, each converging on the ladder.
That attempt was taken back for the loop (the note below).

## The sixth spacing attempt taken back: cold corners and the CPU budget
Seen: the 32-copy netlist of commit 2ab0781 met spacing_error (3.259 ps over ten seeds),
blocks_duty_spacing (0.458 ps at most, five corners), power (5.67 mW), the band and blocks rows and
the tt and hot loop and model rows in one sign-off run (doc/spacing.md section 11), but gave no
figure at ss_cold and ff_cold (the note above). Its loop bench took 2153, 1132 and 994 s at tt,
ss_hot and ff_hot, and at tt the first 36-cycle run was rerun with 57 cycles, because the model,
whose settling sets the first length, settled in 19 cycles where the transistors took 35. The
benches that ran summed to 10023 s; with the fifth attempt's cold loop runs (1152 and 2171 s)
and the cold model and pump runs taken as the hot ones, the sum would be about 242 CPU-minutes,
over the 240 of the sign-off. The run's checks took 43.6 minutes of the 45, without the cold
loop runs.
Fix: the netlist, benches and scripts are those of 277a5ba (one copy) again. What the next
attempt needs: operating points of the 32-copy band chain below 0 C, and a loop bench whose first
run is long enough for the transistors (or the CPU a cold corner costs found elsewhere).

## The seventh spacing attempt taken back: vc's capacitance and a slow settling at ff_cold
Seen: the sign-off run on the working tree of be64151 (the sixth attempt's netlist with the fine
pairs as 32 gates of 64 fins, the loop bench's first run at twice the model's settling, fits of
that netlist) ended SIGNOFF FAIL with 33 of 38 items: spacing_error 3.236 ps and
blocks_duty_spacing 0.183-0.446 ps were met, and the benches summed to 187.6 CPU-minutes with
the checks at 29.4 minutes and the faults at 6.5; model_tracks read 21.74 (tt), 25.87 (ss_hot),
21.97 (ss_cold), 29.71 (ff_hot) and 30.20 % (ff_cold) against 20, and static_error 4.045 ps at
ff_cold against 4 (2.807 ps at tt). From the 90 degree lag the transistors' vc rose 6.5 mV in the
first cycle where the model's rose 10.1 mV, and they settled in 31-35 cycles against the model's
18-31.
Cause: vc carries the fine pairs' gates. At 32 copies Nna1-4 hold 8192 gate fins on vc; a 0.1 V
step of vc at tt draws 90.7 fC, 907 fF in all beside the 700 fF loop capacitor, while the model
and make margin take Cloop alone, so the transistor loop's gain is about 0.77 of the model's (at
one copy the pairs hold 256 fins). The line's response to the step is one pole (2.14 ns fitted;
within 0.3 % of the final delay 10.7 ns after the step over 40 ns at tt), and vc's leakage with
up and down off is 2.4 nA at tt and ff_cold, most of it the solver's 1 nS shunt, so neither
explains the rest. At ff_cold the run ended still drifting (-0.522 ps over the last 12 cycles,
under the bench's 1 ps), and its tb8 - tb0r was 4.595 ps against the fit's 1.308 ps of phase
detector and pump offset, tb0 - tb0r 0.550 ps. Two 30-cycle runs started at the lock vc (0.3454
V) from the lag run's other node voltages saw vc creep up 0.6 mV over 20 cycles and tb8 - tb0r
fall from 4.6 ps to 1.7-2.1 ps (Cloop 500 fF) and 3.0-3.1 ps (a 1 pF capacitor on the pump's
icp); a slow mode of the 32-copy chain below 0 C, not traced to a node.
Fix: the netlist, benches, scripts and fits are those of 2475b61 (one copy) again (commit
69784f2). Tried on a copy at tt: Cloop at 500 fF, so that vc carries about 700 fF with the pairs,
brought the first 22 cycles of the transistor loop from the lag within 11.96 % of the model, in
the loop bench's measure (28.9 ps at edge 7, the model with Cloop alone). What the next attempt needs: vc's capacitance beside Cloop
measured in the fit (the charge of the pole deck's vc step) and carried by the model, make
margin and the jitter budget, Cloop sized so that vc carries 700 fF, and the slow mode at ff_cold
found, or the loop bench's window long enough that the static error is read settled. The make
ripple run of the seventh attempt's netlist gave 12.693 ps peak to peak (1795 s), against 12.466
ps on the present one (band 8, trim 1, `make ripple` on the working tree over 80b80b4).

## The sign-off over its budget on a slower machine (run N)

Seen: run N, the clean-clone CI run of 79e074f, ended SIGNOFF OPEN with "test: 939 passed, 0
failed", but its benches and faults summed to 253.6 CPU-minutes (232.4 and 21.2) against 240 and
its checks took 46.0 minutes against 45. Run M, on the same netlist, RTL and fits, took 148.7
CPU-minutes and 27.5 minutes.
Cause: the machine, not the design: every bench ran longer side by side. The line bench at tt took
292 s in the sign-off with seven benches beside it and 162 s alone on the same machine afterwards
(142 s in the sign-off of run F); the loop benches took 1230-1518 s at every corner.
Fix: none adopted; the decks and benches are unchanged. The clean-clone CI run of 9c87477 on
the same machine, documents changed only, gave the same figures in 219.5 CPU-minutes (201.8 and
17.7) and 39.6 minutes of checks, within both budgets, with about 8 % of margin to 240.
