Kobrel supply ramps of 1 us and 1 ms with EN high and low, logic as its gate netlist
* ----------------------------------------------------------------------------
* benches/ramp.spice  power-up from a supply ramp
* ----------------------------------------------------------------------------
.include ../cells/kobrel_top.spice
.include ../build/logic/kobrel_ctrl_gates.spice
.include xtal16m.spice

* ---- Ramp and enable level -----------------------------------------------------
* ramp: rise time of VDD from 0; en_level: 1 ties EN high, 0 holds it low.
* The first run is the 1 us ramp with EN high; the control block alters both.
.param ramp = 1u
.param en_level = 1

* ---- Supplies and enable -----------------------------------------------------
Vsupply VDD 0 pwl(0 0 {ramp} {vdd})
* the host's logic shares the board supply, so its buffer ramps with VDD
Vhost HOST 0 pwl(0 0 {ramp} {vdd})
Ven en_source 0 pwl(0 0 {ramp} {vdd * en_level})
XENBUF en_source 0 0 HOST HOST EN sky130_fd_sc_hd__buf_1

* ---- Macro, crystal at rest and loads ----------------------------------------
* The crystal at rest is its shunt capacitance C0 and the pin strays: the
* motional arm carries no DC, so the operating point that the nodes settle to
* is the same. With the arm in, the 1 ms ramps followed the oscillation that
* the ramp starts and ran past 16 CPU minutes at tt; its growth is the top and
* wake-up benches' part.
XDUT VDD 0 EN XI XO CLK RDY kobrel_top
C0 XI XO {xtal_c0}
Cpin_xi XI 0 {xtal_cstray}
Cpin_xo XO 0 {xtal_cstray}
* CLK and RDY on 50 fF each, the load that row ramp_outputs_low is judged with
CCLK CLK 0 50f
CRDY RDY 0 50f

* ---- Operating point at VDD = 0 ---------------------------------------------------
* Every device is off at the start, so the detector's divider floats: at slow
* the first operating point met a singular matrix there, fell back on gmin
* stepping and sent a res_xhigh_po out of its model's range. A 1 Tohm shunt on
* every node (1.5 pA at 1.5 V, which no figure of this bench reads) and 500
* Newton steps give it a path and converge directly.
* Node damping and a start at 0 V on XI and XO: with the regulator in the macro the
* same start ended on a false solution at tt, the amplifier's drawn gate resistor's
* segments near +-9e8 V and XI at 1.108 V with VDD at 0 (design log section 11);
* the damped iteration (as the loop-gain probe's, design log row 59) and the start
* each gave 0 V on every node.
.option itl1=500 rshunt=1e12 nodedamping
.nodeset v(XI)=0 v(XO)=0
* Gear integration: the crystal is at rest (C0) in this bench, so nothing is
* damped that a figure reads, and with trapezoidal steps of 1 us the 1 ms ramp at
* slow left the slicer's input at -1.9 MV (design log, section 8)
.options method=gear

* ---- Runs ---------------------------------------------------------------------
* Each EN-high run goes on 40 us after VDD is up, so that every self-biased node
* has a final value; the EN-low runs go on 20 us. The 1 ms ramps take steps of
* up to 0.2 us, the EN-high one 0.1 us: with steps of up to 1 us the EN-high ramp
* at tt, from the right operating point at VDD 0, sent the slicer's input from
* 0.2 V to -2.6 V within one 1.4 ns step at VDD 0.79 V and on to -1.6 MV through
* its res_xhigh_po feedback resistor, where 0.2 us steps end at the 1 us ramp's
* state (XI and XO 0.704 V); design log row 44 met the same at slow with
* trapezoidal steps, and the slicer drawn beneath the MIM field met it at slow
* with 0.2 us steps (row 84). The 1 us EN-high ramp takes steps of up to 10 ns: with
* 20 ns the regulator's VSET, the tap of its res_xhigh_po divider, left for -1.7 kV
* at VDD 0.87 V at tt (row 89).
* benches/ramp_post.py rejects a run that leaves the rails or starts off 0 V.
.control
set num_threads=1
save v(VDD) v(CLK) v(RDY) v(XI) v(XO) v(XDUT.IBAMP) v(XDUT.XBIAS.VN) v(XDUT.XBIAS.VP) v(XDUT.XSLICER.input) v(XDUT.VREF) v(XDUT.XAAC.TH) v(XDUT.XAAC.VSET) v(XDUT.XAAC.VB)

tran 5n 41u 0 10n
wrdata ramp_1us_en_high.txt v(VDD) v(CLK) v(RDY) v(XI) v(XO) v(XDUT.IBAMP) v(XDUT.XBIAS.VN) v(XDUT.XBIAS.VP) v(XDUT.XSLICER.input) v(XDUT.VREF) v(XDUT.XAAC.TH) v(XDUT.XAAC.VSET) v(XDUT.XAAC.VB)

alterparam ramp = 1m
reset
tran 5n 1.04m 0 0.1u
wrdata ramp_1ms_en_high.txt v(VDD) v(CLK) v(RDY) v(XI) v(XO) v(XDUT.IBAMP) v(XDUT.XBIAS.VN) v(XDUT.XBIAS.VP) v(XDUT.XSLICER.input) v(XDUT.VREF) v(XDUT.XAAC.TH) v(XDUT.XAAC.VSET) v(XDUT.XAAC.VB)

alterparam en_level = 0
reset
tran 5n 1.02m 0 0.2u
wrdata ramp_1ms_en_low.txt v(VDD) v(CLK) v(RDY)

alterparam ramp = 1u
reset
tran 5n 21u 0 20n
wrdata ramp_1us_en_low.txt v(VDD) v(CLK) v(RDY)
.endc
.end
