# Review table

Each finding of the design review of the plan (F1-F15), the second review's cases, and the port
changes made while building, with the test or run that answers it and its result. "Run" names
the command; results name the run that made them (see README, results table, for the run).

## Findings of the design review of the plan

| finding | test or run | result | status |
|---|---|---|---|
| F1 search read the wrong reference cycle | `make replay` (scripts/replay.tcl): the search replayed in transient on the line and band chain with refbuf and lockdet at 600, 1000, 1200 MHz, srch sampled at the stb edge; results in doc/replay.md. The model bench checks the band and D/T at lock of every cold start | replay at tt (netlist of be71a17): bands 6, 8, 10 with D/T 0.823, 0.932, 0.776; no decision disagrees with the static table where it is clear. Model cold starts: see README | answered at tt; the replay at the other corners not run (search_replay_corners) |
| F2 lock window eaten by setup; early clock could not exist | lockdet unit bench (bench/unit/lockdet.sp, 2 ps grid) at five corners; the fit measures the window in every model, compare and loop run | `tclsh scripts/unit.tcl bench/unit/lockdet.sp C` on the netlist of be71a17: early/late edges -37/+39 (tt), -45/+45 (ss_hot), -43/+45 (ss_cold), -33/+33 (ff_hot), -31/+33 ps (ff_cold), after each tau element became a 2-fin inverter into 18 kohm and a gate load | answered |
| F3 taps not alike | dline with lead s0, dummy s9 and a tap buffer on every tap and a dummy on every complementary output; the loop bench prints the systematic spacing of tb0..tb8 (spacing_systematic_ps); dline_spacing unit deck at 40/60 % duty; blocks bench duty_spacing_ps (line locked at the search's band at 1.2 GHz, 40 and 60 % duty, through the combiner) | systematic spacing in the locked loop 0.84 (tt), 2.30 (ss_hot), 0.95 (ss_cold), 1.05 (ff_hot), 1.12 ps (ff_cold) against 0.8 ps planned; 60 % duty moves t8 by 1.4-2.0 ps against t0 (unit deck); blocks bench 1.29 (tt) and 1.46 ps (ss_cold) against 0.8 ps | partly answered: unmet figures listed with the spacing row |
| F4 no headroom to speed up after lock | line bench: vc at lock at both window ends of every band that serves 600-1200 MHz, inside the pump's measured compliance with 15 % of delay both ways (headroom_up_pct, headroom_down_pct) | met at five corners after the pump was sized for the 20 uA it carries at lock; figures in README | answered |
| F5 code settles slower than v2i | v2i unit bench: vbn/vbp settle to 1 % in 1.1-2.3 ns after 8->4 and 4->12 (tt, ss_hot, ff_hot), against 8.3 ns; the line bench's replay steps the code in transient with 12 T to settle | the replayed decisions above (code stepped in transient, 12 T at 1.2 GHz) equal the static ones | answered at tt, 1000 and 1200 MHz |
| F6 spacing budget with single devices | spacing bench with m expanded over ten seeds | not built | pending (spacing_error) |
| F7 benches would not fit the sign-off run | README cost table (runtime_s of every bench at every corner) | see README | see README |
| F8 band-indexed trim cannot hold the bandwidth | model bench bw_min_mhz / bw_max_mhz over both window ends of every band, with the sequencer's trim table | see README and signoff/pending | see README |
| F9 PFD release could pair the wrong edges | release flop on tb4 in the combiner; pfd_rst unit bench: released between a ref edge and its fb edge, up does not fire that cycle; loop bench releases through it from both starts | both starts settle at every corner: 16-34 cycles (README) | answered |
| F10 retime flops broke tap balance; output gate could cut a pulse | combiner unit bench: mode x4->x2->x4 and en 0->1->0 in one run; min_pulse_ps 102.2 ps against 93.75 ps (45 % of the x4 period at 1.2 GHz) at tt, 98.5-102.2 ps over the five corners; clk starts and stops on whole cycles; every tap carries one flop clock | met at all five corners (unit bench) on the combiner before 9c1272a; with the present output stage and keeper 93.56 ps at ss_hot, under the limit (signoff/pending: combiner_first_set) | open |
| F11 op-amp offset as large as the lowest taps | v2i input pair and load m=64; v2i unit bench: lowest step 1.201/1.151 with -3/+3 mV at the input (tt); spacing bench's low_step_max over seeds not built | unit figures met; low_step_max pending | partly answered |
| F12 vhi from the bias would spread the bands | vhi and vstart are VDD fractions in dll.sp; line bench at every corner (band_window row) | sign-off run of 3a3c218: window_margin_ui 0.0857 (tt), 0.0885 (ss_hot), 0.0911 (ss_cold), 0.0832 (ff_hot), 0.0845 (ff_cold): every reference 600-1200 MHz has a code in 0.67-1.0 T at every corner | answered |
| F13 absent or out-of-band reference | refmon fires 3.2-4.8 ns after the last edge at the five corners, never at 600 MHz; at 250 MHz it does not fire at ss_hot/ss_cold (4.53/4.80 ns > 4 ns); div4 divides by 4 at 250-2500 MHz at all corners from any start (unit benches). The blocks bench measures the time-out and, where it exceeds 4 ns, runs div4 at a reference of the time-out's own period: every slower reference then raises ref_lost and every faster one is divided | blocks bench (`signoff sim ... blocks`) at tt and ss_cold: time-out 3.88 and 4.80 ns, no ref_lost at 600 MHz; at ss_cold a 250 MHz reference raises none, and div4 divides at 208 MHz from four start states (refmon_cover_ok = 1) | answered at tt and ss_cold; the other corners in the sign-off run |
| F14 ports did not close | scripts/netcheck.tcl in make test: every port of every block instance in dll, dcore and dline is on a net something else uses, no net with two block outputs | netcheck_failures = 0 | answered |
| F15 budget arithmetic | model bench lock_cycles and bandwidth rows | see README | answered by the model rows |

## Second review of the plan (doc/design_review.rst)

| case | test or run | result | status |
|---|---|---|---|
| 1 enable and mode flops switch during the pulses they gate | en flop on tb7, mode flop on tb0 (spice/combiner.sp); combiner unit bench, mode and enable switches | min_pulse_ps 98.5-102.2 ps against 93.75 ps at 1.2 GHz at all five corners on the combiner before 9c1272a; 93.56 ps at ss_hot with the present one (signoff/pending: combiner_first_set) | open |

## Port changes against the architecture's port table

| block | change | why |
|---|---|---|
| refbuf | adds ckrb (ckr's complement) | the replica lead stage s0r is a differential stage like s0: its inb needs a complement made by the same gates as linb, or s0r and s0 differ (static error) |
| combiner | adds rq (PFD reset request from the logic) and rst (retimed, to the PFD) | the PFD release flop on tb4 (F9, F14) sits with the other tap-clocked flops, so that every tap carries one flop clock |
| bias | ibn only (ibp kept inside) | only v2i takes a bias; an ibp port would be a net with no load (F14) |
| dll | adds vc | the loop's analog test pin: the benches force or start vc there |
