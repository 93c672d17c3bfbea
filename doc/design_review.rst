Design review table
===================

Every case found by the reviews of the plan, of the first transistor loop, of the sequencer and
model work (S1), of the blocks bench and crossings (B1, B2), of the corners work (S2-S7), of the
sequencer, model and corners (V1-V15), of the drawable netlist (V16-V23), of the matching by copies
(V24-V29), of the 32-copy loop (K1, K2), of the logic's layout (L1, L2) and of the documents (D1),
with its severity, what answers it, and the test or run that covers it. Results name their run; the
runs are listed in README (section Results) and doc/history.md. Severity: high (a binding row or
lock fails), medium (a row at risk at one corner or in one case), low (cost or bookkeeping).

.. list-table::
   :header-rows: 1
   :widths: 6 22 7 27 20 18

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Result
   * - F1
     - The search read the wrong reference cycle and could lock at 3 T
     - high
     - refbuf strobe one period after the pattern; lockdet samples once and holds srch
     - ``make replay`` (search replayed on the transistor dll); model bench cold starts check D/T at lock
     - ``make replay`` at five corners on the working tree of f735004: every decision agrees with the settled line, every band at D/T 0.786-0.916 (doc/replay.md); the model bench's coldstart_failures 0 in run M
   * - F2
     - Lock window eaten by flop setup; early clock could not exist
     - high
     - replica lead stage s0r, window at tb0r -/+ tau, tau 25-50 ps; leaky loss-of-lock count
     - lockdet unit bench at five corners; loop bench lockdet_in_window
     - met: window edges 31-45 ps at five corners (lockdet unit bench, be71a17)
   * - F3
     - Taps not alike (t0 sharp, t8 unloaded, odd taps from the falling edge)
     - high
     - lead stage s0, dummy s9, identical tap buffers, rising taps only
     - loop bench spacing_systematic_ps; blocks bench duty_spacing_ps at 40 and 60 % duty; ``make spacing``
     - tt 0.99 ps in the whole loop (CI run of aa99925); at 40 and 60 % duty 0.767 (tt), 1.547 (ss_hot), 0.670 (ss_cold), 0.857 (ff_hot) and 1.058 ps (ff_cold) against 0.8 ps (CI run of a5be9f0), 0.90-1.85 ps at the crossings, pending (blocks_duty_spacing); under mismatch 29.48 ps at tt (make spacing), pending
   * - F4
     - No headroom to speed the line up after lock
     - high
     - preset at g 1.1-1.2, kappa 2.5-3 /V, 15 % both ways at both window ends of every band
     - line bench headroom_up_pct, headroom_down_pct
     - met at five corners after the pump was sized for its lock current: up 20.7-73.3 %, down 29.7-73.1 % (CI run of bfe4cbd)
   * - F5
     - Code applied with less settling time than v2i needs
     - medium
     - next code applied as soon as a bit resolves, 12 T to settle; the model gives v2i its pole
     - v2i unit bench; ``make replay``; logic bench checks the 12 T hold
     - logic bench 0 failures; replay see doc/replay.md
   * - F6
     - Spacing budget cannot close with single devices
     - high
     - matched devices written m = N, budget in worst-of-80 terms
     - ``make spacing`` (ten seeds, tt)
     - 29.48 ps against 5 ps on the present netlist (make spacing over 5455eef; 27.18 ps on the older netlist); stacked lines gave 14.15 and 15.93 ps over the ten seeds, neither adopted; pending (spacing_error)
   * - F7
     - Benches would not fit the sign-off run
     - medium
     - smallest deck for each figure, one loop start at tt, two-run scheme elsewhere
     - README cost table
     - CPU budget met in the CI run of bfe4cbd (224.4 CPU-minutes, blocks bench and two faults added), wall time not (46.5 minutes against 45); pending (signoff_cost)
   * - F8
     - A band-indexed trim cannot hold 15-60 MHz
     - high
     - Icp copies the line's full current, tap nodes dominated by ideal C, per-band trim
     - model bench bw_min_mhz, bw_max_mhz
     - not met at ss_cold (13.94 MHz), ff_hot (68.80 MHz) and ff_cold (65.91 MHz) after three table attempts; pending (CI run of bfe4cbd)
   * - F9
     - PFD release at the falling edge could pair the wrong edges; FINE could hang
     - high
     - release from a flop on tb4; FINE time-out of 64 logic cycles
     - pfd_rst unit bench; loop bench; logic bench time-out cases; model cold starts at 40 and 60 % duty
     - logic bench 0 failures; tt loop settles in 21 cycles
   * - F10
     - Retime flops broke tap balance; output gate could cut a pulse
     - medium
     - out_en gates set pulses only; every tap carries one flop clock
     - combiner unit bench; blocks bench (enable and an x4 to x2 switch at 600 and 1200 MHz)
     - shortest pulse 98.5-102.2 ps against 93.75 ps at five corners; blocks bench: shortest high or low time 49.2 % of the x4 period at tt and ss_cold, 48.7-49.2 % at the crossings
   * - F11
     - Op-amp offset as large as the lowest taps
     - medium
     - v2i input pair and load m = 64
     - v2i unit bench; ``make spacing`` low_step_max
     - unit bench met; low_step_max 1.374 over the ten seeds (make spacing over 5455eef), under 1.4
   * - F12
     - vhi from the bias would spread and drift the bands
     - high
     - vhi and vstart as VDD fractions
     - line bench band window at five corners
     - band window 0.084-0.092 UI at five corners (CI run of bfe4cbd)
   * - F13
     - Absent or out-of-band reference left the IP undefined
     - high
     - refmon clears out_en and holds the sequencer; div4 rated 250-2500 MHz; search_failed
     - logic bench (reference stop, below and above every band); model cold-start checks; blocks bench: refmon time-out, div4 at 250-2500 MHz from four start states and at the time-out's own period
     - logic bench 0 failures; refmon fires 3.88 (tt) and 4.80 ns (ss_cold) and never at 600 MHz; at ss_cold a 250 MHz reference raises no ref_lost, and div4 divides at 208 MHz, so every slower reference is flagged or divided (blocks bench); 2.48 ns, under the 3 ns budget, with the passives low against slow transistors (doc/crossings.md)
   * - F14
     - Ports did not close
     - medium
     - port table as built
     - scripts/netcheck.tcl in ``make test``
     - netcheck_failures = 0
   * - F15
     - Budget arithmetic (pump mismatch, lock time, bandwidth cap)
     - low
     - budget table corrected
     - model bench lock_cycles and bandwidth rows
     - lock 239-243 cycles at five corners (model, CI run of bfe4cbd)
   * - Second review, case 1
     - Enable and mode flops switched during the pulses they gate
     - high
     - enable flop on tb7, mode flop on tb0
     - combiner unit bench, mode and enable switched in one transient
     - shortest pulse 98.5-102.2 ps against 93.75 ps at five corners
   * - R1
     - Loop bench ran every corner at code 8
     - high
     - loop decks take the searched code; every bench reads its decks back
     - loop bench at five corners (deck_*_code lines)
     - bands 8, 11, 10, 7, 7 read back; static error -2.28 to -3.11 ps and spur -38.4 to -43.3 dBc at five corners (CI run of bfe4cbd)
   * - R2
     - The sign-off did not fit CI
     - high
     - smallest decks, one whole loop at tt, two-run scheme elsewhere, replay as ``make replay``
     - README cost table from the CI run
     - CPU budget met in the CI run of bfe4cbd (224.4 CPU-minutes), wall time not (46.5 minutes against 45); pending (signoff_cost)
   * - R3
     - Reference from an ideal pulse source
     - medium
     - bench/refdrv.sp: 30 ps source edges behind 1 kohm, 2 fF and two kit inverters, in every deck
     - every bench deck includes it (scripts/lib.tcl)
     - in use
   * - R4
     - Review table lacked severity and fix columns
     - low
     - this table
     - none needed
     - done
   * - R5
     - Own measurement code had no known-answer tests
     - medium
     - short tests of loop analysis, line margins, fits, model measurements and the jitter budget
     - tests/test_*.tcl, tests/test_*.py in ``make test``
     - 376 cases pass in the CI run of bfe4cbd
   * - R6
     - Pending list lacked the four planted faults
     - low
     - one row each until its fault entry lands
     - signoff/pending
     - logic fault landed; the others listed
   * - S1
     - Measurement code written twice: deck read-back (nbm::readback, nbm::fit_readback), edge crossings (three procs) and the band search (loop bench and fit)
     - low
     - one proc each: nbm::readback for every bench, compare included; loopan::crossings for the fit and the plots; nbm::band_search for the loop bench and the fit
     - tests/test_fit.tcl (read-back, band search), tests/test_loopan.tcl; plots redrawn from the CI run of bfe4cbd
     - merged
   * - B1
     - Schematics simulated with no junction capacitance, where the specification asks for junction areas
     - medium
     - none yet: no device gives asej, adej, psej or pdej, which default to 0, and the kit's cards carry no junction values (BSIM-CMG's defaults apply once areas are given)
     - bench/unit/junction.sp (one 2-fin device with and without areas)
     - drain junction 0 aF without areas, 62 aF with them (tt, ss_cold, ff_hot), a 2-fin drain's 22.6 aF becoming 84.9 aF; pending (junction_areas)
   * - B2
     - Bias reaches its running current 32 ns after a fast supply ramp at ss_cold, beyond the lock-time budget's 20 reference cycles
     - medium
     - the start-up branch is one minimum lvt diode instead of two rvt in series (rvt took 17.1 ns at ss_cold once the junctions carried areas); its leakage moves the running current by under 0.3 %
     - blocks bench bias_start_ns (sign-off, clean-clone CI run of 9da1937)
     - 6.689 ns at ss_cold, 0.141-1.227 ns at the other corners, against 16.7 ns; met (the crossings not rerun on this netlist)
   * - S2
     - The supply ripple run repeated the loop bench's start near lock
     - low
     - one start (nbm::lock_start in scripts/lockrun.tcl) for the loop, wire-load and ripple benches
     - scripts/ripple.tcl, scripts/loop.tcl, scripts/wires.tcl
     - merged; the ripple run of 5455eef predates it
   * - S3
     - The unit line decks were said to lack the taps' 0.15 fF
     - low
     - none needed: their tap loads (tapld) carry 0.15 fF of wire on every tap, as dcore does
     - bench/unit/dline.sp, bench/unit/dline_spacing.sp
     - no change
   * - S4
     - The ripple figure was made before the 2 ps step of the whole dll and the taps' wire loads
     - low
     - rerun on 5455eef
     - make ripple (doc/stretch.md)
     - 10.82 ps against 10.93 ps; the path traced to the line's delay against its supply; pending
   * - S5
     - The replica lead stage s0r drove a lighter load than the line's s0 (no dummy tap buffer on r0b), a static offset between tb0 and tb0r
     - medium
     - a dummy tap buffer with 1 fF on r0b, as on u0
     - fit at tt (dskew); loop bench static error
     - dskew 0.81 ps against 2.91 ps at tt; static error -1.25 to -0.02 ps at the five corners (CI run of aa99925), against -2.3 to -3.1 ps
   * - S6
     - Devices of 42 nm gate length, which the kit's DRC deck (one 20 nm gate length) cannot draw
     - medium
     - none yet: each becomes a stack of minimum gates with the line's resizing for matching, which moves the band delays and every fit
     - none yet
     - pending (gate_length)
   * - S7
     - The combiner's nand device Nan1 was written with five terminals
     - low
     - four terminals; the fifth was BSIM-CMG's thermal node, inactive with shmod = 0
     - blocks bench at every corner (CI run of a5be9f0)
     - every combiner row met at the five corners
   * - V1
     - Transistor lock judged on the model at four corners; at ss_hot the whole transistor loop from the lag still rises 0.14 ps a cycle at cycle 42, which the settling test lets through
     - high
     - the whole transistor loop from the lag at every corner, sized from the fitted model and run again, longer, until it settles with 12 cycles to spare and drifts at most 1 ps (a quarter of the 4 ps limit) across them
     - loop bench at five corners (`tclsh scripts/loop.tcl C`); tests/test_loopan.tcl: a slow exponential tail passes the 2 ps band and fails the drift
     - fixed; settle 25, 34, 23, 24, 17 cycles and static error -0.15, -1.38, -1.07, 0.07, -0.16 ps at tt, ss_hot, ss_cold, ff_hot, ff_cold, no run needed again (clean-clone CI run of 4ac5432)
   * - V2
     - The model comparison could not fail: a model with no loop scored 12.5 % against the 20 % limit
     - high
     - the loop bench runs the model fitted in the same run from the transistors' start and prints the worst difference to settling, in % of the initial error; the compare bench is retired
     - tests/test_loopan.tcl (first-order and one-pole responses: no loop, half and double gain all over 20 %); `make modelslips` on the tt run
     - fixed; 10.21, 8.51, 8.51, 13.21, 17.12 % at the five corners (clean-clone CI run of 4ac5432); on the tt run of the loop bench (working tree over 3aeccde) a model with no pump charge scores 104.79 %, halved 30.79 %, doubled 43.92 %
   * - V3
     - The jitter budget's loop has no one-cycle delay and no v2i pole; the rail term is 1.5-3.2x low
     - medium
     - the loop as a sampled system with the one-cycle delay and the fitted v2i pole
     - tests/test_jitter.py (fref/2 with and without the pole, an edge-by-edge run; the undelayed form fails); `tclsh scripts/noise.tcl C`
     - fixed; rj_ps 2.66, 1.72, 1.74, 3.38, 2.55 ps at the five corners (clean-clone CI run of 4ac5432)
   * - V4
     - The logic bench passes off-by-one lock, loss-of-lock and drop-out counts
     - medium
     - exact counts in the logic bench, samples forced each logic cycle: lock at 15 and 16 consecutive samples in window, loss at a net 31 and 32 out of window, failure at seven and eight reference stops
     - tests/test_logic.tcl: slips lock_samples_14, lock_samples_13, loss_count_7 and drop_bit_4 applied to copies
     - fixed; each slip fails the logic bench (37, 37, 1, 1 failures), test_logic 14 passed, 0 failed (working tree over 3aeccde)
   * - V5
     - CHECK fails an in-band reference at a band edge (1035.4-1037.2 MHz with the bench's model)
     - high
     - CHECK judges only code 0, which the search never tries; its repeats of decided codes are ignored
     - logic bench: 1035.40-1037.20 MHz in five steps, 868.52, 868.80, 727.55 and 727.77 MHz with a 2.39 ns v2i pole, and the slip check_remeasure; model bench: a cold start 0.4 % of the period past each band boundary
     - fixed; all nine lock in the logic bench, the slip gives 45 failures; in the model, where the search's own threshold lies 0.3-0.5 % of the period past the fitted boundary, the old sequencer fails at 837.68 and 1008.97 MHz on copies and the new one locks there; the bench's points sit 0.4 % past each boundary (working tree over 3aeccde)
   * - V6
     - mode_switch reads only the status, not clk_out
     - medium
     - clk_out's rises counted per reference period (4, 2, 4) and every half period held to 45 % of the x4 period around each switch, in the mode_switch figure
     - model bench modesw run; tests/test_model.tcl (a copy held at x4)
     - fixed; 0 at tt (243 periods, shortest half 48.8 %); a model copy held at x4 reads 81 (working tree over 3aeccde)
   * - V7
     - No circuit fault moves a model row
     - low
     - cpump_trim_mirror: one trim-mirror device written m=20 instead of m=2, caught by bandwidth_high_tt
     - sign-off fault cpump_trim_mirror (model bench at tt)
     - caught: bw_max_mhz 86.48 MHz with the slip against 50.96 MHz at tt (model bench at tt on copies of the working tree over 80b80b4, code 8 at trim 1); the pump bench's pump_trim row is kept as a row of its own
   * - V8
     - Spacing and duty-spacing benches take tau = 35 ps and band 9 at 1.2 GHz
     - medium
     - the corner's early edge measured in the bench, the band chosen on tb8 - tb0r with the line fed from the search pattern (tb0 lies 19 ps after tb0r there), and both bands measured within 2 ps (half the window sweep's step) of T - tau
     - spacing bench (now in the sign-off) and blocks bench at five corners; tests/test_spacing.tcl and tests/test_blocks.tcl (a band clear of the zone, inside it on each side)
     - fixed for these benches; band 10 at tt (seed 2 in the zone, both bands run), spacing_error 27.85 ps; duty spacing 0.759, 1.547, 0.631, 0.859, 1.080 ps (working tree over 3aeccde). The fit's search still decides on D and picks band 8 at 1.0 GHz, tt, where the replayed search picks 9 (pending, search_band_pattern)
   * - V9
     - loopan's balance test cannot see a one-cycle mispairing
     - low
     - a waveform with one vc step at a known cycle
     - tests/test_loopan.tcl
     - fixed; the step pairs with its own error (balance 1.3 ps, 2 mV/ps), and pairing it with the next or previous cycle's error fails
   * - V10
     - Records made on older netlists shown as current (wires_static predates the replica's dummy tap buffer)
     - low
     - every record in README, the datasheet, doc/ and pending rerun on the present netlist and named by its run; records of earlier netlists moved to doc/history.md or marked with their commit
     - make wires, make spacing, make ripple, make crossings, make replay (tt), make margin and the v2i unit bench on fb93efa's netlist; the five fits regenerated on ead9952; the sign-off in the clean-clone CI run of 9545dfd
     - fixed: wires 0.1 % and 6.2 % (met), spacing 19.121 ps, ripple 11.455 ps, crossings and replay recorded; make fine not rerun; the other corners' replays run on the working tree of f735004 (doc/replay.md)
   * - V11
     - v2i's op-amp leaves saturation at 125 C: vx 24 % under vk at ss_hot, code 8
     - high
     - a current-mirror OTA driving a pmos output device into Rvi
     - v2i unit bench (worst vx/vk, Ic steps); rows band_step_low and band_step_high on the line bench
     - fixed: vx within 0.78-2.08 mV of vk at five corners (offset budget 3.8 mV), Ic steps 1.184-1.201 (v2i unit bench of ead9952); band steps met at five corners
   * - V12
     - Gate lengths the kit cannot draw (l=21n, l=42n, l=210n)
     - medium
     - every device l=20n, long devices as stacks of two, refmon's capacitor as ten minimum gates; the combiner's pulse chain and reset pair resized
     - scripts/netcheck.tcl; tests/test_netcheck.tcl with a 21 nm gate planted on a copy
     - fixed; netcheck passes on 609 devices and fails the planted copy
   * - V13
     - The pump's current copy has no cascode: Icp/Iline 1.05 to 0.76 over the codes at ss_hot
     - medium
     - the pump's copy repeats the line current's mirror chain into a twin of the line's bias diode; with Icp/Iline fixed at 1 over the codes one pump charge serves every band
     - v2i unit bench (icp_ratio over codes 0-15); pump bench trim row
     - fixed: Icp/Iline 1.0000-1.0001 over codes 0-15 at five corners (v2i unit bench of ead9952)
   * - V14
     - v2i's unit bench lacks the line's 300 fF; with it a code step settles in 14.3-22.4 ns at ss_hot
     - medium
     - the line's 300 fF, gates and wire in the bench; the model's pole fitted at the lowest band in use and at 1.0 GHz, carried between them as a power of D(k)
     - v2i unit bench settling; fit files; the whole loop at every corner in the sign-off
     - open: at ss_hot vbp settles in 26.4-29.8 ns at the lowest band against the 20 ns wait (v2i unit bench of ead9952; pending v2i_settling). Phase margin with the pole (``make margin``, fits of fb93efa): at least 56.10 degrees over 600-1200 MHz at five corners, 61.91 degrees at the highest-bandwidth point (ff_cold, 1.2 GHz)
   * - V15
     - No junction capacitance is simulated
     - medium
     - areas and perimeters on every device from the kit's diffusion geometry; gate loads as inverters; below 0 C every deck's operating point carried from 25 C by a dc sweep of the temperature, so that every bench runs at ss_cold and ff_cold
     - scripts/netcheck.tcl; tests/test_netcheck.tcl with a device stripped of its areas; bench/unit/junction.sp
     - fixed; a 2-fin end drain carries 47.7 aF of junction at tt; every row measured at five corners in the clean-clone CI run of 9da1937
   * - V16
     - One trim-table entry sets the highest bandwidth: ff_cold, 1.2 GHz, code 8 at trim 2 gives 66.04 MHz
     - high
     - code 8 at trim 1 in the sequencer's trim table
     - model bench at five corners (bandwidth_high); loop bench at tt (band 8)
     - fixed: 54.88 MHz at ff_cold, lowest bandwidths unchanged (model bench at five corners on the working tree over 4ac171b); loop bench at tt settles in 29 cycles, 1.300 ps static error
   * - V17
     - clk_out's set edge is 8.5-12.4 ps slower than its reset edge, so the x4 high time is 44.0-45.9 % at 1.2 GHz
     - high
     - the reset pmos gated by pr = not (p and re), pn delayed by two gates and pulsing only where the reset is enabled; clk's inverter with a 4-fin pmos and a 3-fin lvt nmos
     - fit's outpath deck (dout - dout_fall); blocks bench duty and start and mode-switch rows
     - fixed: set minus reset -0.69 to +1.92 ps at five corners (working tree over 81e456b); then clk's inverter slvt nmos and lvt pmos with an rvt fin and the keeper's pmos stack nine long: set minus reset -0.25 to +0.23 ps, duty 49.92-51.25 %, shortest half 45.94-48.53 %, duty spacing 0.340-1.149 ps, over 0.8 at ff_cold only (blocks bench at five corners on the working tree over 80b80b4); with the line's end stages and replica behind bias RCs 0.187-0.326 ps (clean-clone CI run of 30f1cfa), taken out for cold_start at ss_hot, pending
   * - V18
     - The model's combiner gives m_dout one delay for both edges, so mode_switch cannot see V17
     - medium
     - dout_fall a fitted parameter and m_dout's fall delay; the model bench's mode switch runs at 1.2 GHz, where the halves are shortest
     - tests/test_model.tcl: fit copies with dout_fall = dout and dout - 12.4 ps at 1.2 GHz
     - fixed: the matched copy reads no short half (shortest 48.1 %), the copy 12.4 ps apart 129 short halves (shortest 42.6 %); model bench at tt: mode_switch 0, shortest half 47.0 % (working tree over 80b80b4)
   * - V19
     - v2i's op-amp offset is about 2.8 mV sigma (every device in weak inversion), not the 1.25 mV stated
     - medium
     - none needed: the band window and steps under the ten mismatch seeds at ss_hot hold; v2i.sp states about 2.8 mV
     - ``make bandseeds`` (line bench's preset decks under seeds 1-10 at ss_hot) on the working tree of 15fdf19
     - met: window margin 0.0845-0.0997 UI, band steps 1.1433-1.2183 (doc/spacing.md section 13)
   * - V20
     - Documents claim figures their runs do not give (review.md's settling, pfd.sp's overlap, the fits' headers, bias.sp's start-up bias)
     - low
     - each figure from its run or removed
     - reading every document against its run
     - open: the fits' headers now name their run; the rest not yet corrected
   * - V21
     - The model has no reference-duty input: at ss_cold, 60 % duty, it misses the transistors' first error by 23.8 %
     - medium
     - found: the line's memory of the falling edge, strong only while the line is slow; not yet reduced or fitted
     - fixed-vc decks at ss_cold, band 10, 1.0 GHz, 40, 50 and 60 % duty, vc at the lag and at lock; loop bench comparison at 40 and 60 % duty not rerun
     - tb8 30.5 ps earlier at 60 % than at 50 % with vc at the lag (D about 1.27 T), 2.1 ps at lock; tb0r and tb0 within 2.6 ps; open (model_duty on pending)
   * - V22
     - The static error grows at the low references (3.43 ps at ff_cold, 600 MHz), and at ff_hot the 600 MHz band is below the fitted codes
     - medium
     - the fit times codes 3-15, so that ff_hot's 600 MHz band is measured; the cause at the low bands not yet traced
     - loop bench at 600 MHz at ff_hot and ff_cold (``tclsh scripts/loop.tcl CORNER -mhz 600``, stored fits of 15fdf19)
     - static error 2.606 ps (ff_hot, band 3) and 2.769 ps (ff_cold, band 4) against 4 ps; model 13.85 and 19.43 %; the phase detector and pump deck gives -0.13 fC a cycle at zero error at code 7, trim 4 and code 4, trim 2 alike (a fixed charge, 2.44 against 5.5 ps of offset), more than the whole loop shows; open (low_reference_loop on pending)
   * - V23
     - A 2x reference step that refmon does not see locks the line at two periods
     - high
     - not yet: lockdet also samples tb4 at tb0r +- tau, counted as out of window in FINE and LOCKED
     - model bench with both reference steps; logic bench analog model at 2 T
     - open
   * - V24
     - v2i does not settle within the search's 12 T at ss_hot (vbp 26.4-29.8 ns at the lowest band in use), and 32 copies leave C/gm as it is
     - medium
     - in the sixth attempt (taken back): v2i drives the 32-copy diodes from its output stage, the fine pairs, tails and sum diode on ps at the same density, the pair ladder at 56 uA, and vbp and vbpe mirrored from vbf, a quarter-density copy without decoupling (half the decoupling settled faster but cut bandwidth_low to 14.05 MHz)
     - v2i unit bench of commit 55268bd at five corners, the code steps of the search's paths
     - on that netlist: within 19.9 ns (600 MHz paths) and 8.7 ns (1200 MHz path) at ss_hot against waits of 20 and 10 ns; taken back with it (cold operating points, doc/failures.md), and with the seventh attempt (K1, K2), which kept that band chain; open
   * - V25
     - The spacing margin at 25 copies rested on three seeds, with 1:25 mirrors; one seed's deck found no operating point
     - high
     - the line, replica, tap buffers and combiner at 32 copies, as 32 columns with their own wire; seed 5's deck takes its operating point from its offsets grown in steps, which lands where a supply ramp from 0 V does (one operating point; the solver misses it where refbuf's splitters flip at 88 mV of supply)
     - the spacing bench (ten seeds) in the sign-off run on commit 2ab0781; a ramp start of seed 5's deck
     - 3.259 ps (seed 3), every seed with a figure, the ramp's state within 0.86 mV and 0.011 ps of the grown one; taken back with the sixth attempt (doc/spacing.md section 11); seventh attempt (fine pairs as 32 gates of 64 fins): 3.236 ps (seed 3), every seed's deck at its first run, taken back (doc/spacing.md section 12); open
   * - V26
     - s8, s9 and the replica's stages kick the shared vbn and vbp where an edge enters the line (duty spacing 1.149 ps at ff_cold)
     - medium
     - the end stages and the replica on their own diode pair (vbne, vbpe) at the same current density, decoupled to their rails, no series resistor
     - blocks bench at five corners and the model bench's cold starts at ss_hot, in one sign-off run on commit 2ab0781 (model at ss_hot on a working tree with the same v2i)
     - blocks_duty_spacing 0.458 ps at most and cold_start 0 at ss_hot; taken back with the sixth attempt; seventh attempt: 0.183-0.446 ps at five corners and cold_start 0 at five corners in one sign-off run (working tree of be64151), taken back; open on the present netlist
   * - V27
     - Tap-buffer copies see unequal loads when only the combiner scales; the spacing bench loads tb0r and tb8 with ideal caps
     - medium
     - tb0r and tb8 carry gates of 31 copies beside the PFD and lockdet; every tap net carries 32 copies' wire; the benches load tb0r and tb8 with the PFD's and lockdet's gates
     - loop bench at five corners (static error)
     - seventh attempt: 2.807, 0.721, 0.886, 2.199 and 4.045 ps at tt, ss_hot, ss_cold, ff_hot and ff_cold (tb0 - tb0r -0.31 to 0.55 ps; K2); sixth attempt: 2.598, 0.623 and 2.337 ps at tt, ss_hot and ff_hot, ss_cold and ff_cold no figure; fifth attempt: 2.404, 0.459, 1.440 and 2.101 ps at tt, ss_hot, ss_cold and ff_hot; all taken back; open
   * - V28
     - A one-seed check of the m=N rule compared two unrelated samples
     - low
     - expanded instance k takes the parent's draw k; the rule checked on a starving stack and a tap buffer at 32 copies
     - ``make mcheck``; tests/test_mcheck.tcl (known answer, 10 mV on one of 8 copies)
     - first-order parts within 1.8 %; the whole shift of the stack's delay differs (a second-order term common to every copy, which the loop takes up), doc/spacing.md section 9
   * - V29
     - make margin took the line's gain at vst, not at the lock point; the model bench's grid stopped 2 % inside 600 MHz at ss_hot
     - medium
     - kappa at each reference's lock point; 600 and 1200 MHz on the model bench's grid
     - ``make margin``; model bench at ss_hot; tests in tests/test_jitter.py and tests/test_model.tcl
     - within -7.0 to +6.3 % of the model bench on the stored fits, 11 % at 600 MHz where the bench's search took the band below (doc/jitter.md section 6)
   * - K1
     - At 32 copies v2i's fine pairs hold 8192 gate fins on vc, about 207 fF beside the 700 fF loop capacitor, which the model, make margin and the jitter budget leave out
     - high
     - none adopted: the attempt is taken back; tried on a copy, Cloop at 500 fF so that vc carries about 700 fF; the next attempt measures vc's capacitance in the fit and carries it in the model
     - sign-off run on the working tree of be64151 (loop bench, model_tracks); a 0.1 V step of vc at tt (charge); the loop from the lag at tt with Cloop 500 fF
     - model_tracks 21.74-30.20 % at five corners (limit 20); 907 fF in all on vc; 11.96 % over 22 cycles with Cloop 500 fF; open
   * - K2
     - At ff_cold the 32-copy loop settles slowly: the loop bench read its static error while it still drifted 0.52 ps over the window
     - medium
     - none adopted: the slow mode is not traced to a node (vc's leakage 2.4 nA, tb0 - tb0r 0.55 ps, the line's response to a vc step one pole at tt)
     - sign-off run on the working tree of be64151; two 30-cycle runs from the lock vc at ff_cold, Cloop 500 fF and a 1 pF capacitor on icp
     - static error 4.045 ps (limit 4); tb8 - tb0r falling from 4.6 to 1.7-3.1 ps in the short runs as vc crept up 0.6 mV; open
   * - L1
     - The locked DRC figure read the router's count and hid the kit deck's markers on the routed logic
     - medium
     - drc_violations counts the router's violations and every deck marker, by rule; the kit's cells checked alone; three attempts with the stock flow's settings, none adopted
     - tests/test_flow.tcl; ``signoff sim signoff/newbandmultiplier.toml flow --corner tt``; ``tclsh flow/kit_drc.tcl``
     - 39 markers (24 inside the kit's cells, every one found in the cells alone); pending (logic_drc)
   * - L2
     - The drop-out counter, clocked by ref_lost, was untimed (4 unclocked registers, 5 unconstrained endpoints)
     - low
     - ref_lost a 3 ns clock, asynchronous to clk; its reset path into sequence_sync a false path; the clock nets named for the clock tree
     - flow bench check_setup counts
     - 0 unclocked, 0 unconstrained; setup 1.9648 ns, hold 0.0220 ns
   * - D1
     - Documents told code 8 trim 2 and run F's figures; static_error lacked a lower limit
     - low
     - Table 3, Table 7.1 and README from run N; -4 ps minimum locked
     - run N
     - static error -0.266 to 2.143 ps; bandwidth 15.55-56.75 MHz
