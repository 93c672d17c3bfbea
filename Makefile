# newbandmultiplier: make targets (each runs a Tcl script; see README).
#   make sim    the whole transistor loop at the typical corner, 1.0 GHz, x4: figures and plots
#   make test   the netlist check, then the sign-off run; prints the pending list
#   make plots  the tuning curve and lock transient plots from the last sim (doc/plots/)
#   make clean  removes run/ and build/
.PHONY: sim test plots clean

sim:
	tclsh scripts/sim.tcl

test:
	tclsh scripts/test.tcl

plots:
	tclsh scripts/plots.tcl

clean:
	tclsh scripts/clean.tcl
