Kobrel EN fall at the qualifying edge, logic as its gate netlist, whole macro
* ----------------------------------------------------------------------------
* benches/en_fall_gates.spice  EN falling around the qualifying CLKR edge
* ----------------------------------------------------------------------------
* Standalone deck of `make en-fall-gates`, outside CI and signoff; it is not
* run as it stands: benches/en_fall_gates.py writes each run's deck from it,
* with, above it, signoff's model header of the corner and the netlist of the
* leaf blocks that signoff simulates (amplifier, bias and slicer extracted from
* their layouts), and fills in the fields between at-signs below.
*
* Structure as benches/enable.spice, with two changes:
*  - the logic is its gate netlist: build/logic/kobrel_ctrl_gates.v (the
*    project's synthesis, rtl/synth.tcl) on the kit's functional cell models,
*    compiled by Icarus into build/logic/kobrel_ctrl_gates.vvp and run in
*    d_cosim behind the same bridges and kit buffers as the RTL
*    (benches/ctrl_cosim.spice, which names its model ctrl_rtl). The first
*    count of 1,024 CLKR cycles runs whole: there is no fast-forward view.
*  - EN falls once and stays low; the run ends @T_AFTER_US@ us after it falls.
*    EN falls either en_fall_ns after RDY first rises (as in the enable bench)
*    or at the absolute time t_fall_abs; the driver disables the other one
*    by putting it beyond the run.
.include @ROOT@/cells/kobrel_top.spice
.include @ROOT@/benches/ctrl_cosim.spice
.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["@VVP@"]
.include @ROOT@/benches/xtal16m.spice

* ---- Timeline -----------------------------------------------------------------
* EN rises at t_on. The whole first count takes 1,024 CLKR cycles (64 us) after
* DET rises and is seen through the logic's synchroniser; RDY rises with CLKEN
* on the qualifying CLKR edge.
.param t_on = 0.2u

* ---- Supply -------------------------------------------------------------------
Vsupply VDD 0 {vdd}
* the host's logic has its own supply, outside the measured current
Vhost HOST 0 {vdd}

* ---- Host: EN from its own timer logic ---------------------------------------
* en_start rises at t_on and falls at t_fall_abs (0.2 ns edges)
Vstart en_start 0 pwl(0 0 {t_on} 0 {t_on + 1n} {vdd} {t_fall_abs} {vdd} {t_fall_abs + 0.2n} 0)
* or: EN falls en_fall_ns after RDY first rises, and stays low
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
ADRIVE [low_seen_n] [en_allowed_v] host_drive
.model host_drive dac_bridge(out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n)
* the pin is driven by a kit gate, as by the host's logic
XENDRV en_start en_allowed_v 0 0 HOST HOST EN sky130_fd_sc_hd__and2_1

* ---- End of the run: a marker that rises once EN has fallen --------------------
* armed once EN has risen, so that only a fall after that sets it
AENSEE [EN] [en_seen] host_sense
AARM host_one en_seen host_none host_none en_armed en_armed_n host_latch
AENINV en_seen en_seen_n host_inv
.model host_inv d_inverter
AFELL en_armed en_seen_n host_none host_none en_fell_d en_fell_n host_latch
AMARK [en_fell_d] [en_fell] host_drive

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
* trapezoidal integration with a 1 ns step at most, as in the enable bench; the
* transient stops @T_AFTER_US@ us after the marker rises, or at @T_MAX_US@ us
.options method=trap
.control
set num_threads=1
save v(CLK) v(RDY) v(EN) v(xdut.CLKR) v(xdut.ANAEN) v(xdut.CLKEN) v(xdut.STOP) v(en_fell)
stop when v(en_fell) > 0.5
tran 1n @T_MAX@ 0 1n
let t_last = time[length(time)-1]
if t_last < @T_EARLY@
  let t_more = t_last + @T_AFTER@
  delete all
  stop when time > $&t_more
  resume
end
wrdata en_fall.txt v(CLK) v(RDY) v(EN) v(xdut.CLKR) v(xdut.ANAEN) v(xdut.CLKEN) v(xdut.STOP)
.endc
.end
