* ----------------------------------------------------------------------------
* tests/cases/loopgain_cells.spice  ideal stand-ins for the loop-gain bench
* ----------------------------------------------------------------------------
.subckt kobrel_bias VDD VSS EN IBAMP IBDET IBCMP BIASOK
Ramp   IBAMP  VSS 1meg
Rdet   IBDET  VSS 1meg
Rcmp   IBCMP  VSS 1meg
Rready BIASOK EN  1k
.ends kobrel_bias

.subckt kobrel_amp VDD VSS XI XO IBAMP EN BIASOK
* 1.40 mS, held at 0.8 V by the load current through Rf
Gm    XO  VSS XI VSS 1.4m
Iload VDD XO  1.12m
Rf    XI  XO  10meg
.ends kobrel_amp

.subckt kobrel_slicer VDD VSS XI CLKR EN BIASOK
Rout CLKR VSS 1meg
.ends kobrel_slicer

.subckt kobrel_peakdet VDD VSS XI VPK VREF IBDET EN
Rpeak VPK  VSS 1meg
Rref  VREF VSS 1meg
.ends kobrel_peakdet

.subckt kobrel_cmp VDD VSS VPK VREF IBCMP DET EN
Rout DET VSS 1meg
.ends kobrel_cmp

.subckt kobrel_aac VDD VSS XI IBDET IBAMP EN
* at rest: no current into IBAMP
Rrest IBAMP VSS 1g
.ends kobrel_aac

.subckt kobrel_caps XI XO VSS
C1 XI VSS 16p
C2 XO VSS 16p
.ends kobrel_caps
