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
control voltage adds a fine current in proportion. This is a pre-layout design: on ASAP7 nothing
analog is drawn.

## Block diagram

```
ref -> refbuf -+- ckr/ckrb -> s0r (replica lead stage) -> tapbuf -> tb0r -----------> pfd.ref, lockdet
               |                                                                     pfd -up/dn-> cpump -> vc (Cloop)
               +- lin/linb (ref, or the search pattern) -> dline: s0 > s1 > ... > s8 > s9 (dummy)
               |        t0..t8 -> tapbuf -> tb0..tb8: tb0..tb7 -> combiner (x4|x2, en) -> outbuf -> clk_out
               |                                      tb8 -> pfd.fb, lockdet (early, late, srch)
               +- div4 -> clk_lgc (the logic's clock)        combiner also retimes: en on tb7, mode on tb0,
               +- refmon -> ref_lost                                             PFD release on tb4
code[3:0] -> edac (vhi = VDD fraction, ladder, 16:1) -> vk -> v2i -> vbn/vbp (line), icp (pump)
vc -> v2i (fine current, proportional to the band's);   bias -> v2i op-amp
```

One block a file under spice/ (hand-written SPICE, ASAP7 devices, the reason for each size beside
it); spice/dline.sp and spice/dll.sp are the levels above. doc/interfaces.md gives the blocks'
contracts; doc/review.md answers the design review; doc/failures.md keeps the design failures.

## Results

Figures of the transistor netlist at commit 3a3c218, 2026-12-20. The line bench's figures come from
the sign-off run of that commit on a clean clone (`bash .ci/run`, started 17:36); in that run the
loop bench hit its 60-minute limit at tt, ss_hot and ss_cold on the loaded machine, so those three
corners' loop figures come from `signoff sim signoff/newbandmultiplier.toml loop --corner C` runs
of the same netlist started at 18:45 (the limit is now 100 minutes); ff_hot and ff_cold come from
the sign-off run. All are transistor figures; no row here comes from a model.

| row (limit) | figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| band window (>= 0 UI) | line.window_margin_ui | 0.0857 | 0.0885 | 0.0911 | 0.0832 | 0.0845 |
| | line.step_ratio_max (D(k-1)/D(k), ideal 1.2) | 1.216 | 1.207 | 1.211 | 1.222 | 1.216 |
| | line.kappa_per_v | 3.07 | 2.67 | 3.05 | 3.09 | 3.34 |
| | line.headroom_up_pct / down_pct (plan: 15 / 15) | 14.7 / 1.6 | 16.8 / -7.5 | 18.4 / -7.5 | 9.1 / 9.0 | 10.2 / 7.5 |
| loop settles (<= 300 cycles) | loop.settle_cycles | 27 | 34 | 34 | 31 | 18 |
| static error (<= 4 ps) | loop.static_error_ps | 1.16 | **13.88** (unmet) | **4.15** (unmet) | 1.02 | 1.62 |
| reference spur (<= -30 dBc) | loop.spur_dbc | -42.7 | **-24.1** (unmet) | -34.2 | -40.8 | -38.7 |
| power at 4 GHz, tt (<= 12 mW) | loop.power_mw | 0.39 | 0.35 | 0.34 | 0.48 | 0.44 |
| lock detect, samples in window of 31 | loop.lockdet_in_window | 31 | 31 | 31 | 31 | 31 |
| systematic tap spacing (plan: 0.8 ps) | loop.spacing_systematic_ps | 0.84 | 2.30 | 0.95 | 1.05 | 1.12 |

The band found at 1.0 GHz is code 8 at tt, 10 at ss_hot and ss_cold, 7 at ff_hot and ff_cold.
ff_hot's figures (sign-off run) and ss_hot's and ss_cold's (`signoff sim` runs) are from the 80
cycles of their first loop runs, read with scripts/loopan.tcl after the bench stopped: a start
that settled after cycle 30 set off a longer rerun, which the time limit (ff_hot) or a stale exit
status (ss, doc/failures.md) cut short. Settling: ff_hot 16 (lag) / 31 (lead), ss_hot 34 / 16,
ss_cold 34 / 19 cycles. The static error at ss_hot (13.9 ps) and ss_cold (4.2 ps) and the spur at
ss_hot (-24.1 dBc) are unmet and stand on signoff/pending.

Line delay at the preset against the band code, tt (from the line bench of the sign-off run of
3a3c218): doc/plots/tuning_tt.png. Lock transient at tt from a 90 degree lag and lead (from the
`signoff sim ... loop --corner tt` run of the same netlist): doc/plots/lock_transient_tt.png. Both
are drawn by scripts/plots.tcl, their generator.

Not yet built (each stands on signoff/pending with its reason): the spacing bench (mismatch), the
behavioural model and its benches (lock time, bandwidth, random jitter, cold start, mode switch,
model tracking), the sequencer dll_ctrl and the logic's flow, the blocks bench, the ripple and
wire-load stretch benches, and the datasheet.

## Commands

On a fresh machine:

    make sim     # the main job: the whole transistor loop at tt, 1.0 GHz in, x4; prints its
                 # figures and writes doc/plots/lock_transient_tt.png
    make test    # what CI runs: the netlist check, then the sign-off run; prints signoff/pending

`make plots` redraws the plots from the last runs; `tclsh scripts/unit.tcl bench/unit/BLOCK.sp
CORNER` runs one block's unit deck; `signoff sim signoff/newbandmultiplier.toml BENCH --corner tt`
runs one sign-off bench at one corner.

## Tools

The project needs ngspice (45, with OSDI), the ASAP7 kit under `$PDK_ROOT`, Tcl 8.6, gnuplot (for
the plots) and the sign-off command `signoff`, which is the project's sign-off: its configuration
is signoff/newbandmultiplier.toml, which includes the specification's locked limits. The last line
of `signoff run` is its verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that all
that failed stands on the pending list, signoff/pending, which CI prints.

## Cost of the benches

Wall time of each bench at each corner (runtime_s, printed by the bench) in the sign-off run of
3a3c218, where ten benches shared eight cores; the loop bench's own CPU time is about 6 minutes
for the band and D(vc) runs plus about 27 CPU minutes for each of its two loop runs (80 cycles).

| bench | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| line (search replay at tt only) | over 60 min (stopped) | 36.7 min | 26.0 min | 31.8 min | 25.2 min |
| loop | over 60 min (stopped); 37.8 min alone with 5 other runs (signoff sim) | over 60 min (stopped) | over 60 min (stopped) | over 60 min (rerun stopped) | 53.1 min |

Estimated CI run: about 85-90 minutes for the whole sign-off run on eight cores (the tt line
bench, with the 600 MHz search replay, is the longest path), against the 120 minutes that CI has.
