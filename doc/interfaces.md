# Block interfaces

Each block of spice/ is designed to the contract below, so that it can be built and tested on
its own. Figures here are design targets at the typical corner unless a corner is named. The
benches measure what the blocks do.

## Conventions (every block)
- One block a file: spice/BLOCK.sp holds `.subckt BLOCK ports... vdd vss` and nothing else
  (no models, no sources, no .param of its own: rfac, cfac, wfac and vdd come from the header).
- Devices are ASAP7 BSIM-CMG through OSDI; every instance name starts with N:
  `Nm1 d g s b nmos_rvt nfin=2 l=21n` (bulk of nmos to vss, of pmos to vdd). Flavours nmos_lvt,
  nmos_rvt, nmos_slvt and the pmos ones. nfin is one device's width; m=N means N matched devices.
  l=21n is the minimum; l=42n where flicker noise or matching matters and speed allows.
- Every ideal resistor is `{R*rfac}`, every ideal capacitor `{C*cfac}`.
- Every internal net of a block carries `{0.15f*wfac}` of wire load to vss. Nets between blocks
  get their wire load in spice/dll.sp (0.15 fF local, 1 fF for bias, control and tap nets).
- A short comment beside each device gives the reason for its size.
- Unit decks live in bench/unit/BLOCK*.sp, `.include header.spice` and `.include cells.spice`,
  and are run with `tclsh scripts/unit.tcl bench/unit/BLOCK.sp CORNER` (corners tt ss_hot
  ss_cold ff_hot ff_cold), which writes the corner header and includes every spice/*.sp leaf.
  Their figures are printed by .meas or echo as `name = number`.

## Signals from the logic (the sequencer dll_ctrl, or voltage sources in the transistor benches)
c0..c3 (band code, c3 MSB), trim0..trim2 (pump trim), preset (1: vc held at vstart),
run (1: the line takes the reference; 0: the search pattern pat), pat, rq (PFD reset request,
1 = hold the PFD in reset), m4 (1: x4, 0: x2), en (output enable), rst_n.
Logic levels are 0 and vdd.

## The tuning chain: edac -> v2i -> line
- edac (c0 c1 c2 c3 vhi vk vdd vss): vhi is a resistor fraction of VDD made in spice/dll.sp
  (about 0.25 V at 0.7 V). Ladder R1 x15, R2, shunts R3 = R2(1+R2/R1), R1 = R2/5:
  V[k] = vhi 1.2^(k-15). 16:1 selection by c3..c0 onto vk (a high-impedance load: the op-amp).
- v2i (vk vc ibn vbn vbp icp vdd vss): a one-stage op-amp forces vk on Rvi: Ic = vk/Rvi.
  The line current is Iline = Ic (1 + g(vc)), g from 0 to about 1.6, set by a differential pair
  steering a copy of about 1.6 Ic with vc against a resistor fraction of VDD, so that g is about
  1.1 at vc = vstart = 0.56 VDD (vstart is made in dll.sp by an ideal divider) and kappa =
  -(1/D) dD/dvc is 2.5-3.4 /V over the lock span of vc, which lies within 0.30-0.41 V at every
  corner (line bench).
  Outputs:
  - vbn: gate and drain of a diode-connected nmos made exactly as one of the line's starving
    nmos (nmos_rvt nfin=2 l=42n m=4) carrying Iline; vbp likewise a diode-connected pmos
    (pmos_rvt nfin=2 l=42n m=4) carrying Iline. Each starving device of the line then carries
    Iline (1:1 mirror). vbn and vbp each load about 40 starving gates plus 1 fF of wire.
  - icp: a pmos mirror output sourcing Iicp = Iline into the pump's icp pin (an nmos diode).
  - ibn: bias input (from bias), gate voltage of an nmos_rvt nfin=2 l=42n mirror carrying 5 uA.
  Target at tt: Ic(k) = 4.0 uA x 1.2^(k-8) (so Iline at the preset about 8.7 uA at code 8).
  v2i settles from a code step within 10 reference periods at 1.2 GHz (8.3 ns).
- dstage (in inb vbn vbp out outb vdd vss): differential current-starved stage; out rises when
  in rises (taps in phase with lin's rising edge). Each starving device is nmos_rvt/pmos_rvt
  nfin=2 l=42n m=4 on vbn/vbp; each output carries an ideal C of 2-3x its device and wire load.
  Stage delay T/8 = 104-208 ps at lock (600-1200 MHz).
- dline (lin linb vbn vbp t0 .. t8 vdd vss): s0 lead, s1..s8, s9 dummy; tk = out of stage k;
  t0..t8 each drive one tap buffer (in dll.sp); the complementary outputs carry an equal dummy load.
- tapbuf (in out vdd vss): squaring inverter pair; every tap buffer drives one pulse generator or
  PFD input plus one flop clock (real or dummy).

## The loop
- pfd (ref fb rst up upb dn dnb vdd vss): TSPC three-state; ref = tb0r, fb = tb8; rst = 1 holds
  both outputs low. Reset delayed past the pump's switch turn-on: up and dn both high 25-50 ps
  at lock.
- cpump (up upb dn dnb trim0 trim1 trim2 icp preset vstart vc vdd vss): cascoded current
  steering, the idle current goes to a dump node held at vc by a unity-gain buffer.
  icp is an nmos diode input taking Iicp from v2i; Icp (up and down alike) = Iicp x (4 + trim)/2
  with trim = 4 trim2 + 2 trim1 + trim0 (trim 4: Icp = 4 Iicp). Up/down mismatch at most 4 %
  over its compliance, the vc range measured by bench/unit/cpump.sp at 20 uA into icp (the line
  current at lock at 1.2 GHz) and trim 4: 0.17-0.52 V (tt), 0.21-0.43 V (ss_hot), 0.17-0.49 V
  (ss_cold), 0.19-0.54 V (ff_hot), 0.15-0.59 V (ff_cold). preset = 1 ties vc to vstart through a
  switch.
  Up charges vc (vc up: more current, less delay): up when fb lags ref.
- Cloop (in dll.sp): ideal, {C*cfac}, sized from the measured kappa for beta = Icp kappa T / Cloop
  of about 0.25 at 1.0 GHz.

## Clocks, combiner and the rest
- refbuf (ref pat run stb ckr ckrb lin linb vdd vss): buffers the reference. ckr and lin leave through
  identical gates so that in run mode (run = 1) lin and ckr rise together (matched within 1 ps);
  linb is lin's complement, ckrb ckr's (for the replica lead stage s0r). With run = 0, lin follows pat retimed by ckr (one long pulse per bit);
  stb is high for the one reference period whose ckr edge lies one period after pat's rise.
- lockdet (tb0r tb8 stb early late srch vdd vss): tb0r and tb8 each run through a three-point
  chain (0, tau, 2 tau; tau 25-50 ps, each element a 2-fin inverter into 18 kohm and a gate
  load, so that it tracks across corners). Flops clocked at tb0r + tau: early = tb8 + 2 tau was high
  (tb8 ahead of tb0r by more than tau); late = tb8 + 0 was still low (tb8 behind by more than tau).
  srch = the early sample taken at the edge that stb selects, held until the next such edge.
- combiner (tb0 .. tb7 m4 en rq clk rst vdd vss): a pulse (20-60 ps) per rising tap; set taps t0 t2
  t4 t6 (x4) or t0 t4 (x2), gated by the retimed enable; reset taps odd (x4) or t2 t6 (x2).
  Retime flops: en on tb7, mode on tb0 (each then changes between the pulses it gates), the PFD
  reset release on tb4 (rst follows rq high at once, falls at the first tb4 rise after rq falls);
  every tap input carries one flop clock, real or dummy. Mode and enable flops reset to x4 and off.
- div4 (ck q vdd vss): TSPC divide-by-four, self-starting, 250-2500 MHz at every corner.
- outbuf (in out vdd vss): tapered inverters into 20 fF (the serializer's input, assumed).
- refmon (ckr rst_n ref_lost vdd vss): retriggerable one-shot on ideal R and C; no reference edge
  for 4 ns raises ref_lost (fires within 3-6 ns at every corner); rst_n low also raises it.
- bias (ibn vdd vss): beta multiplier with a start-up branch that turns off once running;
  ibn is the mirror gate voltage of an nmos_rvt nfin=2 l=42n device for about 5 uA (the pmos
  gate stays inside: only v2i takes a bias).

## Sequencer

The sequencer dll_ctrl (rtl/dll_ctrl.sv) runs on the logic clock clk_lgc, a quarter of the
reference. After reset it finds the band by a 4-bit binary search with the fine loop held at
its preset, confirms the band, loads the pump trim for it, releases the fine loop and watches
lock. rst_n is asserted asynchronously and released through two flops. The register inputs and
the lockdet outputs early, late and srch each pass a two-flop synchroniser.

Table 1 gives the sequence of a cold start in logic cycles. Cycle 0 of each step is the clock
edge that enters it.

| step | cycles | what the outputs do |
|---|---|---|
| reset release | 4 | preset, rq and run high, code 8. The sequence starts two cycles after the system reset so that the register synchronisers hold data |
| SEARCH, one bit | 6 | run low. The trial code is applied in cycle 0 and pat is high in cycle 3. srch is read through its synchroniser in cycle 5, and the next code follows at once |
| SEARCH, four bits | 24 | the trial is the result so far with the next bit set, MSB first. A slow trial (srch low) keeps its bit, and the band is one above the result |
| CHECK | 10 | the code below the band in cycles 0 to 3 with pat high in cycle 3, then the band from cycle 4 with pat high in cycle 7. srch is read in cycle 5 and used only when the search result is code 0 |
| TRIM | 1 | run high, trim loaded from the table |
| FINE | up to 64 | preset and rq low. Lock is declared on the 16th consecutive sample in window (early and late both low) |
| LOCKED | | locked high, en follows cfg_out_en |

A cold start enters FINE on the 40th logic clock edge after rst_n rises. In the logic
bench, with a loop that corrects 5 % of the delay error each reference period, lock was declared
after 238, 266, 242 and 238 reference periods at 600, 875, 1000 and 1200 MHz.

Each trial code is held three logic cycles (12 reference periods) before its pattern rises. The
pattern is low for at least three logic cycles before each rise, and run switches only while it
is low. The code never changes while the PFD is released. refbuf samples pat at the next
reference edge, and lockdet must settle srch within three reference periods of that edge,
before the synchroniser's first flop takes it.

## Failure and recovery

The search fails when its result is band 15 (a guard band) or no band at all, which is where a
reference below every band ends when its period is shorter than the reference monitor's
time-out. The check fails only when the search kept no slow code and code 0, which the search
never tries, reads fast (a reference above every band). Its trials of codes that the search
already decided are not used, because at a band edge a repeat can read the other way. A fine loop that
does not lock within 64 logic cycles restarts the search, and a second consecutive time-out
fails. On a failure the sequencer holds the loop at its preset in
state FAILED, with search_failed high and locked and en low, until reset or cfg_restart.

In LOCKED an out-of-window sample adds one to a leaky count and an in-window sample takes one
away, down to zero. When the count reaches 32, locked and en fall, lol_count is incremented and
the search restarts.

ref_lost resets the sequence at once, without a clock edge, because the logic clock stops with
the reference. The loop is then held at its preset in state RESET with en, locked and
search_failed low. The calibration restarts from the search two logic cycles after ref_lost
falls. A reference loss is not counted in lol_count, and lol_count and the register
synchronisers keep their state through it.

The slowest band has a delay of about 4.4 ns at the typical corner, so a reference below every
band can have a period longer than the reference monitor's time-out of about 4 ns. ref_lost then
rises before each of its edges and the search never runs. The sequencer
counts the rises of ref_lost on ref_lost itself, and the eighth rise without a lock in between
fails the search. The count is synchronised into the logic clock domain and moves the sequencer
to FAILED, after which ref_lost no longer resets the sequence, so search_failed stays high
through the following drop-outs. rst_n, cfg_restart and lock clear the count, and the sequence
reset does not. A rise while locked is not counted. A reference that stops and returns up to
seven times before a lock relocks as after a single stop. In the logic bench a 200 MHz
reference, with a line of 4.0 ns at code 0, raised search_failed 22 reference periods after the
reset release and never started the search.

## Registers

The sequencer takes the registers of Table 2. Each passes a two-flop synchroniser, so a change
acts two to three logic cycles later. cfg_code and cfg_trim must be stable when their enable is
set or a calibration starts.

| register | bits | function |
|---|---|---|
| cfg_mode | 1 | 1 selects x4, 0 selects x2. m4 follows in every state, and the combiner retimes it on tb0, so a switch holds lock |
| cfg_out_en | 1 | output enable. en follows it in LOCKED and is low in every other state |
| cfg_code_ovr | 1 | 1 skips the search and the check and uses cfg_code. Read in RESET, at the start of each calibration |
| cfg_code | 4 | band code used under cfg_code_ovr |
| cfg_trim_ovr | 1 | 1 uses cfg_trim in place of the trim table. Read in RESET and TRIM |
| cfg_trim | 3 | pump trim used under cfg_trim_ovr |
| cfg_restart | 1 | a rising edge restarts the calibration from RESET and clears search_failed |

The register block outside dll_ctrl holds the registers and their reset values. Under cfg_code_ovr the sequencer waits four logic
cycles in RESET for the code to settle, then goes to TRIM.

The trim table (Table 3) is an RTL constant. It holds the closed-loop bandwidth of the
behavioural model between 15 and 60 MHz at the five corners (15.55-56.75 MHz over 600-1200 MHz
in the model bench of run N, the clean-clone CI run of 79e074f given in README, section
Results), where trim 4 in every band gave 64 to 82 MHz at the fast corners.

| code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| trim | 2 | 2 | 2 | 2 | 2 | 2 | 1 | 1 | 1 | 2 | 2 | 1 | 1 | 1 | 1 | 1 |

## Status

Table 4 lists the status outputs. Every status output is a flop output with a reset value.

| output | bits | reset | meaning |
|---|---|---|---|
| state | 3 | 0 | sequencer state (Table 5) |
| locked | 1 | 0 | lock declared and held |
| search_failed | 1 | 0 | calibration failed. It stays high until reset or cfg_restart. A reference loss also clears it, unless it was raised by repeated reference loss |
| busy | 1 | 0 | calibrating (SEARCH, CHECK, TRIM or FINE) |
| lol_count | 8 | 0 | losses of lock since reset, saturating at 255 |

Table 5 gives the state encoding.

| state | code | preset, rq | run |
|---|---|---|---|
| RESET | 0 | 1 | 1 |
| SEARCH | 1 | 1 | 0 |
| CHECK | 2 | 1 | 0 |
| TRIM | 3 | 1 | 1 |
| FINE | 4 | 0 | 1 |
| LOCKED | 5 | 0 | 1 |
| FAILED | 6 | 1 | 1 |
