* ----------------------------------------------------------------------------
* cells/kobrel_cmp.spice  detector comparator with hysteresis
* ----------------------------------------------------------------------------
.subckt kobrel_cmp VDD VSS VPK VREF IBCMP DET EN
* Parallel units are one device with mult and m (m multiplies it, mult scales its mismatch
* sigma as 1 / sqrt(w l mult), as for separate units), so that each costs one
* model evaluation in the long whole-macro transients
* enable inverter
XMe1 disable EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ L 0.5: leakage, static logic
XMe2 disable EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ L 0.5: leakage, static logic
* bias input, five units
XMpd IBCMP IBCMP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=5 m=5  $ five diode units: 0.25 uA/square each; pin VDD - 1.07 V at tt, - 1.19 V at slow
XMpu IBCMP EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds the mirrors off while disabled
XMt tail IBCMP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2  $ two units, 1 uA tail: 0.23 V across it at slow with VREF at 0.21 V
XMtc tail disable VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ defines the tail while disabled; off, it leaks pA of the 1 uA
* input pair: seven units a side
XM1 left VPK tail VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=7 m=7  $ gm/ID 18 at 70 nA a unit: pair offset sigma 1.7 mV
XM2 right VREF tail VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=7 m=7  $ gm/ID 18 at 70 nA a unit: pair offset sigma 1.7 mV
* hysteresis unit
XMh1 hyst hold tail VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ switch, on while DET is high
XMh2 right VREF hyst VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 8:7 against VPK: ln(8/7)/18 = 7.5 mV, 10% of A_th
XMhc hyst disable VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ defines the hysteresis unit's source while disabled
* load mirror
XM3 left left VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ long: load offset 1 mV at the inputs
XM4 right left VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ long: load offset 1 mV at the inputs
* second stage
XM5 gain right VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ load's W/L on a sixteenth of its gate: 0.4 us decision at 2 mV
XM6 gain IBCMP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ one unit: 0.5 uA, equal to the load's
XM7 gain EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds the stage high while disabled: both output PMOS off in series
XM8 right disable VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ defines the stage while disabled
* output buffers
XM9 decision gain VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long: crowbar under 2 uA on the slow edge
XM10 decision gain VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long: crowbar under 2 uA on the slow edge
XM11 hold decision VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2:1 for equal edges
XM12 hold decision VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM13 series disable VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ output NOR, two in series
XM14 DET hold series VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ output NOR, two in series
XM15 DET hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ output NOR
XM16 DET disable VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds DET low while disabled
.ends kobrel_cmp
