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

Figures of the netlist, sequencer and model at commit 798cb6c at the five corners of the locked
limits file. Each figure names its run and whether it comes from the transistors (T) or from the
behavioural model fitted to the corner's transistor blocks in the same run (M):

- CI: the sign-off run on a clean clone of 798cb6c (`bash .ci/run`, empty HOME, started 03:31,
  8 cores, with other simulations beside it). Its verdict was SIGNOFF FAIL, for the reasons
  below the table.
- CI1: the sign-off run on a clean clone of 03b1215 (started 02:58), stopped at 03:31; its model
  bench is the same as 798cb6c's. It gives the model figures at ss_cold, where the CI run's model
  bench reached its 40-minute limit before its last figures.
- sim: `signoff sim signoff/newbandmultiplier.toml loop --corner C` (ss_hot, ss_cold, ff_cold) and
  `tclsh scripts/loop.tcl ff_hot`, of commit 4ce17dd, whose loop bench starts its short transistor
  run from the running line (doc/failures.md, reference spur of the short run).

At tt the loop figures come from the whole transistor loop, started at its searched band with a
90 degree lag. At the other corners two runs take its place: the behavioural loop settles from the
same lag (settle_cycles, M), and ten reference cycles of the whole transistor loop from near lock
give the static error (the phase error at which the pump's net charge per cycle is zero), the spur,
four output edges a cycle and a correction of the right sign (T).

| row (limit) | figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | run |
|---|---|---|---|---|---|---|---|
| band_window (>= 0 UI) | line.window_margin_ui | 0.0852 | 0.0892 | 0.0905 | 0.0822 | 0.0847 | CI, T |
| (plan: 15 % both ways) | line.headroom_up_pct / down_pct | 53.7 / 65.4 | 20.8 / 29.6 | 46.8 / 53.6 | 49.8 / 59.4 | 73.3 / 72.8 | CI, T |
| | line.kappa_per_v | 3.18 | 2.86 | 3.04 | 3.09 | 3.34 | CI, T |
| | band at 1.0 GHz, trim | 8, 2 | 11, 1 | 10, 2 | 7, 1 | 7, 1 | CI, sim |
| loop_settles, lock_typical (<= 300) | loop.settle_cycles | 25 (T) | 23 | 22 | 23 | 22 | CI (tt), sim, M elsewhere |
| static_error (<= 4 ps) | loop.static_error_ps | 1.35 | 0.77 | 1.50 | 1.02 | 1.01 | CI (tt), sim, T |
| ref_spur (<= -30 dBc) | loop.spur_dbc | -42.2 | -36.9 | -36.7 | -34.3 | -34.3 | CI (tt), sim, T |
| power (<= 12 mW, tt) | loop.power_mw | 0.367 | | | | | CI, T |
| | lock-detect samples in window | 15 of 15 | 5 of 5 | 5 of 5 | 5 of 5 | 5 of 5 | CI (tt), sim, T |
| lock_time (<= 300) | model.lock_cycles | 243.1 | 243.1 | 243.1 | 239.0 | 239.1 | CI (CI1 at ss_cold), M |
| cold_start (0) | model.coldstart_failures | 0 | 0 | 0 | 0 | 0 | CI (CI1 at ss_cold), M |
| bandwidth_low (>= 15 MHz) | model.bw_min_mhz | 19.14 | 18.79 | **13.04** | 31.87 | 26.57 | CI, M |
| bandwidth_high (<= 60 MHz) | model.bw_max_mhz | 50.02 | 33.48 | 32.00 | **67.59** | 59.13 | CI, M |
| mode_switch (0) | model.mode_switch_unlocks | 0 | 0 | 0 | 0 | 0 | CI, M |
| random_jitter (<= 5 ps) | model.rj_ps (an estimate) | 1.69 | 1.28 | 1.24 | 2.06 | 1.72 | CI (CI1 at ss_cold), M |
| model_tracks (<= 20 %) | compare.step_error_pct | 9.26 | 13.34 | 11.13 | 11.89 | 13.11 | CI, M and T |
| logic_bench (0) | logic.failures | 0 | | | | | CI |
| area (stretch) | model.area_est_um2 (an estimate) | 552.5 | | | | | CI, M |

The CI run's verdict was SIGNOFF FAIL: the loop bench at ss_hot and ss_cold was stopped from
outside the run (its figures above come from sim runs), the model bench at ss_cold reached its
40-minute limit under the load of the other simulations (now 60 minutes), power was flagged as
perhaps not in mW (0.37 mW is right: the bench now states it), and the short transistor run at the
fast corners gave -29.15 dBc (ff_hot) and -30.17 dBc (ff_cold) from a start far from lock, which
4ce17dd mends. Unmet after three recorded attempts (doc/failures.md, signoff/pending): the
bandwidth after trim at ss_cold (13.04 MHz) and ff_hot (67.59 MHz).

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
drawn by scripts/plots.tcl, their generator.

Not yet built (each stands on signoff/pending): the spacing bench under mismatch, the
sequencer's OpenROAD flow, the blocks bench, the crossings, the ripple and wire-load stretch
benches, the two circuit faults and the layout fault, and the datasheet.

## Commands

On a fresh machine:

    make sim     # the main job: the whole transistor loop at tt, 1.0 GHz in, x4; prints its
                 # figures and writes doc/plots/lock_transient_tt.png (about 30 minutes)
    make test    # what CI runs: the measurement tests, the netlist check, then the sign-off
                 # run; prints signoff/pending

`make replay` replays the band search on the transistors and writes doc/replay.md; `make plots`
redraws the plots from the last runs. `tclsh scripts/logic.tcl` runs the sequencer's bench,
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

Each bench prints its wall time (runtime_s). Under signoff a bench runs one ngspice at a time and
signoff runs eight benches side by side, so a bench's runtime_s is close to its CPU time when the
machine is not overloaded. The figures below come from the CI run of 798cb6c, which shared the
eight cores with up to four other simulations (load 10-13), so they are high.

| bench | tt | ss_hot | ss_cold | ff_hot | ff_cold | sum |
|---|---|---|---|---|---|---|
| line | 717 s | 873 s | 892 s | 803 s | 721 s | 66.8 min |
| loop | 2815 s | stopped | stopped | 1124 s | 1118 s | 84.3 min and two corners |
| model | 1112 s | 1184 s | over 2400 s (limit) | 1135 s | 1088 s | 75.3 min and one corner |
| compare | 1107 s | 1110 s | 1126 s | 1041 s | 1077 s | 91.0 min |
| logic | 3.4 s | | | | | 0.1 min |

The sum is over 317 CPU-minutes with three bench corners missing, against the budget of 240, and
the sign-off took 53 minutes of wall time (57 for the whole of .ci/run) against 45. The budget is
not met and stands on signoff/pending (signoff_cost). The loop bench at a corner other than tt now
also runs six edges of the whole dll to start near lock: its sim runs of 4ce17dd took 1471 s
(ss_hot), 1457 s (ss_cold) and 1508 s (ff_cold) of wall time beside the CI run, and `tclsh
scripts/loop.tcl ff_hot` 1057 CPU-seconds. The block fit, about 6 CPU-minutes, runs in three benches
at every corner, and is the first thing to make cheaper.
