* ----------------------------------------------------------------------------
* tests/cases/colpitts_amplifier.spice  ideal transconductor of the Colpitts case
* ----------------------------------------------------------------------------
* current g v(xi) into xo, so y21a = -g
Gamp 0 xo xi 0 {gamp}
