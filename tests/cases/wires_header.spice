* wires_header.spice  Corner header with doubled wire loads, read-back tests
*==============================================================================
.include /nokit/models/7nm_TT.pm
.temp 25
.param vdd=0.7 rfac=1.0 cfac=1.0 wfac=2.0
