Kobrel slicer: thresholds of the Schmitt squaring stage against the first stage's rest point
* ----------------------------------------------------------------------------
* benches/slicer_hysteresis.spice  squaring-stage thresholds, referred to 'first'
* ----------------------------------------------------------------------------
* xdut has its first stage's output forced by a source on its inner net
* xdut.first, a 100 us ramp up to VDD and back: the squaring stage switches
* second low at vt_plus and high again at vt_minus. xrest is the same slicer
* left alone with no signal, whose first stage settles at its rest point.
* The window's margins are the distances from that rest point to the two
* thresholds: inside the window, at rest, second, third and CLKR hold a state.
vsupply VDD 0 {vdd}
vground VSS 0 0
ven EN 0 {vdd}
vbiasok BIASOK 0 {vdd}

* forced copy: XI at the amplifier's DC level, C1 on it
vxidc xidc 0 0.75
rxi xidc XI 1meg
cxi XI 0 18p
xdut VDD VSS XI CLKR EN BIASOK kobrel_slicer
cload CLKR 0 30f
vfirst xdut.first 0 pwl(0 0 100u {vdd} 200u 0)

* copy at rest
rxir xidc XIR 1meg
cxir XIR 0 18p
xrest VDD VSS XIR CLKRR EN BIASOK kobrel_slicer
cloadr CLKRR 0 30f

* At slow the stages carry about 0.1 uA and follow a fast ramp late: the window
* read 53.8 mV with a 40 us ramp against 49.9 mV with this one.
.control
set num_threads=1
save v(xdut.first) v(xdut.second) v(xrest.first) v(VDD)
tran 10n 200u
meas tran vtp find v(xdut.first) when v(xdut.second)={vdd/2} fall=1
meas tran vtm find v(xdut.first) when v(xdut.second)={vdd/2} rise=1 from=100u
meas tran rest avg v(xrest.first) from=190u to=200u
let hysteresis_mv = 1000 * (vtp - vtm)
let margin_up_mv = 1000 * (vtp - rest)
let margin_down_mv = 1000 * (rest - vtm)
let centre_offset_mv = 1000 * ((vtp + vtm) / 2 - rest)
echo "hysteresis_mv = $&hysteresis_mv"
echo "margin_up_mv = $&margin_up_mv"
echo "margin_down_mv = $&margin_down_mv"
echo "centre_offset_mv = $&centre_offset_mv"
.endc
.end
