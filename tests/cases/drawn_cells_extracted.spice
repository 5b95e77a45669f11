* ----------------------------------------------------------------------------
* tests/cases/drawn_cells_extracted.spice  the drawn blocks as the loopgain bench
* sees them: Magic's extraction (capacitance only) of layout/kobrel_core.py at
* commit 5f79647, from $SIGNOFF_NETLIST of signoff sim loopgain --corner tt
* --samples 30 --at vdd=1.5 (sample 16). The slicer's feedback resistor XRfb is
* drawn as six 29.5 um segments, folded: five inner nodes, net_2_47_53_89 to
* net_5_47_53_89, whose instances name them in either order
* ----------------------------------------------------------------------------
* kobrel_bias, extracted by Magic
.subckt kobrel_bias VDD VSS EN IBAMP IBDET IBCMP BIASOK
X0 VDD vp nok VDD sky130_fd_pr__pfet_01v8_lvt ad=0.31 pd=2.31 as=0.31 ps=2.31 w=2 l=2
X1 VDD nok nokb VDD sky130_fd_pr__pfet_01v8 ad=0.2352 pd=2.24 as=0.2352 ps=2.24 w=0.84 l=0.15
X2 VSS vn nok VSS sky130_fd_pr__nfet_01v8 ad=0.1736 pd=1.8 as=0.1736 ps=1.8 w=0.62 l=1
X3 vn vn VSS VSS sky130_fd_pr__nfet_01v8 ad=0.19375 pd=1.56 as=0.19375 ps=1.56 w=1.25 l=1
X4 VSS EN enb VSS sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.4 as=0.1176 ps=1.4 w=0.42 l=0.15
X5 IBCMP IBCMP IBCMP VSS sky130_fd_pr__nfet_01v8 ad=0.19375 pd=1.56 as=0.7375 ps=6.18 w=1.25 l=1
X6 nok VSS sky130_fd_pr__cap_mim_m3_1 l=25 w=36
X7 VDD vp vn VDD sky130_fd_pr__pfet_01v8_lvt ad=0.31 pd=2.31 as=0.31 ps=2.31 w=2 l=2
X8 VDD vp vp VDD sky130_fd_pr__pfet_01v8_lvt ad=0.31 pd=2.31 as=0.31 ps=2.31 w=2 l=2
X9 VDD EN vp VDD sky130_fd_pr__pfet_01v8 ad=0.2352 pd=2.24 as=0.2352 ps=2.24 w=0.84 l=0.15
X10 IBAMP vn VSS VSS sky130_fd_pr__nfet_01v8 ad=0.19375 pd=1.56 as=0.19375 ps=1.56 w=1.25 l=1
X11 VSS vn IBDET VSS sky130_fd_pr__nfet_01v8 ad=0.19375 pd=1.56 as=0.19375 ps=1.56 w=1.25 l=1
X12 IBAMP vn VSS VSS sky130_fd_pr__nfet_01v8 ad=0.19375 pd=1.56 as=0.19375 ps=1.56 w=1.25 l=1
X13 vp vn vr VSS sky130_fd_pr__nfet_01v8 ad=0.19375 pd=1.56 as=0.19375 ps=1.56 w=1.25 l=1
X14 vn vst vp VSS sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.56 as=0.28 ps=2.56 w=1 l=0.5
X15 vr vn vp VSS sky130_fd_pr__nfet_01v8 ad=0.19375 pd=1.56 as=0.19375 ps=1.56 w=1.25 l=1
X16 vr vr vr VSS sky130_fd_pr__nfet_01v8 ad=0.19375 pd=1.56 as=5.275 ps=43.44 w=1.25 l=1
X17 VSS vn vn VSS sky130_fd_pr__nfet_01v8 ad=0.19375 pd=1.56 as=0.19375 ps=1.56 w=1.25 l=1
X18 vr vn vp VSS sky130_fd_pr__nfet_01v8 ad=0.19375 pd=1.56 as=0.19375 ps=1.56 w=1.25 l=1
X19 vn vp VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.31 pd=2.31 as=0.31 ps=2.31 w=2 l=2
X20 VDD vp vn VDD sky130_fd_pr__pfet_01v8_lvt ad=0.31 pd=2.31 as=0.31 ps=2.31 w=2 l=2
X21 VDD enb vst VDD sky130_fd_pr__pfet_01v8 ad=0.2352 pd=2.24 as=0.2352 ps=2.24 w=0.84 l=8
X22 vr vn vp VSS sky130_fd_pr__nfet_01v8 ad=0.19375 pd=1.56 as=0.19375 ps=1.56 w=1.25 l=1
X23 nok nok nok VDD sky130_fd_pr__pfet_01v8_lvt ad=0.56 pd=4.56 as=1.18 ps=9.18 w=2 l=2
X24 vp vn vr VSS sky130_fd_pr__nfet_01v8 ad=0.19375 pd=1.56 as=0.19375 ps=1.56 w=1.25 l=1
X25 vp vp VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.31 pd=2.31 as=0.31 ps=2.31 w=2 l=2
X26 VSS enb vst VSS sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.4 as=0.1176 ps=1.4 w=0.42 l=0.15
X27 vr vr vr VSS sky130_fd_pr__nfet_01v8 ad=0.35 pd=3.06 as=0 ps=0 w=1.25 l=1
X28 vr vr vr VSS sky130_fd_pr__nfet_01v8 ad=0.35 pd=3.06 as=0 ps=0 w=1.25 l=1
X29 vn vn VSS VSS sky130_fd_pr__nfet_01v8 ad=0.19375 pd=1.56 as=0.19375 ps=1.56 w=1.25 l=1
X30 vp vn vr VSS sky130_fd_pr__nfet_01v8 ad=0.19375 pd=1.56 as=0.19375 ps=1.56 w=1.25 l=1
X31 vp vp VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.31 pd=2.31 as=0.31 ps=2.31 w=2 l=2
X32 VSS net_36_74_10_07 VSS sky130_fd_pr__res_high_po_1p41 l=15
X33 VSS vn IBAMP VSS sky130_fd_pr__nfet_01v8 ad=0.19375 pd=1.56 as=0.19375 ps=1.56 w=1.25 l=1
X34 VDD vp vp VDD sky130_fd_pr__pfet_01v8_lvt ad=0.31 pd=2.31 as=0.31 ps=2.31 w=2 l=2
X35 vn vp VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.31 pd=2.31 as=0.31 ps=2.31 w=2 l=2
X36 VDD EN enb VDD sky130_fd_pr__pfet_01v8 ad=0.2352 pd=2.24 as=0.2352 ps=2.24 w=0.84 l=0.15
X37 vr vn vp VSS sky130_fd_pr__nfet_01v8 ad=0.19375 pd=1.56 as=0.19375 ps=1.56 w=1.25 l=1
X38 VSS enb vn VSS sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.4 as=0.1176 ps=1.4 w=0.42 l=0.15
X39 VSS nokb BIASOK VSS sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.4 as=0.1176 ps=1.4 w=0.42 l=0.15
X40 IBCMP vn VSS VSS sky130_fd_pr__nfet_01v8 ad=0.19375 pd=1.56 as=0.19375 ps=1.56 w=1.25 l=1
X41 VSS enb nok VSS sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.4 as=0.1176 ps=1.4 w=0.42 l=0.15
X42 vr net_36_74_10_07 VSS sky130_fd_pr__res_high_po_1p41 l=15
X43 vr vn vp VSS sky130_fd_pr__nfet_01v8 ad=0.19375 pd=1.56 as=0.19375 ps=1.56 w=1.25 l=1
X44 IBDET IBDET IBDET VSS sky130_fd_pr__nfet_01v8 ad=0.35 pd=3.06 as=0.7375 ps=6.18 w=1.25 l=1
X45 VSS vn IBAMP VSS sky130_fd_pr__nfet_01v8 ad=0.19375 pd=1.56 as=0.19375 ps=1.56 w=1.25 l=1
X46 vp vn vr VSS sky130_fd_pr__nfet_01v8 ad=0.19375 pd=1.56 as=0.19375 ps=1.56 w=1.25 l=1
X47 vp vn vr VSS sky130_fd_pr__nfet_01v8 ad=0.19375 pd=1.56 as=0.19375 ps=1.56 w=1.25 l=1
X48 vp vn vr VSS sky130_fd_pr__nfet_01v8 ad=0.19375 pd=1.56 as=0.19375 ps=1.56 w=1.25 l=1
X49 vr vn vp VSS sky130_fd_pr__nfet_01v8 ad=0.19375 pd=1.56 as=0.19375 ps=1.56 w=1.25 l=1
X50 VDD nokb BIASOK VDD sky130_fd_pr__pfet_01v8 ad=0.2352 pd=2.24 as=0.2352 ps=2.24 w=0.84 l=0.15
X51 vp vn vr VSS sky130_fd_pr__nfet_01v8 ad=0.19375 pd=1.56 as=0.19375 ps=1.56 w=1.25 l=1
X52 vp vn vr VSS sky130_fd_pr__nfet_01v8 ad=0.19375 pd=1.56 as=0.19375 ps=1.56 w=1.25 l=1
X53 VSS vn vst VSS sky130_fd_pr__nfet_01v8 ad=0.56 pd=4.56 as=0.56 ps=4.56 w=2 l=0.5
X54 VSS nok nokb VSS sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.4 as=0.1176 ps=1.4 w=0.42 l=0.15
X55 vr vn vp VSS sky130_fd_pr__nfet_01v8 ad=0.19375 pd=1.56 as=0.19375 ps=1.56 w=1.25 l=1
X56 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.31 pd=2.31 as=4.836 ps=38.86 w=2 l=2
X57 vr vn vp VSS sky130_fd_pr__nfet_01v8 ad=0.19375 pd=1.56 as=0.19375 ps=1.56 w=1.25 l=1
X58 vr vr vr VSS sky130_fd_pr__nfet_01v8 ad=0.19375 pd=1.56 as=0 ps=0 w=1.25 l=1
X59 VSS vn vn VSS sky130_fd_pr__nfet_01v8 ad=0.19375 pd=1.56 as=0.19375 ps=1.56 w=1.25 l=1
Cw0 BIASOK EN 3.098e-17
Cw1 BIASOK IBDET 1.14e-18
Cw2 BIASOK VDD 2.10708e-15
Cw3 BIASOK VSS 3.85619e-15
Cw4 BIASOK enb 1.716e-16
Cw5 BIASOK nok 2.30515e-15
Cw6 BIASOK nokb 7.6744e-16
Cw7 BIASOK vn 2.549e-16
Cw8 BIASOK vp 3.92374e-15
Cw9 BIASOK vst 8.5003e-16
Cw10 EN IBDET 9.75e-18
Cw11 EN VDD 1.526e-16
Cw12 EN VSS 3.07317e-15
Cw13 EN enb 5.6944e-16
Cw14 EN nok 3.1101e-16
Cw15 EN nokb 4.72832e-15
Cw16 EN vn 2.22121e-15
Cw17 EN vp 1.05729e-15
Cw18 EN vr 5.37e-18
Cw19 EN vst 7.716e-17
Cw20 IBAMP IBCMP 2.389e-17
Cw21 IBAMP IBDET 8.69e-18
Cw22 IBAMP VSS 2.12474e-15
Cw23 IBAMP nok 1.374e-17
Cw24 IBAMP vn 9.7384e-16
Cw25 IBAMP vp 2.3682e-16
Cw26 IBAMP vr 1.7915e-16
Cw27 IBCMP VSS 1.3391e-15
Cw28 IBCMP nok 1.01e-17
Cw29 IBCMP vn 1.0331e-16
Cw30 IBCMP vp 2.8106e-16
Cw31 IBCMP vr 2.5394e-16
Cw32 IBDET VSS 1.31417e-15
Cw33 IBDET nok 8.23e-18
Cw34 IBDET nokb 7.989e-17
Cw35 IBDET vn 3.7526e-16
Cw36 IBDET vp 9.432e-17
Cw37 IBDET vr 2.9757e-16
Cw38 VDD VSS 1.92774e-14
Cw39 VDD enb 2.03721e-15
Cw40 VDD net_36_74_10_07 5.9e-18
Cw41 VDD nok 1.63832e-15
Cw42 VDD nokb 7.3177e-16
Cw43 VDD vn 6.9728e-16
Cw44 VDD vp 3.90091e-15
Cw45 VDD vst 3.8943e-16
Cw46 VSS enb 8.84021e-15
Cw47 VSS net_36_74_10_07 1.85467e-15
Cw48 VSS nok 9.04659e-14
Cw49 VSS nokb 6.54668e-15
Cw50 VSS vn 2.19897e-14
Cw51 VSS vp 1.34846e-14
Cw52 VSS vr 1.31107e-14
Cw53 VSS vst 6.19703e-15
Cw54 enb net_36_74_10_07 4.41e-18
Cw55 enb nok 7.8262e-16
Cw56 enb nokb 1.19909e-15
Cw57 enb vn 2.95861e-15
Cw58 enb vp 2.9847e-15
Cw59 enb vr 6.11e-18
Cw60 enb vst 4.66035e-15
Cw61 net_36_74_10_07 nok 7.226e-17
Cw62 net_36_74_10_07 vn 7.2e-18
Cw63 net_36_74_10_07 vp 1.21e-17
Cw64 net_36_74_10_07 vr 4.98e-18
Cw65 net_36_74_10_07 vst 2.76e-18
Cw66 nok nokb 1.84338e-15
Cw67 nok vn 4.4044e-16
Cw68 nok vp 7.4916e-16
Cw69 nok vr 9.688e-17
Cw70 nok vst 1.70099e-15
Cw71 nokb vn 2.30816e-15
Cw72 nokb vp 4.55704e-15
Cw73 nokb vr 3.604e-17
Cw74 nokb vst 9.7062e-16
Cw75 vn vp 5.45799e-15
Cw76 vn vr 1.52592e-15
Cw77 vn vst 5.3837e-16
Cw78 vp vr 6.64773e-15
Cw79 vp vst 3.5396e-16
Cw80 vr vst 1.22e-18
.ends kobrel_bias

* kobrel_amp, extracted by Magic
.subckt kobrel_amp VDD VSS XI XO IBAMP EN BIASOK
X0 sd enb VDD VDD sky130_fd_pr__pfet_01v8 ad=0.28 pd=2.56 as=0.28 ps=2.56 w=1 l=0.15
X1 VDD EN enb VDD sky130_fd_pr__pfet_01v8 ad=0.2352 pd=2.24 as=0.2352 ps=2.24 w=0.84 l=0.15
X2 sl IBAMP XO VDD sky130_fd_pr__pfet_01v8_lvt ad=0.62 pd=4.31 as=0.62 ps=4.31 w=4 l=1
X3 VSS XI XO VSS sky130_fd_pr__nfet_01v8 ad=0.89125 pd=6.06 as=0.89125 ps=6.06 w=5.75 l=1
X4 VSS XI XO VSS sky130_fd_pr__nfet_01v8 ad=0.89125 pd=6.06 as=0.89125 ps=6.06 w=5.75 l=1
X5 sl enb VDD VDD sky130_fd_pr__pfet_01v8 ad=0.44563 pd=3.185 as=0.44563 ps=3.185 w=2.875 l=0.15
X6 VDD EN runb VDD sky130_fd_pr__pfet_01v8 ad=0.1176 pd=1.4 as=0.1176 ps=1.4 w=0.42 l=0.15
X7 XO XI VSS VSS sky130_fd_pr__nfet_01v8 ad=0.89125 pd=6.06 as=0.89125 ps=6.06 w=5.75 l=1
X8 VSS XI XO VSS sky130_fd_pr__nfet_01v8 ad=1.61 pd=12.06 as=0.89125 ps=6.06 w=5.75 l=1
X9 XO IBAMP sl VDD sky130_fd_pr__pfet_01v8_lvt ad=0.62 pd=4.31 as=0.62 ps=4.31 w=4 l=1
X10 VSS XI XO VSS sky130_fd_pr__nfet_01v8 ad=0.89125 pd=6.06 as=0.89125 ps=6.06 w=5.75 l=1
X11 sl IBAMP XO VDD sky130_fd_pr__pfet_01v8_lvt ad=0.62 pd=4.31 as=0.62 ps=4.31 w=4 l=1
X12 VSS XI XO VSS sky130_fd_pr__nfet_01v8 ad=0.89125 pd=6.06 as=0.89125 ps=6.06 w=5.75 l=1
X13 XO XI VSS VSS sky130_fd_pr__nfet_01v8 ad=0.89125 pd=6.06 as=0.89125 ps=6.06 w=5.75 l=1
X14 VDD enb sl VDD sky130_fd_pr__pfet_01v8 ad=0.44563 pd=3.185 as=0.44563 ps=3.185 w=2.875 l=0.15
X15 XO IBAMP sl VDD sky130_fd_pr__pfet_01v8_lvt ad=0.62 pd=4.31 as=0.62 ps=4.31 w=4 l=1
X16 XO XI VSS VSS sky130_fd_pr__nfet_01v8 ad=0.89125 pd=6.06 as=0.89125 ps=6.06 w=5.75 l=1
X17 sl IBAMP XO VDD sky130_fd_pr__pfet_01v8_lvt ad=0.62 pd=4.31 as=0.62 ps=4.31 w=4 l=1
X18 sd sd sd VDD sky130_fd_pr__pfet_01v8_lvt ad=1.12 pd=8.56 as=2.64 ps=19.74 w=4 l=1
X19 XO IBAMP sl VDD sky130_fd_pr__pfet_01v8_lvt ad=0.62 pd=4.31 as=0.62 ps=4.31 w=4 l=1
X20 VDD enb sl VDD sky130_fd_pr__pfet_01v8 ad=0.805 pd=6.31 as=0.44563 ps=3.185 w=2.875 l=0.15
X21 XO IBAMP sl VDD sky130_fd_pr__pfet_01v8_lvt ad=0.62 pd=4.31 as=0.62 ps=4.31 w=4 l=1
X22 sl IBAMP XO VDD sky130_fd_pr__pfet_01v8_lvt ad=0.62 pd=4.31 as=0.62 ps=4.31 w=4 l=1
X23 VSS EN enb VSS sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.4 as=0.1176 ps=1.4 w=0.42 l=0.15
X24 sl IBAMP XO VDD sky130_fd_pr__pfet_01v8_lvt ad=0.62 pd=4.31 as=0.62 ps=4.31 w=4 l=1
X25 XO IBAMP sl VDD sky130_fd_pr__pfet_01v8_lvt ad=0.62 pd=4.31 as=0.62 ps=4.31 w=4 l=1
X26 XO run XI VDD sky130_fd_pr__pfet_01v8 ad=0.56 pd=4.56 as=0.31 ps=2.31 w=2 l=0.15
X27 sl enb VDD VDD sky130_fd_pr__pfet_01v8 ad=0.44563 pd=3.185 as=0.44563 ps=3.185 w=2.875 l=0.15
X28 sl IBAMP XO VDD sky130_fd_pr__pfet_01v8_lvt ad=0.62 pd=4.31 as=0.62 ps=4.31 w=4 l=1
X29 VSS enb XO VSS sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.56 as=0.28 ps=2.56 w=1 l=0.15
X30 XO IBAMP sl VDD sky130_fd_pr__pfet_01v8_lvt ad=0.62 pd=4.31 as=0.62 ps=4.31 w=4 l=1
X31 sl sl sl VDD sky130_fd_pr__pfet_01v8_lvt ad=1.12 pd=8.56 as=21.805 ps=154.60001 w=4 l=1
X32 XO IBAMP sl VDD sky130_fd_pr__pfet_01v8_lvt ad=0.62 pd=4.31 as=0.62 ps=4.31 w=4 l=1
X33 net_2_21_14_63 net_34_29_13_88 VSS sky130_fd_pr__res_xhigh_po_0p35 l=30
X34 XO XI VSS VSS sky130_fd_pr__nfet_01v8 ad=0.89125 pd=6.06 as=0.89125 ps=6.06 w=5.75 l=1
X35 VSS XI XO VSS sky130_fd_pr__nfet_01v8 ad=0.89125 pd=6.06 as=0.89125 ps=6.06 w=5.75 l=1
X36 VDD enb sl VDD sky130_fd_pr__pfet_01v8 ad=0.44563 pd=3.185 as=0.44563 ps=3.185 w=2.875 l=0.15
X37 XO IBAMP sl VDD sky130_fd_pr__pfet_01v8_lvt ad=0.62 pd=4.31 as=1.12 ps=8.56 w=4 l=1
X38 na EN runb VSS sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.4 as=0.1176 ps=1.4 w=0.42 l=0.15
X39 XI run XO VDD sky130_fd_pr__pfet_01v8 ad=0.31 pd=2.31 as=0.56 ps=4.56 w=2 l=0.15
X40 VDD EN IBAMP VDD sky130_fd_pr__pfet_01v8 ad=0.2352 pd=2.24 as=0.2352 ps=2.24 w=0.84 l=0.15
X41 runb BIASOK VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1176 pd=1.4 as=0.1176 ps=1.4 w=0.42 l=0.15
X42 sl IBAMP XO VDD sky130_fd_pr__pfet_01v8_lvt ad=0.62 pd=4.31 as=0.62 ps=4.31 w=4 l=1
X43 XO XO XO VDD sky130_fd_pr__pfet_01v8_lvt ad=0.62 pd=4.31 as=17.12 ps=121.12 w=4 l=1
X44 XI net_34_29_13_88 VSS sky130_fd_pr__res_xhigh_po_0p35 l=30
X45 sl IBAMP XO VDD sky130_fd_pr__pfet_01v8_lvt ad=0.62 pd=4.31 as=0.62 ps=4.31 w=4 l=1
X46 IBAMP IBAMP sd VDD sky130_fd_pr__pfet_01v8_lvt ad=0.62 pd=4.31 as=0.62 ps=4.31 w=4 l=1
X47 net_2_21_16_13 net_34_29_15_38 VSS sky130_fd_pr__res_xhigh_po_0p35 l=30
X48 XO XI VSS VSS sky130_fd_pr__nfet_01v8 ad=0.89125 pd=6.06 as=0.89125 ps=6.06 w=5.75 l=1
X49 VSS XI XO VSS sky130_fd_pr__nfet_01v8 ad=0.89125 pd=6.06 as=0.89125 ps=6.06 w=5.75 l=1
X50 XO XI VSS VSS sky130_fd_pr__nfet_01v8 ad=0.89125 pd=6.06 as=0.89125 ps=6.06 w=5.75 l=1
X51 sl IBAMP XO VDD sky130_fd_pr__pfet_01v8_lvt ad=0.62 pd=4.31 as=0.62 ps=4.31 w=4 l=1
X52 VSS XI XO VSS sky130_fd_pr__nfet_01v8 ad=0.89125 pd=6.06 as=0.89125 ps=6.06 w=5.75 l=1
X53 XO IBAMP sl VDD sky130_fd_pr__pfet_01v8_lvt ad=0.62 pd=4.31 as=0.62 ps=4.31 w=4 l=1
X54 XO XI VSS VSS sky130_fd_pr__nfet_01v8 ad=0.89125 pd=6.06 as=0.89125 ps=6.06 w=5.75 l=1
X55 XO runb XI VSS sky130_fd_pr__nfet_01v8_lvt ad=1.4 pd=10.56 as=0.775 ps=5.31 w=5 l=0.5
X56 sl IBAMP XO VDD sky130_fd_pr__pfet_01v8_lvt ad=0.62 pd=4.31 as=0.62 ps=4.31 w=4 l=1
X57 XO IBAMP sl VDD sky130_fd_pr__pfet_01v8_lvt ad=0.62 pd=4.31 as=0.62 ps=4.31 w=4 l=1
X58 net_2_21_14_63 net_34_29_15_38 VSS sky130_fd_pr__res_xhigh_po_0p35 l=30
X59 sl IBAMP XO VDD sky130_fd_pr__pfet_01v8_lvt ad=0.62 pd=4.31 as=0.62 ps=4.31 w=4 l=1
X60 VSS XI XO VSS sky130_fd_pr__nfet_01v8 ad=0.89125 pd=6.06 as=0.89125 ps=6.06 w=5.75 l=1
X61 VSS BIASOK na VSS sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.4 as=0.1176 ps=1.4 w=0.42 l=0.15
X62 sl enb VDD VDD sky130_fd_pr__pfet_01v8 ad=0.44563 pd=3.185 as=0.44563 ps=3.185 w=2.875 l=0.15
X63 net_2_21_16_13 XO VSS sky130_fd_pr__res_xhigh_po_0p35 l=30
X64 IBAMP IBAMP IBAMP VDD sky130_fd_pr__pfet_01v8_lvt ad=0.62 pd=4.31 as=2.5952 ps=19.42 w=4 l=1
X65 XO IBAMP sl VDD sky130_fd_pr__pfet_01v8_lvt ad=0.62 pd=4.31 as=0.62 ps=4.31 w=4 l=1
X66 XO XI VSS VSS sky130_fd_pr__nfet_01v8 ad=0.89125 pd=6.06 as=1.61 ps=12.06 w=5.75 l=1
X67 XO XI VSS VSS sky130_fd_pr__nfet_01v8 ad=0.89125 pd=6.06 as=0.89125 ps=6.06 w=5.75 l=1
X68 XO IBAMP sl VDD sky130_fd_pr__pfet_01v8_lvt ad=0.62 pd=4.31 as=0.62 ps=4.31 w=4 l=1
X69 VDD enb sl VDD sky130_fd_pr__pfet_01v8 ad=0.44563 pd=3.185 as=0.44563 ps=3.185 w=2.875 l=0.15
X70 XI runb XO VSS sky130_fd_pr__nfet_01v8_lvt ad=0.775 pd=5.31 as=1.4 ps=10.56 w=5 l=0.5
X71 sl sl sl VDD sky130_fd_pr__pfet_01v8_lvt ad=0.62 pd=4.31 as=0 ps=0 w=4 l=1
X72 VSS runb run VSS sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.4 as=0.1176 ps=1.4 w=0.42 l=0.15
X73 XO XI VSS VSS sky130_fd_pr__nfet_01v8 ad=0.89125 pd=6.06 as=0.89125 ps=6.06 w=5.75 l=1
X74 sl enb VDD VDD sky130_fd_pr__pfet_01v8 ad=0.44563 pd=3.185 as=0.805 ps=6.31 w=2.875 l=0.15
X75 VDD runb run VDD sky130_fd_pr__pfet_01v8 ad=0.2352 pd=2.24 as=0.2352 ps=2.24 w=0.84 l=0.15
X76 VSS XI XO VSS sky130_fd_pr__nfet_01v8 ad=0.89125 pd=6.06 as=0.89125 ps=6.06 w=5.75 l=1
Cw0 BIASOK EN 1.4139e-16
Cw1 BIASOK IBAMP 8.044e-16
Cw2 BIASOK VDD 1.7741e-16
Cw3 BIASOK VSS 2.27003e-15
Cw4 BIASOK XI 3.803e-17
Cw5 BIASOK XO 1.0559e-15
Cw6 BIASOK enb 2.286e-17
Cw7 BIASOK na 1.7044e-16
Cw8 BIASOK net_34_29_13_88 1.771e-17
Cw9 BIASOK net_34_29_15_38 1.771e-17
Cw10 BIASOK run 3.8953e-16
Cw11 BIASOK runb 2.09375e-15
Cw12 BIASOK sd 3.121e-16
Cw13 BIASOK sl 1.4012e-16
Cw14 EN IBAMP 3.5498e-16
Cw15 EN VDD 4.6641e-16
Cw16 EN VSS 1.93098e-15
Cw17 EN XI 3.61384e-15
Cw18 EN XO 2.4811e-16
Cw19 EN enb 2.45267e-15
Cw20 EN na 1.414e-17
Cw21 EN run 5.2578e-16
Cw22 EN runb 4.0075e-16
Cw23 EN sl 3.5538e-16
Cw24 IBAMP VDD 3.93772e-15
Cw25 IBAMP VSS 8.98688e-15
Cw26 IBAMP XI 8.1011e-16
Cw27 IBAMP XO 7.84057e-15
Cw28 IBAMP enb 6.6208e-16
Cw29 IBAMP net_34_29_13_88 2.26e-18
Cw30 IBAMP net_34_29_15_38 5.3e-18
Cw31 IBAMP run 3.0989e-16
Cw32 IBAMP runb 9.9743e-16
Cw33 IBAMP sd 9.2789e-16
Cw34 IBAMP sl 5.17592e-15
Cw35 VDD VSS 3.22918e-14
Cw36 VDD XI 3.0023e-16
Cw37 VDD XO 3.39585e-15
Cw38 VDD enb 1.91238e-15
Cw39 VDD net_2_21_16_13 3.018e-17
Cw40 VDD run 1.02494e-15
Cw41 VDD runb 1.36745e-15
Cw42 VDD sd 1.5177e-15
Cw43 VDD sl 1.42703e-14
Cw44 VSS XI 2.00399e-14
Cw45 VSS XO 1.439e-14
Cw46 VSS enb 4.91992e-15
Cw47 VSS na 1.28085e-15
Cw48 VSS net_2_21_14_63 3.5733e-16
Cw49 VSS net_2_21_16_13 5.2189e-16
Cw50 VSS net_34_29_13_88 5.6418e-16
Cw51 VSS net_34_29_15_38 3.5883e-16
Cw52 VSS run 2.61686e-15
Cw53 VSS runb 5.01211e-15
Cw54 VSS sd 1.02038e-15
Cw55 VSS sl 2.01846e-15
Cw56 XI XO 1.33241e-14
Cw57 XI enb 3.8878e-15
Cw58 XI na 2.79e-18
Cw59 XI net_2_21_14_63 3.2517e-16
Cw60 XI net_2_21_16_13 1.08e-18
Cw61 XI run 8.2391e-16
Cw62 XI runb 7.9726e-16
Cw63 XI sd 8.622e-17
Cw64 XI sl 3.7409e-16
Cw65 XO enb 4.09935e-15
Cw66 XO net_34_29_13_88 2.32e-18
Cw67 XO net_34_29_15_38 3.298e-16
Cw68 XO run 2.33695e-15
Cw69 XO runb 1.46952e-15
Cw70 XO sd 9.3014e-16
Cw71 XO sl 1.11376e-14
Cw72 enb net_2_21_14_63 4.07e-18
Cw73 enb net_2_21_16_13 4.07e-18
Cw74 enb net_34_29_13_88 8.06e-18
Cw75 enb run 1.97946e-15
Cw76 enb runb 6.6949e-16
Cw77 enb sd 6.5074e-16
Cw78 enb sl 7.9621e-16
Cw79 na run 6.938e-17
Cw80 na runb 7.0302e-16
Cw81 net_2_21_14_63 net_2_21_16_13 3.2318e-16
Cw82 net_2_21_16_13 sl 1.78e-17
Cw83 net_34_29_13_88 net_34_29_15_38 3.2318e-16
Cw84 net_34_29_13_88 run 5.61e-18
Cw85 net_34_29_13_88 runb 3.827e-17
Cw86 net_34_29_15_38 runb 1.415e-17
Cw87 run runb 1.01383e-15
Cw88 run sd 1.0855e-16
Cw89 run sl 1.6416e-16
Cw90 runb sd 1.185e-15
Cw91 runb sl 1.9643e-16
Cw92 sd sl 9.2455e-16
.ends kobrel_amp

* kobrel_slicer, extracted by Magic
.subckt kobrel_slicer VDD VSS XI CLKR EN BIASOK
X0 foot2 first second VSS sky130_fd_pr__nfet_01v8 ad=0.1302 pd=1.15 as=0.2352 ps=2.24 w=0.84 l=0.15
X1 VSS disable second VSS sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.4 as=0.1176 ps=1.4 w=0.42 l=0.15
X2 first input source1 VDD sky130_fd_pr__pfet_01v8 ad=0.1953 pd=1.57 as=0.1953 ps=1.57 w=1.26 l=0.15
X3 VDD EN disable VDD sky130_fd_pr__pfet_01v8 ad=0.1176 pd=1.4 as=0.1176 ps=1.4 w=0.42 l=0.5
X4 net_5_47_53_89 net_4_72_22_31 VSS sky130_fd_pr__res_xhigh_po_0p35 l=29.5
X5 net_5_47_53_89 first VSS sky130_fd_pr__res_xhigh_po_0p35 l=29.5
X6 hyp first second VDD sky130_fd_pr__pfet_01v8 ad=0.7056 pd=5.6 as=0.7056 ps=5.6 w=2.52 l=0.15
X7 source1 head1 VSS sky130_fd_pr__res_high_po_0p35 l=6
X8 hys net_35_75_5_66 VSS sky130_fd_pr__res_high_po_0p35 l=6
X9 hys third hyn VSS sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.4 as=0.1176 ps=1.4 w=0.42 l=0.15
X10 sink3 second foot3 VSS sky130_fd_pr__nfet_01v8 ad=0.2352 pd=2.24 as=0.1302 ps=1.15 w=0.84 l=0.15
X11 stack EN disable VSS sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.4 as=0.1176 ps=1.4 w=0.42 l=0.5
X12 first input net_6_12_5_66 VSS sky130_fd_pr__nfet_01v8 ad=0.1302 pd=1.15 as=0.1302 ps=1.15 w=0.84 l=0.15
X13 VSS BIASOK stack VSS sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.4 as=0.1176 ps=1.4 w=0.42 l=0.5
X14 pass third CLKR VDD sky130_fd_pr__pfet_01v8 ad=0.7056 pd=5.6 as=0.7056 ps=5.6 w=2.52 l=0.15
X15 net_5_2_5_66 input first VSS sky130_fd_pr__nfet_01v8 ad=0.1302 pd=1.15 as=0.1302 ps=1.15 w=0.84 l=0.15
X16 first input source1 VDD sky130_fd_pr__pfet_01v8 ad=0.1953 pd=1.57 as=0.1953 ps=1.57 w=1.26 l=0.15
X17 head1 disable VDD VDD sky130_fd_pr__pfet_01v8 ad=0.465 pd=3.31 as=0.84 ps=6.56 w=3 l=0.5
X18 source3 second third VDD sky130_fd_pr__pfet_01v8 ad=0.3528 pd=3.08 as=0.3528 ps=3.08 w=1.26 l=0.15
X19 source3 VDD VSS sky130_fd_pr__res_high_po_0p35 l=18
X20 VSS sink2 VSS sky130_fd_pr__res_high_po_0p35 l=12
X21 VSS sink1 VSS sky130_fd_pr__res_high_po_0p35 l=4
X22 source2 head2 VSS sky130_fd_pr__res_high_po_0p35 l=18
X23 VDD BIASOK disable VDD sky130_fd_pr__pfet_01v8 ad=0.1176 pd=1.4 as=0.1176 ps=1.4 w=0.42 l=0.5
X24 sink1 sink1 sink1 VSS sky130_fd_pr__nfet_01v8 ad=0.2352 pd=2.24 as=0.756 ps=6.84 w=0.84 l=0.15
X25 VSS disable first VSS sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.4 as=0.1176 ps=1.4 w=0.42 l=0.15
X26 VSS disable CLKR VSS sky130_fd_pr__nfet_01v8 ad=0.2352 pd=2.24 as=0.2352 ps=2.24 w=0.84 l=0.15
X27 source1 source1 source1 VDD sky130_fd_pr__pfet_01v8 ad=0.3528 pd=3.08 as=1.134 ps=9.36 w=1.26 l=0.15
X28 hyn first second VSS sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.4 as=0.1176 ps=1.4 w=0.42 l=0.5
X29 head2 net_37_62_13_88 VSS sky130_fd_pr__res_high_po_0p35 l=9
X30 hyr third hyp VDD sky130_fd_pr__pfet_01v8 ad=0.7056 pd=5.6 as=0.7056 ps=5.6 w=2.52 l=0.15
X31 first input net_4_28_5_66 VSS sky130_fd_pr__nfet_01v8 ad=0.1302 pd=1.15 as=0.1302 ps=1.15 w=0.84 l=0.15
X32 source1 input first VDD sky130_fd_pr__pfet_01v8 ad=0.1953 pd=1.57 as=0.1953 ps=1.57 w=1.26 l=0.15
X33 hyr net_37_62_13_88 VSS sky130_fd_pr__res_high_po_0p35 l=9
X34 net_2_47_53_89 input VSS sky130_fd_pr__res_xhigh_po_0p35 l=29.5
X35 net_2_47_53_89 net_3_22_22_31 VSS sky130_fd_pr__res_xhigh_po_0p35 l=29.5
X36 source2 first second VDD sky130_fd_pr__pfet_01v8 ad=0.3528 pd=3.08 as=0.3528 ps=3.08 w=1.26 l=0.15
X37 net_6_12_5_66 input sink1 VSS sky130_fd_pr__nfet_01v8 ad=0.1302 pd=1.15 as=0.1302 ps=1.15 w=0.84 l=0.15
X38 foot3 second third VSS sky130_fd_pr__nfet_01v8 ad=0.1302 pd=1.15 as=0.2352 ps=2.24 w=0.84 l=0.15
X39 VSS third CLKR VSS sky130_fd_pr__nfet_01v8 ad=0.2352 pd=2.24 as=0.2352 ps=2.24 w=0.84 l=0.15
X40 VSS sink3 VSS sky130_fd_pr__res_high_po_0p35 l=12
X41 first first first VSS sky130_fd_pr__nfet_01v8 ad=0.1302 pd=1.15 as=0.8736 ps=8.24 w=0.84 l=0.15
X42 sink2 first foot2 VSS sky130_fd_pr__nfet_01v8 ad=0.2352 pd=2.24 as=0.1302 ps=1.15 w=0.84 l=0.15
X43 input XI sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X44 VDD disable head1 VDD sky130_fd_pr__pfet_01v8 ad=0.84 pd=6.56 as=0.465 ps=3.31 w=3 l=0.5
X45 VDD disable pass VDD sky130_fd_pr__pfet_01v8 ad=0.7056 pd=5.6 as=0.7056 ps=5.6 w=2.52 l=0.15
X46 net_3_97_53_89 net_3_22_22_31 VSS sky130_fd_pr__res_xhigh_po_0p35 l=29.5
X47 sink1 input net_5_2_5_66 VSS sky130_fd_pr__nfet_01v8 ad=0.1302 pd=1.15 as=0.1302 ps=1.15 w=0.84 l=0.15
X48 net_3_97_53_89 net_4_72_22_31 VSS sky130_fd_pr__res_xhigh_po_0p35 l=29.5
X49 first first first VDD sky130_fd_pr__pfet_01v8 ad=0.1953 pd=1.57 as=1.134 ps=9.36 w=1.26 l=0.15
X50 VDD disable head2 VDD sky130_fd_pr__pfet_01v8 ad=0.56 pd=4.56 as=0.56 ps=4.56 w=2 l=0.5
X51 net_4_28_5_66 input sink1 VSS sky130_fd_pr__nfet_01v8 ad=0.1302 pd=1.15 as=0.1302 ps=1.15 w=0.84 l=0.15
X52 VSS net_35_75_5_66 VSS sky130_fd_pr__res_high_po_0p35 l=6
Cw0 BIASOK CLKR 8.3807e-16
Cw1 BIASOK EN 2.66315e-15
Cw2 BIASOK VDD 1.097e-16
Cw3 BIASOK VSS 1.71341e-15
Cw4 BIASOK disable 1.60515e-15
Cw5 BIASOK first 2.4398e-16
Cw6 BIASOK foot2 6.48e-18
Cw7 BIASOK head2 1.7e-18
Cw8 BIASOK hyn 7.388e-17
Cw9 BIASOK hyr 2.1198e-16
Cw10 BIASOK hys 1.1107e-16
Cw11 BIASOK input 2.81e-17
Cw12 BIASOK second 2.0732e-16
Cw13 BIASOK sink2 3.4963e-16
Cw14 BIASOK sink3 4.352e-17
Cw15 BIASOK stack 1.0971e-16
Cw16 BIASOK third 9.266e-17
Cw17 CLKR EN 4.166e-17
Cw18 CLKR VDD 4.2935e-16
Cw19 CLKR VSS 1.83946e-15
Cw20 CLKR disable 5.2019e-16
Cw21 CLKR first 4.958e-17
Cw22 CLKR head2 4.776e-17
Cw23 CLKR hyn 7.817e-17
Cw24 CLKR hyp 1.4422e-16
Cw25 CLKR hyr 2.8021e-16
Cw26 CLKR hys 3.56e-17
Cw27 CLKR pass 5.7297e-16
Cw28 CLKR second 1.26875e-15
Cw29 CLKR sink2 9.5661e-16
Cw30 CLKR sink3 2.0801e-16
Cw31 CLKR source2 1.053e-17
Cw32 CLKR source3 5.352e-17
Cw33 CLKR stack 6.61e-18
Cw34 CLKR third 2.7356e-16
Cw35 EN VDD 1.0818e-16
Cw36 EN VSS 1.16277e-15
Cw37 EN disable 6.5771e-16
Cw38 EN first 1.5997e-16
Cw39 EN hyn 2.3704e-16
Cw40 EN hyr 6.3504e-16
Cw41 EN hys 1.0173e-16
Cw42 EN pass 1.11e-18
Cw43 EN second 7.5705e-16
Cw44 EN sink2 2.0164e-16
Cw45 EN sink3 5.549e-17
Cw46 EN source2 1.17e-18
Cw47 EN stack 1.663e-17
Cw48 EN third 3.6013e-16
Cw49 VDD VSS 1.13711e-14
Cw50 VDD disable 1.71664e-15
Cw51 VDD first 1.01234e-15
Cw52 VDD head1 9.6629e-16
Cw53 VDD head2 1.72182e-15
Cw54 VDD hyn 2.42e-18
Cw55 VDD hyp 3.4661e-16
Cw56 VDD hyr 1.5617e-16
Cw57 VDD hys 2.729e-17
Cw58 VDD input 6.1585e-16
Cw59 VDD net_3_22_22_31 2.96e-18
Cw60 VDD net_4_72_22_31 2.41e-18
Cw61 VDD pass 1.25477e-15
Cw62 VDD second 4.8671e-16
Cw63 VDD sink1 1.8404e-16
Cw64 VDD sink2 4.6793e-16
Cw65 VDD sink3 4.2573e-16
Cw66 VDD source1 7.0055e-16
Cw67 VDD source2 1.7552e-16
Cw68 VDD source3 3.2477e-16
Cw69 VDD third 6.3969e-16
Cw70 VSS XI 4.87275e-15
Cw71 VSS disable 3.49215e-15
Cw72 VSS first 3.96599e-15
Cw73 VSS foot2 3.073e-17
Cw74 VSS foot3 3.156e-17
Cw75 VSS head1 5.877e-16
Cw76 VSS head2 1.49436e-15
Cw77 VSS hyn 3.4961e-16
Cw78 VSS hyp 1.4905e-16
Cw79 VSS hyr 1.04027e-15
Cw80 VSS hys 1.70733e-15
Cw81 VSS input 7.74721e-15
Cw82 VSS net_2_47_53_89 5.5419e-16
Cw83 VSS net_35_75_5_66 7.9382e-16
Cw84 VSS net_37_62_13_88 7.7228e-16
Cw85 VSS net_3_22_22_31 3.4284e-16
Cw86 VSS net_3_97_53_89 3.5259e-16
Cw87 VSS net_4_28_5_66 2.943e-17
Cw88 VSS net_4_72_22_31 3.378e-16
Cw89 VSS net_5_2_5_66 2.935e-17
Cw90 VSS net_5_47_53_89 5.2996e-16
Cw91 VSS net_6_12_5_66 3.168e-17
Cw92 VSS pass 1.7309e-16
Cw93 VSS second 2.28838e-15
Cw94 VSS sink1 1.75424e-15
Cw95 VSS sink2 1.04523e-15
Cw96 VSS sink3 1.04662e-15
Cw97 VSS source1 4.72347e-15
Cw98 VSS source2 3.88786e-15
Cw99 VSS source3 4.65685e-15
Cw100 VSS stack 6.0957e-16
Cw101 VSS third 2.21083e-15
Cw102 XI input 1.26196e-14
Cw103 disable first 1.37599e-15
Cw104 disable foot3 9.75e-18
Cw105 disable head1 2.1106e-16
Cw106 disable head2 7.8152e-16
Cw107 disable hyn 7.2e-18
Cw108 disable hyp 7.91e-18
Cw109 disable hyr 1.0076e-15
Cw110 disable hys 3.5652e-16
Cw111 disable input 1.2316e-16
Cw112 disable pass 3.3234e-16
Cw113 disable second 4.6296e-16
Cw114 disable sink1 3.835e-17
Cw115 disable sink2 7.587e-17
Cw116 disable sink3 1.3195e-16
Cw117 disable source1 3.16e-18
Cw118 disable source2 1.487e-17
Cw119 disable source3 5.214e-17
Cw120 disable stack 1.565e-16
Cw121 disable third 1.8637e-15
Cw122 first foot2 3.075e-17
Cw123 first head1 3.1644e-16
Cw124 first head2 1.804e-17
Cw125 first hyn 1.698e-17
Cw126 first hyp 4.077e-17
Cw127 first input 1.0237e-15
Cw128 first net_3_22_22_31 1.95e-18
Cw129 first net_4_28_5_66 1.1127e-16
Cw130 first net_4_72_22_31 3.5236e-16
Cw131 first net_5_2_5_66 1.1144e-16
Cw132 first net_6_12_5_66 1.1279e-16
Cw133 first second 3.76e-16
Cw134 first sink1 1.95279e-15
Cw135 first sink2 2.1215e-16
Cw136 first source1 2.82488e-15
Cw137 first source2 1.0949e-16
Cw138 first third 1.1218e-16
Cw139 foot2 second 1.0966e-16
Cw140 foot2 sink2 1.093e-16
Cw141 foot3 second 2.652e-17
Cw142 foot3 sink3 1.0939e-16
Cw143 foot3 third 1.1487e-16
Cw144 head1 head2 2.523e-17
Cw145 head1 sink1 2.9973e-16
Cw146 head1 source1 5.424e-17
Cw147 head1 source2 1.054e-17
Cw148 head2 hyp 2.7617e-16
Cw149 head2 hyr 5.1888e-16
Cw150 head2 hys 3.638e-17
Cw151 head2 pass 3.4171e-16
Cw152 head2 second 3.5901e-16
Cw153 head2 sink1 1.7063e-16
Cw154 head2 sink2 2.917e-16
Cw155 head2 sink3 5.61e-17
Cw156 head2 source2 1.3792e-16
Cw157 head2 source3 2.035e-16
Cw158 head2 third 8.96e-17
Cw159 hyn hyr 2.144e-17
Cw160 hyn hys 4.1108e-16
Cw161 hyn second 3.5331e-16
Cw162 hyn sink2 1.09e-18
Cw163 hyn sink3 2.13e-18
Cw164 hyn third 1.1508e-16
Cw165 hyp hyr 5.7055e-16
Cw166 hyp second 6.7396e-16
Cw167 hyp sink2 3.012e-17
Cw168 hyp sink3 6.278e-17
Cw169 hyp source3 1.91e-17
Cw170 hyp third 6.666e-17
Cw171 hyr hys 4.4439e-16
Cw172 hyr pass 1.678e-17
Cw173 hyr second 1.3607e-16
Cw174 hyr sink3 5.1664e-16
Cw175 hyr source3 5.742e-17
Cw176 hyr stack 2.809e-17
Cw177 hyr third 8.223e-16
Cw178 hys net_35_75_5_66 3.5e-18
Cw179 hys second 1.8619e-16
Cw180 hys sink3 3.1652e-16
Cw181 hys stack 4.58e-18
Cw182 hys third 5.0699e-16
Cw183 input net_3_22_22_31 3.5018e-16
Cw184 input net_4_28_5_66 3.091e-17
Cw185 input net_4_72_22_31 7.716e-17
Cw186 input net_5_2_5_66 3.672e-17
Cw187 input net_5_47_53_89 1.049e-17
Cw188 input net_6_12_5_66 3.101e-17
Cw189 input sink1 1.23771e-15
Cw190 input sink2 2.18e-18
Cw191 input source1 2.04587e-15
Cw192 input source2 1.0913e-16
Cw193 input source3 1.0944e-16
Cw194 net_2_47_53_89 net_3_97_53_89 3.2318e-16
Cw195 net_2_47_53_89 source1 7.22e-18
Cw196 net_35_75_5_66 net_37_62_13_88 2.63e-18
Cw197 net_3_22_22_31 net_4_72_22_31 3.2318e-16
Cw198 net_3_22_22_31 source1 2.128e-17
Cw199 net_3_97_53_89 net_5_47_53_89 3.2318e-16
Cw200 net_3_97_53_89 source1 1.541e-17
Cw201 net_4_28_5_66 sink1 1.0979e-16
Cw202 net_4_72_22_31 source1 1.027e-17
Cw203 net_5_2_5_66 sink1 1.0953e-16
Cw204 net_5_47_53_89 source1 7.923e-17
Cw205 net_6_12_5_66 sink1 1.1031e-16
Cw206 pass sink3 3.41e-18
Cw207 pass source3 2.4558e-16
Cw208 pass third 1.3428e-16
Cw209 second sink2 4.6027e-16
Cw210 second sink3 1.00224e-15
Cw211 second source2 7.687e-16
Cw212 second source3 2.197e-17
Cw213 second third 8.6514e-16
Cw214 sink1 source1 2.3578e-16
Cw215 sink1 source2 3.777e-17
Cw216 sink2 sink3 6.845e-17
Cw217 sink2 source2 1.8464e-16
Cw218 sink2 source3 1.084e-17
Cw219 sink2 third 1.011e-17
Cw220 sink3 source2 9.46e-18
Cw221 sink3 source3 2.719e-16
Cw222 sink3 third 6.0563e-16
Cw223 source1 source2 6.6844e-16
Cw224 source2 source3 7.0473e-16
Cw225 source3 third 6.5873e-16
Cw226 stack third 2.19e-18
.ends kobrel_slicer
