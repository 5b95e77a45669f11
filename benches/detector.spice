Kobrel detector threshold and hysteresis on a 16 MHz sine
* ----------------------------------------------------------------------------
* benches/detector.spice  amplitude threshold of peakdet and cmp
* ----------------------------------------------------------------------------
vsupply VDD 0 {vdd}
vground VSS 0 0
ven EN 0 {vdd}
* the real bias and amplifier set the currents and XI's DC level at this corner
xbias VDD VSS EN IBAMP IBDET IBCMP BIASOK kobrel_bias
xamp VDD VSS XI XO IBAMP EN BIASOK kobrel_amp
* C2 and the XO pin stray, the bench's stand-in for the feedback network
cxo XO VSS 18p
* 16 MHz drive through C1: 0 and 100 mV held, then 3 mV/us to 250 mV and back,
* slow against the detector's 0.5 us lag
venvelope envelope 0 pwl(0 0 3u 0 3.2u 0.1 8u 0.1 58u 0.25 60u 0.25 110u 0.1)
bdrive drive 0 v = v(envelope)*sin(2*3.141592653589793*16e6*time)
cdrive drive XI 18p
xpeak VDD VSS XI VPK VREF IBDET EN kobrel_peakdet
xcmp VDD VSS VPK VREF IBCMP DET EN kobrel_cmp
.control
set num_threads=1
save v(DET) v(envelope) v(XI)
tran 2n 110u 0 2n
linearize v(DET) v(envelope) v(XI)
let vsup = @vsupply[dc]
let step = time[1] - time[0]
let det = v(DET)
* the drive reaches XI through 18 pF against the amplifier's input: scale the
* envelope by the XI amplitude measured at the 100 mV hold
let xi = v(XI)
let xigain = (vecmax(xi[floor(7u/step),floor(8u/step)]) - vecmin(xi[floor(7u/step),floor(8u/step)]))/0.2
let amp = 1000*xigain*v(envelope)
let high = det gt (vsup/2)
* rest: at 0 from 1.5 us, at 100 mV from 6 us
let rest = vecmax(high[floor(1.5u/step),floor(3u/step)])
let rest100 = vecmax(high[floor(6u/step),floor(8u/step)])
if rest100 > rest
  let rest = rest100
end
echo "det_rest = $&rest"
* first DET high on the way up, last DET high on the way down
let up = amp + 1e4*(1 - high)
let down = amp - 1e4*high
let threshold = vecmin(up[floor(8u/step),floor(60u/step)])
let release = vecmax(down[floor(60u/step),floor(110u/step)])
if threshold < 1000
  echo "threshold_mv = $&threshold"
  if release > 0
    let hysteresis = 100*(threshold - release)/threshold
    echo "release_mv = $&release"
    echo "hysteresis_pct = $&hysteresis"
  end
end
.endc
.end
