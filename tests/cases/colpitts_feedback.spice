* ----------------------------------------------------------------------------
* tests/cases/colpitts_feedback.spice  Colpitts tank as network (b)
* ----------------------------------------------------------------------------
C2 xi 0 {ctwo}
C1 xi xo {cone}
Ltank xo 0 {ltank}
Rload xo 0 {rload}
