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

RESULTS_TABLE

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

COST_TABLE
