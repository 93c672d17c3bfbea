# newbandmultiplier

A delay-locked clock multiplier, hard IP for the transmit clock of a serial-link PHY on ASAP7
(7 nm FinFET predictive models, 0.7 V +-5 %, -40 to 125 C). It takes a 600-1200 MHz reference and
hands the serializer 2.4-4.8 GHz in x4 mode or 1.2-2.4 GHz in x2 mode. An eight-stage differential
current-starved line is locked to one reference period by a TSPC phase detector and a cascoded
charge pump; a pulsed set-reset combiner builds the output from the rising edges of the eight
taps only, so the reference's duty cycle never reaches the output. The coarse range comes from 16
exponential bands: a resistor-ladder DAC whose taps fall by 1.2x each (after the thesis "Fully
Integrated High-Frequency Clock Generation and Synchronization Techniques", S. Park, 2020,
sections 3.2 and 3.3.1) sets the line's starving current through a V-to-I converter; the loop's
control voltage adds a fine current in proportion. The sequencer dll_ctrl (rtl/, SystemVerilog,
clocked at a quarter of the reference) finds the band by a binary search, loads a pump trim for
it, releases the fine loop and watches lock. A behavioural model of the whole loop (model/) runs
the real sequencer in ngspice for the chip team. This is a pre-layout design: on ASAP7 nothing
analog is drawn.

## Block diagram

```
ref -> refbuf -+- ckr/ckrb -> s0r (replica lead stage) -> tapbuf -> tb0r -----------> pfd.ref, lockdet
               |                                                                     pfd -up/dn-> cpump -> vc (Cloop)
               +- lin/linb (ref, or the search pattern) -> dline: s0 > s1 > ... > s8 > s9 (dummy)
               |        t0..t8 -> tapbuf -> tb0..tb8: tb0..tb7 -> combiner (x4|x2, en) -> outbuf -> clk_out
               |                                      tb8 -> pfd.fb, lockdet (early, late, srch)
               +- div4 -> clk_lgc -> dll_ctrl (search, trim, fine lock, lock detect) -> code, trim, preset,
               +- refmon -> ref_lost -> dll_ctrl                                   run, pat, rq, m4, en
                                       combiner also retimes: en on tb7, mode on tb0, PFD release on tb4
code[3:0] -> edac (vhi = VDD fraction, ladder, 16:1) -> vk -> v2i -> vbn/vbp (line), icp (pump)
vc -> v2i (fine current, proportional to the band's);   bias -> v2i op-amp
```

One block a file under spice/ (hand-written SPICE, ASAP7 devices, the reason for each size beside
it); spice/dline.sp and spice/dll.sp are the levels above. doc/interfaces.md gives the blocks'
contracts, the sequencer's sequence and its registers; doc/model.md describes the behavioural
model and doc/jitter.md the random-jitter estimate; doc/design_review.rst is the review table and
doc/review.md its long form; doc/failures.md keeps the design failures.

## Results

Every device is drawn at the kit's one gate length, 20 nm (the cards simulate 21 nm), with long
devices as series stacks of two gates, and carries source and drain junction areas and perimeters
from the kit's diffusion geometry (ASAP7 PDK Design Rule Manual, sections 3.3 to 3.5: 27 nm of
active a fin, 25 nm of diffusion at the end of an active area, 34 nm between two gates, shared
half and half). scripts/netcheck.tcl rejects any other length and any transistor without its
four junction values, in spice/ and bench/.

The table gives every row at the five corners of the locked limits file from one run, the
clean-clone CI run of commit 79e074f (`bash .ci/run` with CI=true, an empty HOME and a copy of
the shared folder beside the clone, 8 cores; it runs `make test`, whose sign-off run is `signoff
run signoff/newbandmultiplier.toml -j 7`), here run N. Its netlist, sequencer RTL (code 8 at
trim 1) and stored fits are those of this release. Each figure comes from the transistors (T)
or from the behavioural model fitted to the corner's transistor blocks in the same bench run (M).
Below 0 C each deck's operating point is carried from 25 C by a dc sweep of the temperature. At
every corner the loop bench finds the band by the fit's search, fits the blocks and runs the whole
transistor loop at 1.0 GHz, x4, from a 90 degree lag until it settles; the fitted behavioural
loop runs from the same start beside it, and model_tracks is the worst difference of the two
error sequences up to settling, in % of the initial error. The static phase error is tb8 against
the next tb0, the line's own error; the phase detector compares tb8 with tb0r, which leads tb0 by
0.49-1.23 ps at the preset in the stored fits. Figures in bold miss their limit.

| row (limit) | tt | ss_hot | ss_cold | ff_hot | ff_cold | from |
|---|---|---|---|---|---|---|
| band_window (>= 0 UI) | 0.0881 | 0.0956 | 0.0916 | 0.0894 | 0.0848 | T |
| band_step_low, _high (1.14-1.26) | 1.1984 / 1.2138 | 1.1511 / 1.1948 | 1.1755 / 1.2023 | 1.1956 / 1.2024 | 1.2113 / 1.2153 | T |
| pump_trim (<= 0.0625) | 0.0052 | 0.0072 | 0.0047 | 0.0065 | 0.0046 | T |
| band and trim at 1.0 GHz | 8, 1 | 10, 2 | 10, 2 | 6, 1 | 7, 1 | T |
| loop_settles, lock_typical (<= 300 cycles) | 29 | 36 | 31 | 26 | 22 | T |
| static_error (-4 to 4 ps): static phase error, tb8 against the next tb0 (ps) | 1.404 | -0.266 | -0.185 | 2.143 | 1.781 | T |
| ref_spur (<= -30 dBc) | -40.98 | -47.31 | -47.24 | -38.04 | -38.54 | T |
| power (<= 12 mW, tt) | 0.3898 | 0.3772 | 0.3572 | 0.4811 | 0.4393 | T |
| model_tracks (<= 20 %) | 10.76 | 13.35 | 11.07 | 16.01 | 17.88 | T and M |
| lock_time (<= 300 cycles) | 243.1 | 243.1 | 239.1 | 239.0 | 239.0 | M |
| cold_start (0) | 0 | 0 | 0 | 0 | 0 | M |
| bandwidth_low (>= 15 MHz) | 22.06 | 15.55 | 16.18 | 34.54 | 30.68 | M |
| bandwidth_high (<= 60 MHz) | 53.69 | 36.11 | 37.96 | 56.75 | 55.41 | M |
| mode_switch (0) | 0 | 0 | 0 | 0 | 0 | M |
| random_jitter (<= 5 ps rms, an estimate) | 2.763 | 2.016 | 1.779 | 4.035 | 2.783 | M |
| spacing_error (<= 5 ps, tt) | **18.61** |  |  |  |  | T |
| blocks_comb_period (<= 0.5 %) | 0.0946 | 0.1070 | 0.1100 | 0.0973 | 0.1039 | T |
| blocks_comb_duty_low, _high (45-55 %) | 50.13 / 50.65 | 50.20 / 51.25 | 49.95 / 50.77 | 49.92 / 50.45 | 49.92 / 50.26 | T |
| blocks_comb_pulse_short, _long (20-60 ps) | 38.00 / 38.54 | 54.68 / 55.41 | 46.36 / 46.98 | 32.15 / 32.72 | 27.17 / 27.61 | T |
| blocks_clk_half (>= 45 %) | 47.67 | 45.94 | 46.64 | 47.91 | 48.53 | T |
| blocks_duty_spacing (<= 0.8 ps) | 0.725 | 0.538 | 0.340 | 0.797 | **1.149** | T |
| blocks_div4 (1) | 1 | 1 | 1 | 1 | 1 | T |
| blocks_refmon_fire (3-6 ns) | 4.313 | 5.062 | 5.379 | 3.498 | 3.668 | T |
| blocks_refmon_false, _cover (0, 1) | 0 / 1 | 0 / 1 | 0 / 1 | 0 / 1 | 0 / 1 | T |
| blocks_bias_start (<= 16.7 ns) | 0.811 | 0.532 | 6.689 | 0.141 | 1.227 | T |
| blocks_bias_ok (1) | 1 | 1 | 1 | 1 | 1 | T |
| area (stretch, <= 2500 um2, an estimate) | 594.9 | 594.9 | 594.9 | 594.9 | 594.9 | M |
| logic_bench (0) | 0 | | | | | RTL |
| logic_setup, logic_hold (>= 0 ns, slow and fast libraries) | 1.9459, 0.0244 | | | | | L |
| logic_drc (0) | **40** | | | | | L |

Run N ended SIGNOFF OPEN with "test: 939 passed, 0 failed": 33 of the 36 rows passed, and the three
that failed (spacing_error, blocks_duty_spacing at ff_cold and logic_drc) stand on signoff/pending
with their reasons and attempts. The lowest bandwidth lies at the 600 MHz end (ss_hot, band 7) and
the highest at the 1200 MHz end (ff_hot, band 7). The four planted faults were caught: the
sequencer's short code settling by the logic bench (77 failed checks), the band ladder's slipped
zero by the band window at tt (-0.2619 UI), the pump's trim mirror written m=20 by the bandwidth at
tt (85.77 MHz) and the layout's slipped sign of the hold margin by logic_hold (-0.0064 ns). Its
cost is given under Cost of the benches. Three spacing attempts at 32 columns met the spacing row
over the ten seeds (3.345, 3.259 and 3.236 ps) and were taken back for other rows (doc/spacing.md
sections 10 to 12, doc/failures.md). doc/history.md keeps the runs before run N (F, H, J, L and M).

clk_out's set and reset edges pass through the combiner within 0.3 ps of each other at every
corner (-0.25 to +0.23 ps at 1.2 GHz in the blocks bench), so clk_out's duty sits at 49.9-51.3 %.
The phase spacing against a 40 or 60 % reference duty (0.340-1.149 ps, over 0.8 at ff_cold) is
the line's own tap pattern (doc/failures.md).

Random jitter is an estimate from .noise at the blocks' bias points and their delay
sensitivities, shaped by the loop with its one-cycle delay and the fitted v2i pole
(model/jitter_budget.py, doc/jitter.md), not a transient noise run. The area counts the analog
blocks' devices, resistors and the loop capacitor at stated densities; the routed logic's figures
come from the flow bench (flow/flow.tcl, doc/flow.md), whose slack is the worst over the kit's
slow and fast libraries with a 5 % derate at a 300 MHz logic clock. The flow's `make lvs` fails
as installed, so no LVS is run.

The records below were made outside the sign-off on the same netlist, each by its make target.

| record | figure | run |
|---|---|---|
| spacing error under mismatch, with the low band (doc/spacing.md) | 19.121 ps, seed 8; lowest band step under mismatch 1.3119 | `make spacing` on the working tree over fb93efa, 1217 s |
| wire loads doubled (stretch, <= 30 %, doc/stretch.md) | spacing error moves 0.1 %, static error 6.2 % | `make wires` on the working tree over fb93efa, 1492 s |
| 10 mV of 10 MHz supply ripple (stretch, <= 2 ps, doc/stretch.md) | **12.466 ps** peak to peak, band 8 at trim 1 | `make ripple` on the working tree over 80b80b4, 1547 s |
| crossings of the ranges (doc/crossings.md) | every block works; duty spacing, refmon's time-out and the PFD's reset pulse miss their budgets at some crossings | `make crossings` on the working tree over fb93efa, 762 s |
| band search replayed on the transistors at five corners (doc/replay.md) | bands at 600, 1000 and 1200 MHz: 6, 8, 9 (tt), 7, 10, 11 (ss_hot), 7, 10, 12 (ss_cold), 3, 6, 7 (ff_hot), 4, 7, 8 (ff_cold); no disagreement with the settled line; the fits' rule gives 5 at tt, 600 MHz and 11 at ss_cold, 1200 MHz | `make replay` (`tclsh scripts/replay.tcl`) on the working tree of f735004, 66 minutes |
| phase margin of the sampled loop with the v2i pole, the line's gain at each lock point (doc/jitter.md) | at least 55.97 degrees over 600-1200 MHz at five corners (tt, 1.2 GHz, band 9 at trim 2); -3 dB bandwidth 16.96-57.73 MHz (ss_cold at 600 MHz, ff_hot at 1.2 GHz) | `make margin` on the stored fits of 15fdf19, 5.8 s |
| band window and steps under the ten mismatch seeds at ss_hot (doc/spacing.md section 13) | window margin 0.0845 UI at least, band steps 1.1433-1.2183 | `make bandseeds` on the working tree of 15fdf19, 696 s |
| m=N offset rule against N expanded instances, 32 copies (doc/spacing.md section 9) | first-order shifts agree within 1.8 %; the whole shift of a starving stack's delay does not (0.889 against 0.093 ps), from a second-order term common to every copy; the check exits 1 | `make mcheck` on the working tree over bc2f114, 70 s |
| v2i unit bench with the line's load | vx within 0.78-2.08 mV of vk (offset budget 3.8 mV), Ic steps 1.184-1.201, Icp/Iline 1.0000-1.0001 | `tclsh scripts/unit.tcl bench/unit/v2i.sp CORNER` at five corners, the deck of ead9952 |

The five fits shipped for the chip team are model/fit_CORNER.spice, written by `tclsh
scripts/fit.tcl CORNER model/fit_CORNER.spice` at commit 15fdf19 (the circuits of run N; the line
timed at codes 3-15). The line's fine range is measured by `make fine` and left out of the
sign-off's line bench, because no row reads it; it has not been rerun on this netlist
(doc/history.md keeps its last figures).

The plots are drawn by scripts/plots.tcl, their generator, from run N where they show a transistor
run. Line delay at the preset against the band code at the five corners, with the windows of 600,
1000 and 1200 MHz: doc/plots/tuning.png (the line bench's logs of run N, `tclsh scripts/plots.tcl
tuning DIR`). Lock transient at tt from a 90 degree lag: doc/plots/lock_transient_tt.png, the whole
transistor loop of run N's loop bench at tt with the behavioural loop fitted in the same run, from
the same start (band 8, trim 1, vc 0.28705 V, PFD released at 2 ns). Cold start of the behavioural
model at tt: doc/plots/coldstart_tt.png (`tclsh scripts/plots.tcl coldstart`, stored fit
model/fit_tt.spice and the shipped RTL: band 8, trim 1, lock at reference cycle 238.5). Phase noise
by source at 4.0 GHz out, tt: doc/plots/phase_noise_tt.png (`tclsh scripts/noise.tcl tt` on the
working tree over 05741c6, the jitter budget with the loop gain and v2i pole of model/fit_tt.spice,
beta 0.1859, tv2i 2.92 ns, rj_ps 2.80), an estimate from .noise and delay sensitivities, not a
transient noise run. doc/history.md keeps the records of earlier netlists.

## Release check

The last release check (`signoff run signoff/newbandmultiplier.toml --release`, run R on a clean
clone of 667091a, on an earlier netlist) ended SIGNOFF FAIL: no release can be cut. It has not
been run since. In run N three rows fail, all on the pending list, and none carries a locked
out_of_reach record, which a row needs to stand at a release.

| row | figure in run N | limit | why it stands |
|---|---|---|---|
| spacing_error | 18.61 ps at tt | <= 5 ps | seven recorded attempts, none adopted: 14.15 ps on an older netlist; 3.78 ps over three seeds at 25 copies; 3.345, 3.259 and 3.236 ps over all ten seeds with the line, replica, tap buffers and combiner as 32 columns, taken back for cold_start at ss_hot, for cold operating points and for model_tracks (doc/spacing.md sections 10 to 12) |
| logic_drc | 40 | 0 | three recorded attempts; 23 of the markers lie inside the kit's own cells and via masters |
| blocks_duty_spacing | 1.149 ps at ff_cold (0.725 at tt, 0.538 at ss_hot, 0.340 at ss_cold, 0.797 at ff_hot) | <= 0.8 ps | the line's own tap pattern at 40 and 60 % duty; bias RCs on its end stages and replica met it (run J) but were taken out for cold_start at ss_hot |

## Commands

On a fresh machine:

    make quick   # the behavioural model's cold start at tt, 1.0 GHz in, x4, on the stored fit
                 # model/fit_tt.spice: each state of the sequencer, the search, band, trim and
                 # lock (about 5 seconds)
    make sim     # the main job: the whole transistor loop at tt, 1.0 GHz in, x4; prints its
                 # steps, the simulated time of each run every 20 s and its figures, and writes
                 # doc/plots/lock_transient_tt.png (about 17 minutes on 8 cores)
    make test    # what CI runs: the measurement tests, the netlist check, then the sign-off
                 # run; prints signoff/pending

`make replay` replays the band search on the transistors and writes doc/replay.md; `make plots`
redraws the plots from the last runs (the lock transient and the cold start each run the
behavioural model, a few seconds); `make noise` runs the jitter budget alone at tt and writes the
phase noise by source; `make margin` gives the sampled loop's phase margin and -3 dB bandwidth
over 600-1200 MHz from the stored fits (seconds, no ngspice); `make crossings` runs each block's
shortest bench at the crossings of the ranges and prints its figures (doc/crossings.md); `make
spacing` runs the spacing bench with the low band of every seed; `make wires` and `make ripple`
run the benches that are too long for the sign-off (the doubled wire loads, the supply ripple);
`make fine` runs the line bench with its fine range at the five corners, and `make blocks` the
blocks bench at the four corners beside tt outside signoff. `tclsh scripts/logic.tcl` runs the
sequencer's bench, `tclsh scripts/model.tcl CORNER` the model bench (`-fit model/fit_CORNER.spice`
to skip the block measurements), `make modelslips` the loop bench's model comparison on make sim's
run with the pump charge of the model slipped (none, half, double), `make mcheck` the m=N offset
rule against expanded instances (doc/spacing.md), `make bandseeds` the band window and steps
under the ten mismatch seeds at ss_hot (doc/spacing.md), `tclsh flow/flow.tcl` the
sequencer's layout flow (doc/flow.md), and `tclsh scripts/unit.tcl bench/unit/BLOCK.sp CORNER` one
block's unit deck. `signoff sim signoff/newbandmultiplier.toml BENCH --corner tt` runs one
sign-off bench at one corner.

## Tools

The project needs ngspice (45, with OSDI and XSPICE, whose d_cosim runs the sequencer in Icarus
Verilog), the ASAP7 kit under `$PDK_ROOT`, Tcl 8.6, Icarus Verilog, Python 3 with NumPy and SciPy
(the jitter budget), gnuplot (the plots), OpenROAD-flow-scripts with its asap7 platform under
`$FLOW_HOME` (Yosys, OpenROAD and KLayout: the sequencer's layout) and the sign-off command
`signoff`, which is the project's sign-off: its configuration is signoff/newbandmultiplier.toml,
which includes the specification's locked limits. The last line of `signoff run` is its verdict,
and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed stands on the pending
list, signoff/pending, which CI prints. .ci/run installs the Debian and PyPI packages and checks
the rest.

## Cost of the benches

Each bench prints its wall time (runtime_s). Under signoff a bench runs one ngspice at a time, the
line, model and spacing benches two at a time in places, and make test runs seven benches side by
side (`signoff run ... -j 7`) on the eight cores. Run N gives the table below. signoff runs the
spacing bench at tt only, where its row is. The loop bench at ff_cold ran its whole transistor loop
twice: the first run settled at cycle 22 but drifted 2.071 ps over its last 12 cycles, past the 1
ps the settling test allows, and the rerun over 54 cycles settled with 0.004 ps of drift.

| bench | tt | ss_hot | ss_cold | ff_hot | ff_cold | sum |
|---|---|---|---|---|---|---|
| line | 292 s | 256 s | 331 s | 196 s | 277 s | 22.5 min |
| loop | 1407 s | 1518 s | 1393 s | 1230 s | 1324 s | 114.5 min |
| model | 694 s | 671 s | 658 s | 595 s | 600 s | 53.6 min |
| pump | 20 s | 21 s | 23 s | 14 s | 22 s | 1.7 min |
| spacing | 1036 s | | | | | 17.3 min |
| blocks | 228.1 s | 174.8 s | 270.2 s | 166.9 s | 198.5 s | 17.3 min |
| logic | 2.1 s | | | | | 0.0 min |
| flow | 324.8 s | | | | | 5.4 min |
| faults: model (cpump_trim_mirror) | 668 s | | | | | 11.1 min |
| faults: line (edac_ladder_typo) | 267 s | | | | | 4.5 min |
| faults: logic (logic_settle_short) | 2.2 s | | | | | 0.0 min |
| faults: flow (flow_hold_margin_sign) | 332 s | | | | | 5.5 min |

The benches summed to 232.4 CPU-minutes and the faults to 21.2, 253.6 in all, over the budget of
240; the sign-off's checks took 2087 s for the rows, then 670 s for the four faults, which signoff
runs after the benches: 46.0 minutes, over the 45 of the budget; the whole of .ci/run took 47.2
minutes. On that machine every bench ran longer side by side: the line bench at tt took 292 s in
the sign-off and 162 s alone afterwards (`signoff sim signoff/newbandmultiplier.toml line --corner
tt` in the clone of run N), against 142 s in the sign-off of the clean-clone CI run of 9545dfd (run
F, doc/history.md). The clean-clone CI run of 9c87477 (run P, the same machine later, documents
changed only) gave every figure of run N again, with benches at 201.8 CPU-minutes and faults at
17.7, 219.5 in all, and 39.6 minutes of checks (1815 s and 559 s), within both budgets; the whole
of .ci/run took 40.6 minutes. The margin to 240 CPU-minutes is about 8 % on this machine.

The line bench's decks of the slow bands (codes 0-7) run at an 8 or 16 ps maximum step: their
edges last hundreds of picoseconds, and against 4 ps their delays moved by at most 1.4 ps. The
whole-dll decks run at a 4 ps maximum step (at 2 ps the phase errors from the lag moved by at
most 0.27 ps), the model bench's runs with the sequencer at 8 ps (2 ps for the mode switch and the
band edges), the spacing bench's running decks at 3 ps. The line's fine range (`make fine`, five
corners), the wire-load bench (`make wires`, 1492 s) and the ripple run (`make ripple`, 1547 s)
run outside the sign-off as make targets; `make spacing` runs the spacing bench with the low band
(codes 0 and 1 of every seed), and `make blocks` repeats the blocks bench at the four corners
beside tt outside signoff.
