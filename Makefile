# Makefile  newbandmultiplier make targets
# ==============================================================================
#   make quick   behavioural model cold start at tt, in seconds
#   make sim     whole transistor loop at tt, 1.0 GHz, x4
#   make modelslips  model comparison of make sim's run, pump charge slipped
#   make test    project tests, netlist check, sign-off run
#   make replay  band search replayed on transistors, every corner
#   make plots   tuning, lock, cold-start and phase-noise plots
#   make noise   jitter budget alone at tt, phase noise by source
#   make margin  loop phase margin and -3 dB bandwidth from the stored fits, seconds
#   make ripple  whole loop at tt under 10 mV, 10 MHz supply ripple
#   make spacing spacing bench under mismatch at tt, ten seeds
#   make wires   spacing and static error with doubled wire loads, tt
#   make blocks  blocks bench at the four corners beside tt
#   make fine    line bench with the fine range at the five corners
#   make crossings  each block's shortest bench at the range crossings
#   make mcheck  m=N offset rule against expanded instances, 32 copies, tt
#   make bandseeds  band window and steps under the ten mismatch seeds, ss_hot
.PHONY: quick sim modelslips noise margin test replay plots ripple spacing wires blocks fine crossings mcheck bandseeds clean

quick:
	tclsh scripts/quick.tcl

sim:
	tclsh scripts/sim.tcl

modelslips:
	tclsh scripts/modelslips.tcl

noise:
	tclsh scripts/noise.tcl tt

margin:
	tclsh scripts/margin.tcl

test:
	tclsh scripts/test.tcl

replay:
	tclsh scripts/replay.tcl

plots:
	tclsh scripts/plots.tcl

ripple:
	tclsh scripts/ripple.tcl

spacing:
	tclsh scripts/spacing.tcl

wires:
	tclsh scripts/wires.tcl

blocks:
	tclsh scripts/blocks.tcl ss_hot
	tclsh scripts/blocks.tcl ss_cold
	tclsh scripts/blocks.tcl ff_hot
	tclsh scripts/blocks.tcl ff_cold

fine:
	tclsh scripts/line.tcl tt -fine yes
	tclsh scripts/line.tcl ss_hot -fine yes
	tclsh scripts/line.tcl ss_cold -fine yes
	tclsh scripts/line.tcl ff_hot -fine yes
	tclsh scripts/line.tcl ff_cold -fine yes

crossings:
	tclsh scripts/crossings.tcl

mcheck:
	tclsh scripts/mcheck.tcl

clean:
	tclsh scripts/clean.tcl

bandseeds:
	tclsh scripts/bandseeds.tcl
