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

The datasheet (doc/datasheet.md) gives pins, registers, operating conditions and every result.
The figures below are of the netlist, sequencer, layout flow and model at commit 667091a at the
five corners of the locked limits file, all from one run: the release check on a clean clone of
667091a (`signoff run signoff/newbandmultiplier.toml --release -j 7`, empty HOME, 8 cores, with
a copy of the shared folder beside it, started 01:58), here "R". Its figures are those of the
clean-clone run of a5be9f0, whose netlists differ from 667091a's only in comments and columns.
Each figure says whether it comes from the transistors (T), from the behavioural model fitted to
the corner's transistor blocks in the same bench run (M), or from the routed logic (L).

At tt the loop figures come from the whole transistor loop, started at its searched band with a
90 degree lag. At the other corners two runs take its place: the behavioural loop settles from the
same lag (settle_cycles, M), and ten reference cycles of the whole transistor loop from near lock
give the static error (the phase error at which the pump's net charge per cycle is zero), the spur,
four output edges a cycle and a correction of the right sign (T).

| row (limit) | figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | run |
|---|---|---|---|---|---|---|---|
| band_window (>= 0 UI) | line.window_margin_ui | 0.0856 | 0.0903 | 0.0925 | 0.0828 | 0.0840 | R, T |
| (plan: 15 % both ways) | line.headroom_up_pct / down_pct | 53.4 / 65.5 | 20.7 / 29.7 | 46.7 / 53.7 | 49.8 / 59.4 | 73.2 / 73.0 | R, T |
| | line.kappa_per_v | 3.18 | 2.67 | 3.04 | 3.08 | 3.34 | R, T |
| | band at 1.0 GHz, trim | 8, 2 | 11, 1 | 10, 2 | 7, 1 | 7, 1 | R |
| loop_settles, lock_typical (<= 300) | loop.settle_cycles | 25 (T) | 36 | 21 | 24 | 21 | R, T at tt, M elsewhere |
| static_error (<= 4 ps) | loop.static_error_ps | -0.24 | -1.25 | -0.81 | -0.17 | -0.02 | R, T |
| ref_spur (<= -30 dBc) | loop.spur_dbc | -46.69 | -41.16 | -40.22 | -35.88 | -35.70 | R, T |
| power (<= 12 mW, tt) | loop.power_mw | 0.372 | | | | | R, T |
| | lock-detect samples in window | 15 of 15 | 5 of 5 | 5 of 5 | 5 of 5 | 5 of 5 | R, T |
| lock_time (<= 300) | model.lock_cycles | 243.1 | 243.1 | 243.1 | 239.1 | 239.0 | R, M |
| cold_start (0) | model.coldstart_failures | 0 | 0 | 0 | 0 | 0 | R, M |
| bandwidth_low (>= 15 MHz) | model.bw_min_mhz | 18.80 | 19.46 | **13.94** | 32.41 | 27.58 | R, M |
| bandwidth_high (<= 60 MHz) | model.bw_max_mhz | 53.36 | 33.60 | 32.36 | **68.58** | **62.36** | R, M |
| mode_switch (0) | model.mode_switch_unlocks | 0 | 0 | 0 | 0 | 0 | R, M |
| random_jitter (<= 5 ps) | model.rj_ps (an estimate) | 1.67 | 1.27 | 1.23 | 2.05 | 1.70 | R, M |
| model_tracks (<= 20 %) | loop.model_error_pct | not built | | | | | |
| logic_bench (0) | logic.failures | 0 | | | | | R |
| area (stretch) | model.area_est_um2 (an estimate) | 552.7 | | | | | R, M |

The static error fell from -2.3 to -3.1 ps (run of bfe4cbd) to -1.25 to -0.02 ps once the replica
lead stage s0r drove the same load as the line's s0: its complementary output r0b lacked the dummy
tap buffer that u0 drives (doc/failures.md, static error against the lead stage's wire loads).
Unmet after three recorded attempts (doc/failures.md, signoff/pending): the bandwidth after trim
at ss_cold (13.94 MHz at 600 MHz, band 7) and at ff_hot and ff_cold (68.58 and 62.36 MHz at 1200
MHz, band 8), and the DRC figure of the routed logic (39: 24 markers of the kit's DRC deck inside
the kit's own cells, 15 where the router lands vias on M1 pins; router violations 0). The row
model_tracks now reads the loop bench's own comparison of the fitted model with its transistor run
from the lag, which is not built yet; the compare bench that printed the old figure is out of the
sign-off, because a model with no loop scored 12.5 % on it against the 20 % limit. The run caught
the four planted faults: the logic's by the logic bench (46 failed checks), the slipped zero in the
band ladder by the band window at tt (-0.2595 UI), the dropped zero in the reference monitor's
resistor by refmon_false at every corner, and the layout's slipped sign of the hold margin by
logic_hold (-0.0067 ns).

Random jitter is an estimate from .noise at the blocks' bias points and their delay
sensitivities, shaped by the loop (model/jitter_budget.py, doc/jitter.md), not a transient noise
run; the noise of the line's bias rails from v2i and bias is 85-94 % of it. The area counts the
analog blocks' devices, resistors and the loop capacitor at stated densities; the routed logic's
figures come from the flow bench (flow/flow.tcl, doc/flow.md), whose slack is the worst over the
kit's slow and fast libraries with a 5 % derate at a 300 MHz logic clock. The flow's `make lvs`
fails as installed, so no LVS is run. The five fits shipped for the chip team are model/fit_CORNER.spice, written by
`tclsh scripts/fit.tcl CORNER model/fit_CORNER.spice`, on the netlist of 61813ea.

The transistor replay of the search (`make replay`, doc/replay.md) ran at tt: bands 6, 8 and 10 at
600, 1000 and 1200 MHz, every clear decision equal to the static table. At 1200 MHz the line
bench's rule (the smallest code with D < T - 35 ps) gives band 9 instead: code 9's delay at the
preset (0.928 T in the replay's deck, 0.948 T in the line bench) lies within 5 % of T of
T - 35 ps = 0.958 T, where lockdet's decision is not checked, and lockdet read it late.

The plots are drawn by scripts/plots.tcl, their generator. Line delay at the preset against the
band code at the five corners, with the windows of 600, 1000 and 1200 MHz: doc/plots/tuning.png
(`tclsh scripts/line.tcl CORNER > run/line_CORNER.log` at each corner on a clean export of
2ce8ddb, drawn by `tclsh scripts/plots.tcl tuning run`). Lock transient at tt from a 90 degree
lag: doc/plots/lock_transient_tt.png, the whole transistor loop of `make sim` (netlists of
80436cb, tt) with the behavioural loop on model/fit_tt.spice from the same start (band 8, trim 2,
vc 0.3044 V, PFD released at 2 ns). Cold start of the behavioural model at tt:
doc/plots/coldstart_tt.png (`tclsh scripts/plots.tcl coldstart`, stored fit model/fit_tt.spice).
Phase noise by source at 4.0 GHz out, tt: doc/plots/phase_noise_tt.png (`tclsh scripts/noise.tcl
tt`, the jitter budget with the model bench's loop gain from model/fit_tt.spice, beta 0.1788,
rj_ps 1.67, on a clean export of 2ce8ddb), an estimate from .noise and delay sensitivities, not a
transient noise run.

The blocks bench (scripts/blocks.tcl) runs at every corner in the sign-off. The table below gives the
run R (the same figures as the run of a5be9f0): the combiner and output buffer at 600 and 1200 MHz in both modes, div4 from four start
states at 250-2500 MHz, refmon and the bias start-up meet their rows everywhere; the spacing of
clk_out's edges against a 40 or 60 % reference duty misses at ss_hot, ff_hot and ff_cold.

| row (limit) | figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| blocks_comb_period (<= 0.5 %) | comb_period_err_pct | 0.018 | 0.077 | 0.031 | 0.044 | 0.008 |
| blocks_comb_duty_low, _high (45-55 %) | comb_duty_min/max_pct | 50.10 / 50.84 | 50.39 / 51.60 | 50.13 / 51.13 | 49.97 / 50.60 | 49.79 / 50.43 |
| blocks_comb_pulse_short, _long (20-60 ps) | comb_pulse_min/max_ps | 36.18 / 36.67 | 53.06 / 53.65 | 42.74 / 43.34 | 31.76 / 32.25 | 25.28 / 25.69 |
| blocks_clk_half (>= 45 %) | clk_min_half_pct | 49.21 | 48.69 | 49.24 | 49.02 | 49.11 |
| blocks_duty_spacing (<= 0.8 ps) | duty_spacing_ps | 0.767 | **1.547** | 0.670 | **0.857** | **1.058** |
| blocks_div4 (1) | div4_ok | 1 | 1 | 1 | 1 | 1 |
| blocks_refmon_fire (3-6 ns) | refmon_fire_ns | 3.881 | 4.529 | 4.795 | 3.237 | 3.409 |
| blocks_refmon_false, _cover (0, 1) | refmon_false, refmon_cover_ok | 0, 1 | 0, 1 | 0, 1 | 0, 1 | 0, 1 |
| blocks_bias_start (<= 16.7 ns) | bias_start_ns | 0.91 | 0.46 | 11.63 | 0.10 | 1.69 |
| blocks_bias_ok (1) | bias_ok | 1 | 1 | 1 | 1 | 1 |

With one diode in its start-up branch the bias starts within 11.6 ns at ss_cold (32.4 ns with two
in series). At the crossings of the ranges (`make crossings`, doc/crossings.md) every block works;
the duty spacing misses there too, and so does refmon's time-out with the passives low against
slow transistors (2.48 ns, against 3 ns). No device in the netlists carries junction areas, so no
junction capacitance is simulated (doc/crossings.md, section 6).

The spacing under mismatch (`make spacing`, doc/spacing.md) is 29.48 ps at tt on the netlist of
5455eef, worst of the ten seeds, against 5 ps; the line's starving devices carry most of it. Two
resized lines gave 14.15 and 15.93 ps and were not adopted. The bench costs 31 CPU-minutes and
runs outside the sign-off. With every wire load doubled (`make wires`, doc/stretch.md) the spacing
error moves by 0.9 % and the static error at 1.0 GHz by 13.4 %, under the stretch rows' 30 %.
Under 10 mV of 10 MHz supply ripple the whole loop's output edges deviate 10.82 ps peak to peak
from a 4.0 GHz grid over one ripple period, against the stretch row's 2 ps (`make ripple` on
5455eef, 49 minutes, doc/stretch.md); the line's delay rises 1.6 ps/mV with its supply, half of
what it would without vhi's division of the supply. Two circuit faults are planted as patches
applied to a copy: a slipped zero in the band ladder, caught by the band window at tt, and a
dropped zero in the reference monitor's timing resistor, caught by the blocks bench at tt.

The kit's DRC deck draws a single 20 nm gate length, while several blocks use l=42n devices
that simulate but could not be drawn; they stand on signoff/pending (gate_length). Not yet built
(each stands on signoff/pending): the junction areas and the loop bench's model comparison.

## Release check

The release check (`signoff run signoff/newbandmultiplier.toml --release`, run R) ended SIGNOFF
FAIL: no release can be cut. It passed the lock and the four faults and failed 6 of the 32 rows
of its spec check, none of which carries a locked out_of_reach record yet. Table 1 lists them.

| row | figure in run R | limit | why it stands |
|---|---|---|---|
| spacing_error | not measured in the sign-off; 29.48 ps by `make spacing` on 5455eef | <= 5 ps | three recorded attempts (best 14.15 ps), not adopted |
| bandwidth_low | 13.94 MHz at ss_cold | >= 15 MHz | three recorded attempts |
| bandwidth_high | 68.58 MHz at ff_hot | <= 60 MHz | three recorded attempts |
| model_tracks | no value (the loop bench does not print loop.model_error_pct yet) | <= 20 % | not built |
| logic_drc | 39 at tt | 0 | three recorded attempts; 24 of the markers lie in the kit's own cells |
| blocks_duty_spacing | 1.547 ps at ss_hot (0.857 at ff_hot, 1.058 at ff_cold) | <= 0.8 ps | goes with the line's resizing |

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
behavioural model, a few seconds); `make noise` runs the jitter budget alone at tt and writes
the phase noise by source; `make crossings` runs each block's shortest bench at the
crossings of the ranges and prints its figures (doc/crossings.md); `make spacing`, `make wires`
and `make ripple` run the benches that are too long for the sign-off (the spacing under
mismatch, the doubled wire loads, the supply ripple), and `make blocks` the blocks bench at the
four corners beside tt outside signoff. `tclsh scripts/logic.tcl` runs the sequencer's bench,
`tclsh scripts/model.tcl CORNER` the model bench (`-fit model/fit_CORNER.spice` to skip the
block measurements), `make modelslips` the loop bench's model comparison on make sim's run with
the pump charge of the model slipped (none, half, double), `tclsh flow/flow.tcl` the
sequencer's layout flow (doc/flow.md), and
`tclsh scripts/unit.tcl bench/unit/BLOCK.sp CORNER` one block's unit deck.
`signoff sim signoff/newbandmultiplier.toml BENCH --corner tt` runs one sign-off bench at one
corner.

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

Each bench prints its wall time (runtime_s). Under signoff a bench runs one ngspice at a time, and
make test runs seven benches side by side (`signoff run ... -j 7`) on the eight cores. Run R gives
the table below, with nothing else on the machine.

| bench | tt | ss_hot | ss_cold | ff_hot | ff_cold | sum |
|---|---|---|---|---|---|---|
| line | 321 s | 371 s | 412 s | 323 s | 410 s | 30.6 min |
| loop | 977 s | 424 s | 439 s | 422 s | 567 s | 47.2 min |
| model | 614 s | 615 s | 744 s | 644 s | 640 s | 54.3 min |
| blocks | 240 s | 199 s | 250 s | 229 s | 226 s | 19.1 min |
| logic | 2.3 s | | | | | 0.0 min |
| flow | 586 s | | | | | 9.8 min |
| faults: line (edac_ladder_typo) | 174 s | | | | | 2.9 min |
| faults: blocks (refmon_resistor_typo) | 139 s | 131 s | 150 s | 156 s | 164 s | 12.3 min |
| faults: logic (logic_settle_short) | 1.2 s | | | | | 0.0 min |
| faults: flow (flow_hold_margin_sign) | 435 s | | | | | 7.2 min |

The benches and faults summed to 183.4 CPU-minutes, within the budget of 240. The sign-off's
checks took 37.8 minutes of wall time (1527 s for the rows, then 742 s for the four faults, which
signoff runs after the benches): within the 45 minutes of the budget. The flow's DRC step lets
KLayout use more than one core for part of its 1.5 minutes. The compare bench (34.2 CPU-minutes
in the run of a5be9f0) is no longer in the sign-off. The clean-clone CI run of f6a6b09 (`bash
.ci/run`, empty HOME, shared copy beside it, started 02:40, nothing else on the machine) gave
every figure of run R again, SIGNOFF OPEN and "test: 589 passed, 0 failed", in 149.5 CPU-minutes
of bench and fault runtime and 33.7 minutes of checks (1224 s rows, 796 s faults); the whole of
.ci/run took 34.1 minutes.

The line bench's decks of the slow bands (codes 0-7) run at an 8 or 16 ps maximum step: their
edges last hundreds of picoseconds, and against 4 ps their delays moved by at most 1.4 ps. The
whole-dll decks run at a 2 ps maximum step, the model bench's runs with the sequencer at 8 ps. The
spacing bench (31 CPU-minutes, 28 minutes), the wire-load bench (51 CPU-minutes, 30 minutes) and
the ripple run (49 minutes) run outside the sign-off as make targets; `make blocks` repeats the
blocks bench at the four corners beside tt outside signoff.
