* ----------------------------------------------------------------------------
* tests/cases/loopgain_header.spice  corner header without device models
* ----------------------------------------------------------------------------
.temp 27
.param vdd=1.8
