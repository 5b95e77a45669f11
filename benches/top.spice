Kobrel top: wake-up, qualification, run, power-down and a second enable
* ----------------------------------------------------------------------------
* benches/top.spice  whole macro on transistors, logic in d_cosim
* ----------------------------------------------------------------------------
.include ../cells/kobrel_top.spice
.include ctrl_cosim.spice
* the logic's RTL with its first count shortened to its last 64 cycles
* (benches/ctrl_fastforward.sv); every later count runs whole
.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/kobrel_ctrl_fastforward.vvp"]
.include xtal16m.spice

* ---- Timeline (us) -----------------------------------------------------------
* 0.2 EN rises; about 7 the clock is qualified (the first count shortened, see
* the logic's model below); 24 EN falls; 26 EN rises again; 32 end, with CLK
* still low, since the second count runs whole.
.param t_on = 0.2u
.param t_off = 24u
.param t_again = 26u
.param t_end = 32u

* ---- Supply and enable -------------------------------------------------------
Vsupply VDD 0 {vdd}
* the host's driver has its own supply, outside the measured current
Vhost HOST 0 {vdd}
Ven en_source 0 pwl(0 0 {t_on} 0 {t_on + 1n} {vdd} {t_off} {vdd} {t_off + 1n} 0
+ {t_again} 0 {t_again + 1n} {vdd})
* the pin is driven by a kit buffer, as by the host's logic
XENBUF en_source 0 0 HOST HOST EN sky130_fd_sc_hd__buf_1

* ---- Macro, crystal and loads ------------------------------------------------
XDUT VDD 0 EN XI XO CLK RDY kobrel_top
* operating point: first guess of a power-down start
.nodeset v(XDUT.ANAEN)=0
* The crystal starts charge-neutral with 0.72 mA of motional current, about 0.3 V
* on XI: above the highest threshold plus hysteresis (198 mV), and near the
* amplitude that the regulator (kobrel_aac) settles at, 0.25 to 0.36 V over the
* corners (0.74 mA peak at tt with a crystal of Q / 20), so the running current
* is the regulated one; the envelope moves by under 1% in 10 us
XXTAL XI XO 0 xtal16m_board istart=0.72m
CCLK CLK 0 50f
CRDY RDY 0 50f

* ---- Run ----------------------------------------------------------------------
* Trapezoidal integration: gear damps the crystal (0.5 ns is 125 points a cycle).
.options method=trap
.control
set num_threads=1
save v(CLK) v(RDY) v(EN) v(XI) i(Vsupply) v(XO) v(XXTAL.Xcrystal.arm)
tran 0.5n 32u
wrdata top.txt v(CLK) v(RDY) v(EN) v(XI) i(Vsupply) v(XO) v(XXTAL.Xcrystal.arm)
.endc
.end
