# ----------------------------------------------------------------------------
# rtl/synth.tcl  kobrel_ctrl to sky130_fd_sc_hd cells (yosys -c, from the root)
# ----------------------------------------------------------------------------

set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
# special cells: isolation, delay, tie, tap and fill, tri-state, latch, scan
set avoid {*lpflow* *probe* *clkdlybuf* *dlygate* *dlymetal* *macro* *conb* *tap* *decap* *fill* *diode* *ebufn* *einv* *dlx* *dlr* *sdf* *edf*}
set keep {}
foreach pattern $avoid { lappend keep -dont_use $pattern }

yosys read_liberty -lib $lib
yosys read_slang rtl/kobrel_ctrl.sv
yosys synth -top kobrel_ctrl -flatten
yosys dfflibmap -liberty $lib {*}$keep
yosys abc -liberty $lib {*}$keep
yosys opt_clean -purge
yosys check -assert
yosys tee -o build/logic/kobrel_ctrl_gates.stat stat -liberty $lib
yosys write_json build/logic/kobrel_ctrl_gates.json
yosys write_verilog -noattr build/logic/kobrel_ctrl_gates.v
