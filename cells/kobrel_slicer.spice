* ----------------------------------------------------------------------------
* cells/kobrel_slicer.spice  AC-coupled self-biased inverter clock slicer
* ----------------------------------------------------------------------------
.subckt kobrel_slicer VDD VSS XI CLKR EN BIASOK
* enable gate
XMa1 disable EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ L 0.5: leakage, static logic
XMa2 disable BIASOK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ L 0.5: leakage, static logic
XMa3 disable EN stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ L 0.5: leakage, static logic
XMa4 stack BIASOK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ L 0.5: leakage, static logic
* coupling
XCc input XI sky130_fd_pr__cap_mim_m3_1 w=12 l=12  $ 0.29 pF: 0.8 of XI on the input; bottom plate on XI, where C1 absorbs it; no larger, since the step of the input as the stage turns on kicks XI through it (dc_settle)
* self-biased first stage: three units
XMh1 head1 disable VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ header, L 0.5: 1 nA off at fast, 85 C; three of the squaring stage's
XRp1 head1 source1 VSS sky130_fd_pr__res_high_po_0p35 l=6  $ 6 kohm: first stage at rest 13 uA tt, 30 uA fast, 1.95 V
XRn1 sink1 VSS VSS sky130_fd_pr__res_high_po_0p35 l=4  $ 4 kohm: with 6 kohm above, trip at VDD/2 when current-limited
XMp1u1 first input source1 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ unit 1: short, |Vtp| 0.6 V, so the stage conducts at 1.5 V, cold
XMn1u1a first input foot1u1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ unit 1: two short in series, trip within 35 mV of VDD/2
XMn1u1b foot1u1 input sink1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ unit 1: two short in series, trip within 35 mV of VDD/2
XMp1u2 first input source1 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ unit 2: short, |Vtp| 0.6 V, so the stage conducts at 1.5 V, cold
XMn1u2a first input foot1u2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ unit 2: two short in series, trip within 35 mV of VDD/2
XMn1u2b foot1u2 input sink1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ unit 2: two short in series, trip within 35 mV of VDD/2
XMp1u3 first input source1 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ unit 3: short, |Vtp| 0.6 V, so the stage conducts at 1.5 V, cold
XMn1u3a first input foot1u3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ unit 3: two short in series, trip within 35 mV of VDD/2
XMn1u3b foot1u3 input sink1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ unit 3: two short in series, trip within 35 mV of VDD/2
XRfb first input VSS sky130_fd_pr__res_xhigh_po_0p35 l=177  $ 1.3 Mohm: high-pass 6 MHz with XCc and the stage gain of 12 (0.94 at 16 MHz), input settled within 0.3 us; six segments, not 34 (each is a model evaluation in every transient)
XMc1 first disable VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum: holds the stage low while disabled
* squaring stage: inverting Schmitt trigger. One unit as in the first stage, so its
* trip tracks the first stage's rest point, and a switched unit with its own current
* limit on the side that holds the present state (gates on third, which is in phase
* with first): its trip moves up while second is high and down while it is low.
* Thresholds, drawn slicer extracted (benches/slicer_hysteresis.spice in the CI run of
* commit 13e3ff2): 49, 113 and 183 mV apart at slow, tt and fast, centred within 6 mV
* on the first stage's rest point, against a few mV to about 20 mV that the layout
* couples back into 'first' as the chain switches and about +-460 mV of swing at
* 'first' with 75 mV peak on XI (+-490 mV measured with the former 5 Mohm feedback
* resistor, 0.94 of it through the 6 MHz high-pass). At rest 'first' lies inside
* that window, so third and CLKR sit at rails and second within about 0.5 V of one
* (slow, 20 mismatch seeds, with the former resistor).
XMh2 head2 disable VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ a third of the first header; off while disabled
XRp2 head2 source2 VSS sky130_fd_pr__res_high_po_0p35 l=18  $ three times the first stage's, a third of its current
XRn2 sink2 VSS VSS sky130_fd_pr__res_high_po_0p35 l=12  $ three times the first stage's, a third of its current
XMp2 second first source2 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ one unit of the first stage
XMn2a second first foot2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ one unit of the first stage
XMn2b foot2 first sink2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ one unit of the first stage
XMc2 second disable VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum: low while disabled, so both output PMOS are off in series and third holds the hysteresis unit's NMOS switch on
XRhp head2 hyr VSS sky130_fd_pr__res_high_po_0p35 l=18  $ hysteresis unit: its own 18 kohm as the unit's, so its share of the current tracks the unit's
XMhp hyp third hyr VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ switch: on while second is high (third low); wide, so the input device sets the share
XMip second first hyp VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ two units wide: trip up by 58 mV at tt, 19 mV at slow (weak inversion; schematic)
XMin second first hyn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one device, no floating stack node when disabled; 0.42/0.5: trip down about as far as the PMOS moves it up (tt 59, fast 91, slow 28 mV; schematic)
XMhn hyn third hys VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ switch: on while second is low (third high), and while disabled, so hyn is held
XRhn hys VSS VSS sky130_fd_pr__res_high_po_0p35 l=12  $ hysteresis unit: its own 12 kohm as the unit's
* third stage, one more unit
XRp3 VDD source3 VSS sky130_fd_pr__res_high_po_0p35 l=18  $ as the squaring stage: 9 uA through its trip at fast, 1.95 V; none at rest, where second sits at a rail
XRn3 sink3 VSS VSS sky130_fd_pr__res_high_po_0p35 l=12  $ as the squaring stage: 9 uA through its trip at fast, 1.95 V; none at rest, where second sits at a rail
XMp3 third second source3 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ one unit of the first stage
XMn3a third second foot3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ one unit of the first stage
XMn3b foot3 second sink3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ one unit of the first stage
* output gate
XMp4 pass disable VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ two in series: 0.4 ns rise into 30 fF at tt
XMp5 CLKR third pass VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ two in series: 0.4 ns rise into 30 fF at tt
XMn4 CLKR third VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 0.25 ns fall into 30 fF at tt
XMn5 CLKR disable VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ holds the clock low while disabled
.ends kobrel_slicer
