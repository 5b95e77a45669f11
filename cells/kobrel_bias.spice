* ----------------------------------------------------------------------------
* cells/kobrel_bias.spice  constant-gm beta-multiplier bias with start-up
* ----------------------------------------------------------------------------
.subckt kobrel_bias VDD VSS EN IBAMP IBDET IBCMP BIASOK

* enable
XMEN1 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter, static
XMEP1 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter, static

* beta multiplier, K = 4
* The unit NMOS has the amplifier's L and current density, so gm_amp = N gm_unit ~ N/R.
XM1 VN VN VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ unit: gm/ID 17 at 8.5 uA, slow cold
XM2A VP VN VR VSS sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ K = 4, four units
XM2B VP VN VR VSS sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ K = 4, four units
XM2C VP VN VR VSS sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ K = 4, four units
XM2D VP VN VR VSS sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ K = 4, four units
XRB VR VSS VSS sky130_fd_pr__res_high_po_1p41 l=30 $ R ~ 6.5 kohm: gm_unit ~ 1/R, keeps its temperature coefficient
XM3 VP VP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ long: low gds, supply rejection
XM4 VN VP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ matched to XM3

* power-down clamps
XMPU VP EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ PMOS gates to VDD
XMPD VN ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NMOS gates to VSS

* start-up: injects while VN is low, then turns off
XMS1 VST ENB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=8 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ weak pull-up, under 1 uA (longer or W=1 bins have no valid ss model)
XMS2 VST VN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ overpowers XMS1 once VN is up
XMS3 VP VST VN VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kick: pulls VP toward VN
XMS4 VST ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ start-up off in power-down

* outputs, sinks
XMOA IBAMP VN VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ 1:1, amplifier reference
XMOD IBDET VN VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=1 ad=0.36 as=0.36 pd=3.08 ps=3.08 $ 1:4, detector
XMOC IBCMP VN VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=1 ad=0.36 as=0.36 pd=3.08 ps=3.08 $ 1:4, comparator

* BIASOK: a current up from VP against a smaller one down from VN charges the delay capacitor
XMKP NOK VP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1:32 of XM4: I/31 to I/36 (extracted, NOK at VDD/2)
XMKN NOK VN VR VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ at XM2's VGS, source on VR: I/85 to I/145 (extracted, NOK at VDD/2), so XMKP wins by 2.5 to 4.2 over corners and by at least 2.4 in 100 mismatch samples at slow
XMKR NOK ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ clear in power-down
XCKD VSS NOK VSS VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ MOS capacitor under the MIM field, 0.1 to 0.4 pF as NOK rises: BIASOK 0.89 to 1.51 us after EN at fast to slow (bias bench, extracted), as the 1.8 pF MIM at I/8 gave
XMK1N NOKB NOK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMK1P NOKB NOK VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum
XMK2N BIASOK NOKB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMK2P BIASOK NOKB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum
.ends kobrel_bias
