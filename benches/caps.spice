Kobrel MIM field: C1 and C2 at 16 MHz against 12 kit units each
* ----------------------------------------------------------------------------
* benches/caps.spice  extracted C1 and C2 of kobrel_caps, design value, match
* ----------------------------------------------------------------------------
* C1: XI driven, XO at AC ground; C2: XO driven, XI at AC ground; C = Im(Y) / w.
* The design value is 12 units of cap_mim_m3_1 25 x 25 um at the same corner.
vground VSS 0 0
vxi XI 0 dc 0 ac 1
vxo XO 0 dc 0 ac 0
xdut XI XO VSS kobrel_caps

* reference: 12 kit units in parallel
vref ref 0 dc 0 ac 1
xref ref 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=12

.control
set num_threads=1
let w = 2 * pi * 16e6
ac lin 1 16meg 16meg
let c1 = -imag(i(vxi)) / w
let cref = -imag(i(vref)) / w
alter vxi ac = 0
alter vxo ac = 1
ac lin 1 16meg 16meg
let c2 = -imag(i(vxo)) / w
* the first run's figures stay in its plot, ac1
let c1 = ac1.c1
let cref = ac1.cref
let c1_pf = 1e12 * c1
let c2_pf = 1e12 * c2
let cref_pf = 1e12 * cref
let c1_error_pct = 100 * (c1 / cref - 1)
let c2_error_pct = 100 * (c2 / cref - 1)
let c1_c2_pct = 100 * (c1 / c2 - 1)
echo "c1_pf = $&c1_pf"
echo "c2_pf = $&c2_pf"
echo "cref_pf = $&cref_pf"
echo "c1_error_pct = $&c1_error_pct"
echo "c2_error_pct = $&c2_error_pct"
echo "c1_c2_pct = $&c1_c2_pct"
.endc
.end
