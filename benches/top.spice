Kobrel top: wake-up, qualification, run, power-down and a second enable
* ----------------------------------------------------------------------------
* benches/top.spice  whole macro on transistors, logic in d_cosim
* ----------------------------------------------------------------------------
.include ../cells/kobrel_top.spice
.include ctrl_cosim.spice
.include xtal16m.spice

* ---- Timeline (us) -----------------------------------------------------------
* 0.2 EN rises; about 66 the clock is qualified; 80 EN falls; 82 EN rises again;
* 88 end, with CLK still low.
.param t_on = 0.2u
.param t_off = 80u
.param t_again = 82u
.param t_end = 88u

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
* 1,300 V on Cm is a motional current of 0.54 mA, about 0.3 V peak on XI: above the
* highest threshold plus hysteresis (198 mV) and below the steady amplitude
XXTAL XI XO 0 xtal16m_board vstart=1300
CCLK CLK 0 50f
CRDY RDY 0 50f

* ---- Run ----------------------------------------------------------------------
* Trapezoidal integration: gear damps the crystal (0.5 ns is 125 points a cycle).
.options method=trap
.control
set num_threads=1
save v(CLK) v(RDY) v(EN) v(XI) i(Vsupply)
tran 0.5n 88u uic
wrdata top.txt v(CLK) v(RDY) v(EN) v(XI) i(Vsupply)
.endc
.end
