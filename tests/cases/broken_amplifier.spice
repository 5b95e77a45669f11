* ----------------------------------------------------------------------------
* tests/cases/broken_amplifier.spice  amplifier on a subcircuit that is not there
* ----------------------------------------------------------------------------
Xamp xi xo 0 kobrel_missing_amplifier
