# newbandmultiplier: delay-locked clock multiplier

## 1 Description

newbandmultiplier is a delay-locked clock multiplier, hard IP for the transmit clock of a
serial-link PHY on ASAP7 (7 nm FinFET predictive models). It takes a 600-1200 MHz reference and
gives 2.4-4.8 GHz in x4 mode or 1.2-2.4 GHz in x2 mode. An eight-stage differential
current-starved delay line is locked to one reference period by a TSPC phase detector and a
cascoded charge pump. A pulsed set-reset combiner builds the output from the rising edges of the
eight taps only, so the duty cycle of the reference never reaches the output.

The coarse range comes from 16 exponential bands. A resistor-ladder DAC with series R1,
termination R2 and shunts R3 = R2 (1 + R2/R1), R1 = R2/5, gives taps that fall by 1.2x each
(after the thesis "Fully Integrated High-Frequency Clock Generation and Synchronization
Techniques", S. Park, 2020, sections 3.2 and 3.3.1). The selected tap sets the line's starving
current through a V-to-I converter, so adjacent bands step the line delay by about 1.2x. The
loop's control voltage adds a fine current in proportion to the band current.

The sequencer dll_ctrl (SystemVerilog, clocked at a quarter of the reference) finds the band by
a binary search, loads a pump trim for it, releases the fine loop and watches lock. A behavioural
model of the whole loop runs the same sequencer in ngspice for the chip team.

This is a pre-layout design. The analog blocks are schematics on the kit's device models, and
the logic is placed and routed by the kit's OpenROAD flow. Every figure below names the run that
made it and whether it comes from the transistors (T) or from the behavioural model fitted to
the transistor blocks of the same corner (M).

## 2 Block diagram

```
ref -> refbuf -+- ckr/ckrb -> s0r (replica lead stage) -> tapbuf -> tb0r ----------> pfd.ref, lockdet
               |                                                                    pfd -up/dn-> cpump -> vc (Cloop)
               +- lin/linb (ref, or the search pattern) -> dline: s0 > s1 > ... > s8 > s9 (dummy)
               |        t0..t8 -> tapbuf -> tb0..tb8: tb0..tb7 -> combiner (x4|x2, en) -> outbuf -> clk_out
               |                                      tb8 -> pfd.fb, lockdet (early, late, srch)
               +- div4 -> clk_lgc -> dll_ctrl (search, trim, fine lock, lock detect)
               +- refmon -> ref_lost -> dll_ctrl
code[3:0] -> edac (ladder, 16:1) -> vk -> v2i -> vbn/vbp (line), icp (pump)
vc -> v2i (fine current, proportional to the band's);  bias -> v2i op-amp
```

Table 2.1 lists the blocks. Each is one hand-written SPICE subcircuit under spice/.

| block | function |
|---|---|
| refbuf | reference buffer; gives the line either the reference or the search pattern, and a strobe one period after the pattern's rise |
| dstage, dline | differential current-starved stage; lead stage, eight stages and a dummy |
| tapbuf | squaring buffer on every tap, the replica's included |
| pfd | TSPC three-state phase detector with a delayed reset |
| cpump | cascoded current-steering charge pump with a 3-bit trim and a preset |
| edac | exponential resistor-ladder DAC with a 16:1 selector |
| v2i | one-stage op-amp V-to-I converter with the fine-current pair |
| combiner | pulsed set-reset edge combiner with mode, enable and PFD-release flops |
| lockdet | early and late samplers around the replica edge, and the search sample |
| div4 | TSPC divide-by-four for the logic clock |
| outbuf | tapered inverter output buffer |
| refmon | retriggerable one-shot that flags a lost reference |
| bias | beta-multiplier bias with a start-up branch |

## 3 Pins

Table 3.1 lists the pins of the IP (the analog macro and the sequencer together).

| pin | direction | function |
|---|---|---|
| ref | input | reference clock, 600-1200 MHz, 40-60 % duty |
| clk_out | output | 2.4-4.8 GHz (x4) or 1.2-2.4 GHz (x2), into 20 fF |
| rst_n | input | asynchronous reset, active low, released through two flops |
| cfg_* | input | registers (Table 4.1), quasi-static |
| locked, search_failed, busy, state[2:0], lol_count[7:0] | output | status (Table 4.2) |
| vdd, vss | supply | 0.70 V +-5 % |

Table 3.2 lists the signals between the analog macro (spice/dll.sp) and the sequencer. Logic
levels are 0 and vdd.

| signal | from | to | function |
|---|---|---|---|
| c0..c3 | dll_ctrl | edac | band code, c3 the MSB |
| trim0..trim2 | dll_ctrl | cpump | pump trim, Icp = Iline (4 + trim)/2 |
| preset | dll_ctrl | cpump | 1 ties vc to vstart |
| run, pat | dll_ctrl | refbuf | 1 feeds the reference to the line, 0 the search pattern pat |
| rq | dll_ctrl | combiner | 1 holds the PFD in reset; release is retimed on tb4 |
| m4, en | dll_ctrl | combiner | mode (1: x4) and output enable, retimed on tb0 and tb7 |
| clk_lgc | div4 | dll_ctrl | logic clock, a quarter of the reference |
| early, late, srch | lockdet | dll_ctrl | lock-window samples and the held search sample |
| ref_lost | refmon | dll_ctrl | no reference edge for about 4 ns |
| vc | cpump | observation | loop control voltage |

## 4 Registers and status

Table 4.1 lists the registers. Each passes a two-flop synchroniser, so a change acts two to three
logic cycles later.

| register | bits | function |
|---|---|---|
| cfg_mode | 1 | 1 selects x4, 0 selects x2; a switch holds lock |
| cfg_out_en | 1 | output enable; en follows it in LOCKED and is low in every other state |
| cfg_code_ovr | 1 | 1 skips the search and uses cfg_code |
| cfg_code | 4 | band code under cfg_code_ovr |
| cfg_trim_ovr | 1 | 1 uses cfg_trim in place of the trim table |
| cfg_trim | 3 | pump trim under cfg_trim_ovr |
| cfg_restart | 1 | a rising edge restarts the calibration and clears search_failed |

Table 4.2 lists the status outputs. Every one is a flop output with a reset value of 0.

| output | bits | meaning |
|---|---|---|
| state | 3 | RESET 0, SEARCH 1, CHECK 2, TRIM 3, FINE 4, LOCKED 5, FAILED 6 |
| locked | 1 | lock declared and held |
| search_failed | 1 | calibration failed; held until reset or cfg_restart |
| busy | 1 | calibrating (SEARCH, CHECK, TRIM or FINE) |
| lol_count | 8 | losses of lock since reset, saturating at 255 |

The sequence, its cycle counts and the failure cases are given in doc/interfaces.md, sections
Sequencer and Failure and recovery.

## 5 Operating conditions

The IP is specified over the five corners of Table 5.1. rfac and cfac scale every ideal resistor
and capacitor, and wfac every wire load (0.15 fF on a local net, 1 fF on a net along the line).

| corner | process | vdd | temperature | rfac, cfac | wfac |
|---|---|---|---|---|---|
| tt | TT | 0.700 V | 25 C | 1.0 | 1.0 |
| ss_hot | SS | 0.665 V | 125 C | 1.2 | 1.0 |
| ss_cold | SS | 0.665 V | -40 C | 1.2 | 1.0 |
| ff_hot | FF | 0.735 V | 125 C | 0.8 | 1.0 |
| ff_cold | FF | 0.735 V | -40 C | 0.8 | 1.0 |

## 6 Operation

After reset the sequencer holds the fine loop at its preset and runs a 4-bit binary search, MSB
first, for the smallest band whose line delay is shorter than the reference period less the lock
window. When every trial was fast it checks code 0, which the search never tries, and fails a
reference above every band. It then loads the band's pump trim, releases the phase detector on a
tap-4 edge and declares lock on the 16th consecutive sample in the window. A leaky
count of 32 out-of-window samples restarts the search. A cold start enters the fine loop on the
40th logic clock edge after reset.

Figure 6.1 shows a cold start of the behavioural model at 1.0 GHz, tt, with the sequencer in
Icarus, on the stored fit model/fit_tt.spice (`make quick`, drawn by `tclsh scripts/plots.tcl
coldstart`, fits of 15fdf19). Lock is declared at reference cycle 238.5 in band 8, trim 1.

![cold start](plots/coldstart_tt.png)

Figure 6.2 shows the line delay at the preset against the band code at the five corners, with
the windows of 600, 1000 and 1200 MHz (the line bench at each corner in run N, section 7).

![tuning curves](plots/tuning.png)

Figure 6.3 shows the lock transient at tt from a 90 degree lag at the searched band: the whole
transistor loop of the loop bench at tt in run N and the behavioural model fitted in the same run,
from the same start (band 8, trim 1, vc 0.28705 V).

![lock transient](plots/lock_transient_tt.png)

## 7 Performance

Table 7.1 gives the figures of the locked rows at the five corners, all from one run: the
clean-clone CI run of commit 79e074f (`bash .ci/run`, empty HOME, eight cores, whose sign-off run
is `signoff run signoff/newbandmultiplier.toml -j 7`), here run N, on the netlist, sequencer RTL
and stored fits of this release. Every device is drawn at 20 nm with its junction areas. At every
corner the loop figures come from the whole transistor loop started at its searched band with a 90
degree lag and run until it settles. The model's error is the worst difference between that run and
the fitted behavioural loop from the same start, up to settling, in % of the initial error. The
static phase error is tb8 against the next tb0, the line's own error; the phase detector compares
tb8 with tb0r, which leads tb0 by 0.49-1.23 ps at the preset in the stored fits. Figures in bold
miss their limit.

| row | limit | tt | ss_hot | ss_cold | ff_hot | ff_cold | source |
|---|---|---|---|---|---|---|---|
| band window margin (UI) | >= 0 | 0.0881 | 0.0956 | 0.0916 | 0.0894 | 0.0848 | T |
| adjacent band steps, smallest / largest | 1.14-1.26 | 1.1984 / 1.2138 | 1.1511 / 1.1948 | 1.1755 / 1.2023 | 1.1956 / 1.2024 | 1.2113 / 1.2153 | T |
| pump trim error (of Icp at trim 4) | <= 0.0625 | 0.0052 | 0.0072 | 0.0047 | 0.0065 | 0.0046 | T |
| band at 1.0 GHz, trim |  | 8, 1 | 10, 2 | 10, 2 | 6, 1 | 7, 1 | T |
| settling from 90 degrees (cycles) | <= 300 | 29 | 36 | 31 | 26 | 22 | T |
| static phase error, tb8 against the next tb0 (ps) | -4 to 4 | 1.404 | -0.266 | -0.185 | 2.143 | 1.781 | T |
| reference spur at 4.0 GHz (dBc) | <= -30 | -40.98 | -47.31 | -47.24 | -38.04 | -38.54 | T |
| power at 4.0 GHz (mW) | <= 12 at tt | 0.3898 | 0.3772 | 0.3572 | 0.4811 | 0.4393 | T |
| model error against the transistors (%) | <= 20 | 10.76 | 13.35 | 11.07 | 16.01 | 17.88 | T and M |
| cold start to lock (cycles) | <= 300 | 243.1 | 243.1 | 239.1 | 239.0 | 239.0 | M |
| cold-start failures | 0 | 0 | 0 | 0 | 0 | 0 | M |
| lowest bandwidth after trim (MHz) | >= 15 | 22.06 | 15.55 | 16.18 | 34.54 | 30.68 | M |
| highest bandwidth after trim (MHz) | <= 60 | 53.69 | 36.11 | 37.96 | 56.75 | 55.41 | M |
| mode switch: unlocks, wrong clk_out rise counts, short halves | 0 | 0 | 0 | 0 | 0 | 0 | M |
| random jitter at 4.0 GHz, 10 kHz-100 MHz (ps rms, estimate) | <= 5 | 2.763 | 2.016 | 1.779 | 4.035 | 2.783 | M |
| spacing error under mismatch, 1.2 GHz (ps, worst of ten seeds) | <= 5 | **18.61** |  |  |  |  | T |
| logic bench failures | 0 | 0 | | | | | RTL |

The spacing error misses its row (section 12). The lowest bandwidth lies at the 600 MHz end
(ss_hot, band 7) and the highest at the 1200 MHz end (ff_hot, band 7). Random jitter is an
estimate from .noise at the blocks' bias points and their delay sensitivities, shaped by the loop
with its one-cycle delay and the fitted v2i pole, not a transient noise run. Figure 7.1 shows its
spectrum by source at tt (`tclsh scripts/noise.tcl tt` on the working tree over 05741c6). The
noise of the line's bias rails from v2i and bias is 95-98 % of the variance (doc/jitter.md). The
sampled loop's phase margin with the v2i pole, from the stored fits, is at least 55.97 degrees
over 600-1200 MHz at every corner (`make margin` on the stored fits of 15fdf19, doc/jitter.md).

![phase noise by source](plots/phase_noise_tt.png)

Table 7.2 gives the blocks bench at the five corners, from the same run. clk_out's set and reset
edges pass through the combiner within 0.3 ps of each other at every corner (blocks bench,
working tree over 80b80b4).

| figure | limit | tt | ss_hot | ss_cold | ff_hot | ff_cold | source |
|---|---|---|---|---|---|---|---|
| clk_out period error (%) | <= 0.5 | 0.0946 | 0.1070 | 0.1100 | 0.0973 | 0.1039 | T |
| clk_out duty, lowest / highest (%) | 45-55 | 50.13 / 50.65 | 50.20 / 51.25 | 49.95 / 50.77 | 49.92 / 50.45 | 49.92 / 50.26 | T |
| combiner pulse, shortest / longest (ps) | 20-60 | 38.00 / 38.54 | 54.68 / 55.41 | 46.36 / 46.98 | 32.15 / 32.72 | 27.17 / 27.61 | T |
| shortest clk_out half period over enable and mode switch (%) | >= 45 | 47.67 | 45.94 | 46.64 | 47.91 | 48.53 | T |
| phase spacing at 40 and 60 % reference duty (ps) | <= 0.8 | 0.725 | 0.538 | 0.340 | 0.797 | **1.149** | T |
| div4 from four start states, 250-2500 MHz (1 = works) | 1 | 1 | 1 | 1 | 1 | 1 | T |
| reference monitor time-out (ns) | 3-6 | 4.313 | 5.062 | 5.379 | 3.498 | 3.668 | T |
| bias start-up (ns) | <= 16.7 | 0.811 | 0.532 | 6.689 | 0.141 | 1.227 | T |

The stretch rows were measured outside the sign-off on the same netlist. With every wire load
doubled the spacing error moved 0.1 % and the static error 6.2 % (`make wires` on the working tree
over fb93efa, with code 8 at trim 2, limit 30 %). Under 10 mV of 10 MHz supply ripple the output
edges deviate 12.466 ps peak to peak from a 4.0 GHz grid (`make ripple` on the working tree over
80b80b4, band 8 at trim 1, limit 2 ps), because the line's delay rises with its supply
(doc/stretch.md).

## 8 Power and area

The whole transistor loop draws 0.3898 mW at 4.0 GHz out, tt (loop bench, run N).

Table 8.1 gives the area. The analog blocks are not drawn, so their part and the total are
estimates.

| part | area (um2) | source |
|---|---|---|
| analog blocks and loop capacitor | 594.9 | devices, resistors and Cloop at stated densities (model bench, run N) |
| sequencer, placed and routed | 279.4 | die of the routed logic, 16.715 x 16.715 um, holding 83.15 um2 of standard cells (flow bench, run N) |
| total | 874.3 | |

## 9 Logic layout

The sequencer is synthesised, placed and routed by the kit's stock OpenROAD flow for the asap7
platform (flow/flow.tcl, settings in flow/config.mk, constraints in flow/constraint.sdc), with a
300 MHz logic clock (the 1200 MHz reference divided by 4), the slow and fast libraries in one
run and a 5 % derate. Table 9.1 gives its figures from the flow bench of run N.

| figure | value | limit |
|---|---|---|
| worst setup slack, slow and fast libraries | 1.9459 ns (slow) | >= 0 |
| worst hold slack, slow and fast libraries | 0.0244 ns (fast) | >= 0 |
| fmax from the worst setup slack | 720.9 MHz | 300 MHz needed |
| router violations | 0 | |
| DRC deck markers, routed top cell and inside the kit's cells | 17 and 23 | |
| DRC figure (router and deck) | **40** | 0 |
| standard cells, area | 782 cells, 83.15 um2 | |
| die | 16.715 x 16.715 um | |

The 23 markers inside cells lie in the kit's own cells and via masters; on the layout of
doc/flow.md, section 4, the deck found every in-cell marker again in the same cell alone. The 17
in the routed top cell fall under rules that the router does not check; on that layout they lay
where the router lands vias on M1 pins. Three attempts with the stock
flow's settings did not lower them (doc/flow.md, section 5). The flow's `make lvs` fails as
installed, so no LVS is run. Figure 9.1 shows the routed logic without fill cells and supply
nets (flow/plot.tcl).

![routed logic](plots/logic_routed.png)

## 10 Behavioural model

The chip team simulates with `dll_model` (model/dll_model.sp), which has exactly the ports of the
transistor `dll` and is swapped for it by the subcircuit name. Its line delay, pump charge,
detector offsets and v2i pole come from a fit file per corner, model/fit_CORNER.spice, written by
`tclsh scripts/fit.tcl CORNER model/fit_CORNER.spice` on the netlists of this release. A deck
includes the corner header, a fit file and the model:

    .include header.spice
    .include model/fit_tt.spice
    .param cloop=700f
    .include model/dll_model.sp
    xdll ref c0 c1 c2 c3 trim0 trim1 trim2 preset run pat rq m4 en rst_n
    + clk_out clk_lgc early late srch ref_lost vc vdd 0 dll_model
    .tran 1p 300n 0 1p

The transient must run with its maximum step equal to its print step, because the line's delay
elements store their input once a step: 1 ps for phase error and bandwidth, 4-8 ps for cold
starts and lock detect. The sequencer runs in Icarus through d_cosim (model/dll_ctrl_cosim.sv).
doc/model.md describes the model and its fit.

## 11 Verification

`make test` runs the measurement tests, the netlist check and the sign-off run (`signoff run
signoff/newbandmultiplier.toml`). Only a run that ends SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every check that failed stands on the pending list, signoff/pending. Run N (section 7)
ended SIGNOFF OPEN with "test: 939 passed, 0 failed" and caught the four planted faults. Its
benches and faults took 232.4 and 21.2 CPU-minutes (253.6 in all) and its checks 46.0 minutes,
over the sign-off's budgets of 240 CPU-minutes and 45 minutes; the clean-clone CI run of 9c87477
on the same machine gave the same figures in 219.5 CPU-minutes and 39.6 minutes of checks, within
both (README, section Cost of the benches). The release check is given in section 13.
doc/history.md keeps the earlier runs.

## 12 Unmet rows

Table 12.1 lists every row that is not met, with its best figure. The reasons and the recorded
attempts are on signoff/pending and in doc/failures.md.

| row | limit | best figure | run |
|---|---|---|---|
| spacing error, mismatch, 1.2 GHz | <= 5 ps | 3.236 ps with the line, replica, tap buffers and combiner as 32 columns (taken back: model error 21.74-30.20 %, static error 4.045 ps at ff_cold); 18.61 ps on this netlist | sign-off run on the working tree of be64151; spacing bench, run N |
| phase spacing at 40 and 60 % duty | <= 0.8 ps | 1.149 ps at ff_cold | blocks bench, run N |
| DRC figure of the routed logic | 0 | 40 (23 inside the kit's own cells) | flow bench, run N |
| supply ripple (stretch) | <= 2 ps pp | 10.82 ps on an older netlist; 12.466 ps on this one (band 8, trim 1) | make ripple on 5455eef; make ripple over 80b80b4 |

Every device is drawn at the kit's one gate length, 20 nm, with long devices as stacks of two,
and carries source and drain junction areas and perimeters from the kit's diffusion geometry
(ASAP7 PDK Design Rule Manual, sections 3.3 to 3.5).

## 13 Release check

The last release check (`signoff run signoff/newbandmultiplier.toml --release`, run R on commit
667091a, on an earlier netlist) ended SIGNOFF FAIL, so this is not a release. It has not been run
since. In run N the sign-off passed the lock of the limits file, caught the four planted faults (a
slip each in the sequencer, the band ladder, the pump's trim mirror and the layout's hold margin)
and passed 33 of the 36 rows of its spec check. The three that failed are the rows of Table 12.1
other than the stretch row, all on the pending list. None of them carries a locked out_of_reach
record, which a row needs to stand at a release.
