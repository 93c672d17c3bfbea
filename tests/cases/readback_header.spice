* readback_header.spice  Corner header for the read-back tests
*==============================================================================
.include /nokit/models/7nm_TT.pm
.temp 25
.param vdd=0.7 rfac=1.0 cfac=1.0 wfac=1.0
