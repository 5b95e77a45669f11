* ----------------------------------------------------------------------------
* tests/cases/pierce_feedback.spice  18 pF per node, strays included
* ----------------------------------------------------------------------------
C1 xi 0 16p
C2 xo 0 16p
* pin strays
Cpin_xi xi 0 2p
Cpin_xo xo 0 2p
