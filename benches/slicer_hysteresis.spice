Kobrel slicer: thresholds of the Schmitt squaring stage against the first stage's rest point
* ----------------------------------------------------------------------------
* benches/slicer_hysteresis.spice  squaring-stage thresholds, referred to 'first'
* ----------------------------------------------------------------------------
* One slicer, left alone for 20 us with no signal: its first stage settles at
* its rest point. Then a switch hands its first stage's output, the inner net
* xdut.first, to a 100 us ramp up to VDD and back: the squaring stage switches
* second low at vt_plus and high again at vt_minus. The window's margins are
* the distances from the rest point to the two thresholds of the same slicer
* (so that a mismatch sample reads one slicer's margins): inside the window, at
* rest, second, third and CLKR hold a state.
vsupply VDD 0 {vdd}
vground VSS 0 0
ven EN 0 {vdd}
vbiasok BIASOK 0 {vdd}

* XI at the amplifier's DC level, C1 on it
vxidc xidc 0 0.75
rxi xidc XI 1meg
cxi XI 0 18p
xdut VDD VSS XI CLKR EN BIASOK kobrel_slicer
cload CLKR 0 30f

* the forcing ramp, connected at 20 us
vforce force 0 pwl(0 0 20u 0 120u {vdd} 220u 0)
vclose close 0 pwl(0 0 19.9u 0 20u 1)
sforce xdut.first force close 0 handover
.model handover sw vt=0.5 vh=0.1 ron=1 roff=1e13

* At slow the stages carry about 0.1 uA and follow a fast ramp late: the window
* read 53.8 mV with a 40 us ramp against 49.9 mV with this one.
.control
set num_threads=1
save v(xdut.first) v(xdut.second) v(VDD)
tran 10n 220u
meas tran rest avg v(xdut.first) from=10u to=19.5u
meas tran vtp find v(xdut.first) when v(xdut.second)={vdd/2} fall=1 from=20.5u
meas tran vtm find v(xdut.first) when v(xdut.second)={vdd/2} rise=1 from=120u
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
