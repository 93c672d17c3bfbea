# Review table

Each finding of the design review of the plan (F1-F15), the second review's cases, and the port
changes made while building, with the test or run that answers it and its result. "Run" names
the command; results name the run that made them (see README, results table, for the run).

## Findings of the design review of the plan

| finding | test or run | result | status |
|---|---|---|---|
| F1 search read the wrong reference cycle | line bench (scripts/line.tcl, scripts/search.tcl): the search replayed in transient at 600, 1000, 1200 MHz, lin fed one long pattern pulse, srch sampled at the stb edge; prints search_code_F, search_d_over_t_F, search_mismatches | sign-off run of 3a3c218, tt (the bench then hit its 60-minute limit, so it printed nothing; read from its run folder): 1000 MHz decisions at codes 8, 4, 6, 7 = early, late, late, late: band 8, D/T 0.932; 1200 MHz at 8, 12, 10, 9 = late, early, early, early: band 9, D/T 0.927; 600 MHz: codes 8, 4 = early, late, then stopped. Every decision agrees with the static D(k) table | answered at 1000 and 1200 MHz, tt; 600 MHz and the other corners open (search_replay_corners) |
| F2 lock window eaten by setup; early clock could not exist | lockdet's unit bench (bench/unit/lockdet.sp) sweeps tb8 - tb0r: window_early_ps / window_late_ps -32.5/+37.5 (tt), -47.5/+52.5 (ss_hot), -37.5/+42.5 (ss_cold), -32.5/+37.5 (ff_hot), -22.5/+27.5 (ff_cold); the loop bench counts lock-detect samples in window over the last 32 cycles (lockdet_in_window) | ff_cold early edge -22.5 ps is inside the 25 ps that tau should keep: listed | open at ff_cold (pending: blocks bench) |
| F3 taps not alike | dline with lead s0, dummy s9 and a tap buffer on every tap and a dummy on every complementary output; the loop bench prints the systematic spacing of tb0..tb8 (spacing_systematic_ps); dline_spacing unit deck at 40/60 % duty | systematic spacing in the locked loop 0.84 (tt), 2.30 (ss_hot), 0.95 (ss_cold), 1.05 (ff_hot), 1.12 ps (ff_cold) against 0.8 ps planned; 60 % duty moves t8 by 1.4-2.0 ps against t0 (unit deck) | partly answered: unmet figures listed with the spacing row |
| F4 no headroom to speed up after lock | line bench: headroom_up_pct, headroom_down_pct at the window edges (vc limits 0.25/0.44 V); loop bench starts from a 90 degree lag and a 90 degree lead | sign-off run of 3a3c218: headroom up 14.7 / 16.8 / 18.4 / 9.1 / 10.2 % and down 1.6 / -7.5 / -7.5 / 9.0 / 7.5 % at tt / ss_hot / ss_cold / ff_hot / ff_cold, against 15 % both ways | not met: listed (headroom_f4) |
| F5 code settles slower than v2i | v2i unit bench: vbn/vbp settle to 1 % in 1.1-2.3 ns after 8->4 and 4->12 (tt, ss_hot, ff_hot), against 8.3 ns; the line bench's replay steps the code in transient with 12 T to settle | the replayed decisions above (code stepped in transient, 12 T at 1.2 GHz) equal the static ones | answered at tt, 1000 and 1200 MHz |
| F6 spacing budget with single devices | spacing bench with m expanded over ten seeds | not built | pending (spacing_error) |
| F7 benches would not fit the sign-off run | cost table in README: each bench's run time at each corner | the sign-off run of 3a3c218 overran its 60-minute bench limits (doc/failures.md); limits now 100 minutes, whole run estimated at 85-90 minutes | open until a CI run confirms it |
| F8 band-indexed trim cannot hold the bandwidth | model bench bw_min / bw_max | not built; Icp = (4 + trim)/2 x Iline copy (cpump unit bench: 14.0/27.9/38.4 uA at trim 0/4/7 for 7 uA in, tt) | pending (model) |
| F9 PFD release could pair the wrong edges | release flop on tb4 in the combiner; pfd_rst unit bench: released between a ref edge and its fb edge, up does not fire that cycle; loop bench releases through it from both starts | both starts settle at every corner: 16-34 cycles (README) | answered |
| F10 retime flops broke tap balance; output gate could cut a pulse | combiner unit bench: mode x4->x2->x4 and en 0->1->0 in one run; min_pulse_ps 102.2 ps against 93.75 ps (45 % of the x4 period at 1.2 GHz) at tt, 98.5-102.2 ps over the five corners; clk starts and stops on whole cycles; every tap carries one flop clock | met at all five corners (unit bench) | answered |
| F11 op-amp offset as large as the lowest taps | v2i input pair and load m=64; v2i unit bench: lowest step 1.201/1.151 with -3/+3 mV at the input (tt); spacing bench's low_step_max over seeds not built | unit figures met; low_step_max pending | partly answered |
| F12 vhi from the bias would spread the bands | vhi and vstart are VDD fractions in dll.sp; line bench at every corner (band_window row) | sign-off run of 3a3c218: window_margin_ui 0.0857 (tt), 0.0885 (ss_hot), 0.0911 (ss_cold), 0.0832 (ff_hot), 0.0845 (ff_cold): every reference 600-1200 MHz has a code in 0.67-1.0 T at every corner | answered |
| F13 absent or out-of-band reference | refmon fires 3.2-4.8 ns after the last edge at the five corners, never at 600 MHz; at 250 MHz it does not fire at ss_hot/ss_cold (4.53/4.80 ns > 4 ns); div4 divides by 4 at 250-2500 MHz at all corners from any start (unit benches) | refmon at 250 MHz, ss: listed | open (pending: blocks bench, refmon) |
| F14 ports did not close | scripts/netcheck.tcl in make test: every port of every block instance in dll, dcore and dline is on a net something else uses, no net with two block outputs | netcheck_failures = 0 | answered |
| F15 budget arithmetic | model's lock-time and bandwidth rows | not built | pending (model) |

## Second review of the plan (doc/design_review.rst)

| case | test or run | result | status |
|---|---|---|---|
| 1 enable and mode flops switch during the pulses they gate | en flop on tb7, mode flop on tb0 (spice/combiner.sp); combiner unit bench, mode and enable switches | min_pulse_ps 98.5-102.2 ps against 93.75 ps at 1.2 GHz at all five corners; clk starts and stops on whole cycles | fixed |

## Port changes against the architecture's port table

| block | change | why |
|---|---|---|
| refbuf | adds ckrb (ckr's complement) | the replica lead stage s0r is a differential stage like s0: its inb needs a complement made by the same gates as linb, or s0r and s0 differ (static error) |
| combiner | adds rq (PFD reset request from the logic) and rst (retimed, to the PFD) | the PFD release flop on tb4 (F9, F14) sits with the other tap-clocked flops, so that every tap carries one flop clock |
| bias | ibn only (ibp kept inside) | only v2i takes a bias; an ibp port would be a net with no load (F14) |
| dll | adds vc | the loop's analog test pin: the benches force or start vc there |
