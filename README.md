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

Figures of the netlist, sequencer and model at commit c935a0e at the five corners of the locked
limits file, all from one run: the sign-off run on a clean clone of c935a0e (`bash .ci/run`, empty
HOME, started 08:09, 8 cores, six benches side by side), here "CI". Its verdict was SIGNOFF OPEN:
everything that failed stands on signoff/pending. The clean-clone run of 1f81ef2 (started 08:52),
which changes only documents and a comment, gave the same verdict and every figure below again.
Each figure says whether it comes from the transistors (T) or from the behavioural model fitted to
the corner's transistor blocks in the same bench run (M).

At tt the loop figures come from the whole transistor loop, started at its searched band with a
90 degree lag. At the other corners two runs take its place: the behavioural loop settles from the
same lag (settle_cycles, M), and ten reference cycles of the whole transistor loop from near lock
give the static error (the phase error at which the pump's net charge per cycle is zero), the spur,
four output edges a cycle and a correction of the right sign (T).

| row (limit) | figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | run |
|---|---|---|---|---|---|---|---|
| band_window (>= 0 UI) | line.window_margin_ui | 0.0852 | 0.0892 | 0.0905 | 0.0822 | 0.0847 | CI, T |
| (plan: 15 % both ways) | line.headroom_up_pct / down_pct | 53.7 / 65.4 | 20.8 / 29.6 | 46.8 / 53.6 | 49.8 / 59.4 | 73.3 / 72.8 | CI, T |
| | line.kappa_per_v | 3.18 | 2.86 | 3.04 | 3.08 | 3.33 | CI, T |
| | band at 1.0 GHz, trim | 8, 2 | 11, 1 | 10, 2 | 7, 1 | 7, 1 | CI |
| loop_settles, lock_typical (<= 300) | loop.settle_cycles | 25 (T) | 38 | 21 | 24 | 22 | CI, T at tt, M elsewhere |
| static_error (<= 4 ps) | loop.static_error_ps | 1.26 | 0.78 | 1.50 | 1.01 | 1.01 | CI, T |
| ref_spur (<= -30 dBc) | loop.spur_dbc | -42.42 | -39.82 | -38.15 | -35.39 | -34.80 | CI, T |
| power (<= 12 mW, tt) | loop.power_mw | 0.367 | | | | | CI, T |
| | lock-detect samples in window | 15 of 15 | 5 of 5 | 5 of 5 | 5 of 5 | 5 of 5 | CI, T |
| lock_time (<= 300) | model.lock_cycles | 243.1 | 243.1 | 243.1 | 239.0 | 239.1 | CI, M |
| cold_start (0) | model.coldstart_failures | 0 | 0 | 0 | 0 | 0 | CI, M |
| bandwidth_low (>= 15 MHz) | model.bw_min_mhz | 20.10 | 19.24 | **13.04** | 32.09 | 27.26 | CI, M |
| bandwidth_high (<= 60 MHz) | model.bw_max_mhz | 51.55 | 36.99 | 31.50 | **70.04** | 59.54 | CI, M |
| mode_switch (0) | model.mode_switch_unlocks | 0 | 0 | 0 | 0 | 0 | CI, M |
| random_jitter (<= 5 ps) | model.rj_ps (an estimate) | 1.69 | 1.27 | 1.24 | 2.06 | 1.72 | CI, M |
| model_tracks (<= 20 %) | compare.step_error_pct | 8.14 | 13.30 | 11.75 | 15.07 | 11.48 | CI, M and T |
| logic_bench (0) | logic.failures | 0 | | | | | CI |
| area (stretch) | model.area_est_um2 (an estimate) | 552.5 | | | | | CI, M |

Unmet after three recorded attempts (doc/failures.md, signoff/pending): the bandwidth after trim
at ss_cold (13.04 MHz at 620 MHz, band 7) and at ff_hot (70.04 MHz at 1200 MHz, band 8). The
logic fault logic_settle_short was caught by the logic bench in the same run.

Random jitter is an estimate from .noise at the blocks' bias points and their delay
sensitivities, shaped by the loop (model/jitter_budget.py, doc/jitter.md), not a transient noise
run; the noise of the line's bias rails from v2i and bias is 85-94 % of it. The area counts the
analog blocks' devices (3247, 11384 fin units), resistors and the loop capacitor at stated
densities; the routed logic is not laid out yet. The five fits shipped for the chip team are
model/fit_CORNER.spice, written by `tclsh scripts/fit.tcl CORNER model/fit_CORNER.spice`.

The transistor replay of the search (`make replay`, doc/replay.md) ran at tt: bands 6, 8 and 10 at
600, 1000 and 1200 MHz, every clear decision equal to the static table. Line delay at the preset
against the code, tt: doc/plots/tuning_tt.png (from the CI run's line bench). Lock transient at
tt from a 90 degree lag: doc/plots/lock_transient_tt.png (from the CI run's loop bench). Both are
drawn by scripts/plots.tcl, their generator (`tclsh scripts/plots.tcl lock DIR tuning LOG` on the
CI run's loop folder and line log at tt).

The blocks bench (scripts/blocks.tcl) ran at tt and ss_cold by `signoff sim` on the working tree
over bbca856, not yet in a clean-clone run. The combiner and output buffer at 600 and 1200 MHz in
both modes, div4 from four start states at 250-2500 MHz, refmon and the bias meet their rows at
both corners, with two exceptions that stand on signoff/pending: the spacing of clk_out's edges
against a 40 or 60 % reference duty (1.29 ps at tt and 1.46 ps at ss_cold, against 0.8 ps) and
the bias start at ss_cold (32.4 ns, against 16.7 ns). At the crossings of the ranges (`make
crossings`, doc/crossings.md) every block works; the duty spacing misses there too, and so does
refmon's time-out with the passives low against slow transistors (2.48 ns, against 3 ns). No
device in the netlists carries junction areas, so no junction capacitance is simulated
(doc/crossings.md, section 6).

Not yet built (each stands on signoff/pending): the spacing bench under mismatch, the
sequencer's OpenROAD flow, the ripple and wire-load stretch benches, the two circuit faults and
the layout fault, the junction areas, and the datasheet.

## Commands

On a fresh machine:

    make sim     # the main job: the whole transistor loop at tt, 1.0 GHz in, x4; prints its
                 # figures and writes doc/plots/lock_transient_tt.png (about 30 minutes)
    make test    # what CI runs: the measurement tests, the netlist check, then the sign-off
                 # run; prints signoff/pending

`make replay` replays the band search on the transistors and writes doc/replay.md; `make plots`
redraws the plots from the last runs; `make crossings` runs each block's shortest bench at the
crossings of the ranges and prints its figures (doc/crossings.md). `tclsh scripts/logic.tcl` runs the sequencer's bench,
`tclsh scripts/model.tcl CORNER` the model bench (`-fit model/fit_CORNER.spice` to skip the
block measurements), `tclsh scripts/compare.tcl CORNER` the model against the transistors, and
`tclsh scripts/unit.tcl bench/unit/BLOCK.sp CORNER` one block's unit deck.
`signoff sim signoff/newbandmultiplier.toml BENCH --corner tt` runs one sign-off bench at one
corner.

## Tools

The project needs ngspice (45, with OSDI and XSPICE, whose d_cosim runs the sequencer in Icarus
Verilog), the ASAP7 kit under `$PDK_ROOT`, Tcl 8.6, Icarus Verilog, Python 3 with NumPy and
SciPy (the jitter budget), gnuplot (the plots) and the sign-off command `signoff`, which is the
project's sign-off: its configuration is signoff/newbandmultiplier.toml, which includes the
specification's locked limits. The last line of `signoff run` is its verdict, and
only SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed stands on the pending
list, signoff/pending, which CI prints. .ci/run installs the Debian and PyPI packages and checks the
rest.

## Cost of the benches

Each bench prints its wall time (runtime_s). Under signoff a bench runs one ngspice at a time, and
make test runs six benches side by side (`signoff run ... -j 6`) on the eight cores. Two clean-clone
runs of the same benches on this machine, with the same figures to the last digit, give:

| bench | tt | ss_hot | ss_cold | ff_hot | ff_cold | sum |
|---|---|---|---|---|---|---|
| line, CI of c935a0e | 383 s | 408 s | 470 s | 383 s | 413 s | 34.3 min |
| loop | 1490 s | 555 s | 627 s | 637 s | 658 s | 66.1 min |
| model | 631 s | 549 s | 725 s | 595 s | 651 s | 52.5 min |
| compare | 608 s | 623 s | 654 s | 624 s | 654 s | 52.7 min |
| logic | 2.1 s | | | | | 0.0 min |
| line, CI of 1f81ef2 | 421 s | 453 s | 494 s | 405 s | 422 s | 36.6 min |
| loop | 1650 s | 579 s | 589 s | 597 s | 721 s | 68.9 min |
| model | 644 s | 1012 s | 1339 s | 1196 s | 1397 s | 93.1 min |
| compare | 803 s | 861 s | 852 s | 815 s | 866 s | 70.0 min |
| logic | 2.8 s | | | | | 0.0 min |

The run of c935a0e (started 08:09) summed to 205.7 CPU-minutes, and its sign-off checks took 39.4
minutes of wall time (39.9 for the whole of .ci/run): within the budget of 240 and 45. The run of
1f81ef2 (started 08:52, which changes only documents and a comment) summed to 268.6 CPU-minutes
and 51.4 minutes (51.8): over it. Its benches ran 1.0-1.45 times slower, and the model bench's
long runs with the sequencer in Icarus (loss of lock, reference stop, mode switch) 3.9-5.4 times
slower at ss_hot and ss_cold, with the same decks. The budget is met with no margin against this spread
and stands on signoff/pending (signoff_cost). The whole dll costs 31-43 CPU-seconds a nanosecond
at its 1 ps step and runs 44 ns at tt (the loop), 10.5 ns at each other corner (the loop's short
run) and 14.8 ns at every corner (compare): about half of the total. doc/failures.md (sign-off
cost) lists what was tried.

The blocks bench, in no clean-clone run yet, took 276.7 s at tt and 272.3 s at ss_cold under
`signoff sim`, one ngspice at a time beside other work, against the 90 s aimed at: its two
combiner decks took 110-115 s, the search and the two running-line decks 95-105 s, div4 43-52 s.
