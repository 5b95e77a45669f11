* ----------------------------------------------------------------------------
* benches/ctrl_cosim.spice  kobrel_ctrl RTL in d_cosim behind kit buffers
* ----------------------------------------------------------------------------
* Same ports as the gate view. The deck that includes it gives the model
* ctrl_rtl, the d_cosim of a build/logic vvp ($ROOT is the project root that
* signoff substitutes): kobrel_ctrl.vvp (iverilog of rtl/kobrel_ctrl.sv), or
* kobrel_ctrl_fastforward.vvp (the same with its first count shortened, for
* the long whole-macro transients; benches/ctrl_fastforward.sv).
.subckt kobrel_ctrl VDD VSS CLKR DET EN BIASOK ANAEN CLKEN RDY STOP

* inputs: one threshold at half the supply
ASENSE [CLKR DET EN BIASOK ANAEN] [clock_in detect_in enable_in bias_in analog_in] ctrl_sense
.model ctrl_sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* the RTL in Icarus
ALOGIC [clock_in detect_in enable_in bias_in analog_in] [clken_out rdy_out stop_out] ctrl_rtl

* outputs: fast bridges into kit buffers for real edges
ADRIVE [clken_out rdy_out stop_out] [clken_ideal rdy_ideal stop_ideal] ctrl_drive
.model ctrl_drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)
XCLKEN clken_ideal VSS VSS VDD VDD CLKEN sky130_fd_sc_hd__buf_2
XRDY rdy_ideal VSS VSS VDD VDD RDY sky130_fd_sc_hd__buf_2
XSTOP stop_ideal VSS VSS VDD VDD STOP sky130_fd_sc_hd__buf_2
.ends kobrel_ctrl
