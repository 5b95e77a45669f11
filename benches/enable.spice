Kobrel enable bench: EN low pulses after qualification, whole macro
* ----------------------------------------------------------------------------
* benches/enable.spice  EN-low width and EN fall near the qualifying edge
* ----------------------------------------------------------------------------
.include ../cells/kobrel_top.spice
.include ctrl_cosim.spice
* the logic's RTL with its first count shortened to its last 64 cycles
* (benches/ctrl_fastforward.sv); every later count runs whole
.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/kobrel_ctrl_fastforward.vvp"]
.include xtal16m.spice

* ---- Timeline -----------------------------------------------------------------
* EN rises at t_on. The host drops EN en_fall_ns after RDY first rises (with
* CLKEN, on the qualifying CLKR edge), so that the fall keeps its place against
* that edge at every corner, holds it low for en_low_ns and raises it again.
* RDY first rises about 7 us after EN (the first count shortened, see the
* logic's model below). The run ends 76 us after that, once the new count of
* 1,024 cycles, which runs whole, is done.
.param en_fall_ns = 10
.param en_low_ns = 130
.param t_on = 0.2u
.param t_end = {84u + (en_fall_ns + en_low_ns) * 1n}

* ---- Supply -------------------------------------------------------------------
Vsupply VDD 0 {vdd}
* the host's logic has its own supply, outside the measured current
Vhost HOST 0 {vdd}

* ---- Host: EN from its own timer logic ---------------------------------------
Vstart en_start 0 pwl(0 0 {t_on} 0 {t_on + 1n} {vdd})
ASENSE [RDY] [ready_seen] host_sense
.model host_sense adc_bridge(in_low={vdd/2} in_high={vdd/2})
AFALL ready_seen fall_due host_fall
.model host_fall d_buffer(rise_delay={en_fall_ns * 1n} fall_delay=1n inertial_delay=false)
ALATCH host_one fall_due host_none host_none low_seen low_seen_n host_latch
.model host_latch d_dff(ic=0)
AONE host_one host_high
.model host_high d_pullup
ANONE host_none host_low
.model host_low d_pulldown
ARISE low_seen rise_due host_rise
.model host_rise d_buffer(rise_delay={en_low_ns * 1n} fall_delay=1n inertial_delay=false)
AHOLD [low_seen_n rise_due] en_allowed host_or
.model host_or d_or
ADRIVE [en_allowed] [en_allowed_v] host_drive
.model host_drive dac_bridge(out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n)
* the pin is driven by a kit gate, as by the host's logic
XENDRV en_start en_allowed_v 0 0 HOST HOST EN sky130_fd_sc_hd__and2_1

* ---- Macro, crystal and loads ------------------------------------------------
XDUT VDD 0 EN XI XO CLK RDY kobrel_top
* operating point: first guess of a power-down start
.nodeset v(XDUT.ANAEN)=0
* The crystal starts charge-neutral with 0.54 mA of motional current, about 0.3 V
* peak on XI: above the highest threshold plus hysteresis (198 mV)
XXTAL XI XO 0 xtal16m_board istart=0.54m
CCLK CLK 0 50f
CRDY RDY 0 50f

* ---- Run ----------------------------------------------------------------------
.options method=trap
.tran 1n {t_end} 0 1n
.control
set num_threads=1
save v(CLK) v(RDY) v(EN) v(xdut.CLKR) v(xdut.ANAEN)
run
wrdata enable.txt v(CLK) v(RDY) v(EN) v(xdut.CLKR) v(xdut.ANAEN)
.endc
.end
