* corner ss_cold, a read-back test input
.include /pdk/asap7/models/ngspice/7nm_SS.pm
.temp -40
.param vdd=0.665
.param rfac=1.2
.param cfac=1.2
.param wfac=1.0
