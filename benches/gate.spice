Kobrel gate bench: clock gate alone, CLKEN edge swept through the CLKR high phase
* ----------------------------------------------------------------------------
* benches/gate.spice  CLKEN rising and falling at every 0.5 ns of CLKR
* ----------------------------------------------------------------------------
* CLKR: 16 MHz from a kit inverter. CLKEN: a kit OR gate fed by a pulse whose
* period is two CLKR periods plus 0.5 ns, so that each repetition moves the
* CLKEN edges 0.5 ns later in the CLKR cycle: 70 repetitions from 1.5 us
* sweep offsets 0 to 34.5 ns after CLKR rises (high phase 31.25 ns), each
* rise and fall once; each repetition must give exactly one whole CLK pulse.
* Then CLKEN stays high for 1 us (supply current of a running clock).

* supplies: the cell has its own, for its current
VSUPPLY vdd 0 {vdd}
VCELL vdd_cell 0 {vdd}
VENABLE enable 0 {vdd}
VSTOP stop 0 0

* CLKR through a kit inverter, 0.2 ns source edges
* (width 31n: with 31.05n ngspice stops on a breakpoint at 93.75 ns)
VCLKR clkr_source 0 pulse({vdd} 0 0 0.2n 0.2n 31n 62.5n)
XCLKR clkr_source 0 0 vdd vdd clkr sky130_fd_sc_hd__inv_2
CCLKR clkr 0 10f $ estimated wire from the slicer

* CLKEN through a kit OR gate, as from the logic
VSWEEP sweep 0 pulse(0 {vdd} 1500n 0.2n 0.2n 62.3n 125.5n 70)
VHOLD hold 0 pwl(0 0 10550n 0 10550.2n {vdd} 11550n {vdd} 11550.2n 0)
XCLKEN sweep hold 0 0 vdd vdd clken sky130_fd_sc_hd__or2_1
CCLKEN clken 0 5f $ estimated wire from the logic

XGATE vdd_cell 0 clkr clken clk gateq enable stop ana_en kobrel_clkgate
CLOAD clk 0 50f $ specified load
CANA ana_en 0 100f $ estimated enables of the analog blocks and logic

.control
set num_threads=1
save v(clk) v(clkr) v(clken) v(vdd) i(vcell)
tran 0.1n 11.8u 0 0.1n
wrdata gate_waves.txt v(clk) v(clkr) v(clken) v(vdd)

* supply current while the clock runs (from 170 periods) and gated
meas tran current_run avg i(vcell) from=10.625u to=11.5u > /dev/null
meas tran current_gated avg i(vcell) from=0.5u to=1.5u > /dev/null
let i_run_ua = -current_run * 1e6
let i_gated_ua = -current_gated * 1e6
echo "i_run_ua = $&i_run_ua"
echo "i_gated_ua = $&i_gated_ua"
.endc
.end
