* ----------------------------------------------------------------------------
* cells/kobrel_clkgate.spice  clock gate, clock driver and enable sequencer
* ----------------------------------------------------------------------------
.subckt kobrel_clkgate VDD VSS CLKR CLKEN CLK GATEQ EN STOP ANA_EN

* clock enable delay
XM1 CLKEN_N CLKEN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: one gate delay of hold margin
XM2 CLKEN_N CLKEN VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: one gate delay of hold margin
XM3 CLKEN_LATE CLKEN_N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: the reset path gets the delay too
XM4 CLKEN_LATE CLKEN_N VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: the reset path gets the delay too

* latch set and reset
XM5 SET CLKR VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ shuts the latch as CLKR passes Vtn
XM6 SET CLKEN_N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: not timing-critical
XM7 SET_STACK CLKEN_N VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: a 31 ns low phase to act in
XM8 SET CLKR SET_STACK VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: off as CLKR rises
XM9 RESET CLKR VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ shuts the latch as CLKR passes Vtn
XM10 RESET CLKEN_LATE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: not timing-critical
XM11 RESET_STACK CLKEN_LATE VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: a 31 ns low phase to act in
XM12 RESET CLKR RESET_STACK VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: off as CLKR rises

* latch core, clear while off
XM13 GATEQ RESET VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: static NOR
XM14 GATEQ GATEQ_N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: static NOR
XM15 GATEQ OFF VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: clear while off
XM16 GATEQ_UPPER OFF VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series: GATEQ rises in 1 ns at slow
XM17 GATEQ_LOWER RESET GATEQ_UPPER VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series: GATEQ rises in 1 ns at slow
XM18 GATEQ GATEQ_N GATEQ_LOWER VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series: GATEQ rises in 1 ns at slow
XM19 GATEQ_N SET VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: static NOR
XM20 GATEQ_N GATEQ VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: static NOR
XM21 GATEQ_N_STACK SET VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series: 1 ns at slow
XM22 GATEQ_N GATEQ GATEQ_N_STACK VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series: 1 ns at slow

* gate
XM23 CLK_N CLKR CLK_N_STACK VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ CLKR next to the output: fast CLK rise
XM24 CLK_N_STACK GATEQ VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series: 0.15 ns into the driver
XM25 CLK_N CLKR VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ driver gate up in 0.3 ns at slow
XM26 CLK_N GATEQ VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds CLK low while gated
* driver for 50 fF
XM27 CLK CLK_N VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 50 fF fall in 0.3 ns at slow
XM28 CLK CLK_N VDD VDD sky130_fd_pr__pfet_01v8_hvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 50 fF rise in 0.5 ns at slow; hvt leaks 0.3 nA at fast

* enable state, reset dominant
XM29 OFF RUN OFF_LOWER VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: microsecond events
XM30 OFF_LOWER ON VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: holds the state
XM31 OFF_LOWER EN OFF_SET VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: set path
XM32 OFF_SET DONE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: set path
XM33 OFF RUN VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ reset wins over set and hold
XM34 OFF_HOLD EN VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: hold path
XM35 OFF_HOLD DONE VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: hold path
XM36 OFF ON OFF_HOLD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: hold path
XM37 ON OFF VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: state inverter
XM38 ON OFF VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: state inverter

* release on stop or timeout
XM39 RUN STOP RUN_LOWER VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: microsecond events
XM40 RUN_LOWER GATEQ_N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: GATEQ low confirms the gate shut
XM41 RUN TIMEOUT VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: timeout path
XM42 RUN_UPPER TIMEOUT VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair: matches the NMOS
XM43 RUN STOP RUN_UPPER VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair: matches the NMOS
XM44 RUN GATEQ_N RUN_UPPER VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair: matches the NMOS

* enable output buffer
XM45 ANA_EN_N ON VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fan-out 4 into the output stage
XM46 ANA_EN_N ON VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fan-out 4 into the output stage
XM47 ANA_EN ANA_EN_N VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.3 pF of enables in about 3 ns at slow
XM48 ANA_EN ANA_EN_N VDD VDD sky130_fd_pr__pfet_01v8_hvt W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 0.3 pF of enables in about 3 ns at slow

* minimum off time
XM49 WAIT OFF VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ refills 0.9 pF in under 0.1 us at slow
XR1 WAIT WAIT_DRAIN VSS sky130_fd_pr__res_xhigh_po_0p35 l=190 $ 1.4 Mohm: 1.1 to 1.7 us to the threshold with 0.9 pF
XM50 WAIT_DRAIN OFF VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch well under the resistor; long L for leakage
XM51 VSS WAIT VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=12 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.9 pF gate cap, 120 um2; inverted above Vtn, so linear
XM52 WAIT_N WAIT VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L: little current on the slow ramp
XM53 WAIT_N WAIT VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L: little current on the slow ramp
XM54 WAIT_P WAIT_N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: squares the ramp
XM55 WAIT_P WAIT_N VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: squares the ramp
XM56 DONE WAIT_P VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: squares the ramp
XM57 DONE WAIT_P VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: squares the ramp

* enable-low timeout
XM58 EN_N EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: local complement
XM59 EN_N EN VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: local complement
XM60 LIMIT EN_N VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ refills 1.8 pF in under 0.1 us: TIMEOUT clears 25 ns after EN
XR2 LIMIT LIMIT_DRAIN VSS sky130_fd_pr__res_xhigh_po_0p35 l=280 $ 2.1 Mohm: 3.2 to 4.7 us with 1.8 pF, over 10 shutdowns
XM61 LIMIT_DRAIN EN_N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch well under the resistor; long L for leakage
XM62 VSS LIMIT VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=12 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 1.8 pF gate cap, 240 um2; inverted above Vtn, so linear
XM63 LIMIT_N LIMIT VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L: little current on the slow ramp
XM64 LIMIT_N LIMIT VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L: little current on the slow ramp
XM65 LIMIT_P LIMIT_N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: squares the ramp
XM66 LIMIT_P LIMIT_N VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: squares the ramp
XM67 TIMEOUT LIMIT_P VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: squares the ramp
XM68 TIMEOUT LIMIT_P VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: squares the ramp
.ends kobrel_clkgate
