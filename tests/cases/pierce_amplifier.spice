* ----------------------------------------------------------------------------
* tests/cases/pierce_amplifier.spice  ideal common-source transconductor
* ----------------------------------------------------------------------------
* drain current g v(xi) out of xo, so y21a = +g
Gamp xo 0 xi 0 {gamp}
