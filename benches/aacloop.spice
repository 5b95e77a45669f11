Kobrel regulator's inner loop: a current step into IBAMP at the settled point, XI forced
* ----------------------------------------------------------------------------
* benches/aacloop.spice  the loop regulator -> IBAMP -> amplifier current -> XI's mean
* -> XCc-XRb high-pass -> trough hold -> regulator, closed and opened, at the set point
* ----------------------------------------------------------------------------
* XI forced as the model's forced-XI run forces it: a 16 MHz sine through 18 pF (C1's
* stand-in), XO on 18 pF (C2's), no crystal, so the amplitude loop is open and only the
* regulator's inner loop can close. Run 1: a staircase of drive levels finds the level
* at which the regulator sources half of the bias's sink I_b (the set point). Runs 2
* and 3: that level, an ideal step of 5 % of I_b into IBAMP and the same run without
* it, the loop closed. Runs 4 and 5: the same with the loop opened, the gate of the
* regulator's output mirror (xaac.pg) held at its run-3 value before the step, so that
* its current is frozen while its port (XCf on IBAMP) stays as drawn.
* benches/aacloop_post.py compares the two rings of XI's mean.
vsupply VDD 0 {vdd}
* bias, amplifier and the blocks that load XI and IBDET; no slicer: it loads XI through
* 0.29 pF only, and its Schmitt stage needs the extracted netlist's node names to start
* (benches/loopgain.py)
xbias VDD 0 VDD IB_BIAS IBDET IBCMP BIASOK kobrel_bias
xamp VDD 0 XI XO IBAMP VDD BIASOK kobrel_amp
xpeak VDD 0 XI VPK VREF IBDET VDD kobrel_peakdet
xcmp VDD 0 VPK VREF IBCMP DET VDD kobrel_cmp
xaac VDD 0 XI IBDET IB_AAC VDD kobrel_aac
* I_b, the bias's sink, flows from IBAMP through vi_bias; the regulator's current into
* IBAMP through vi_inj
vi_bias IBAMP IB_BIAS 0
vi_inj IB_AAC IBAMP 0
* the loop opened (vcl 0): 10 mS holds PG at vpgh volts, so the pair's change of current
* (under 0.2 uA) moves PG by under 20 uV; no current while closed (vcl 1)
vcl CL 0 1
vpgh PGH 0 0
bpg xaac.pg VDD i = (1 - v(CL))*(v(xaac.pg) - v(PGH))*10m
cxo XO 0 18p
* drive: run 1 the staircase (vsel 0), then the level vhold (vsel 1). Source levels
* 0.22 to 0.32 V in 20 mV steps, 3 us each after a first 4 us: the set amplitude lies
* at 0.25 to 0.28 V on XI over corners (XI's amplitude is 0.94 to 1.03 times the
* source's); the regulator's share of I_b that the level gives is printed (i_inj_share)
vstair STAIR 0 pwl(0 0.22 4u 0.22 4.01u 0.24 7u 0.24 7.01u 0.26 10u 0.26 10.01u 0.28
+ 13u 0.28 13.01u 0.30 16u 0.30 16.01u 0.32 19u 0.32)
vhold HOLD 0 0
vsel SEL 0 0
bdrive DRIVE 0 v = (v(STAIR)*(1 - v(SEL)) + v(HOLD)*v(SEL))*sin(2*3.141592653589793*16e6*time)
cdrive DRIVE XI 18p
* XI's mean: from the operating point without drive it falls about 0.2 V to its
* large-signal value, through Rf (1 Mohm) at about 23 mV/us (tt) while XO sits near
* 0 V; 100 kohm across XI-XO for the first 3 us of each run brings it there at once
* (the same DC state: Rf carries no DC current), then opens; its 16 MHz current is
* about 1 % of the drive's (18 pF is 0.55 kohm at f0)
veq EQ 0 pwl(0 1 3u 1 3.05u 0)
beq XI XO i = v(EQ)*(v(XI) - v(XO))/100k
* the step: vsize amperes into IBAMP from 10 us (0 in runs 1, 3 and 5); with the step at
* 6 us the start's ring still held the regulator at 0.38 of I_b at slow (0.47 at 10 us)
vsize SIZE 0 0
vunit UNIT 0 pwl(0 0 10u 0 10.01u 1)
bstep VDD IBAMP i = v(SIZE)*v(UNIT)
.control
set num_threads=1
save v(XI) i(vi_inj) i(vi_bias) v(xaac.pg)
* run 1: the regulator's share of I_b at the end of each step (8 cycles)
tran 2n 19u 0 2n
meas tran inj0 avg i(vi_inj) from=3.5u to=4u
meas tran inj1 avg i(vi_inj) from=6.5u to=7u
meas tran inj2 avg i(vi_inj) from=9.5u to=10u
meas tran inj3 avg i(vi_inj) from=12.5u to=13u
meas tran inj4 avg i(vi_inj) from=15.5u to=16u
meas tran inj5 avg i(vi_inj) from=18.5u to=19u
meas tran ib avg i(vi_bias) from=3.5u to=19u
let lv = 0.22 + 0.02*vector(6)
let sh = vector(6)*0
let sh[0] = inj0/ib
let sh[1] = inj1/ib
let sh[2] = inj2/ib
let sh[3] = inj3/ib
let sh[4] = inj4/ib
let sh[5] = inj5/ib
* the level at which the share is 0.5, straight between the steps that bracket it
let level = 0
let k = 0
while k < 5
  if sh[k] < 0.5
    if sh[k+1] >= 0.5
      let level = lv[k] + 0.02*(0.5 - sh[k])/(sh[k+1] - sh[k])
    end
  end
  let k = k + 1
end
if level > 0
  let istep = 0.05*ib
  let ib_ua = ib*1e6
  let istep_ua = istep*1e6
  echo "drive_level_v = $&level"
  echo "i_bias_ua = $&ib_ua"
  echo "step_ua = $&istep_ua"
  * each run makes a new plot: what later runs use is kept in variables
  set istep = $&istep
  set ib = $&ib
  alter vsel dc = 1
  alter vhold dc = level
  * runs 2 and 3, closed
  alter vsize dc = $istep
  tran 2n 22u 0 2n
  linearize v(XI) i(vi_inj)
  wrdata closed.txt v(XI) i(vi_inj)
  alter vsize dc = 0
  tran 2n 22u 0 2n
  linearize v(XI) i(vi_inj) v(xaac.pg)
  wrdata closed_ref.txt v(XI) i(vi_inj)
  meas tran i_inj avg i(vi_inj) from=9.5u to=10u
  meas tran v_pg avg v(xaac.pg) from=9.5u to=10u
  let i_inj_ua = i_inj*1e6
  let i_inj_share = i_inj/$ib
  echo "i_inj_ua = $&i_inj_ua"
  echo "i_inj_share = $&i_inj_share"
  set v_pg = $&v_pg
  * runs 4 and 5, open: PG held at run 3's value before the step
  alter vcl dc = 0
  alter vpgh dc = $v_pg
  alter vsize dc = $istep
  tran 2n 18u 0 2n
  linearize v(XI) i(vi_inj)
  wrdata open.txt v(XI) i(vi_inj)
  alter vsize dc = 0
  tran 2n 18u 0 2n
  linearize v(XI) i(vi_inj)
  wrdata open_ref.txt v(XI) i(vi_inj)
  meas tran i_open avg i(vi_inj) from=9.5u to=10u
  let i_open_ua = i_open*1e6
  echo "i_inj_open_ua = $&i_open_ua"
else
  echo "aacloop: no drive level from 0.22 to 0.32 V brings the regulator to half of I_b"
end
.endc
.end
