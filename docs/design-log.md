# Kobrel design log

Each entry records a design failure met on the way: what failed, its cause, the fix and
the run that showed it. Runs named "standalone" used kobrel/spice.py headers outside
signoff; runs named "signoff sim" are `signoff sim signoff/kobrel.toml BENCH --corner C`.

## 1. Bias and amplifier, first operating point

| # | what failed | cause | fix | run |
|---|---|---|---|---|
| 1 | The bias start-up PMOS (W 0.42, L 20) stopped the slow-corner operating point with "Pclm is not positive". | The kit's ss bins for pfet_01v8 at W 0.42 L 20 and W 1 L 8 to 20 have a negative Pclm at -40 C. | W 0.84, L 8, a bin that holds at every corner. | standalone .op of bias and amplifier at slow |
| 2 | At slow the beta multiplier sat at 9 nA with its start-up branch on. | pfet_01v8 needs 1.22 V of VSG at -40 C on the ss corner, so the diode PMOS over the K=4 NMOS left the NMOS in triode and a low-current state held. | The mirrors of the bias and the amplifier's load are pfet_01v8_lvt (0.9 V at slow). | standalone .op at slow: 150 uA in the amplifier, gm 2.78 mS |
| 3 | At slow XO took 6.9 us to settle after enable. | The equaliser (W 2 NMOS with W 4 PMOS) was weak at 0.7 V and 1.5 V, cold, and BIASOK opened it 0.4 us after enable, so XO was 0.19 V off XI and then settled through Rf and the Miller-multiplied C0 (design review R2). | Equaliser NMOS is nfet_01v8_lvt W 10 L 0.5; the BIASOK delay capacitor is a 1.8 pF MIM (1 us at every corner). | standalone 40 us transient of bias, amplifier and caps: XO settles in 0.24 us at slow |

## 2. Slicer, detector and comparator

| # | what failed | cause | fix | run |
|---|---|---|---|---|
| 4 | Detector mirror currents were 2.3 times too high. | Output mirror devices narrower than their diode drew far more current. | Every mirror is built from identical units. | standalone .op of peakdet and cmp at tt |
| 5 | Comparator hysteresis was 23%, with about 1 us of decision lag. | The extra hysteresis device ran at 2.4 times the current density, and a large second-stage gate was slow. | One switched unit of eight against seven, and a smaller second stage. | standalone DC sweeps of cmp |
| 6 | The first threshold was 191 to 199 mV. | A weak-inversion follower rises only 1/n per mV of peak, so VPK moves 0.67 mV per mV near the threshold. | Offset changed from VGS/6 to VGS/9 from static curves. | standalone detector sweeps |
| 7 | The slicer's duty was 48.4% at 75 mV at slow, with a mismatch sigma of 2.7% (one seed at 45.6%). | Unbalanced first stage. | Three balanced units in the first stage, one-unit copies after it, degeneration resistors. | standalone slicer sweeps, seeds 1 to 6 |
| 8 | Slicer power-down leakage was 198 nA at fast, 85 C. | Short PMOS devices held full VDS while off. | L 0.5 headers, squaring stage clamped low, stacked output PMOS: 2.1 nA. | standalone power-down transient at fast |
| 9 | The slicer drew 94 uA with no signal at fast. | With matched stages the third stage and the NOR rested at mid-rail. | Third stage made a degenerated unit: 53 uA. | standalone .op at fast |
| 10 | Precharging the low-pass node to remove the DET pulse after enable dropped the threshold to 131.5 mV at slow. | The series switch does not conduct at 1.5 V, cold. | Reverted; a shorter low-pass (0.5 us) instead. | standalone detector run at slow |

## 3. Logic and clock gate

| # | what failed | cause | fix | run |
|---|---|---|---|---|
| 11 | ngspice stopped with "timestep too small" at 93.75 ns in the gate bench. | A PULSE width of 31.05 ns put two breakpoints too close. | Width 31 ns. | standalone gate bench |
| 12 | The clock-gate timers were 3.5 times short (0.3 and 0.87 us). | The MOS capacitor charged up from 0 V, where it is in depletion and small. | The node is held at VDD and discharged through the resistor. | standalone timer runs |
| 13 | The clock gate drew 275 nA in power-down at fast, 85 C. | pfet_01v8 at L 0.15 leaks 50 nA per um at 85 C. | pfet_01v8_hvt throughout: 0.49 nA. | standalone power-down transient |
| 14 | RDY returned for 57 ns during a committed shutdown. | RDY was clk_en and en only. | RDY also needs the sticky en-low flag clear. | standalone RTL-view system run at tt |
| 15 | Yosys check -assert failed with undriven outputs. | The liberty was read after the dont-use list. | read_liberty -lib first. | make logic |

## 4. Benches

| # | what failed | cause | fix | run |
|---|---|---|---|---|
| 16 | The top bench took 17.5 min of CPU at tt. | reltol 1e-4 and a 0.25 ns step on 231 transistors. | Default reltol and a 0.5 ns step (125 points a cycle, trapezoidal). | signoff sim top at tt, and 4 us segments of its deck |
| 17 | A count of 1,024 cycles on the gate netlist of kobrel_ctrl cannot run in CI: 5 us of it took 7.5 min. | 61 kit cells at a 0.1 ns step cost about 9 ms a step. | The enable bench runs the RTL view in d_cosim around the transistor macro; the gate netlist stays in pdcurrent, which is a 20 us power-down run. | standalone gate-view run of kobrel_ctrl and kobrel_clkgate at tt, 5 us |
| 18 | The first enable-bench post script gave 1 cycle from the shutdown to the new clock. | It counted from EN rising again, and the whole pulses that the gate lets out before ANAEN falls came after that. | The count runs from ANAEN falling to the first CLK edge after it: 1,030 cycles. | standalone enable bench at tt, EN low 130 ns |

## 5. Integration method (design review R8)

The supported crystal with 16 pF on each pin and no amplifier, started at 1,300 V on Cm
(uic, 0.5 ns step, 50 us), kept 0.9244 of its amplitude between 1.5 us and 48.5 us with
trapezoidal integration against 0.9243 from Rm/(2 Lm), and 0.7964 with gear. The benches
where the crystal rings (top) use trapezoidal integration.

## 6. Layout

The amplifier, bias and slicer are drawn by layout/kobrel_core.py (`make layout`) and judged
by `signoff run signoff/kobrel_amp.toml`, `kobrel_bias.toml` and `kobrel_slicer.toml`.

| # | what failed | cause | fix | run |
|---|---|---|---|---|
| 19 | LVS of kobrel_amp: each source and drain of XMSL (fingers of 2.875 um) extracted as its own net. | The diffusion contacts of a column were centred on odd 5 nm steps, and Magic read no contact there. | Contacts are set on a 0.01 um grid. | signoff extract signoff/kobrel_amp.toml |
| 20 | LVS of kobrel_amp: five pfet_01v8_lvt against two. | The end dummies of the load mirror had source and drain joined but the gate on IBAMP, and netgen keeps such a device. | A dummy's gate is contacted above the diffusion and tied to its own source and drain. | signoff extract signoff/kobrel_amp.toml |
| 21 | DRC li.5, met1.4 and m1.4 on the gate contacts and the resistor heads. | Gate pads were centred on the gate while the cut was snapped, and the last contact of each resistor head lay outside its metal 1. | Pads are drawn from the cut; head contacts centred in the slot. | signoff run signoff/kobrel_amp.toml --only drc,lvs |
| 22 | DRC LU.3 in the amplifier's load row (48 um). | The middle of the row was more than 15 um from an n-tap. | n-taps at both ends of every PMOS row and on both sides of XMPD. | the same |
| 23 | LVS of kobrel_bias: VSS and BIASOK shorted; of kobrel_slicer: XI on head1 and source1. | The MIM's metal 3 bottom plate lay over metal 3 spines of other nets. | Each MIM is placed right of the last spine. | signoff extract on both |
| 24 | The 1:4 sinks XMOD and XMOC gave 0.19 of the amplifier reference at slow on the schematic (1.26 uA against 6.64 uA). | The schematic's W 1.25 sinks and W 5 unit fall in different model bins. | The layout draws XM1, XMOA, XM2A to XM2D and the sinks from one 1.25/1 finger: 0.25 extracted (1.69 against 6.77 uA). The detector at slow then read 144.2 mV threshold and 10.0% hysteresis (137.7 mV and 11.25% on the schematic). | signoff sim signoff/kobrel_bias.toml bias --corner slow, with and without --schematic; signoff sim signoff/kobrel.toml detector --corner slow --samples 0 |
| 25 | The drawn core was 6,100 um^2 against the 3,000 um^2 budget (amp 2,020, bias 1,534 with its MIM drawn over the rows, slicer 2,548 with its MIM over the feedback resistor). | Every net took its own metal 2 track in each channel, with all spines at the left. | Tracks whose spans keep 0.6 um apart share a lane, and each spine sits near its net's legs: 5,488 um^2 (1,813, 1,534 and 2,141). Still open: the slicer's 680 um res_xhigh_po takes 640 um^2 with its heads, and the channels a third of each block. | signoff run signoff/kobrel_amp.toml, kobrel_bias.toml and kobrel_slicer.toml (kobrel_*.area_um2) |

## 7. Corners, mismatch and stability

Runs are `signoff sim signoff/kobrel.toml BENCH --corner C` on the netlists that the
configuration names: amp, bias and slicer extracted from `make layout` (capacitance only),
the other blocks as their schematics.

| # | what failed | cause | fix | run |
|---|---|---|---|---|
| 26 | Loop gain, mismatch sample 24 at fast, 1.5 V: no figure, "port xi sits at 2.56059 V, outside the rails" (a detector node at 18 V). | `.option rshunt=1e12`, first tried for C1, let the operating point settle on a false solution. | No global shunt: `.nodeset` at mid-supply on XI, XO and the slicer's input and first-stage output, the nodes that only a resistor from their own stage's output holds. | loopgain --corner fast --samples 30 --at vdd=1.5: 30 of 30, 7.151 to 7.919 |
| 27 | `make mc200` at 85 C: samples 116, 126 and 175 gave no figure ("singular matrix" at inner nodes of the drawn feedback resistor; "7.97e254 out of range for ^"). | Each ac analysis of the probe solves its operating point afresh; past ngspice's 100 Newton steps it fell back on gmin stepping, which drove the 40 segments of the extracted res_xhigh_po out of the model's range. | 500 Newton steps (`.option itl1=500`), and the inner nodes of the amplifier's and slicer's drawn resistors set at mid-supply too (kobrel.spice.resistor_chain). | benches/loopgain.py on the three samples' own header and netlist: 4.602, 4.976, 4.672 |
| 28 | Stability on the extracted amplifier: self-bias loop gain 0.98 at DC (no crossing), bias loop 0.34 (0.51 on the schematic). | The loop break moved only the fingers whose drain came first on their line; Magic names either diffusion first. | A finger is moved when its drain or source is the named net (tests/test_stability.py). | stability --corner tt: amplifier 94.9 deg at 3.76 MHz, bias loop 0.509 |
| 29 | Slicer self-bias loop on the extracted slicer: 25.3 deg at tt (92.5 on the schematic). | 0.065 fF from CLKR onto the slicer input, against a gain of hundreds from input to CLKR: the input's metal 2 track ran from the feedback resistor's far end across the spines of CLKR, second and third. Deleting that one capacitor from the extracted netlist gave 100 deg. | The feedback resistor turned, so its input end sits by the gates (tt 78.3, slow 31.3 deg: CLKR then coupled 0.074 fF onto the first stage's output); then the first stage's output takes the top lane of each channel, above the spines that rise from below. | stability at tt, slow, fast: 81.1, 60.2, 81.4 deg; `signoff run signoff/kobrel_slicer.toml`: DRC and LVS clean, 2,184 um^2 |
| 30 | The ramp bench ran past 16 CPU minutes at tt. | With the motional arm in, the 1 ms ramps follow the oscillation that the ramp starts. | The crystal at rest is C0 and the pin strays in this bench: the arm carries no DC. | ramp --corner tt |
| 31 | The drawn slicer chatters at rest: with the crystal still and EN high, CLKR toggles near 25 MHz a microsecond after BIASOK (ramp bench, 1 us ramp at tt), and with time steps of 2 ns or more the simulator then flipped the clock gate's enable latch, so ANAEN cycled every 4 us and dcsettle ran past 11 CPU minutes at tt. | At rest every stage of the extracted chain sits near its trip point (first 0.892 V, second 0.89 to 0.94 V), a gain of about 10^5, and the layout couples the later stages back into the first: CLKR onto the first stage's stack node 0.135 fF, third and second 0.11 to 0.33 fF. The schematic has none of it and stays still. With a 0.1 ns step the latch held (4.3 us, 14.6 CPU minutes): the flip is the simulator's, the chatter is the layout's. | First-stage nets in the top lanes and stack nodes left unrouted (rows 29 and this) cut those couplings to 0.11 fF at most, but the chain still chatters (14 CLKR edges in 4.3 us). The slicer stays on its schematic in signoff/kobrel.toml; the drawn slicer is signed off alone (signoff/kobrel_slicer.toml); a defined idle state of the chain is open (signoff/pending, drawn_core). | standalone runs of benches/ramp.spice (1 us ramp, EN high, 4.3 us) on the extracted netlists of signoff sim ramp at tt, with single coupling capacitors deleted; with amp and bias extracted and the slicer's schematic: no CLKR edge, no latch flip |
| 32 | Ramp bench at slow: no figure, "2.18e188 out of range for ^" in the detector divider's res_xhigh_po at the first operating point, VDD = 0. | With every device off the divider floats; the operating point met a singular matrix, fell back on gmin stepping and left the resistor model's range. | `.option itl1=500 rshunt=1e12` in the ramp deck: each node has a 1 Tohm path (1.5 pA at 1.5 V, read by no figure of this bench). | ramp --corner slow: 2.51 us, CLK and RDY low |
| 33 | The top bench did not finish within signoff's 30-minute time-out at tt, slow or fast, with 8 to 11 runs sharing the 8 cores. | The drawn amplifier and bias add about 90 transistor fingers and 170 capacitors; 3 us of the top deck took 52 s against 38 s on the schematics (and 87 s with the drawn slicer too), so 88 us at a 0.5 ns step takes 15 to 30 CPU minutes. | `patience = 3` in signoff/kobrel.toml (90-minute time-outs); the CI run's time is in the README. | signoff sim top at tt, slow and fast; standalone 3 us runs of the top deck |
| 34 | CI run of commit f6c396e: pd_current 1,263 uA at slow, 85 C (0.0027 uA in the run before it, with the drawn slicer in the netlist). | Under signoff's HSPICE compatibility mode the power-down operating point, started from ANAEN low alone, settled on a false state of the clock gate's minimum-off timer: WAIT at -386 V and its drain at +5,400 V across the 1.4 Mohm res_xhigh_po, whose voltage coefficients turn its resistance negative there. Run by hand without that mode the same deck gave 0.0027 uA. | The pdcurrent bench also starts both timers discharged (`.nodeset` of WAIT, LIMIT and their drains at 0 V), the state that power-down holds them in. | signoff sim pdcurrent at tt, slow and fast: 0.0153, 0.0027 and 0.101 uA |
| 35 | CI run of commit f6c396e: the planted circuit fault bias_resistor_length was not caught ("no item of spec:loop_gain went from pass to fail"). | Its patch edited cells/kobrel_bias.spice, which signoff/kobrel.toml no longer simulates since the bias is extracted from its layout. | The patch draws XRB at twice its length in layout/kobrel_core.py, and the fault rebuilds the layout (`build = "make layout"`). | signoff run signoff/kobrel.toml --only faults |
| 36 | `make mc200` on the final netlists: sample 115 at slow, 85 C gave no figure ("singular matrix" at the slicer's input in the probe); the other 399 samples gave 3.868 or more. | Not found yet: the slicer's schematic input has no resistor chain, so the probe's nodeset of it at mid-supply is its only help. | Open then; after the slicer's feedback resistor was shortened (row 42) the same sample gave a figure: make mc200 of commit 13e3ff2 had all 400 samples (least 3.864). | make mc200 (docs/mc200.md) |

## 8. CI time

| # | what failed | cause | fix | run |
|---|---|---|---|---|
| 37 | CI took 82 min (the harness's run of main at stop 8, 4,918 s; .ci/run of f6c396e 92 min) against the 30-minute aim. | CPU a bench in that run (from its run folders): enable 16,175 s in 6 runs, detector 11,061 s in 33, top 7,523 s in 3, the other decks 1,870 s. The top and enable runs spent 64 us each on the first 1,024-cycle count at transistor level. | A bench view of the logic, benches/ctrl_fastforward.sv (tests/test_fastforward.py): once the counter has counted 16 cycles of the real DET, it moves the count to 960, so the first qualification comes 4 us later on the real logic; every later count runs whole. The top deck shrinks from 88 to 32 us, the enable deck from 142 to 84 us. | signoff sim top --corner tt: 992 s with up to 19 other runs on the machine, duty 50.85 %, run current 294.6 uA, no runt; signoff sim enable --corner tt: 1,416 s, the same figures as before (1,030 CLKR cycles to requalify, restarted) |
| 38 | The detector bench's hysteresis was 2.7 points high: threshold 147.6 / 149.7 / 151.0 mV and release 132.1 / 130.0 / 128.6 mV with the envelope at 3 / 6 / 8 mV/us at tt. | The peak detector and comparator follow the envelope about 0.66 us late, so a ramp reads the threshold high and the release low by the rate times that lag. | Two sweeps in one run, at 8 and at 16 mV/us, extrapolated linearly to zero rate (2 x slow - fast); XI's amplitude from its RMS at the 100 mV hold. 71 us of transient against 110. | signoff sim detector --samples 0: tt 145.55 mV, 8.17 %; slow 141.5 mV, 7.22 %; fast 148.5 mV, 9.45 % |
| 39 | A 6 us segment of the top deck at tt spent 68 of its 91 s loading devices, 1.41 ms a Newton iteration. | The kit's poly resistors carry a voltage-dependent body expression: with the deck's 26 res_xhigh_po and res_high_po replaced by linear resistors, for this measurement only, a load took 0.82 ms, so each costs about as much as nine BSIM4 transistors. The peak detector and comparator also wrote their parallel units as one instance each (46 transistors where 12 serve). | Parallel units of the peak detector and comparator are one device with mult and m (the kit scales mismatch by 1 / sqrt(w l mult), as for separate units); the detector's eight-unit upper divider is one resistor of the summed length (LVS matches folded segments to it, layout notes). | signoff sim detector --corner tt --samples 0: 112 s to 75 s, threshold 145.52 against 145.55 mV, hysteresis 8.19 against 8.17 % |
| 40 | Tried and dropped for CI time: a 1 ns step in the top deck (1.4 times faster; XO amplitude 2.6 % low against 0.5 ns), a 4 ns step in the detector deck (2.2 times faster; threshold 1.5 % low) and ngspice's device bypass (XO amplitude 15 % off). | Each costs accuracy in a figure that a row or the datasheet reads. | Kept: 0.5 ns (top), 1 ns (enable), 2 ns (detector), no bypass. | standalone 6 us segments of the top deck at tt; signoff sim detector at tt |
| 41 | The drawn slicer could not be simulated extracted in the macro: its chain chattered at rest (row 31). | Every stage of the all-linear chain sat at its trip point, a gain of about 10^5 against the layout's 0.1 to 0.3 fF from the later stages back into the first. | The squaring stage is an inverting Schmitt trigger: a switched unit with its own current limit moves its trip up while second is high and down while it is low, so at rest the chain holds a state and the coupling finds no gain. signoff/kobrel.toml simulates the drawn slicer extracted; benches/slicer_hysteresis.spice reads the window (stretch rows in signoff/kobrel_slicer.toml). | ramp at tt, extracted: no CLKR edge in 41 us of the 1 us ramp; slicer_hysteresis on the layout of that commit: 50, 116 and 188 mV apart at slow, tt and fast |
| 42 | With the drawn slicer extracted, a 6 us segment of the top deck at tt took 2.05 ms a Newton iteration against 1.17 ms with its schematic: the whole-macro benches would run 75 % longer. | The extracted slicer carried 45 poly-resistor segments, 34 of them the 680 um feedback resistor folded as 34 x 20 um, each a voltage-dependent model (row 39). | Feedback resistor 1.3 Mohm (177 um) in six segments of 29.5 um, degeneration resistors one segment each: 14 segments in all. | standalone 6 us segments of the top deck at tt; signoff sim top --corner tt with the drawn slicer: 563 s, duty 50.80 %, no runt |
| 43 | A coupling capacitor of 1.15 pF with the 1.3 Mohm resistor (the former time constant) took dc_settle from 2.0 to 6.6 us at tt; 0.58 pF gave 4.7 us. | When the slicer turns on, its input steps by about 0.6 V and kicks XI through the capacitor; the amplifier turns the millivolts on XI into about 100 mV on XO, which recovers through its 1 Mohm bias loop. | The coupling capacitor stays 0.29 pF: high-pass 6 MHz with the stage's gain (0.94 at 16 MHz); dc_settle 3.5 to 3.7 us. | signoff sim dcsettle at tt and slow, extracted: 3.549 and 3.678 us; slicer at tt and slow: duty 50.60 and 49.28 % at 75 mV |
| 44 | Ramp bench at slow with the new slicer: startup_ramp 25.9 us; the slicer's input ran to -1.9 MV at VDD 0.86 V in the 1 ms ramp. | A trapezoidal step of up to 1 us through the supply ramp: at 570.47 us one step took the input from 0.32 V to -32 V, and the resistor model's voltage coefficients held it there. Standalone, a 0.2 us step or gear integration with 1 us steps both stayed at 0.71 V. | Gear integration in the ramp deck, where the crystal is at rest as C0 and no oscillation is read. | signoff sim ramp: 1.52, 3.56 and 2.46 us at tt, slow and fast, CLK and RDY low |
| 45 | CI still took 42 min 10 s against the 30-minute aim after rows 37 to 42 (from 92 min). | The decks' runs summed to 18,200 s: the enable bench 9,387 s in six runs (its 64 us second count must run whole at transistor level, about 1,650 s a run), the detector 3,941 s in 33, the top 2,663 s in three; the whole-macro deck still spends about half its device time in the kit's 26 poly-resistor segments (row 39). Up to three other ngspice runs shared the machine during this CI run. | Not mended: the remaining steps each cost accuracy or coverage that a row reads (row 40), or a redesign of the slicer's current-limit resistors and the amplifier's gate resistor into fewer segments. | .ci/run of commit 13e3ff2 on a clean clone, empty HOME: exit 0, SIGNOFF OPEN (kobrel), PASS (kobrel_amp, kobrel_bias, kobrel_slicer) |
| 46 | On the way to row 41, two Schmitt squaring stages failed: a keeper of weak long transistors (W 0.42, L 4 and 8) gave windows of 476, 168 and 122 mV at slow, tt and fast, off-centre by up to 122 mV; a switched unit sharing the stage's head and sink resistors held second 0.38 to 0.6 V from a rail at rest, with a gain of 13 to 20. | The keeper was not current-limited while the stage's current varies about 40-fold over corners; the shared resistors starved the holding side. | The switched unit is built from the stage's own kind of current-limited unit, with its own 18 and 12 kohm; a single 0.42/0.5 NMOS instead of a two-device stack, so no node floats in power-down. | standalone threshold sweeps of the slicer schematic at slow, tt and fast; benches/slicer_hysteresis.spice |

## 9. The model

| # | what failed | cause | fix | run |
|---|---|---|---|---|
| 47 | The model's first cut read model_rneg at 0.003 to 0.009 %: too close to be a check of the model. | Its y-parameters were the probe's own, at f0, on the same network: the closed form then restates the probe's algebra. | The model's amplifier is a pi network of conductances and capacitances taken from the y-parameters at 1 MHz (quasi-static), put into the closed form at f0 (kobrel.model.lumped); the probe stays the reference. Error now 0.2 to 1.1 %. | branch model at 9c88823 (signoff sim model at tt, slow, fast); signoff sim model --corner tt/slow/fast --samples 0 of the model branch after the change |
| 48 | The model's settled amplitude at fast was 1.2 to 1.4 V on XI, which the amplifier cannot swing at 1.95 V. | Its describing function swept XI with XO held at its operating point: XO's bottoming, which limits the amplitude at every corner (design review C3: XO at -10 mV at tt), was not in it. | A DC characteristic of the current into XO on a grid of XI and XO voltages, and the describing function on the orbit XO = rho XI (rho from the small-signal solve, about -1.08), with the DC of both nodes shifted to keep the mean current. 0.46 to 0.67 V, within 0.8 to 11.2 % of the transistors (row 50). | same runs |
| 49 | The two-dimensional characteristic on network (a) in 20 mV steps took over 5 minutes a corner. | Every grid point solved the whole network (slicer, detector, comparator) whose DC does not reach XO. | The characteristic is taken on the bias and amplifier alone, in 50 mV steps, through a cubic surface: the settled amplitude from the same data subsampled to 40, 60 and 100 mV moved by under 0.1 %. | standalone benches/model.py at tt from the model branch, subsampled offline |
| 50 | A transistor reference for the settled amplitude: the supported crystal settles in about 0.6 ms (2 Lm / Rm), and with its Q divided by 100 the XI amplitude after 20 us was still moving 0.33 % a microsecond. | The envelope relaxes with a time constant of about 14 us with Q / 100. | Q divided by 200 at the same Rm, C0 and load frequency, and the limit of the last approach taken from three 1 us windows 2 us apart (Aitken's extrapolation of an exponential): the extrapolation adds 0.2 to 7.5 % to the last window (slow settles slowest). | signoff sim model at tt, slow, fast: amplitude_tran_v against amplitude_tran_last_v |
| 51 | The phase-noise estimate had no noise from the kit's res_xhigh_po: a lone one read 1.8 nV/rtHz at 1 kHz against 128 to 136 nV/rtHz of its 4kTR. | Its body is a voltage-dependent expression, which ngspice's .noise treats as noiseless (tool notes); res_high_po makes its noise. | Each kind of poly resistor is checked alone at the corner; every instance of a noiseless kind gets a stand-in: a linear resistor of its value shorted by a 0 V source, whose noise current a current-controlled source copies across the instance's nodes (14 of the 26 in network (a)). | benches/model.py noise run at tt |
| 52 | The model's DET came 6.6 % (tt) and 18.7 % (slow) after the wake-up run's, while its envelope reached the transistors' own level at DET within -0.3 and +2.6 %. | The model bench read the detector's threshold on a 16 mV/us ramp, 11 to 19 mV high by the detector's lag (as row 38 found for the detector bench). | Two ramps, at 8 and 16 mV/us, extrapolated to zero rate: threshold 145.6 and 141.6 mV (the detector bench's 145.5 and 141.4); DET now -0.3 % (tt) and +7.8 % (slow) from the wake-up run's. The rest at slow: the wake-up run's DET rose with XI at 135.5 mV, 6 mV under both benches' threshold (that run used the blocks' schematics). | make model-wakeup (docs/model_wakeup.md) |
| 53 | `make en-fall-gates`: with EN falling 2.3 ns after the qualifying CLKR edge, RDY rose 0.33 ns after EN had fallen and stayed high for about 1 ns, at tt and slow (1.5 V); 18 of the 20 runs passed, none with a runt at CLK. | RDY = clk_en & en & ~lost1 (rtl/kobrel_ctrl.sv) falls at once with the asynchronous EN (architecture, power-down step 5) and rises with clk_en one clock-to-Q after the edge: an EN fall inside that window reaches the AND gate after clk_en does. | Not mended: any output that rises on a clock edge and falls at once on an asynchronous input keeps such a window. The datasheet gives RDY as valid only while EN is high; the case stays listed (signoff/pending, rdy_pulse_at_en_fall). | make en-fall-gates (docs/en_fall_gates.md) |
| 54 | The CI run of ff20c43 took 47 min 4 s; its faults stage alone took 445 s. | The planted circuit fault (fails startup_time) reruns the model bench at three corners, and the model bench carried the 20 us transistor transient of the amplitude reference (about 60 % of its 357 s at tt). | The amplitude reference is its own bench, amplitude (`benches/model.py amplitude`, row model_amplitude), which repeats the model's two DC and 1 MHz simulations; the model bench keeps the rest. Same figures to every printed digit at tt: startup 1.627 ms at 1.5 V, model_rneg 0.482 %, model_amplitude 1.419 %; one run at tt took 2 min 13 s (model, two runs at once) and 3 min 16 s (amplitude). The .ci/run of d3e751d: faults stage 220 s (was 445 s), every row as before. | signoff sim model and amplitude --corner tt --samples 0; .ci/run of d3e751d |

## 10. Repairs from the review of the drawn core

| # | what failed | cause | fix | run |
|---|---|---|---|---|
| 55 | `make en-fall-gates` (row 53): EN falling 2.3 ns after the qualifying CLKR edge gave a full-swing RDY pulse of about 1 ns, 0.33 ns after EN fell, at tt and slow (1.5 V). | RDY = clk_en & en & ~lost1 rose one clock-to-Q after a CLKR edge and fell at once on the asynchronous EN, so an EN fall inside that window cut a pulse. | RDY is a flop on CLKR rising, cleared with the other flops; its next state is count[10] & ~lost1, with no unsynchronised EN in it. It rises with CLKEN and falls on the edge after the en synchroniser samples EN low (or at the clear), so no pulse is shorter than a CLKR period. EN falling in the period before the qualifying edge, not yet sampled, still raises RDY for one period. The logic bench checks the new timing (272 pulses, shortest 62.5 ns); the en-to-rdy max delay leaves flow/constraint.sdc (setup slack 4.2759 ns, hold slack 0.0853 ns). | make en-fall-gates (docs/en_fall_gates.md, commit 87a5a48): 20 of 20 pass, shortest RDY pulse 62.16 ns at tt and 62.23 ns at slow, RDY falling 64.9 to 127.7 ns after EN; signoff sim logic and flow |
| 56 | The ramp bench at tt with the new gate netlist: startup_ramp 11.9 us; in the 1 ms EN-high ramp the slicer's input ran to -1.6 MV. Rerun with the old netlist, the 1.52 us of the CI run of ff20c43 at tt came from a false state: XI at 1.1 V with VDD at 0, and at 2.9 V at the end of the 1 us ramp on a 1.8 V supply. | Trapezoidal steps of up to 1 us through the 1 ms ramp: one 1.4 ns step at VDD 0.79 V took the slicer's input from 0.2 to -2.6 V, and the res_xhigh_po feedback resistor's voltage coefficients held it there (as row 44 at slow). | The 1 ms ramps take steps of up to 0.2 us, and end in the 1 us ramp's state (XI and XO 0.704 V); benches/ramp_post.py rejects a run that starts off 0 V or goes more than 0.5 V outside the rails (tests/test_ramp.py). About 40 s more a corner. | signoff sim ramp at tt, slow, fast: 3.25, 3.57, 2.45 us, outputs low |
| 57 | The model's start-up began from the crystal's own thermal noise only (review D9), so its figures were upper bounds about 18 % long. | The circuit side's noise, F = 639 to 1,007 times 4kTRm at the model's f0 (tt and slow), drives the growing resonator too. | The start is the variance (1 + F Rm / (Rneg - Rm)) kT / Lm (kobrel.model.start_variance, derived in its docstring), with F from the same corner's .noise run at f0, which the bench now runs before the start-up figure; a missing or non-finite F, or F below 1, stops the bench. The planted caps fault still fails startup_time (9.05 ms at slow, 11.06 before). | signoff sim model --corner tt and slow at commit 221a3e4: 1.627 to 1.337 ms at tt 1.5 V (F 833, start 2.96 uV on XI, 12.7 times the crystal's alone), 1.509 to 1.235 ms at tt 1.8 V, 2.216 to 1.824 ms at slow |
| 58 | `make check` on a clean clone with the Debian system Python 3.13 first on PATH stopped after 2 s with "externally-managed-environment" from pip (review D3). | The Makefile installed requirements.txt into whichever python3 came first on PATH. | The Makefile makes build/venv from the first python3 on PATH (BASE_PYTHON picks another), installs requirements.txt into it once and puts its bin/ first on PATH, so the benches that signoff starts as "python3 ..." run in it too; .ci/run installs python3-venv with apt where ensurepip is missing. | fresh clones of 55cfedd with an empty HOME: Debian Python 3.13.5 first on PATH, make test 41.7 s (143 passed), make demo 275 s; pyenv Python 3.12.1 first on PATH, make test 61 s, make demo 271 s (all exit 0) |
| 59 | loopgain at tt, 1.5 V, 30 mismatch samples: sample 16 gave no figure ("Error: 6.03467e+178, 2 out of range for ^" in the segment of the slicer's feedback resistor at its first-stage end) (review D2). | Not a missing start: all five inner nodes of the folded feedback resistor were started at mid-supply and settle at 0.773 V. In every analysis of that sample the Newton iteration did not converge from the start (500 or 2,000 steps) and fell back on gmin stepping, which ended on a false solution with the slicer's input at -6.4e8 V, held by the res_xhigh_po voltage coefficient (1.1228 - 0.1228 sqrt(1 + (1.304 Efac V)^2): negative resistance beyond about 320 V on a 29.5 um segment); the step without gmin then overflowed. 50 of 700 draws fell back the same way, most onto the right answer. | The probe's start (benches/loopgain.py): `.option nodedamping`, the beta multiplier's gates vn and vp at mid-supply, and the squaring stage in its power-down state (second low, third high), beside the earlier mid-supply starts and 500 Newton steps. Damping alone left 8 fallbacks in 400 runs, with the squaring-stage start 1, with the bias gates too 0 in 800. kobrel/loopgain.py warns when an operating point needed gmin or source stepping, and make mc200 lists warned samples. Own row loop_gain_mismatch_tt; tests/test_spice.py and tests/test_loopgain.py on the extracted blocks (tests/cases/drawn_cells_extracted.spice). | signoff sim loopgain --corner tt --samples 30 --at vdd=1.5 at 1f989fe: 30 of 30, 5.517 to 6.339, sample 16 5.799, no warning; fast at 1.5 V: 30 of 30, 6.996 to 7.726; 700 draws (100 each at tt 1.5 V, fast 1.5 V and fast 1.95 V, 200 each at slow -40 and 85 C) converged directly; make mc200 at c56fe56: 400 of 400, least 3.864 |
| 60 | Seen with the old start only: a 100-sample tt run at 1.5 V voided samples 37 and 38 ("holding port xo ... moved the operating point", 0.57 uA in the port). | The open operating point was 0.17 mV off the exact XI (reltol 1e-7 run), inside Newton's 0.7 mV tolerance; at 3.4 mS that is 0.57 uA, over the probe's 0.1 uA hold check, so the outcome hangs on the iteration's path. | Not mended: the new start voids none of 700 draws, by its path alone. Tightening the operating point's voltage tolerance, or scaling the hold check with the amplifier's gm, is still open; the hold check stays as it is. | standalone reruns of the bench's deck on signoff's sample folders (build/exp of the run, not committed) |
| 61 | Seen: at the probe's operating point the slicer's Schmitt squaring stage (its first stage's output inside the window) has two rest states, and the iteration lands in either: CLKR high in 279 of 800 runs with the old start, 210 with the new. | The two states load XI differently: loop gain -0.28 to +0.25 % at tt, +-0.30 % at slow, 85 C (100 samples, each state forced); a standalone enable transient of the extracted slicer comes up with CLKR low at tt, slow and fast. | Not mended: a nodeset only starts the state; the probe reports the state it lands in, 0.3 % at most from the other, against a margin of 29 % at the least mismatch sample (3.864). | the same standalone reruns; the nominal loop gain at 85 C moved 0.01 % with the new start |
| 62 | CI's time (rows 37 to 45 and 54): the clean-clone runs of 13e3ff2 to ff20c43 took 42 to 47 minutes against the 30-minute aim. | Those runs shared the machine: up to three other ngspice runs in 13e3ff2's run (row 45), and an earlier run that had not stopped in d3e751d's. The same enable deck's run at tt took 1,290 s in ff20c43's run against 509 s on an idle machine. | None needed in the design: the .ci/run was timed on a clean clone with an empty HOME and no other process on the 8 cores (checked before it started); ci_time leaves signoff/pending. The spec stage now holds the ramp bench's finer steps (row 56) and the tt mismatch row (row 59). | .ci/run of 07465d0: exit 0, 22 min 4 s (1,324 s), spec stage 1,107 s, faults 141 s, SIGNOFF PASS on all four configurations |

## 11. The amplitude regulator (review D1, issue 13)

Scratch runs below are standalone decks on signoff's tt, slow and fast headers with the
extracted amplifier and bias (build/exp-style folders under /tmp, not committed); rows
63 and 64's first runs had no `set ngbehavior=hsa` (signoff's and kobrel/spice.py's
mode), the later ones had it.

| # | what failed | cause | fix | run |
|---|---|---|---|---|
| 63 | The regulator compared the detector's peak (VPK) with a second tap of the detector's replica divider (VSET = replica + VGS_D/3), as the plan suggested. With XI forced from 0.1 to 0.43 V at tt, XI's mean fell from 0.692 to 0.405 V and mean - VSET from 0.342 to 0.204 V: VSET floored at 0.20 V, and the regulator passed half its range only at 0.43 V. VPK stayed at 0.19 to 0.20 V, XI's peak at 0.79 to 0.84 V. | The detector's follower and replica sit one NMOS VGS (about 0.55 V) below XI, whose mean falls by about 0.8 times the amplitude as the amplifier conducts for less of each cycle: at 0.3 V of amplitude the replica's source would need -0.02 V, under its sink's 0.1 V floor. The detector itself works at its threshold (0.15 V), where the mean is still near 0.67 V. | kobrel_aac senses on its own: XI's AC part coupled (0.29 pF, 1 Mohm) onto XA at a fixed VB, a PMOS trough holder against its PMOS replica on VB, and 2/11 of an NMOS VGS as the offset. Peak against mean still (XA's mean is VB exactly), but the set amplitude shares the detector's form (an NMOS VGS divided by poly resistors), not its resistor ratio. | standalone forced-XI deck at tt (no hsa mode) |
| 64 | First cut of kobrel_aac (PMOS output mirror, offset VGS_D/5): at zero amplitude the regulator already sourced 4 % of I_b at tt and 9.3 % at fast; at slow the Q/20 crystal run grew on to 0.397 V at 55 us with the pair fully steered. Helper run: the model bench's model_rneg read 36 % at fast. | The NMOS pair leaks e^(-offset/nUT) of its tail at rest (128 mV offset, nUT about 38 mV); at slow the output PMOS diode's VSG (0.9 to 1.05 V cold) put PG below the pair's tail, so the pair's drain was cut off. A regulator that conducts at rest is a path from XI to IBAMP at 1 MHz (the model's y-parameters), which at f0 the hold capacitors cut. | lvt output mirror, VB diode w 4 l 1 (0.1 V lower), and a dead zone: two units fill PG before any current reaches IBAMP (a quarter of the tail, against the pair's 17 % leak at fast). Regulator current at rest: 7 pA slow, 0.07 nA tt, 22 nA fast (aacset). | standalone op and Q/20 crystal runs; signoff sim aacset; helper's signoff sim model at fast |
| 65 | dc_settle at tt 14.39 us with the regulator in (row 10 us), then 12.47 us. | TH, its hold cap emptied in power-down, rose at the bleed's 0.3 V/us: for 3 us the pair saw a large amplitude and cut the amplifier, and XO then settled through Rf for 10 us. Held at VDD instead, TH was pulled by the follower to XA + VSG while XA still rose with VB. | TH is held at VDD, and the follower's drain left open, until a 1 pF delay charged by one unit passes an NMOS VGS (1.5 to 2.5 us): after EN, and after a supply ramp with EN high. dc_settle 3.147 / 4.327 / 2.827 us (tt, slow, fast); at 85 C 3.518 (tt), 3.451 (slow). | signoff sim dcsettle |
| 66 | pd_current at fast 98.4 uA with TH held at VDD. | The pair's XMb, its gate at VDD, drove 100 uA into the tail's power-down clamp. | The clamp is gone: with TH at VDD, XMb holds the tail a VGS down. pd_current at fast 0.1016 uA. | signoff sim pdcurrent --corner fast |
| 67 | The ramp bench at tt stopped: "xi at 1.108 V at the start, where VDD is 0", in signoff's runs and not in a standalone rerun without hsa mode. | The operating point at VDD 0 (hsa mode) landed on a false solution: the amplifier's drawn gate-resistor segments near +-9e8 V (every regulator node at 0 V). Then the 1 us ramp with EN high read 13.95 us: with no power-down before it, TH started at 0 (row 65's fix first held TH on EN, not on the delay). | .option nodedamping and .nodeset XI = XO = 0 V in the ramp deck (each alone gave 0 V on every node); TH held on the delay. startup_ramp 2.81 / 3.79 / 1.72 us. | signoff sim ramp |
| 68 | At 1 : 16 (the output mirror doubled, so that each corner's settled current sits nearer the pair's balance) the Q/20 runs at tt and slow never settled: the supply current swung between 56 and 217 uA and XI's mean wandered. | The amplitude loop's gain doubled against the amplifier's own bias dynamics (its XI-mean time constant and the regulator's, 0.6 to 0.8 us): a limit cycle. | Back to 1 : 8 with a tail of 0.2 I. Settled (Q/20, hsa): 0.302 V at tt, 0.257 V at slow, 0.347 V at fast, 0.336 V at fast and 1.5 V; lowest XO 0.104 / 0.236 / 0.033 V. | standalone Q/20 runs, 60 us |
| 69 | Not a failure, checked: with the regulator in network (a) the loop gain at tt, 1.5 V rose from 6.058 / 5.756 to 6.167 / 5.860 (-40 / 85 C), f0 by 0.36 ppm; the noise factor F at tt, 1.5 V fell from 833 to 85. | The 1.8 pF on IBAMP grounds the load's gate at f0, so the load's Cgd no longer modulates its current with XO (without that capacitor 6.044 / 5.741; without XI's coupling 6.181 / 5.874), and it shunts the bias's noise current that led F. | Kept: the filter is the regulator's; the start-up grows from a smaller start (1.468 ms at tt, 1.5 V, against 1.337). | signoff sim loopgain and model on scratch variants of the cell |
| 70 | The first regulated Q/20 run drew 16 mA from the supply. | The clock gate's operating point put its WAIT node and res_xhigh_po resistor at -1,465 V: a false operating point. | The regulated run starts WAIT and WAIT_DRAIN at VDD, and benches/regulation.py's check_op rejects any starting node beyond the rails by 0.5 V; then 178 uA at 0.25 V peak. | benches/regulation.py settled_run, 20 us trial at tt |
| 71 | The model counted the regulator's current at rest twice: k_reg(0) under 1. | Network (a)'s y-parameters already hold kobrel_aac at rest; the DC characteristic has no regulator. | The model injects I_inj(A) - I_rest; the settled orbit and the regulator-free decks take the whole I_inj. | signoff sim model at tt, before and after |
| 72 | The first `make regulation` record (commit cb736de's run) gave the settled frequency as -201.6 ppm from 16 MHz at tt, below the crystal's own series resonance (-172.5 ppm). | Not the circuit: trapezoidal integration at step h runs a resonance at (2 / h) atan(w h / 2), 210 ppm slow at 0.5 ns and 16 MHz; the Q / 20 runs of the amplitude bench carry the same lag. | The record names the figure "as simulated" with the lag's bound beside it, and the amplitude bench's f_tran_ppm is no row; no frequency figure of the run mode is given in README or datasheet. | docs/regulation.md; the arithmetic in benches/regulation.py |
| 73 | The CI run of c6c7492 failed its faults check: under the planted caps fault the model bench stopped at slow ("the current step 3.31e-07 A reaches below zero from 7.69e-11 A"), so startup_time had no value and the fault was not caught. | With C1 and C2 doubled the loop gain at slow is 1.8: the envelope settles at 0.164 V by the amplifier's own compression, below the regulator's onset, and the amplitude loop's dsigma/dI stepped the regulator's current below zero. | The model bench prints no regulation margin when the regulator carries less than the 0.05 I_b step beyond its rest current at the settled amplitude (it says why on stderr), and runs the probe's cross-check only above its own step: under the fault, startup_time reads 9.95 ms (fails, the fault caught) and regulation_margin has no value (fails). | CI run of c6c7492; signoff sim model --corner slow on a patched copy |
| 74 | Not a failure, recorded: the clean-clone CI run of 5bbab8e took 55 min 25 s (spec stage 2,744 s, faults 484 s), against 22 min 4 s for 07465d0's before the regulator; the aim is 30 minutes, the issue's bound 75. | The amplitude bench's five settled Q / 20 runs (14 to 16 minutes each, sharing the cores) and the aacset bench's 30 mismatch samples (2.5 to 3.3 minutes each) add about 165 CPU minutes; the spec stage is bound by CPU over the eight cores, so file order moves only which runs come last. | Not cut yet. The forced staircase could end at 0.40 V for the set amplitude alone (every sample settled under 0.28 V), and the settled run could start nearer each corner's amplitude; neither is built. | CI runs of c6c7492 and 5bbab8e |

## 12. The floorplan, the MIM field and the core beneath it (review A1, A2, W1, W3, D4 to D8)

Layout runs below are `make layout` followed by `signoff run signoff/kobrel_CELL.toml`
(seconds each); "scratch" configurations and decks lay under build/ and were not
committed.

| # | what failed | cause | fix | run |
|---|---|---|---|---|
| 75 | The core's layout could not go beneath the MIM field: the old script routed each net on its own metal 2 lane in the channels between rows and joined channels with metal 3 spines, the layer of the field's VSS plate, and put the bias's and slicer's MIMs over their rows; the three blocks took 5,863 um^2 (review D4, W1). | A lane for every net, spines on metal 3, 2 um ring bands, an empty resistor row in the slicer. | A new drawing engine in layout/kobrel_core.py, diffusion to metal 2 only: a row's diffusion columns reach metal 2 tracks over the row itself, or a channel where their net has gate or resistor legs; gates and resistor ends reach the channels; a net in several bands is joined by a metal 1 spine in a slot that every row it crosses holds at the same x; a lone short finger has its gate contact beside its diffusion so that its columns can leave downwards; rows may be turned upside down so that two rows share a gate channel; resistors of one kind stack in a bank whose ends reach tracks at their own height; tracks crossing a matched element span all of it. The bias's MIM became a MOS capacitor (row 77); the slicer's coupling capacitor stays a MIM at its end (docs/floorplan.md). | make layout; signoff run of kobrel_amp, kobrel_bias, kobrel_slicer: DRC and LVS clean |
| 76 | The drawn MIM field, with each unit's metal 4 top plate as wide as its capm, extracted C1 and C2 4.6 % over 12 of the kit's units (row caps_c1, at most 2 %). | Magic's sky130 extraction couples metal 4 to the metal 3 plate straight through the capm (84 aF/um^2 and fringe, 58 fF a unit), where in silicon the capm, on metal 4's own net, screens it. The same defect was found and mended in Magic's deck of the IHP open PDK; none was found for sky130. | Each top plate is a cross of two 2 um metal 4 strips over via3, which run on as the straps of its half: 17 fF a unit remains, C1 = C2 within +1.18 to +1.50 % of the design value. The cost, a top-plate resistance of a few tenths of an ohm a unit in the capm and strips, is not simulated (capacitance-only extraction); 3 um strips gave +1.8 % at fast. | signoff run signoff/kobrel_caps.toml |
| 77 | The BIASOK delay capacitor (1.8 pF MIM on NOK) had to leave the MIM layers. A PMOS capacitor to VDD would couple a supply ramp into NOK and raise BIASOK early; a PMOS in accumulation held 213 to 670 fF per 100 um^2 from 0 to 1.2 V. An nfet_01v8_lvt 16/4 at a quarter of the charging current (XMKP 1:16, XMKN 1:32) matched the MIM's delay in a standalone deck, but extracted at the sign-off's corners it gave 1.48 / 2.21 / 1.13 us at tt / slow / fast against the MIM's 1.23 / 1.71 / 0.93 us, and dc_settle at slow rose from 4.34 to 5.25 us. | dc_settle at slow ends as XO recovers from the kick that the slicer's input gives XI when BIASOK enables it (design review R2's equaliser opens then too): a later BIASOK moves that kick later. The standalone deck had no cap corner and no extraction. | nfet_01v8_lvt 12/4 (48 um^2): BIASOK 1.13 / 1.72 / 0.86 us after EN, extracted; dc_settle at slow 4.365 us (4.336 with the MIM), 2.774 us at 85 C. | scratch bias deck through signoff sim at the three corners; signoff sim dcsettle --corner slow on the old and new bias |
| 78 | The amplifier's resistance-and-capacitance extraction (review D8) with three metal 2 VSS tracks over the amplifier and three vias on each source column: amp_gm 2.450 to 2.356 mS at tt, barely better than the review's 2.341; eight VSS tracks gave 2.357. | Not the source wiring. Shorting each net's extracted resistors in turn: SL (the load's source, between the series switch XMSL and the 23 load fingers) 2.430, VDD 2.381, VSS 2.374; XI, XO and IBAMP nothing. SL carries the amplifier's whole DC current, and its drop lowers the load's VSG and with it the current that sets gm. | VDD, SL and VSS each three tracks over every row they cross and joined by spines three vias wide: amp_gm with resistance 2.374 / 2.640 / 2.192 mS against 2.450 / 2.727 / 2.259 capacitance only (tt / slow / fast; -3.1 % at tt, the review's -4.4 %). What remains is mostly SL's contacts and li (2.3 %). The sign-off's extraction stays capacitance only. | scratch configuration build/rc/kobrel_amp_rc.toml (signoff/kobrel_amp.toml with parasitics = "rc"), amplifier of commit 85b4200, and the same figures on 48f5186's |
| 79 | The drawn core is 3,400 um^2 against its 3,000 budget (core_area, pending). Attempts: 5,863 (the old lanes, row 75); 3,426 (the new engine's first pass: amplifier 1,254, bias 1,184, slicer 988); 3,400 (amplifier 1,305 with its straps, bias 1,107 with its beta rows and the delay capacitor beside the resistor, slicer 988 with rows upside down and one resistor bank). Also tried and dropped: a 0.15 um ring margin (the slicer's resistors then fail poly.9 and psdm.1 at the ring; the amplifier and bias lost 23 and 20 um^2), a 0.44 um track pitch (tracks of XI and XO met), the load's first half upside down (1,326) and the bias's first beta row upside down (1,108). | Devices take about 560 um^2 in the amplifier, 400 in the bias and 350 in the slicer; the rest is the channels between four or five rows, the metal 1 slots of the nets that cross rows (4.5 um wide in the amplifier with its wide SL and VDD spines), the ring and the row ends. Each block is one stack of rows in this engine; the budget would need the blocks folded into two columns of rows, or fewer rows with the amplifier's and bias's small logic moved beside the large devices. | Left pending with its best figure. | make layout at 9de53ba |
| 80 | Slicer redraw: a PMOS among NMOS in one row put the NMOS inside the n-well (88 of diff/tap.9); PMOS more than 15 um from an n-tap (LU.3); legs crossing spines that ended in a channel (met1.2, via.2); a leg 0.36 um from its own spine; in an upside-down two-finger PMOS a column's leg ran into the gate contact and shorted disable to VDD (LVS); psdm.1 at the ring once the empty edge clearance went; 'second' beside 'first' in neighbouring lanes for 20 um coupled 5.0 fF (0.38 fF in the old layout). | Each a rule of the engine. | Each row's PMOS together and its n-tap among them; spines that end in a channel count as legs there; a leg beside its own spine joins it; upside-down columns use lanes within their own height or fail with an error; the edge clearance kept where p implant meets the ring; build(apart=...) keeps 'input' and 'first' out of the lanes beside the later stages' nets: 1.30 fF. 'first' to 'input' still couples 2.87 fF (old 1.02) through the feedback resistor's two spines side by side; spreading them costs 0.46 um of width. | signoff run signoff/kobrel_slicer.toml; the slicer's stability margin 86.8 / 64.9 / 93.7 deg (old 81.1 / 60.2 / 81.4) |
| 81 | Open, recorded: the slicer's rest margins over 30 mismatch samples at slow (review D6), extracted: upper -5.37 to 47.2 mV (7 of 30 under 10 mV, sample 17 below zero), lower 17.1 to 58.7 mV; at tt 28.4 to 80.0 and 42.6 to 77.7 mV. | The circuit, not the drawing: the schematic gives -6.7 to 60.6 mV (9 of 30 under 10 mV). The squaring stage's window at slow, 51 mV, is of the order of the first stage's rest offset under mismatch (sigma 11.5 mV). A sample below zero sits at rest on the other side of the window, in a defined state. | None yet; the rows slicer_rest_margin_up_mismatch and _down_mismatch are stretch rows and print the miss. A wider window at slow (the hysteresis unit's share) would move the squaring stage's trip points and needs the slicer's duty and runt rows again. | signoff sim signoff/kobrel_slicer.toml hysteresis --corner slow --samples 30, and --schematic |
| 82 | Review A1: the run-mode phase-noise estimate gave the regulator's current as an ideal source. With its devices live, F at the settled bias was 60.1 against 40.6 (tt), 35.6 / 28.7 (slow), 98.7 / 60.1 (fast). | The regulator's pair, tail and dead-zone units reach IBAMP through the 1 : 8 mirror and the load's 1 : 23 with no filter before the gain. | XCpg, 1 pF from PG to VDD: with XMp1's 8 uS (tt) a pole near 1 MHz, far below f0 and far above the amplitude loop. F with the regulator live 41.7 / 29.1 / 62.7 (ideal 40.6 / 28.7 / 60.1). The amplitude bench now holds the trough hold xaac.th at the DC voltage that gives I_inj(A_ss) (a 20 mV, then 1 mV sweep through a 0 V ammeter; the first sweep at 1 mV took 6.7 minutes) through 1 H, and prints both figures. | scratch driver of the bench's own functions at the model's settled point; signoff sim amplitude --corner tt |
| 83 | Review A2: no row saw the regulator's inner loop. The new bench's first cuts: the step sat on XI's mean still falling 23 mV/us from the operating point; a 10 kohm and 1 mH equaliser rang with XI's capacitance; the start-up ring lasted 10 us and held the regulator at 0.38 of I_b at slow; opening the loop by copying the regulator's current left XCf off IBAMP; ngspice's `let` vectors made before a tran were gone after the next, so an open-loop run ran closed. | | benches/aacloop.spice: XI forced at the level where the regulator sources half of I_b, 100 kohm across XI-XO for the first 3 us, a 5 % step into IBAMP at 10 us less a run without it, the loop opened by holding PG, `set` variables. The row bounds the damping that the loop takes away, 1 - zeta_closed / zeta_open at most 0.5 (6 dB of gain margin at the ring): the closed ring's own damping, 0.25 to 0.29, cannot reach 45 degrees' 0.42 since the amplifier alone rings at 0.38 to 0.45 at this point. Design 0.380 / 0.250 / 0.364; without XCpg 0.48 at tt; the 1 : 16 copy 0.598 / 0.879 / 0.681. | signoff sim aacloop --corner tt, slow, fast, on the design and on a patched copy |
| 84 | The CI run of 9de53ba failed: in the ramp bench's 1 ms ramp with EN high at slow, the slicer's input ran to 1 MV and XI to 2.63 V from 645 us on (VDD 0.97 V), so ramp_post rejected the run and startup_ramp and ramp_outputs_low had no value. A rerun of the bench here passed, on a GDS that differed from CI's. | Two causes. The layout script drew a different GDS on each run: it walked sets of net names, whose order follows Python's hash seed, so lanes and legs came in another order (amplifier, bias and slicer differed between two runs of `make layout`; four hash seeds now give one GDS). And the old hazard of the slicer's res_xhigh_po feedback resistor (rows 44 and 56): a false solution past its voltage coefficient's range as the slicer is enabled during the ramp, which 0.2 us steps escaped on the old slicer and on some drawings of the new. | Nets walked in sorted order; the 1 ms EN-high ramp in steps of up to 0.1 us: startup_ramp at slow 3.81 us on CI's drawing and on the present one, where 0.2 us failed on both; about a minute more a corner. | CI run of 9de53ba; signoff sim ramp --corner slow on each drawing with 0.2 and 0.1 us steps |
| 85 | Not a failure, a cut (review W2, row 74): the forced staircase of the regulator's law ran from 0.02 to 0.50 V, though the law settles at 0.25 to 0.28 V and the settled amplitude lies at 0.25 to 0.35 V. The same CI run also lost aac_inner_loop at fast: XI's mean, open loop, turned twice after the step, where the bench needs three, so the 1 : 16 fault "failed without the fault". | The open ring at fast is damped (zeta 0.46): its third turn moved back 0.43 % of the excursion, under the 0.5 % dead band. | The staircase ends at 0.40 V, 20 steps in place of 25 (the model holds the law flat beyond): aacset at tt 0.2619 to 0.2614 V (the law's mean I_b over fewer steps), tau_reg 0.796 us both; the model bench at tt startup_ms 1.373 ms and its settled amplitude 0.2956 V both. The dead band is 0.2 %: aac_inner_loop 0.385 / 0.259 unchanged at tt and slow, 0.368 at fast. | signoff sim aacset model --corner tt before and after; the post on the CI run's own aacloop data |
| 86 | Recorded: the CI run of 48f5186 took 72 min 1 s, 456 CPU minutes of user time, against 55 min 25 s for 5bbab8e's; every whole-macro transient ran 1.3 to 1.6 times as long (top at tt 581 against 349 s, enable 871 against 679 s, model 330 against 279 s). The set amplitude over 30 mismatch samples at slow moved from 0.236 to 0.2745 V to 0.2285 to 0.2682 V (row 0.22 to 0.38). | Not the netlists: the top bench at tt ran 7 min 12 s on 48f5186's drawings and 7 min 5 s on 6f780ef's, side by side on the same machine; the machine's throughput under eight parallel runs was lower than in 5bbab8e's run. The added work is about 25 CPU minutes (aac_inner_loop and its fault, the slicer's 30 samples, the second noise run). The set amplitude's samples draw other mismatch values now that the extracted bias and amplifier hold their devices in another order, with XCpg and the shorter staircase beside. | The 75-minute bound holds; the cuts towards 200 CPU minutes come with the other four blocks, as planned. | CI runs of 9de53ba and 48f5186; signoff sim top --corner tt on both commits at once |
| 87 | The kit's rule licon.15 (npc at least 0.1 um past each licon on poly) failed at 17 gate contacts of kobrel_amp, 22 of kobrel_bias and 18 of kobrel_slicer, each at 0.095 um; signoff's KLayout deck (the kit's sky130A_mr.drc) does not hold the rule, so its DRC passed. | Each gate's npc was drawn 0.185 um around the gate's centre, while its licon is set on the 0.01 um grid (Magic drops cuts on odd 5 nm steps): where that moved a cut by 0.005 um, one side's enclosure fell to 0.095. | npc drawn 0.1 um around the cuts as set; a lone short finger's side cut now rounds down onto the grid, so that its npc does not widen the element (rounded up, the amplifier's row of lone fingers grew 0.08 um, 2.3 um^2). The core comes to 1,303 + 1,106 + 988 = 3,396 um^2. `make rules` (layout/licon15.drc in KLayout) checks the rule on every drawn cell in `make check`. | layout/rules.py on the GDS of 44cc556: 17, 22 and 18 hits; after the fix 0 on each cell; signoff run signoff/kobrel_amp, _bias and _slicer.toml --only drc,lvs passed |
| 88 | The .ci/run of 95ff8ea failed loop_gain_mismatch and amplitude_window_mismatch at slow, 1.5 V, mismatch sample 21: BIASOK sat at 3.7 mV with NOK at 0.72 V, so the amplifier stayed equalised (the probe found no critical point; the regulator's current never reached its set value in aacset). Row 87's layout moved devices in the extracted netlists, so each fixed seed drew other mismatch values. | BIASOK had little margin. Extracted, with NOK held at VDD/2, XMKP's current beat XMKN's by only 1.07 to 1.52 over corners (1.32 at slow), against 1.40 to 2.30 in the schematic; the cause of that gap was not isolated. At slow over 100 mismatch samples the extracted ratio's median was 1.25 and its least 0.98, 2.2 sigma. | XMKN's source on VR, so that it runs at XM2's VGS, and 4.8 um long; XMKP 4 um long. Extracted ratio 2.46 to 4.18 over corners, at slow a median of 3.06 and a least of 2.40 over 100 samples (13 sigma). BIASOK comes 1.13 / 1.51 / 0.89 us after EN at tt / slow / fast (was 1.14 / 1.72 / 0.87). XMKN's current through RB lowers IBAMP by 1 % (10.10 against 10.20 uA at tt). XMS2 moved to the second beta row, and a tap stands between the PMOS mirror and XMKP (Magic's LU.3 failed with XMKP beyond the mirror). Bias 1,101 um^2, core 1,303 + 1,101 + 988 = 3,391 um^2. | scratch decks in build/scratch_biasok (not committed: the extracted bias, NOK forced to VDD/2, seeds 1 to 100); signoff sim signoff/kobrel_bias.toml bias at tt, slow and fast (biasok_delay_us); signoff sim loopgain --corner slow --samples 30 --at vdd=1.5: 30 of 30, least 4.108, NOK at least 1.446 V |
| 89 | The .ci/run of 110fa6f failed four rows at tt. model_rneg and regulation_margin: the model bench's probe at the settled current + 0.1 I_b stopped, "holding port xo at 0.616784 V moved the operating point (0 V, 1.22e-07 A in the port)" (tt and fast). startup_ramp and ramp_outputs_low: in the 1 us EN-high ramp the regulator's VSET left for -1,683 V at VDD 0.87 V and stayed there, and ramp_post rejected the run. The bias change of row 88 moved both simulations' paths. | Row 60's open item: Newton's default reltol of 1e-3 leaves up to 0.6 mV on a port, which at the amplifier's 1 to 3 mS is 0.1 to 0.6 uA in the hold source, against the hold check's 0.1 uA. And the false solution of rows 44, 56 and 84, here on VSET, the tap of the regulator's res_xhigh_po divider: with steps of up to 20 ns ngspice left through the resistor model's voltage coefficient. | The probe's operating points run at reltol 1e-4 (kobrel/loopgain.py): 0.1 nA in the port of that deck; the hold check stays at 0.1 uA. The 1 us EN-high ramp takes steps of up to 10 ns: VSET stays at 0.879 V with 10 or 5 ns steps. | the CI run of 110fa6f; its tt probe deck rerun at reltol 1e-3 (122 nA) and 1e-4 (0.1 nA); the first 3 us of its ramp deck at 20, 10 and 5 ns steps; signoff sim loopgain --samples 30 --at vdd=1.5 at slow, tt and fast (30 of 30 each, least 4.108, 5.437, 6.912; no gmin or source stepping); signoff sim model at tt and fast and ramp at tt, slow and fast (startup_ramp 3.08 / 5.34 / 2.72 us); the .ci/run of de59cc0: 48 of 48 rows met, SIGNOFF PASS on every configuration |
