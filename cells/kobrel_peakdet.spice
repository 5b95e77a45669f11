* ----------------------------------------------------------------------------
* cells/kobrel_peakdet.spice  source-follower peak detector with replica reference
* ----------------------------------------------------------------------------
.subckt kobrel_peakdet VDD VSS XI VPK VREF IBDET EN
* Parallel units are one device with mult and m (m multiplies it, mult scales its mismatch
* sigma as 1 / sqrt(w l mult), as for separate units), so that each costs one
* model evaluation in the long whole-macro transients
* enable inverter
XMe1 disable EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ L 0.5: leakage, static logic
XMe2 disable EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ L 0.5: leakage, static logic
* bias input, ten units
XMpd IBDET IBDET VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=10 m=10  $ ten diode units: 0.125 uA/square each; pin VDD - 1.05 V at tt, - 1.17 V at slow
XMpu IBDET EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds the mirrors off while disabled
XMpr nref IBDET VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ one unit: 250 nA into the NMOS reference
XMpt top IBDET VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2  $ two units: 500 nA into the offset diode and divider
* NMOS sinks: units of 125 nA
XMnr nref nref VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2  $ two reference units: weak inversion, sinks saturate at 0.1 V
XMnd nref disable VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds the sinks off while disabled
XMnb VPK nref VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ bleed unit, 125 nA: droop 4 mV a cycle on the hold cap
XMns source nref VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=12 m=12  $ twelve units: replica 1 uA plus offset branch 500 nA
* peak follower and hold
XMsp drainpk disable VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ supply switch: under 10 mV at the follower's peak current
XMpk drainpk XI VPK VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ weak inversion at 125 nA: offset sigma 0.9 mV; 37 fF on XI with the low-pass
XCh VPK VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32  $ 2 pF hold: bleed droop 4 mV, decay 60 mV/us
XMpkd VPK disable VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ empties the hold cap while disabled
XMpkc drainpk disable VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ defines the follower's drain while disabled; off, it leaks pA
* low-pass of XI
XRlp XI mean VSS sky130_fd_pr__res_xhigh_po_0p35 l=109  $ 0.8 Mohm: no DC current from XI, 1.3 uS on XI at 16 MHz
XClp mean VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12  $ 0.29 pF: time constant 0.4 to 0.7 us with the replica gates, 16 MHz ripple 2%
* replica follower, eight units
XMsr drainref disable VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ supply switch, eight times the peak follower's
XMr drainref mean source VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=8 m=8  $ eight units of the peak follower, each at its bleed current
XMrc drainref disable VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ defines the replica's drain while disabled
* offset: VGS/9, falling with temperature
XMd top top source VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 130 nA/square: VGS falls 0.63 mV/K, 0.11 %/K, as the loss needs
XMtd top disable VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds the divider's top low while disabled, with XMrd at its foot
XRa top VREF VSS sky130_fd_pr__res_xhigh_po_0p35 l=288  $ upper divider, 2.2 Mohm: eight units of XRb in the layout, one device here (heads 0.1% of the ratio)
XRb VREF source VSS sky130_fd_pr__res_xhigh_po_0p35 l=36  $ tap unit: VREF sits VGS/9 above the replica
XMrd VREF disable VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ defines VREF low while disabled
.ends kobrel_peakdet
