# model.md  Behavioural model of the multiplier
# ==============================================================================

## 1 Model

`dll_model` (model/dll_model.sp) is the behavioural twin of the transistor `dll` for ngspice. It
has exactly the ports of `dll`, so a deck swaps one for the other by the subcircuit name. The
loop is built from XSPICE code models and B-sources that follow the loop equations, and every
number in it comes from a fit file measured on the transistor blocks of one corner (section 3).
Cold start, calibration, bandwidth and long runs are simulated on the model, and the transistor
loop is kept for the figures that need the devices.

Table 1 lists the blocks and how each is modelled.

| block | model |
|---|---|
| reference buffer | adc_bridge at vdd/2, then a fixed delay dref, so that tb0r, and tb0 with run = 1, follow ref by dref |
| search pattern | pat sampled on the rising ckr, and stb high from the ckr fall after that to the next fall (around the ckr rise one period after pat's) |
| line | D(k, vc) = dk_k exp(-kap1 x - kap2 x^2) with x = vc - vst, through one pole tv2i on log D; taps tb1 .. tb8 are `delay` elements of k D/8 from the line input, but tb4 and tb8 follow tb3 and tb7 by D/8 (an element of delay T/2 or T saw an input edge in the step of its output edge at lock) |
| phase detector | two d_dff clocked by tb0r and tb8, cleared tpr after both are high or while rst is high; tofs delays the side that makes tb8 late at lock |
| pump and filter | Icp = qcp rt_trim / D(k, vc) into {cloop*cfac}; up current stops at vchi and down current at vclo (5 mV ramps); preset ties vc to vst through 5 kohm |
| lock detect | flops clocked at tb0r + twl: early when tb8 leads tb0r by more than twe, late when it lags by more than twl; srch holds the early sample of the edge that stb selects |
| combiner | a 30 ps pulse per rising tap into a set-reset latch: x4 sets on t0 t2 t4 t6 and resets on the odd taps, x2 sets on t0 t4 and resets on t2 t6; mode flop on tb0 (set to x4 by rq), enable flop on tb7 (cleared by rq), PFD release flop on tb4 |
| output | clk_out follows the latch by dout |
| logic clock | two toggle flops on ckr (ref/4) |
| reference monitor | a ramp of 1 V per tlost, emptied by every ckr rise; ref_lost when it passes 1 V or while rst_n is low |

Every XSPICE gate and bridge carries an explicit delay (1 ps for logic that stands for wiring).
The sequencer is not part of `dll_model`. A deck either drives the logic pins from fixed sources
or runs rtl/dll_ctrl.sv itself through d_cosim and Icarus (model/dll_ctrl_cosim.sv packs its
ports into one input and one output vector).

## 2 Using the model

A deck includes the corner header (vdd, rfac, cfac, wfac), a fit file and model/dll_model.sp,
sets `.param cloop` from spice/dll.sp and instantiates `dll_model` as it would `dll`:

    .include header.spice
    .include model/fit_tt.spice
    .param cloop=700f
    .include model/dll_model.sp
    xdll ref c0 c1 c2 c3 trim0 trim1 trim2 preset run pat rq m4 en rst_n
    + clk_out clk_lgc early late srch ref_lost vc vdd 0 dll_model
    .tran 1p 300n 0 1p

The `delay` code model stores its input once a time step and delays it by a whole number of
steps. The transient must therefore run with its maximum step equal to its print step, and that
step is the model's timing resolution: 1 ps for phase error and bandwidth, 4 ps for cold starts
and lock detect. `nbm::model_deck` (scripts/modellib.tcl) writes such decks, with the logic
fixed (`-code -trim -preset -rqfall -ic ...`, to start from a given state) or with the RTL
(`-logic rtl`, registers as `-mode -out_en -code_ovr -ovr_code -trim_ovr -ovr_trim -restart`),
and a reference that is a pulse, a list of rising edges (phase steps, frequency steps, stops)
or any source. Its runs write the event nodes to NAME.vcd and print the line delay, vc and the
time at the end. `nbm::model_output_deck` writes the same deck with clk_out sampled at vdd/2 onto
the event node clk_out_d, and with `-model FILE` it runs a copy of the model in place of
model/dll_model.sp.

The reference source is ideal, with 30 ps edges. The model has no reference driver, and dref
is measured from ref.

Table 2 gives the CPU time of model runs at tt, measured on a shared eight-core machine.

| run | step | CPU time |
|---|---|---|
| 100 ns, logic fixed | 1 ps | 4.9 s |
| cold start at 1.0 GHz to lock (240 ns), RTL through d_cosim | 4 ps | 6-7 s |
| phase step at 1.2 GHz (110 cycles), logic fixed | 1 ps | 4-5 s |
| cold start at a band edge to lock, RTL through d_cosim | 2 ps | 13-25 s |
| mode switch at 1.2 GHz (520 cycles), RTL through d_cosim | 2 ps | 25 s (at 1.0 GHz) |
| model bench without the fit (40 runs and the jitter budget) | | 6.0 min of wall time, two runs at a time |

## 3 Fit file

`nbm::fit` (scripts/fit.tcl) measures the corner's transistor blocks and writes the fit file, a
list of `.param` lines. The model reads nothing else but the corner header and `cloop`.
Table 3 lists the parameters.

| param | unit | meaning |
|---|---|---|
| vst | V | preset value of vc (vstart) |
| dk0 .. dk15 | s | line delay tb8 - tb0 at vc = vst, code k |
| kap1, kap2 | 1/V, 1/V^2 | D(k, vc) = dk_k exp(-kap1 (vc - vst) - kap2 (vc - vst)^2) |
| tv2i | s | pole between vc (or the code) and the line delay |
| qcp | C | pump constant at trim 4: Icp = qcp rt_trim / D(k, vc) |
| rt0 .. rt7 | - | Icp(trim) / Icp(4) |
| tofs | s | static phase offset, tb8 - tb0r(next) at lock (positive: tb8 late) |
| tpr | s | PFD reset pulse (up and dn both high at lock) |
| twe, twl | s | lock window: early below -twe, late above twl |
| tlost | s | reference monitor time-out |
| dref | s | ref to tb0r, and ref to tb0 with run = 1 |
| dout | s | tb0 to clk_out rising (combiner and output buffer) |
| dout_fall | s | tb1 to clk_out falling |
| vclo, vchi | V | pump compliance: up and down currents match within 4 % |

The model bench times the line at codes 3-15 (code 3 serves 600 MHz at ff_hot) and extends codes 0-2 with their mean step. The
loop and compare benches, whose model holds one code, time only the four codes that the binary
search tries at 1.0 GHz (they hold the searched band and the code below it) and fill the others
in ln D, linear in the code; the fit file's header says which.

model/fit_default.spice is a hand estimate for tt, kept for model development only.

## 4 Model bench

`tclsh scripts/model.tcl CORNER` (the `model` bench, run once per corner by signoff) fits the
corner, then runs the model. A stored fit can be given with `-fit FILE` outside signoff. The
grid of references (`nbm::model_grid` in scripts/modellib.tcl) holds both ends of the window of
every band that serves 600-1200 MHz, band k taking T with D(k) < T - twe <= D(k-1), each end 2 %
inside its window and clipped to 600-1200 MHz, and then both ends of the range, 600 and 1200 MHz
exactly, in the band that the search picks there, where they are not already points (at most two
more cold starts and two more phase steps; a range end that no band serves stops the bench).
Because the grid never meets a reference that two bands serve, the bench also
cold-starts 0.4 % of the period past every band boundary T = D(k-1) + twe that lies in
600-1200 MHz (edgeK_long), in x4 only. Both bands serve such a reference, and the model's own
search decision lies 0.3-0.5 % of the period past the fitted boundary at tt. Every cold start
runs in x4. The mode reaches only the combiner, so x2 cold starts repeat the x4 ones to the
cycle (every grid reference at the five corners in the clean-clone CI run of 6ce1d30), and the
mode-switch run checks x2 on clk_out.

Table 4 lists the figures it prints.

| figure | run |
|---|---|
| lock_cycles | cold start (rst_n released at 2 ns, RTL through d_cosim) at every grid reference and band edge in x4, to the rise of `locked`, in reference cycles; the worst is printed |
| coldstart_failures | count of failed checks, each also printed as `coldstart_failure: NAME` |
| bw_min_mhz, bw_max_mhz | -3 dB frequency of the closed loop from a phase step, at every grid reference with the code and trim that the RTL chose |
| mode_switch_unlocks | x4 to x2 at 320 cycles and back at 420 cycles at 1.2 GHz, the sum of the next three figures; clk_out rises dout after its set tap and falls dout_fall after its reset tap |
| mode_switch_lock_drops | falls of `locked` after the first lock or the final lol_count, the larger |
| mode_switch_count_misses | reference periods in which clk_out does not rise four times (x4) or twice (x2) |
| mode_switch_short_halves | high or low times of clk_out under 45 % of the x4 period |
| mode_switch_min_half_pct | the shortest high or low time of clk_out, in % of the x4 period |
| edge_runtime_s | wall time of the band-edge cold starts |
| rj_ps | the jitter budget (`nbm::jitter`) at 1.0 GHz with the model's beta and tv2i |
| area_est_um2 | analog blocks and the loop capacitor from their footprints (section 5) |
| runtime_s | wall time of the bench |

The cold-start checks are the following: the code at lock is the smallest k with
D(k) < T - twe, the trim is the RTL table's entry for that code, D/T at lock is within 6 % of 1
(no harmonic lock), lock comes within 300 cycles, a period step beyond the band's fine range
(10 % past the slowest line at vclo, or past the fastest at vchi where the slow step would reach
the monitor's time-out) is counted in lol_count and relocks in the right band within 300 cycles
of the loss, a
reference stopped for 20 ns raises ref_lost, drops lock and relocks within 300 cycles, cold
starts at 40 % and 60 % duty lock in the right band, and references below every band
(T = 1.1 (dk0 + twe)) and above every band (T = 0.9 (dk15 + twe)) raise search_failed and
never claim lock. A band-edge cold start must lock within 300 cycles, without a harmonic, in
either band of its pair, with that band's trim and with T between the band's line at vchi and
at vclo. A range end that lies within 1 % of the period of a band boundary (`nbm::model_pair`)
is checked the same way: 600 MHz at ss_hot lies 0.05 % inside band 7's window on the stored fit,
and the model's search takes band 6 there.

The mode-switch run samples clk_out itself, because the lock status does not depend on the
mode. From four periods after the first lock, clk_out's rises are counted a reference period
at a time, between bounds at tb0r + dout + T/8 (half an x4 spacing after each period's first
rise). Every period must hold four rises in x4 and two in x2, except 16 periods after each
switch, which cover the mode's two flops at clk_lgc and the retime flop on tb0, and 2 periods
before it. Every high and low time from that first period to the end of the run must last at
least 45 % of the x4 period (112.5 ps at 1.0 GHz). The run takes a 2 ps step, because at the
8 ps step of the other sequencer runs the line's quantized taps shorten a half period by up
to 9 ps of the 12.5 ps margin.

The bandwidth is taken from the phase error e(n) = tb8(n) - tb0r(n+1). A reference phase step
of delta (15 % of T) appears as one sample of -delta, after which h(n) = (e(n) - e0)/delta is
the response of the line delay to that one-period disturbance, e0 being the mean of the 16
samples before the step. The pump's charge over the whole response returns vc to its lock
value, so H(0) is exactly 1. The bandwidth is the frequency at which |H| of 40 samples of h
falls to 1/sqrt(2), on the reference's sample clock. H is not divided by the measured sum of h,
because 1 ps of error in e0 summed over 40 samples would move it by several percent; the sum
must only lie within 0.7-1.3. For comparison each grid point also prints the first-order figure
beta fref / 2 pi with beta = kap1 qcp rt / Cloop.

A run that does not lock, or a figure that cannot be measured, leaves its figure out and the
bench exits 1.

## 5 Area estimate

No analog layout is drawn, so the area is an estimate from footprints. Devices and fins are
counted through the hierarchy of spice/dll.sp with their multiplicity. Wire loads are left out.
Table 5 gives the densities used.

| element | footprint |
|---|---|
| transistor | 0.03 um2 a fin at l = 21 nm, in proportion to l above it |
| resistor | 20 kohm a um2 (high-resistance poly) |
| capacitor | 15 fF a um2 (MOS capacitor) |
