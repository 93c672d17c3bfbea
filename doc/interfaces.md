# Block interfaces (first cut)

The contracts between the blocks of spice/, written before the blocks so that each can be
designed on its own. Ports follow the architecture (plan of record), section 2; where a port
differs, doc/review.md says why. Figures here are first-cut targets at the typical corner unless
a corner is named; the benches measure what the blocks really do.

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

## Signals from the logic (voltage sources in the first-cut loop)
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
  1.15 at vc = vstart = 0.47 VDD (vstart is made in dll.sp by an ideal divider) and kappa =
  -(1/D) dD/dvc is 2.5-3 /V over the lock span of vc, which lies within 0.25-0.44 V at every corner.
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
  over vc 0.25-0.44 V at 0.665 V. preset = 1 ties vc to vstart through a switch.
  Up charges vc (vc up: more current, less delay): up when fb lags ref.
- Cloop (in dll.sp): ideal, {C*cfac}, sized from the measured kappa for beta = Icp kappa T / Cloop
  of about 0.25 at 1.0 GHz.

## Clocks, combiner and the rest
- refbuf (ref pat run stb ckr ckrb lin linb vdd vss): buffers the reference. ckr and lin leave through
  identical gates so that in run mode (run = 1) lin and ckr rise together (matched within 1 ps);
  linb is lin's complement, ckrb ckr's (for the replica lead stage s0r). With run = 0, lin follows pat retimed by ckr (one long pulse per bit);
  stb is high for the one reference period whose ckr edge lies one period after pat's rise.
- lockdet (tb0r tb8 stb early late srch vdd vss): tb0r and tb8 each run through a three-point
  chain (0, tau, 2 tau; tau 25-50 ps). Flops clocked at tb0r + tau: early = tb8 + 2 tau was high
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
