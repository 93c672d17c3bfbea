# Earlier runs

The figures below are of the runs before the present one, kept as the record of how the design
got here; runs L and M had the present netlist and RTL, the others earlier ones. README gives the
present run, run N.

## 1 Runs F to M

Run F had the combiner whose set and reset edges passed within 2 ps of each other (the present one
holds them within 0.3 ps) and code 8 at trim 2 in the sequencer's trim table. The table gives every
row at the five corners of the locked limits file from the clean-clone CI run of commit 9545dfd
(`bash .ci/run` with CI=true, an empty HOME and a copy of the shared folder beside the clone, 8
cores; it runs `make test`, whose sign-off run is `signoff run signoff/newbandmultiplier.toml -j
7`), here run F. Each figure comes from the transistors (T) or from the behavioural model fitted to
the corner's transistor blocks in the same bench run (M). Below 0 C each deck's operating point is
carried from 25 C by a dc sweep of the temperature. At every corner the loop bench finds the band
by the fit's search, fits the blocks and runs the whole transistor loop at 1.0 GHz, x4, from a 90
degree lag until it settles; the fitted behavioural loop runs from the same start beside it, and
model_tracks is the worst difference of the two error sequences up to settling, in % of the initial
error. Figures in bold miss their limit.

| row (limit) | tt | ss_hot | ss_cold | ff_hot | ff_cold | from |
|---|---|---|---|---|---|---|
| band_window (>= 0 UI) | 0.0881 | 0.0956 | 0.0916 | 0.0894 | 0.0848 | T |
| band_step_low, _high (1.14-1.26) | 1.1984 / 1.2138 | 1.1511 / 1.1948 | 1.1755 / 1.2023 | 1.1956 / 1.2024 | 1.2113 / 1.2153 | T |
| pump_trim (<= 0.0625) | 0.0052 | 0.0072 | 0.0047 | 0.0065 | 0.0046 | T |
| band and trim at 1.0 GHz | 8, 2 | 10, 2 | 10, 2 | 6, 1 | 7, 1 | T |
| loop_settles, lock_typical (<= 300 cycles) | 27 | 36 | 31 | 26 | 24 | T |
| static_error (within 4 ps) | 0.756 | -0.309 | -0.243 | 2.143 | 2.681 | T |
| ref_spur (<= -30 dBc) | -42.45 | -47.89 | -43.73 | -38.10 | -37.11 | T |
| power (<= 12 mW, tt) | 0.4044 | 0.3764 | 0.3570 | 0.4796 | 0.4381 | T |
| model_tracks (<= 20 %) | 11.92 | 13.37 | 11.12 | 16.23 | 17.89 | T and M |
| lock_time (<= 300 cycles) | 243.1 | 243.1 | 239.1 | 239.0 | 239.0 | M |
| cold_start (0) | 0 | 0 | 0 | 0 | 0 | M |
| bandwidth_low (>= 15 MHz) | 21.94 | 17.96 | 16.33 | 33.80 | 31.16 | M |
| bandwidth_high (<= 60 MHz) | 51.03 | 36.43 | 36.24 | 56.56 | **65.64** | M |
| mode_switch (0) | 0 | 0 | 0 | 0 | 0 | M |
| random_jitter (<= 5 ps rms, an estimate) | 2.803 | 2.016 | 1.779 | 4.035 | 2.783 | M |
| spacing_error (<= 5 ps, tt) | **19.121** |  |  |  |  | T |
| blocks_comb_period (<= 0.5 %) | 0.1155 | 0.1385 | 0.1854 | 0.0808 | 0.0625 | T |
| blocks_comb_duty_low, _high (45-55 %) | 49.63 / 50.35 | 50.12 / 51.09 | 48.89 / 50.15 | 49.63 / 50.27 | 49.41 / 50.00 | T |
| blocks_comb_pulse_short, _long (20-60 ps) | 37.97 / 38.53 | 54.68 / 55.41 | 46.33 / 47.00 | 32.13 / 32.71 | 27.14 / 27.61 | T |
| blocks_clk_half (>= 45 %) | 48.52 | 47.57 | 46.75 | 48.89 | 48.96 | T |
| blocks_duty_spacing (<= 0.8 ps) | **0.809** | 0.441 | **1.430** | **1.114** | **1.451** | T |
| blocks_div4 (1) | 1 | 1 | 1 | 1 | 1 | T |
| blocks_refmon_fire (3-6 ns) | 4.313 | 5.062 | 5.379 | 3.498 | 3.668 | T |
| blocks_refmon_false, _cover (0, 1) | 0 / 1 | 0 / 1 | 0 / 1 | 0 / 1 | 0 / 1 | T |
| blocks_bias_start (<= 16.7 ns) | 0.811 | 0.532 | 6.689 | 0.141 | 1.227 | T |
| blocks_bias_ok (1) | 1 | 1 | 1 | 1 | 1 | T |
| area (stretch, <= 2500 um2, an estimate) | 594.7 | 594.7 | 594.7 | 594.7 | 594.7 | M |
| logic_bench (0) | 0 | | | | | RTL |
| logic_setup, logic_hold (>= 0 ns, slow and fast libraries) | 1.9249, 0.0225 | | | | | L |
| logic_drc (0) | **37** | | | | | L |

Run F ended SIGNOFF OPEN with "test: 806 passed, 0 failed": 32 of the 36 rows passed, and the four
that failed (spacing_error, bandwidth_high at ff_cold, logic_drc and blocks_duty_spacing) stood on
signoff/pending with their reasons and attempts. After run F code 8 took trim 1, which brought
bandwidth_high at ff_cold to 54.88 MHz (model bench at five corners on the working tree over
4ac171b, doc/failures.md). The four planted faults were caught: the sequencer's short code settling
by the logic bench (77 failed checks), the band ladder's slipped zero by the band window at tt
(-0.2619 UI), the pump's trim mirror written m=20 by the pump's trim row (1.0829 of Icp at ff_cold)
and the layout's slipped sign of the hold margin by logic_hold (-0.0053 ns). The benches' runtimes
sum to 167 CPU-minutes; the checks took 34 minutes and the whole of .ci/run 34.7 minutes. The
clean-clone CI run of 5b03826 (run H), whose scripts/lib.tcl names a run's first cause of failure
and also fails a run on a bare Error line, gave every figure of run F again, with 194.6 CPU-minutes
of bench runtime, 38.8 minutes of checks and 39.5 minutes of .ci/run ("test: 812 passed, 0
failed").

The clean-clone CI run of 30f1cfa (run J) had the rebalanced combiner and the line's end stages and
replica behind bias RCs. Its sign-off ended SIGNOFF FAIL ("test: 820 passed, 1 failed"): 33 of 36
rows passed, blocks_duty_spacing among them at 0.187-0.326 ps, the four faults were caught (the
pump's trim mirror now by bandwidth_high_tt), and cold_start read 1 at ss_hot, where the model's
search took band 10 for 1162 MHz. The RCs were taken out in 2158b8b, after which the model bench at
ss_hot (`tclsh scripts/model.tcl ss_hot`, 406 s) reads no cold-start failure. Figures of run J:
static error -1.780 to 1.543 ps, power 0.3898 mW, bandwidth 17.18-55.68 MHz, model_tracks 16.94 %,
spacing_error 18.499 ps, logic_drc 40; benches and faults summed to about 204 CPU-minutes and the
sign-off's checks to 43 minutes. 2158b8b has not been through CI.

The benches' runtimes in run F, with a run of `make ripple` sharing the machine for its first
minute; the loop bench at tt ran its whole transistor loop twice (the first run drifted 1.010 ps
over its last 12 cycles, and the rerun over 66 cycles settled with 0.022 ps):

| bench | tt | ss_hot | ss_cold | ff_hot | ff_cold | sum |
|---|---|---|---|---|---|---|
| line | 142 s | 123 s | 160 s | 107 s | 143 s | 11.2 min |
| loop | 1775 s | 1003 s | 471 s | 832 s | 859 s | 82.3 min |
| model | 460 s | 472 s | 461 s | 422 s | 423 s | 37.3 min |
| pump | 16 s | 17 s | 18 s | 8 s | 15 s | 1.2 min |
| spacing | 693 s | | | | | 11.6 min |
| blocks | 133 s | 109 s | 166 s | 118 s | 137 s | 11.0 min |
| logic | 1.0 s | | | | | 0.0 min |
| flow | 241 s | | | | | 4.0 min |
| faults: pump (cpump_trim_mirror) | 20 s | 13 s | 21 s | 8 s | 21 s | 1.4 min |
| faults: line (edac_ladder_typo) | 174 s | | | | | 2.9 min |
| faults: logic (logic_settle_short) | 1.2 s | | | | | 0.0 min |
| faults: flow (flow_hold_margin_sign) | 258 s | | | | | 4.3 min |

The benches and faults summed to 167 CPU-minutes, within the budget of 240. The sign-off's checks
took 1775 s for the rows, then 260 s for the four faults, which signoff runs after the benches: 34
minutes, within the 45 of the budget; the whole of .ci/run took 34.7 minutes.

The clean-clone CI run of 49ff239 (run L: `bash .ci/run` with CI=true, an empty HOME and a copy of
the shared folder beside the clone, 8 cores), on the present netlist and RTL with 600 and 1200 MHz
on the model bench's grid, ended SIGNOFF OPEN with "test: 939 passed, 0 failed" in 34.5 minutes: 33
of 36 rows passed, the three that failed (spacing_error 18.61 ps, blocks_duty_spacing 1.149 ps at
ff_cold, logic_drc 40) stood on signoff/pending, and the four faults were caught. Its worst figures
of the other rows: static error 2.143 ps, spur -38.04 dBc, power 0.3898 mW, lowest bandwidth 15.55
MHz (ss_hot, 600 MHz, the new grid point), highest 56.75 MHz, model error 17.88 %, random jitter
4.035 ps, cold-start failures 0. The benches summed to 176.1 CPU-minutes and the faults to 14.0;
the checks took 33.6 minutes. The fifth spacing attempt (32 columns, commits a0f5d25 and f2e2dc8)
gave 3.345 ps over the ten seeds but was taken back, because the model's cold start at ss_hot then
chose a band one too low (doc/spacing.md section 10, doc/failures.md). The sixth (commits c5416b2
to c952dbf, with a faster band chain) gave 3.259 ps and met cold_start at ss_hot, and was taken
back because the fit's pump decks found no operating point at ss_cold and ff_cold and the benches
would have summed to about 242 CPU-minutes (doc/spacing.md section 11). The seventh (commits
f0de6d9 and be64151, with the fine pairs as 32 gates of 64 fins) found every operating point and
gave 3.236 ps at 187.6 CPU-minutes of benches, and was taken back because model_tracks read
21.74-30.20 % with the pairs' gates on vc, which the model leaves out, and the static error 4.045
ps at ff_cold (doc/spacing.md section 12, doc/failures.md).

The clean-clone CI run of b7cbcd9 (run M: `bash .ci/run` with CI=true, an empty HOME and a copy of
the shared folder beside the clone, 8 cores), on the present netlist and RTL with the fit timing
codes 3-15, ended SIGNOFF OPEN with "test: 939 passed, 0 failed" in 28.1 minutes: 33 of 36 rows
passed, the three that failed (spacing_error 18.61 ps, blocks_duty_spacing 1.149 ps at ff_cold,
logic_drc 40) stood on signoff/pending, and the four faults were caught. Its worst figures of the
other rows equal run L's: static error 2.143 ps, spur -38.04 dBc, power 0.3898 mW, lowest bandwidth
15.55 MHz, highest 56.75 MHz, model error 17.88 %, random jitter 4.035 ps, cold-start failures 0.
The benches summed to 136.0 CPU-minutes and the faults to 12.7; the checks took 27.5 minutes.

## 2 The drawable netlist before the combiner's rebalance (run E)

Every device is drawn at 20 nm with its junction areas. The sign-off in the clean-clone CI run
of 9da1937 (`bash .ci/run`, here "E") measures every row at all five corners; below 0 C each
deck's operating point is carried from 25 C by a dc sweep of the temperature (doc/failures.md).
It ends SIGNOFF FAIL on rows that were not yet on the pending list: clk_out's shortest high or
low time (blocks_comb_duty_low at ss_hot and ss_cold, blocks_clk_half at four corners), from
the combiner's rise and fall imbalance that also sets the duty spacing of 5.0-6.6 ps. These rows
are now on signoff/pending with that cause, and the lowest bandwidth, met at every corner, has
left it. The four planted faults are caught. The benches' runtimes sum to 172 CPU-minutes.

| row | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| band window margin (UI), >= 0 | 0.0881 | 0.0956 | 0.0916 | 0.0894 | 0.0848 |
| band step, smallest, >= 1.14 | 1.1984 | 1.1511 | 1.1755 | 1.1956 | 1.2113 |
| band step, largest, <= 1.26 | 1.2138 | 1.1948 | 1.2023 | 1.2024 | 1.2153 |
| pump trim error, <= 0.0625 | 0.0052 | 0.0072 | 0.0047 | 0.0065 | 0.0046 |
| settling from 90 degrees (cycles), <= 300 | 27 | 36 | 31 | 26 | 22 |
| static phase error (ps), within 4 | 0.756 | -0.325 | -0.187 | 2.143 | 1.517 |
| reference spur (dBc), <= -30 | -41.31 | -44.02 | -45.67 | -36.71 | -37.09 |
| power (mW), <= 12 | 0.4029 | 0.3751 | 0.3558 | 0.4775 | 0.4366 |
| model error (%), <= 20 | 11.99 | 13.43 | 11.20 | 16.15 | 18.02 |
| lowest bandwidth (MHz), >= 15 | 22.20 | 17.96 | 16.06 | 34.14 | 30.78 |
| highest bandwidth (MHz), <= 60 | 51.53 | 36.04 | 36.83 | 56.60 | 66.04 |
| cold-start failures, 0 | 0 | 0 | 0 | 0 | 0 |
| random jitter (ps rms, estimate), <= 5 | 2.803 | 2.016 | 1.779 | 4.035 | 2.783 |
| v2i pole at 1.0 GHz (ps) | 2920 | 4132 | 3220 | 2556 | 1631 |
| spacing error (ps), <= 5 | 23.057 |  |  |  |  |
| combiner pulse, shortest (ps), >= 20 | 38.15 | 55.02 | 46.53 | 32.21 | 27.20 |
| combiner pulse, longest (ps), <= 60 | 38.88 | 56.11 | 47.39 | 32.95 | 27.76 |
| spacing at 40/60 % duty (ps), <= 0.8 | 5.279 | 6.071 | 6.554 | 5.121 | 5.021 |
| refmon time-out (ns), 3-6 | 4.313 | 5.062 | 5.379 | 3.498 | 3.668 |
| bias start-up (ns), <= 16.7 | 0.811 | 0.532 | 6.689 | 0.141 | 1.227 |
| clk_out shortest high or low (%), >= 45 | 45.35 | 44.73 | 44.02 | 45.71 | 45.98 |
| start and mode switch, shortest half (%), >= 45 | 43.97 | 41.70 | 42.06 | 43.36 | 45.11 |

The tables further down are run C, on the earlier netlist of 4ac5432.

## 3 The netlist before drawable devices (run C)

The datasheet (doc/datasheet.md) gives pins, registers, operating conditions and every result.
The figures below are of the netlist, sequencer, layout flow and model at commit 4ac5432 at the
five corners of the locked limits file, all from one run: the clean-clone CI run of 4ac5432
(`bash .ci/run` with an empty HOME and a copy of the shared folder beside it, 8 cores, started
07:00; it runs `make test`, whose sign-off run is `signoff run signoff/newbandmultiplier.toml -j
7`), here "C". Each figure says whether it comes from the transistors (T), from the behavioural
model fitted to the corner's transistor blocks in the same bench run (M), or from the routed
logic (L).

At every corner the loop bench finds the band by the fit's search (on D, see below), fits the
blocks, and runs the whole transistor loop at 1.0 GHz, x4, from a 90 degree lag until it
settles. The run is sized from the fitted model's settling count and counts as settled only
when its error stays within 2 ps of the mean of its last 12 cycles and changes by at most 1 ps
across them. The fitted behavioural loop runs from the same start beside it, and model_tracks is
the worst difference between the two error sequences from the PFD's release to settling, in % of
the initial error.

| row (limit) | figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | run |
|---|---|---|---|---|---|---|---|
| band_window (>= 0 UI) | line.window_margin_ui | 0.0856 | 0.0903 | 0.0925 | 0.0828 | 0.0840 | C, T |
| (plan: 15 % both ways) | line.headroom_up_pct / down_pct | 53.4 / 65.5 | 20.7 / 29.7 | 46.7 / 53.7 | 49.8 / 59.4 | 73.2 / 73.0 | C0, T |
| | line.kappa_per_v | 3.18 | 2.67 | 3.04 | 3.08 | 3.34 | C0, T |
| | band at 1.0 GHz, trim | 8, 2 | 11, 1 | 10, 2 | 7, 1 | 7, 1 | C, T |
| loop_settles, lock_typical (<= 300) | loop.settle_cycles | 25 | 34 | 23 | 24 | 17 | C, T |
| | loop.model_settle_cycles | 26 | 36 | 21 | 24 | 21 | C, M |
| static_error (<= 4 ps) | loop.static_error_ps | -0.15 | -1.38 | -1.07 | 0.07 | -0.16 | C, T |
| ref_spur (<= -30 dBc) | loop.spur_dbc | -46.39 | -50.28 | -52.83 | -42.65 | -41.06 | C, T |
| power (<= 12 mW, tt) | loop.power_mw | 0.372 | | | | | C, T |
| | lock-detect samples in window | 11 of 11 | 11 of 11 | 11 of 11 | 11 of 11 | 11 of 11 | C, T |
| model_tracks (<= 20 %) | loop.model_error_pct | 10.21 | 8.51 | 8.51 | 13.21 | 17.12 | C, T and M |
| lock_time (<= 300) | model.lock_cycles | 243.1 | 243.1 | 243.1 | 239.1 | 239.0 | C, M |
| cold_start (0) | model.coldstart_failures | 0 | 0 | 0 | 0 | 0 | C, M |
| bandwidth_low (>= 15 MHz) | model.bw_min_mhz | 18.80 | 19.46 | **13.94** | 32.41 | 27.58 | C, M |
| bandwidth_high (<= 60 MHz) | model.bw_max_mhz | 53.36 | 33.60 | 32.36 | **68.58** | **62.36** | C, M |
| mode_switch (0) | model.mode_switch_unlocks | 0 | 0 | 0 | 0 | 0 | C, M |
| random_jitter (<= 5 ps) | model.rj_ps (an estimate) | 2.66 | 1.72 | 1.74 | 3.38 | 2.55 | C, M |
| spacing_error (<= 5 ps, tt) | spacing.spacing_error_ps | **27.85** | | | | | C, T |
| logic_bench (0) | logic.failures | 0 | | | | | C |
| area (stretch) | model.area_est_um2 (an estimate) | 552.7 | | | | | C, M |

Unmet after three recorded attempts (doc/failures.md, signoff/pending): the spacing error under
mismatch, the bandwidth after trim at ss_cold (600 MHz, band 7) and at ff_hot and ff_cold (1200
MHz, band 8), and the DRC figure of the routed logic (37: markers of the kit's DRC deck inside
the kit's own cells and where the router lands vias on M1 pins; router violations 0). The run
caught the four planted faults: the logic's by the logic bench (77 failed checks), the
slipped zero in the band ladder by the band window at tt (-0.2595 UI), the pump's trim mirror
written m=20 by the bandwidth after trim at tt (74.03 MHz, against 53.36 MHz), and the
layout's slipped sign of the hold margin by logic_hold (-0.0053 ns).

The whole transistor loop settles from the lag within 17-34 cycles at every corner, and the fitted
model tracks it within 17.12 % (worst at ff_cold). A model whose pump charge is slipped fails
the comparison: on the tt run of the loop bench (`make modelslips` after `tclsh scripts/loop.tcl
tt` on the working tree over 3aeccde), no pump charge scores 104.79 %, half 30.79 % and double
43.92 %, against 10.21 % for the fitted model.

Random jitter is an estimate from .noise at the blocks' bias points and their delay
sensitivities, shaped by the loop with its one-cycle delay and the fitted v2i pole
(model/jitter_budget.py, doc/jitter.md), not a transient noise run; the noise of the line's bias
rails from v2i and bias is 93-97 % of it. The area counts the analog blocks' devices, resistors
and the loop capacitor at stated densities; the routed logic's figures come from the flow bench
(flow/flow.tcl, doc/flow.md), whose slack is the worst over the kit's slow and fast libraries with
a 5 % derate at a 300 MHz logic clock. The flow's `make lvs` fails as installed, so no LVS is run.
The five fits shipped for the chip team are model/fit_CORNER.spice, written by `tclsh
scripts/fit.tcl CORNER model/fit_CORNER.spice`: tt, ss_hot and ff_hot on the netlist of f466bd6,
ff_cold on 53931ac (the same netlist), and ss_cold still on that of 61813ea, because the fit's
operating point at code 15 does not converge at ss_cold on the drawable netlist.

The line's fine range (headroom and kappa above) is measured by `make fine` and left out of the
sign-off's line bench, because no row reads it. Its figures are those of the line bench in the
clean-clone CI run of 6ce1d30 (here "C0"), on the same netlists.

In the search the line is fed from the pattern through refbuf's latch, which puts tb0 19 ps after
tb0r, and lockdet compares tb8 with tb0r. The search replayed on the transistors at tt
(scripts/search.tcl on the working tree over 3aeccde) picks band 9 at 1.0 GHz and band 10 at
1.2 GHz. The spacing and blocks benches decide the band that way, with lockdet's early edge
measured at the corner. The fit's search still decides on D = tb8 - tb0 and picks band 8 at
1.0 GHz, tt, so the loop bench's and the model's band there is 8; both bands serve 1.0 GHz (D/T
0.95 and 0.79), and the mismatch stands on signoff/pending (search_band_pattern). doc/replay.md
holds an older replay (bands 6, 8 and 10 at 600, 1000 and 1200 MHz).

The plots are drawn by scripts/plots.tcl, their generator. Line delay at the preset against the
band code at the five corners, with the windows of 600, 1000 and 1200 MHz: doc/plots/tuning.png
(`tclsh scripts/line.tcl CORNER > run/line_CORNER.log` at each corner on a clean export of
2ce8ddb, drawn by `tclsh scripts/plots.tcl tuning run`). Lock transient at tt from a 90 degree
lag: doc/plots/lock_transient_tt.png, the whole transistor loop of the loop bench (`tclsh
scripts/loop.tcl tt` on the working tree over 3aeccde) with the behavioural loop fitted in the
same run, from the same start (band 8, trim 2, vc 0.30377 V, PFD released at 2 ns). Cold start
of the behavioural model at tt: doc/plots/coldstart_tt.png (`tclsh scripts/plots.tcl coldstart`,
stored fit model/fit_tt.spice). Phase noise by source at 4.0 GHz out, tt:
doc/plots/phase_noise_tt.png (`tclsh scripts/noise.tcl tt` on the working tree over 3aeccde, the
jitter budget with the loop gain and v2i pole of model/fit_tt.spice, beta 0.1788, tv2i 2.39 ns,
rj_ps 2.66), an estimate from .noise and delay sensitivities, not a transient noise run.

The blocks bench (scripts/blocks.tcl) runs at every corner in the sign-off. The table below gives
run C: the combiner and output buffer at 600 and 1200 MHz in both modes, div4 from four start
states at 250-2500 MHz, refmon and the bias start-up meet their rows everywhere; the spacing of
clk_out's edges against a 40 or 60 % reference duty, at the band that the search picks for
1.2 GHz (10 at tt, 12 at ss_hot and ss_cold, 8 at ff_hot and ff_cold), misses at ss_hot, ff_hot
and ff_cold.

| row (limit) | figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| blocks_comb_period (<= 0.5 %) | comb_period_err_pct | 0.018 | 0.077 | 0.031 | 0.044 | 0.008 |
| blocks_comb_duty_low, _high (45-55 %) | comb_duty_min/max_pct | 50.10 / 50.84 | 50.39 / 51.60 | 50.13 / 51.13 | 49.97 / 50.60 | 49.79 / 50.43 |
| blocks_comb_pulse_short, _long (20-60 ps) | comb_pulse_min/max_ps | 36.18 / 36.67 | 53.06 / 53.65 | 42.74 / 43.34 | 31.76 / 32.25 | 25.28 / 25.69 |
| blocks_clk_half (>= 45 %) | clk_min_half_pct | 49.21 | 48.69 | 49.24 | 49.02 | 49.11 |
| blocks_duty_spacing (<= 0.8 ps) | duty_spacing_ps | 0.759 | **1.547** | 0.631 | **0.859** | **1.080** |
| blocks_div4 (1) | div4_ok | 1 | 1 | 1 | 1 | 1 |
| blocks_refmon_fire (3-6 ns) | refmon_fire_ns | 3.881 | 4.529 | 4.795 | 3.237 | 3.409 |
| blocks_refmon_false, _cover (0, 1) | refmon_false, refmon_cover_ok | 0, 1 | 0, 1 | 0, 1 | 0, 1 | 0, 1 |
| blocks_bias_start (<= 16.7 ns) | bias_start_ns | 0.91 | 0.46 | 11.63 | 0.10 | 1.69 |
| blocks_bias_ok (1) | bias_ok | 1 | 1 | 1 | 1 | 1 |

With one diode in its start-up branch the bias starts within 11.6 ns at ss_cold (32.4 ns with two
in series). At the crossings of the ranges (`make crossings`, doc/crossings.md) every block works;
the duty spacing misses there too, and so does refmon's time-out with the passives low against
slow transistors (2.48 ns, against 3 ns). Those crossings ran on the netlist before the drawable
devices and junction areas below, and are to be rerun.

The spacing under mismatch (the spacing bench, in the sign-off at tt, doc/spacing.md) is 27.85 ps
in run C, worst of the ten seeds (seed 9), against 5 ps; the line's starving devices carry most
of it. Two resized lines gave 14.15 and 15.93 ps on older netlists and were not adopted. With
every wire load doubled (`make wires`, doc/stretch.md, on 5455eef with the spacing bench's former
band rule, to be rerun) the spacing error moved by 0.9 %; the static error's 13.4 % predates the
replica's dummy tap buffer and is to be rerun. Under 10 mV of 10 MHz supply ripple the whole
loop's output edges deviate 10.82 ps peak to peak from a 4.0 GHz grid over one ripple period,
against the stretch row's 2 ps (`make ripple` on 5455eef, 49 minutes, doc/stretch.md); the
line's delay rises 1.6 ps/mV with its supply, half of what it would without vhi's division of
the supply. Four faults are planted as patches applied to a copy, as the specification asks: two
in circuits (the band ladder's slipped zero, and the pump's trim mirror, which the pump bench's
trim row catches), one in the logic and one in the layout. The reference monitor's resistor slip left the
sign-off for its cost; its last run (the clean-clone CI run of 6ce1d30) caught it at tt.

Every device is written as the kit draws it: a 20 nm gate (l=20n, which the cards simulate as
21 nm), long devices as series stacks of two 20 nm gates, and source and drain junction areas and
perimeters from the kit's diffusion geometry (ASAP7 PDK Design Rule Manual, sections 3.3 to 3.5:
27 nm of active a fin, 25 nm of diffusion at the end of an active area, 34 nm between two gates,
shared half and half; a device of m fingers shares its inner diffusions). scripts/netcheck.tcl
rejects any other length and any transistor without its four junction values, in spice/ and
bench/.

## 4 Release check (run R)

The last release check (`signoff run signoff/newbandmultiplier.toml --release`, run R on a clean
clone of 667091a, before the loop bench ran the whole transistor loop at every corner) ended
SIGNOFF FAIL: no release can be cut. It has not been run since; it comes again once the spacing
and bandwidth work is done. In run C the sign-off ended SIGNOFF OPEN with five rows failing, all
on the pending list and none with a locked out_of_reach record, which a row needs to stand at a
release. Table 1 lists them.

| row | figure in run C | limit | why it stands |
|---|---|---|---|
| spacing_error | 27.85 ps at tt | <= 5 ps | three recorded attempts (best 14.15 ps on an older netlist), not adopted |
| bandwidth_low | 13.94 MHz at ss_cold | >= 15 MHz | three recorded attempts |
| bandwidth_high | 68.58 MHz at ff_hot (62.36 at ff_cold) | <= 60 MHz | three recorded attempts |
| logic_drc | 37 at tt | 0 | three recorded attempts; most markers lie in the kit's own cells |
| blocks_duty_spacing | 1.547 ps at ss_hot (0.859 at ff_hot, 1.080 at ff_cold) | <= 0.8 ps | goes with the line's resizing |
