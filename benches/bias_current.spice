Kobrel bias output current after start-up
* ----------------------------------------------------------------------------
* benches/bias_current.spice  bias output current and BIASOK from enable
* ----------------------------------------------------------------------------
vsupply VDD 0 {vdd}
vground VSS 0 0
ven EN 0 pwl(0 0 1u 0 1.1u {vdd})

* sinks held at mid-rail, near where the amplifier and detector hold them
vamp load IBAMP 0
vdet load IBDET 0
vcmp load IBCMP 0
vload load 0 {vdd/2}
xdut VDD VSS EN IBAMP IBDET IBCMP BIASOK kobrel_bias
cbiasok BIASOK 0 10f

.control
set num_threads=1
save i(vamp) i(vdet) i(vcmp) i(vsupply) v(BIASOK) v(VDD)
tran 10n 12u
meas tran i_amp avg i(vamp) from=10u to=12u
meas tran i_det avg i(vdet) from=10u to=12u
meas tran i_cmp avg i(vcmp) from=10u to=12u
meas tran i_supply avg i(vsupply) from=10u to=12u
meas tran biasok_min min v(BIASOK) from=10u to=12u
let half = v(VDD)[0] / 2
meas tran t_biasok when v(BIASOK)=$&half rise=1
let i_amp_ua = 1e6 * i_amp
let i_det_ua = 1e6 * i_det
let i_cmp_ua = 1e6 * i_cmp
let i_supply_ua = -1e6 * i_supply
let biasok_high = biasok_min gt 0.9 * v(VDD)[0]
* BIASOK's delay from EN's edge (its midpoint, 1.05 us)
let biasok_delay_us = 1e6 * t_biasok - 1.05
echo "i_amp_ua = $&i_amp_ua"
echo "i_det_ua = $&i_det_ua"
echo "i_cmp_ua = $&i_cmp_ua"
echo "i_supply_ua = $&i_supply_ua"
echo "biasok_high = $&biasok_high"
echo "biasok_delay_us = $&biasok_delay_us"
.endc
.end
