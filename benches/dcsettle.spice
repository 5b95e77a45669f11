Kobrel DC settling after enable, crystal at rest
* ----------------------------------------------------------------------------
* benches/dcsettle.spice  operating point after the enable edge
* ----------------------------------------------------------------------------
.include ../cells/kobrel_top.spice
.include ctrl_cosim.spice
.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/kobrel_ctrl.vvp"]
.include xtal16m.spice

Vsupply VDD 0 {vdd}
Vhost HOST 0 {vdd}
* EN rises at 1 us from power-down, driven by a kit buffer
Ven en_source 0 pwl(0 0 1u 0 1.001u {vdd})
XENBUF en_source 0 0 HOST HOST EN sky130_fd_sc_hd__buf_1
XDUT VDD 0 EN XI XO CLK RDY kobrel_top
* operating point: first guess of a power-down start
.nodeset v(XDUT.ANAEN)=0
XXTAL XI XO 0 xtal16m_board
CCLK CLK 0 50f
CRDY RDY 0 50f

* The crystal starts at rest, so it cannot swing in 40 us (growth time about 100 us
* from the simulator's own residue).
* The regulator's hold node TH waits at VDD through its start delay and then falls to
* its operating point, so it can settle last.
.control
set num_threads=1
save v(XI) v(XO) v(XDUT.IBAMP) v(XDUT.XBIAS.VN) v(XDUT.XBIAS.VP) v(XDUT.XSLICER.input) v(XDUT.VREF) v(XDUT.VPK) v(XDUT.XAAC.TH) v(XDUT.XAAC.VSET) v(XDUT.XAAC.VB) v(EN)
tran 5n 40u
wrdata dcsettle.txt v(EN) v(XI) v(XO) v(XDUT.IBAMP) v(XDUT.XBIAS.VN) v(XDUT.XBIAS.VP) v(XDUT.XSLICER.input) v(XDUT.VREF) v(XDUT.VPK) v(XDUT.XAAC.TH) v(XDUT.XAAC.VSET) v(XDUT.XAAC.VB)
.endc
.end
