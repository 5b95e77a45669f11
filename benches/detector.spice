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
* 16 MHz drive through C1: 0 and 100 mV held, then two sweeps up to 250 mV and
* down to 90 mV, at 8 and at 16 mV/us. The detector lags the envelope by about
* 0.7 us (its threshold read 147.6 / 149.7 / 151.0 mV at 3 / 6 / 8 mV/us at tt),
* so each reading is off by the rate times the lag; the two rates give the
* figures at zero rate by linear extrapolation, 2 x slow - fast.
venvelope envelope 0 pwl(0 0 3u 0 3.2u 0.1 8u 0.1 26.75u 0.25 28.75u 0.25 48.75u 0.09
+ 58.75u 0.25 60.75u 0.25 70.75u 0.09)
bdrive drive 0 v = v(envelope)*sin(2*3.141592653589793*16e6*time)
cdrive drive XI 18p
xpeak VDD VSS XI VPK VREF IBDET EN kobrel_peakdet
xcmp VDD VSS VPK VREF IBCMP DET EN kobrel_cmp
.control
set num_threads=1
save v(DET) v(envelope) v(XI)
tran 2n 70.75u 0 2n
linearize v(DET) v(envelope) v(XI)
let vsup = @vsupply[dc]
let step = time[1] - time[0]
let det = v(DET)
* the drive reaches XI through 18 pF against the amplifier's input: scale the
* envelope by the XI amplitude at the 100 mV hold, from the RMS over its last
* 16 cycles (exact for a sampled sine, where the largest sample misses the peak)
let xi = v(XI)
let xihold = xi[floor(7u/step),floor(8u/step)]
let xiac = xihold - mean(xihold)
let xigain = sqrt(2*mean(xiac*xiac))/0.1
let amp = 1000*xigain*v(envelope)
let high = det gt (vsup/2)
* rest: at 0 from 1.5 us, at 100 mV from 6 us
let rest = vecmax(high[floor(1.5u/step),floor(3u/step)])
let rest100 = vecmax(high[floor(6u/step),floor(8u/step)])
if rest100 > rest
  let rest = rest100
end
echo "det_rest = $&rest"
* first DET high on the way up, last DET high on the way down, in each sweep
let up = amp + 1e4*(1 - high)
let down = amp - 1e4*high
let up_slow = vecmin(up[floor(8u/step),floor(28.75u/step)])
let down_slow = vecmax(down[floor(28.75u/step),floor(48.75u/step)])
let up_fast = vecmin(up[floor(48.75u/step),floor(60.75u/step)])
let down_fast = vecmax(down[floor(60.75u/step),floor(70.75u/step)])
if up_slow < 1000
  if up_fast < 1000
    let threshold = 2*up_slow - up_fast
    let lag = up_fast - up_slow
    echo "threshold_mv = $&threshold"
    echo "threshold_lag_mv = $&lag"
    if down_slow > 0
      if down_fast > 0
        let release = 2*down_slow - down_fast
        let hysteresis = 100*(threshold - release)/threshold
        echo "release_mv = $&release"
        echo "hysteresis_pct = $&hysteresis"
      end
    end
  end
end
.endc
.end
