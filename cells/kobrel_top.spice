* ----------------------------------------------------------------------------
* cells/kobrel_top.spice  Kobrel macro top level
* ----------------------------------------------------------------------------
* The logic is the subcircuit kobrel_ctrl: a bench includes either its d_cosim
* view (benches/ctrl_cosim.spice) or its gate view (build/logic).
.subckt kobrel_top VDD VSS EN XI XO CLK RDY

* analog
XBIAS    VDD VSS ANAEN IBAMP IBDET IBCMP BIASOK kobrel_bias
XAMP     VDD VSS XI XO IBAMP ANAEN BIASOK       kobrel_amp
XCAPS    XI XO VSS                              kobrel_caps
XSLICER  VDD VSS XI CLKR ANAEN BIASOK           kobrel_slicer
XPEAKDET VDD VSS XI VPK VREF IBDET ANAEN        kobrel_peakdet
XCMP     VDD VSS VPK VREF IBCMP DET ANAEN       kobrel_cmp
XAAC     VDD VSS XI IBDET IBAMP ANAEN           kobrel_aac

* logic and clock gate
XCTRL    VDD VSS CLKR DET EN BIASOK ANAEN CLKEN RDY STOP kobrel_ctrl
XGATE    VDD VSS CLKR CLKEN CLK GATEQ EN STOP ANAEN      kobrel_clkgate
.ends kobrel_top
