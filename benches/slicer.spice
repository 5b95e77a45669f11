Kobrel slicer duty, swing and current on a 16 MHz sine
* ----------------------------------------------------------------------------
* benches/slicer.spice  slicer duty, swing and current
* ----------------------------------------------------------------------------
vsupply VDD 0 {vdd}
vground VSS 0 0
ven EN 0 {vdd}
vbiasok BIASOK 0 {vdd}
* XI bias: amplifier DC level through its 1 Mohm feedback resistor
vxidc xidc 0 0.75
rxi xidc XI 1meg
* 16 MHz drive through C1: 75 mV peak, then 800 mV peak
venvelope envelope 0 pwl(0 0.075 4u 0.075 4.2u 0.8 12u 0.8)
bdrive drive 0 v = v(envelope)*sin(2*3.141592653589793*16e6*time)
cdrive drive XI 18p
xdut VDD VSS XI CLKR EN BIASOK kobrel_slicer
* clock-gate latch and logic
cload CLKR 0 30f
.control
set num_threads=1
save v(CLKR) i(vsupply)
tran 25p 12u 0 25p
* uniform 25 ps grid; 1 us windows hold 16 whole cycles
linearize v(CLKR) i(vsupply)
let vsup = @vsupply[dc]
let clock = v(CLKR)
let supply = i(vsupply)
let step = time[1] - time[0]
let w75 = floor(2.5u/step)
let w75end = w75 + floor(1u/step)
let w800 = floor(10.5u/step)
let w800end = w800 + floor(1u/step)
let high = clock gt (vsup/2)
let duty75 = 100*mean(high[w75,w75end])
let duty800 = 100*mean(high[w800,w800end])
* swing between the levels reached, overshoot past the rails not counted
let clipped = clock*(clock gt 0)
let clipped = clipped - (clipped - vsup)*(clipped gt vsup)
let swing75 = 100*(vecmax(clipped[w75,w75end]) - vecmin(clipped[w75,w75end]))/vsup
let swing800 = 100*(vecmax(clipped[w800,w800end]) - vecmin(clipped[w800,w800end]))/vsup
let swingmin = swing75
if swing800 < swingmin
  let swingmin = swing800
end
let islicer = -1e6*mean(supply[w800,w800end])
echo "duty_75mv_pct = $&duty75"
echo "duty_800mv_pct = $&duty800"
echo "clkr_swing_pct = $&swingmin"
echo "i_slicer_ua = $&islicer"
.endc
.end
