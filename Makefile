# Makefile  newbandmultiplier make targets
# ==============================================================================
#   make sim     whole transistor loop at tt, 1.0 GHz, x4
#   make test    project tests, netlist check, sign-off run
#   make replay  band search replayed on transistors, every corner
#   make plots   tuning curve and lock transient plots
#   make ripple  whole loop at tt under 10 mV, 10 MHz supply ripple
.PHONY: sim test replay plots ripple clean

sim:
	tclsh scripts/sim.tcl

test:
	tclsh scripts/test.tcl

replay:
	tclsh scripts/replay.tcl

plots:
	tclsh scripts/plots.tcl

ripple:
	tclsh scripts/ripple.tcl

clean:
	tclsh scripts/clean.tcl
