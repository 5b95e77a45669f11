* ----------------------------------------------------------------------------
* cells/kobrel_aac.spice  amplitude regulator: the amplifier's current falls as XI's
* amplitude reaches its set value
* ----------------------------------------------------------------------------
* Sense: XI's AC part is coupled onto XA, whose DC is VB (no DC current: the
* follower's gate is all that XA drives), so XA's mean is VB exactly. A PMOS follower
* holds XA's trough: TH = VB - A + VSG + d(A), d the extra VSG of its short pulses
* at the trough. Its replica on VB, at the same current density, gives SR = VB + VSG,
* and an NMOS VGS divided from SR gives VSET = SR - (2/11) VGS_D. The pair balances
* at A = (2/11) VGS_D + d: peak (here trough) against mean, as the detector senses,
* but riding on VB rather than on XI's mean, which falls by about 0.8 A as the
* amplifier conducts for less of each cycle and leaves the detector's own replica
* no headroom at the settled amplitude (design log section 11).
* Act: past the set amplitude the pair steers its tail (0.2 I) into a PMOS mirror
* (1 : 8) that, past a dead zone of 0.05 I, sources up to 1.2 I into IBAMP: the
* amplifier's load diode then
* carries less of the bias's sink current I, and the load's 23 copies with it. At
* small amplitude the tail goes wholly to VDD, so the amplifier runs at full current.
* Units: the detector's PMOS diode unit (w 2, l 2) mirrored from IBDET, I/40 each.
.subckt kobrel_aac VDD VSS XI IBDET IBAMP EN
* enable inverter
XMe1 disable EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ L 0.5: leakage, static logic
XMe2 disable EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ L 0.5: leakage, static logic
* PMOS units from IBDET (the detector's pull-up holds IBDET at VDD while disabled)
XMpv VB IBDET VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ one unit into the VB diode
XMpl TH IBDET VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ one unit: the trough holder's bleed
XMpr SR IBDET VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4  $ four units: two for the replica, two for the offset diode and divider
XMpn NREF IBDET VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2  $ two units into the NMOS reference
* NMOS reference and sinks
XMnr NREF NREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2  $ diode, two units
XMnb BOT NREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2  $ sinks the offset diode's two units
XMnt TAIL NREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=8 m=8  $ tail, eight units: 0.2 I
* XA: XI's AC part on VB
XCc XI XA sky130_fd_pr__cap_mim_m3_1 w=12 l=12  $ 0.29 pF: 0.3% more load on XI; passes 85% of XI's swing onto the follower's gate
XRb XA VB VSS sky130_fd_pr__res_xhigh_po_0p35 l=150  $ 1 Mohm: high-pass at 0.45 MHz, 35 times below f0
XMv VB VB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ VB one weak-inversion VGS up (0.5 to 0.6 V): room below for the trough, above for SR at 1.5 V, cold
XCv VB VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ 0.5 pF: XRb's 16 MHz current leaves under 5 mV on VB
* trough holder and replica, each PMOS in its own well at its source (no body effect)
XMf DF XA TH TH sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ follower at one unit: weak inversion; lvt for headroom at 1.5 V, cold
XMfs DF DLY VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ the follower's drain opens while disabled and for about 1.5 us after EN, so TH waits at VDD until XA has settled on VB
XMpd DLY IBDET VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ one unit charges the delay; no current once DLY reaches VDD
XCd DLY VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 1 pF: DLY passes the switch's VGS 1.5 to 2.5 us after EN; XA settles on VB within 1 us
XMcd DLY disable VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ delay reset while disabled
XCh TH VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 1 pF hold: the bleed lifts it 19 mV a cycle, 0.3 V/us when the amplitude falls
XMr VSS VB SR SR sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2  $ replica: two units at two units of current
* offset: SR - (2/11) VGS_D
XMd SR SR BOT VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ VGS_D falls with temperature as d(A) rises
XRo1 SR VSET VSS sky130_fd_pr__res_xhigh_po_0p35 l=72  $ two units of 36
XRo2 VSET BOT VSS sky130_fd_pr__res_xhigh_po_0p35 l=324  $ nine units of 36: tap at 2/11 of VGS_D below SR
* pair: NMOS, weak inversion
XMa PG VSET TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=4 m=4  $ conducts as the trough falls below VSET
XMb VDD TH TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=4 m=4  $ takes the whole tail while the amplitude is small
* output mirror 1 : 8 into IBAMP
XMp1 PG PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ diode; lvt keeps PG above the pair's tail at 1.5 V, cold
XMp2 IBAMP PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=8 m=8  $ 1:8, up to 8 (0.2 I - 0.05 I) into IBAMP, 0.5 V or more across it; at 1:16 the regulator's inner loop, twice as steep, ran into a limit cycle of the amplifier's bias at tt and slow (Q/20 runs; row aac_inner_loop)
XMpt PG IBDET VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2  $ dead zone: two units (a quarter of the tail) fill PG first, so the pair's leak at zero amplitude (17% of its tail at fast) reaches no IBAMP: at rest the regulator is no small-signal path from XI to IBAMP, which the model's 1 MHz y-parameters would see and f0 does not
XCpg PG VDD sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 1 pF: with XMp1's 1/gm at the settled current, a pole far below f0 and far above the amplitude loop: filters the noise of the pair, tail and dead zone before the mirror's gain, and steadies the inner loop (row aac_inner_loop)
* power-down: every node on a conducting path
XMcp PG EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ output mirror off
XMcn NREF disable VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ sinks off
XMcv VB disable VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ VB, and XA through XRb, low
XMch TH DLY VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ TH waits at VDD until the delay ends, after EN and after a supply ramp with EN high, so the pair starts steered away from IBAMP (with TH from VSS the bleed took 3 us to lift it and the regulator cut the amplifier meanwhile: dc_settle 14.4 us at tt)
XMcs SR disable VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ replica and divider low
XMcb BOT disable VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ divider's foot low
* the pair's tail needs no clamp: with TH at VDD while disabled, XMb holds it a VGS below
* filter on the load's gate: with the load diode's 1/gm it sets the regulator's
* fastest pole and shunts the bias's noise current at f0
XCf IBAMP VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF
.ends kobrel_aac
