# Kobrel design review table

The plan was reviewed before any circuit existed (findings R1 to R8), and a second
reading of the plan added the cases S1 to S4. The review of the first circuit added C1 to C4, and the review of the drawn core and the
model D1 to D10; the review of the plan beyond the specification P1 to P5; the review of the regulator and of the plan for the whole macro A1, A2 and W1 to W5; a reading of the documents E1; a check of the drawn cells against the kit's rules K1. Each row gives the failing case, its
severity, the fix and the test or run that covers it. A row whose bench is not built yet
names its entry in signoff/pending.

## 1. First review

| id | failing case | severity | fix | covered by |
|---|---|---|---|---|
| R1 | The loop gain of eq. 7 read at its own zero phase gives 5.64 for an ideal 1.40 mS Pierce whose true figure is 3.00, and has three roots. | high | The active transadmittance of the amplifier network is scaled by k until det(Ya + Yb) = 0 at a real frequency; loop_gain = 1/k, f0 there, on the load-resonance branch (kobrel/loopgain.py). T at its own zero phase and -Re(Zc)/Rm are printed beside it. | tests/test_loopgain.py (Colpitts of eqs. 18 to 20; ideal Pierce 1.40 mS gives 3.003, 0.466 mS gives 1.000, eq. 7 gives 5.65); row loop_gain at every corner at 1.5 V, both temperatures, and loop_gain_mismatch (30 samples at slow) |
| R2 | From power-down at slow the gate charges through Rf into C1 + C0 for 11 to 25 us. | high | Equaliser XI-XO (nfet_01v8_lvt with a PMOS) closed in power-down and until BIASOK, which rises about 1 us after the bias current; the stage settles diode-connected. VREF's low-pass is 0.5 us. | row dc_settle at every corner, over XI, XO, IBAMP, the bias's VN and VP, the slicer's input, VREF, VPK and the amplitude regulator's TH, VSET and VB (5.411 us at slow in the CI run of 4fee583, worst node TH) |
| R3 | clk_en falling at once on EN reaches the transparent latch asynchronously and cuts a pulse. | high | clk_en comes only from a flop on CLKR rising; RDY falls at once; the sequencer in kobrel_clkgate ends ana_en after STOP and GATEQ low, or on a 3 to 5 us timeout. | row runt_gate (CLKEN edges every 0.5 ns over 0 to 34.5 ns after CLKR rises, rising and falling, every corner); row runt_logic waits for the logic bench (pending) |
| R4 | The sticky qualified flag survives a power-down, and flops start at random with EN tied high. | high | Every flop is cleared while ana_en or BIASOK is low and released through a 2-flop reset synchroniser on CLKR; CLKR is held low while the slicer is disabled or BIASOK is low. | rows top_unqualified_clock and top_ready_again (second EN rise in the top bench, every corner); startup_ramp (ramp bench, every corner); logic_bench and logic_reset wait for their benches (pending) |
| R5 | -(loop gain) x Rm is 7 to 15% off the negative resistance, and two definitions differ by 2. | medium | One definition, Re(Zc) seen by the motional arm with C0 and strays on the circuit side, at f0. | row model_rneg (bench model, every corner): the model's closed form on a pi network of conductances and capacitances from the amplifier's 1 MHz y-parameters, C1, C2, C0 and strays, against the return-ratio probe at f0: 0.21 to 1.11 % (CI run of ff20c43); tests/test_model.py checks the closed form against hand-solved cases and a nodal solve at a loop gain near 8 |
| R6 | At slow and cold the amplitude is current-limited near the threshold. | high | The amplifier carries 150 uA at slow and -40 C (gm/ID 18, 2.78 mS); threshold 150 mV +-20% with about 11% hysteresis. | rows detector_threshold (141.4 to 148.4 mV over corners, 133.2 to 156.8 mV over 30 mismatch samples at slow, CI run of 13e3ff2, the sweep extrapolated to zero rate: design log row 38), detector_hysteresis (7.2 to 9.2 %); the top bench qualifies at every corner; row startup_time (model, integrated on the describing function's envelope up to the corner's simulated threshold, plus 1,024 + 4 cycles): 1.25 to 2.22 ms at 1.5 V; model.amplitude_below_threshold 0 at every corner, the settled amplitude 0.458 to 0.673 V against a threshold of 141.6 to 148.6 mV (CI run of ff20c43) |
| R7 | The wide PMOS load holds full VDD in power-down and leaks 0.4 to 0.8 uA. | medium | A series power-down PMOS (W 23, L 0.15) stacks the lvt load off; XI and XO are held at VSS; clock-gate timers use pfet_01v8_hvt. | row pd_current from a 20 us transient with the gate-level logic, at 85 C at every corner (0.09 uA at fast) |
| R8 | Gear integration damps the crystal 3.7 times faster than its own loss. | medium | Trapezoidal integration in the top bench, 0.5 ns step. | design log section 5: amplitude ratio 0.9244 (trapezoidal) against 0.9243 expected and 0.7964 (gear) over 47 us; only the ramp bench, whose crystal is at rest as C0, integrates with gear (design log row 44) |

## 2. Second review

| id | failing case | severity | fix | covered by |
|---|---|---|---|---|
| S1 | With EN high during a supply ramp, an unsettled slicer can leave the gate latch closed on a random 1, and CLK high. | high | The slicer holds CLKR low while its EN or BIASOK is low, which opens the latch onto the cleared CLKEN; the clock-gate latch is also cleared while the sequencer is off, and its timers start the sequencer off at power-up. | row pd_outputs (CLK and RDY low in power-down, every corner); rows startup_ramp and ramp_outputs_low (benches/ramp.spice: 1 us and 1 ms supply ramps with EN high and low, logic as its gate netlist, every corner: the same nodes as dc_settle but VPK settled 3.05, 5.29 and 2.68 us after VDD at tt, slow and fast in the CI run of 4fee583; CLK and RDY, each on 50 fF, never above 10% of the final VDD; from VDD 1.5 V up the macro holds both low, and into a light CMOS load they rise with the supply below that; single-corner runs `signoff sim signoff/kobrel.toml ramp --corner C`, and the CI run) |
| S2 | EN low for about 130 ns drops clk_en but never ana_en, so the qualification survives. | high | The en synchroniser is sticky: once it samples en low, STOP rises and the shutdown completes whatever EN does; ana_en then stays low for a minimum off time of 1.1 to 1.7 us. | rows enable_pulse_runts, enable_pulse_early and enable_pulse_restart (benches/enable.spice, whole macro with the crystal, logic in d_cosim): EN low for 130 ns (high again before the gate shuts) and 205 ns (high again -0.2 to +2.3 ns from ANAEN falling), at every corner; 1,030 to 1,047 CLKR cycles from the shutdown to the new clock (CI run of commit f52a860); widths from below one CLKR cycle to several microseconds run in the logic bench (row logic_bench, benches/logic.py: 31 EN-low widths from 0.2 ns to 8 us at six CLKR phases, RTL with a behavioural clock gate and sequencer); on transistors only the 130 and 205 ns pulses run |
| S3 | EN falling just after clk_en rises cuts ana_en at once and can emit a runt. | high | ana_en is held in a latch in kobrel_clkgate, released only when STOP is high and GATEQ low, or on the timeout. | the same enable rows: EN falls 15.6 to 16.3 ns after the qualifying CLKR edge, inside its high phase, at every corner, with no runt; the logic bench's 152 EN falls around the qualifying edge (RTL), which also check that RDY moves only on CLKR rising edges or at the clear, never rises once EN has been sampled low, falls on the edge after that sample and stays high for at least a CLKR period (272 pulses, shortest 62.5 ns); `make en-fall-gates` (docs/en_fall_gates.md, commit 87a5a48): the whole macro with the logic as its gate netlist and the whole first count, EN falling at 10 phases from two CLKR edges before the qualifying edge to late in its low phase, tt and slow at 1.5 V: 20 of 20 runs pass, no runt at CLK, RDY falling on the second CLKR edge after EN (64.9 to 127.7 ns), no RDY pulse shorter than 62.16 ns. The 1 ns RDY pulse that this run found when EN fell 2.3 ns after the qualifying edge (design log row 53) is gone since RDY is a flop on CLKR (row 55). An EN fall in the CLKR period before the qualifying edge, not yet sampled, still gives one whole RDY pulse and one CLK pulse; RDY falls one to two CLKR periods after EN, where the plan (architecture, power-down step 5) says it falls at once |
| S4 | No row fails if DET is high with no oscillation. | high | New rows detector_rest (DET low at 0 and 100 mV peak) and detector_threshold (120 to 180 mV), at every corner and over a 30-sample mismatch run at slow, on the real bias and amplifier. | benches/detector.spice; a standalone run showed DET high for 0.17 to 0.28 us right after enable at tt and slow, which no row judges yet; it can at most start a count that restarts when DET falls |

## 3. Review of the first circuit

Figures named "CI run" come from the `.ci/run` named in the README's results section;
the others name their own command.

| id | failing case | severity | fix | covered by |
|---|---|---|---|---|
| C1 | Nodes that float in power-down void runs: dcsettle at slow, 85 C stopped in the detector divider's res_xhigh_po ("out of range for ^"), and the same error voided loop-gain mismatch sample 27 at fast, 1.5 V. | high | Every power-down node gets a conducting path: the divider's top (XMtd), the follower's and replica's drains (XMpkc, XMrc) in kobrel_peakdet, the comparator's tail and hysteresis source (XMtc, XMhc) in kobrel_cmp, each a minimum NMOS on the disable line. The whole-macro benches start their operating point from ANAEN low (`.nodeset`). The loop-gain probe starts XI, XO, the slicer's input and first-stage output, and the inner nodes of the drawn resistors, at mid-supply, with 500 Newton steps (design log rows 26 and 27; a global rshunt was tried and gave a false operating point). | own rows dc_settle_hot (dcsettle at slow, 85 C: 3.941 us in the CI run of 4fee583, with every node defined, no "singular matrix" in its log; pdcurrent at slow, 85 C: 0.0027 uA, no warning) and loop_gain_mismatch_fast (30 samples at fast, 1.5 V: 30 of 30, 7.151 to 7.919, `signoff sim signoff/kobrel.toml loopgain --corner fast --samples 30 --at vdd=1.5`); mismatch at slow, 85 C: 30 of 30, 4.290 to 4.920; the CI run |
| C2 | No run takes the macro through the detector threshold: the crystal started with 1,300 V on Cm under uic. | high | The crystal model starts charge-neutral: a bench fixture drives its start current through Lm in the operating point and steps to zero at 10 ps, so Cm sits at its operating-point voltage (benches/xtal16m.spice, istart); top and enable start this way. `make wakeup` (benches/wakeup.py) runs the whole macro with the logic from 41 mV peak on XI at slow and tt. | docs/wakeup.md (tt: DET at 160.1 us, RDY at 224.3 us, no runt, no CLK edge before RDY); top and enable rows in the CI run |
| C3 | Amplitude and drive level are measured nowhere. | medium | The top bench prints the XI and XO amplitudes, the drive level Rm <i_m^2> (kobrel/drive.py, tests/test_drive.py) and the drift of XI's amplitude. | top bench figures top.xi_amp_v, top.xo_amp_v, top.drive_uw, top.xi_amp_drift_pct at every corner in the CI run of 13e3ff2 (README results): about 20 us after a start at 1.2 mA, within 0.5 % of the window before; the envelope settles over about 0.6 ms, so the settled amplitude and drive level come from the model, checked against the transistors with the crystal's Q divided by 200 (row model_amplitude, 0.8 to 11.2 %); highest drive level 94.6 uW at fast from the model, about 120 uW at the transistors' amplitude there (CI run of ff20c43, README and datasheet section 7) |
| C4 | `make demo` on a fresh machine stopped after 12 minutes with "No module named 'numpy'". | medium | `make demo`, `make check` and every target that runs Python take the pinned packages first (build/python-packages.stamp from requirements.txt); .ci/run calls `make check`. | a clean clone with a new virtual environment that had no numpy: `make setup test PYTHON=<that python>` installed requirements.txt and ran the tests (a standalone run outside CI, not recorded in docs); `make demo` itself was not rerun on a bare Python then; since D3 every Python runs in build/venv, and `make demo` and `make test` ran from fresh clones with two Pythons (row D3) |

## 4. Review of the drawn core and the model

D2, D3, D9 and D10 are the repairs that come before any new circuit; D1 is the amplitude
regulator; D4 to D8 (the drawing of every block, the macro's pins and LEF) are not
built yet and name where they stand. "CI run" is the `.ci/run` named in the README's
results section.

| id | failing case | severity | fix | covered by |
|---|---|---|---|---|
| D1 | The amplitude is set by the rails: XO bottoms out for 14 to 22 % of each cycle, and the drive level reaches about 120 uW at fast. | high | An amplitude regulator, cells/kobrel_aac.spice, on the amplifier's IBAMP port (amplifier and bias unchanged): full current at small amplitude, less as XI's amplitude passes its set value, 0.3 V peak; its sense is XI's trough against XI's mean on an AC-coupled copy (design log row 63 says why not the detector's divider), its filter a 1.8 pF capacitor on the load's gate, which also cut the noise factor F about tenfold (row 69). Design log rows 63 to 71. | rows amplitude_window and amplitude_window_1v5 (settled XI, every corner, own supply and 1.5 V), amplitude_set and amplitude_window_mismatch (the set amplitude, forced-XI bench; 30 samples at slow), detector_margin, drive_level, xo_min, amplitude_ripple, run_current_regulated, regulation_margin (the amplitude loop with the real crystal, model), model_amplitude; the planted fault tests/faults/aac_sense_tap.patch (row amplitude_set); `make regulation` (docs/regulation.md: the supported crystal at tt from 0.242 V to 0.2997 V settled, 3ae0318's netlists); stability_margin keeps the small-signal loops (the regulator has no loop inside it). Every row met at tt, slow and fast in the CI run of 5bbab8e (README, run-mode table) |
| D2 | loopgain at tt, 1.5 V, 30 mismatch samples: sample 16 voided ("6.03e178 out of range for ^" in the slicer's folded feedback resistor). | high | The probe's operating point: node damping, the beta multiplier's gates started at mid-supply and the squaring stage in its power-down state, beside the earlier starts; a warning when an operating point falls back on gmin or source stepping (design log row 59). | own row loop_gain_mismatch_tt (30 samples at tt, 1.5 V): `signoff sim signoff/kobrel.toml loopgain --corner tt --samples 30 --at vdd=1.5` at 1f989fe, 30 of 30, 5.517 to 6.339, no warning, and the CI run; tests/test_spice.py and tests/test_loopgain.py on the extracted blocks; 700 further draws converged directly; `make mc200` (docs/mc200.md, c56fe56): 400 of 400, least 3.864, none voided |
| D3 | `make check` on a clean clone with the Debian Python 3.13 first on PATH stopped with "externally-managed-environment". | high | The Makefile makes build/venv from the first python3 on PATH and runs every Python through it, signoff's benches included; .ci/run installs python3-venv where missing (design log row 58). | fresh clones of 55cfedd with an empty HOME: Debian Python 3.13.5 first on PATH, `make test` (143 passed) and `make demo` (275 s), both exit 0; pyenv Python 3.12.1 first on PATH, `make test` and `make demo` (271 s), both exit 0; the CI run (pyenv Python 3.11 first on PATH) |
| D4 | The drawn core takes 5,863 um^2 against 3,000. | medium | Redrawn beneath the MIM field: section 6, D4. | signoff/pending, core_area (3,391 um^2, three recorded attempts) |
| D5 | The bias's common-centroid mirrors lie under uneven metal (MIM edge over half the K = 4 array). | medium | Section 6, D5. | the bias configuration; the detector and loop-gain mismatch rows |
| D6 | The slicer's tracking resistors are drawn unlike the devices they track (+3.9 to +7.5 %); the squaring unit sits alone. | medium | Section 6, D6. | the slicer configuration's rows and its mismatch rows |
| D7 | No LEF, boundary or edge pins; labels off grid. | medium | Open, with the whole macro's drawing. | nothing yet |
| D8 | The amplifier's source and VSS wiring is thin: amp_gm 2.450 to 2.341 mS at tt with resistance extracted. | medium | Section 6, D8. | a resistance-and-capacitance extraction outside CI (design log row 78) |
| D9 | The model's start-up began from the crystal's thermal noise only, about 18 % long. | low | The start is (1 + F Rm / (Rneg - Rm)) kT / Lm with the corner's own noise factor F, run before the start-up figure; F missing or below 1 stops the bench (design log row 57). | tests/test_model.py: test_start_with_the_circuit_noise_by_hand (hand-solved), test_start_variance_against_the_exact_resonator, test_start_needs_a_noise_factor; `signoff sim signoff/kobrel.toml model` at 221a3e4: 1.627 to 1.337 ms at tt, 1.5 V, 2.216 to 1.824 ms at slow; row startup_time in the CI run; the datasheet says which start it assumes |
| D10 | `make demo` silent for 274 s; the README's tool list short; areas given twice, differently; the demo plot mistitled; DET, CLKR, CLKEN, ANAEN and BIASOK undefined. | low | make demo prints what it runs and about how long first; README section 3 lists every tool that `make check` needs and how signoff is provided; layout/kobrel_core.py prints each cell's GDS extent, the figure signoff's area_um2 reads (1,813.2, 1,534.3, 2,516.3 um^2); the plot, now docs/top_tt.png, says it starts at 1.2 mA with the first count shortened; the README defines the five signals under its block diagram. | `make demo` from the fresh clones of D3 (its first lines name the bench and its time); `make layout` |

## 5. Review of the plan beyond the specification

P1 to P5 corrected the plan for the regulator and the whole macro before either was built;
P3 belongs to the drawing of the macro, which is not built yet.

| id | failing case | severity | fix | covered by |
|---|---|---|---|---|
| P1 | A lowest XO of 0.1 V conflicts with a 0.3 V set amplitude: XI's mean falls about 0.2 V as the amplifier conducts for less of each cycle. | medium | Window 0.22 to 0.38 V; XO never below VSS; the model prints XI's mean and the lowest XO. | rows amplitude_window, amplitude_window_1v5, xo_min (transistors); the amplitude bench's model_xi_mean_v and model_xo_min_v |
| P2 | Neither regulator form as first worded holds the window: Vittoz's weak-inversion form is proportional to absolute temperature, and the absolute peak against a fixed reference sets a threshold voltage. | high | Sense peak minus mean. Built as XI's trough against its mean on an AC-coupled copy at a fixed VB, the offset 2/11 of an NMOS VGS; the detector's own divider ran out of headroom (design log row 63). | rows amplitude_window (tt, slow at -40 C, fast at 85 C) and amplitude_set; the forced law's set amplitude at each corner |
| P3 | A 20,000 um^2 macro cannot hold its capacitors and logic. | medium | Row at 25,000 um^2 with the whole macro. | nothing yet: the macro is not drawn |
| P4 | The amplitude loop cannot feed the locked stability_margin row, and a Q / 200 bench squegs. | high | Own row regulation_margin from the model with the real crystal on transistor inputs (the forced law's slope and time constant, the amplifier's XI-mean time constant); the settled figures from a Q / 20 crystal. | rows regulation_margin and amplitude_ripple; `make regulation` (the real crystal, settled without overshoot) |
| P5 | The work orders overran and drew the amplifier and bias twice. | medium | The regulator steers the existing IBAMP port; the set amplitude's mismatch from a short forced-XI bench; `make regulation` at tt only. | kobrel_amp and kobrel_bias unchanged (their configurations); the bench aacset; the Makefile's regulation target, outside CI |


## 6. Review of the regulator and of the plan for the whole macro

A1 and A2 are repairs of the regulator; W1 to W5 concern drawing every block and
assembling the macro. This section covers the floorplan, the MIM field and the core
redrawn beneath it; the other four blocks, the CI cuts and the assembly follow. "CI run"
is the `.ci/run` named in the README's results section.

| id | failing case | severity | fix | covered by |
|---|---|---|---|---|
| A1 | The run-mode phase-noise estimate gave the regulator's current as an ideal source: F with its devices live was 33.7 / 26.7 at slow, 59.4 / 40.2 at tt, 105.4 / 64.9 at fast. | medium | XCpg, 1 pF from PG to VDD in kobrel_aac, filters the pair, tail and dead-zone units before the 1 : 8 mirror (a pole near 1 MHz at the settled current); the amplitude bench takes F at the settled bias with the regulator's own devices live, its trough hold held at the DC voltage that gives its settled current, and prints the ideal-source figure beside it (design log row 82). | the amplitude bench at every corner in the CI run (model_noise_factor_settled and model_pn_1khz_dbc_estimate_settled beside the _ideal_source pair); the datasheet's phase-noise table, section 8, from that run |
| A2 | No row could see the regulator's inner loop through IBAMP, the amplifier's current, XI's mean and the XCc-XRb high-pass, which limit-cycled at 1 : 16. | high | benches/aacloop.spice: XI forced at the level where the regulator sources half of I_b, a 5 % step into IBAMP, the loop closed and opened at PG; row aac_inner_loop bounds the damping it takes away (at most half, about 6 dB of gain margin at the ring) at every corner; regulation_margin stays (design log row 83). | row aac_inner_loop in the CI run; the planted fault tests/faults/aac_mirror_16.patch (the 1 : 16 mirror) fails it at every corner (0.60 / 0.87 / 0.68 against 0.5 in the faults check of the CI run of 9de53ba) |
| W1 | The 25,000 um^2 macro cannot hold its blocks beside the MIM arrays. | high | docs/floorplan.md: the MIM field over every analog block, blocks on diffusion to metal 2, floating coupling units in an XI edge strip, the logic strip along the lower edge with its pin side and order, the straps and pins; 175.1 x 139.4 um, 24,409 um^2 estimated. | the floorplan PNG drawn by `make layout-png` from the drawn field and blocks; the field (signoff/kobrel_caps.toml) and the amplifier, bias and slicer drawn to it |
| W2 | CI with every block extracted would take about 86 minutes. | medium | Begun: resistors stay in as few segments as before (amplifier 5, bias 2, slicer 14), and the forced staircase of the set-amplitude law ends at 0.40 V (design log row 85). The rest comes with the other four blocks. | the CI run's time (README, section 4) |
| W3 | Planted faults stop being seen once their blocks are drawn, and the bias's two patches no longer apply after the redraw. | high | caps_unit_density planted again in the layout script (the field's units drawn 35.36 um square, built by `make layout`); bias_resistor_length and bias_resistor_segment_layout made again on the redrawn bias; aac_sense_tap made again on the present cell (still a schematic patch until the regulator is drawn). | the CI run's faults check: caps_unit_density fails startup_time, bias_resistor_length fails loop_gain, bias_resistor_segment_layout fails the bias's LVS, aac_sense_tap fails amplitude_set |
| W4 | The assembled macro would be checked where it matters least. | medium | Not built: the assembly comes last. | nothing yet |
| W5 | The drawing work did not fit two issues and drew blocks before their place was known. | medium | Floorplan first, then the field and the core beneath it, then the other four blocks, then the assembly. | docs/floorplan.md, drawn before the other blocks |
| D4 | The drawn core took 5,863 um^2 against 3,000. | medium | Redrawn beneath the field on diffusion to metal 2: tracks over the rows, metal 1 spines in slots, lone short fingers with their gate contact beside them, rows turned upside down, one resistor bank in the slicer, a 0.3 um ring margin, the slicer's empty resistor row closed; 1,303 + 1,101 + 988 = 3,391 um^2. Three recorded attempts (design log row 79); still 391 um^2 over. | signoff/pending, core_area; the area of each block printed by its configuration (kobrel_*.area_um2), and the slicer's goal of at most 1,000 um^2 |
| D5 | The bias's common-centroid mirrors lay under uneven metal. | medium | No MIM over any block of the core (the field's metal 3 plate lies evenly over all); every track that crosses a matched element is drawn over all of it, dummies included; the beta multiplier in two rows turned about their common centre with every device in both; the PMOS mirror ABBA in one row. | signoff/kobrel_bias.toml (bias_current); the loop-gain and detector mismatch rows in the CI run |
| D6 | The slicer's tracking resistors were drawn unlike the devices they track, and the squaring unit sat alone. | medium | One bank, one segment each, one direction: XRhp beside XRp2 (18 um each), XRhn beside XRn2 (12 um); the squaring unit's fingers in their own island between the first stage's second and third units, in the NMOS and PMOS groups. | signoff/kobrel_slicer.toml: slicer_trip and the stretch rest-margin rows, with 30 mismatch samples at slow; the rest margin's spread under mismatch is the circuit's and stays open (design log row 81; in the CI run of de59cc0 9 of 30 samples under 10 mV on the upper edge, 3 below zero, and one on the lower) |
| D8 | The amplifier's source and VSS wiring was thin. | medium | VDD, VSS and the load's source SL as three tracks over every row with three-via spines; the extraction showed SL, not VSS, as the cause (design log row 78). | a resistance-and-capacitance extraction outside CI: amp_gm 2.374 / 2.640 / 2.192 mS against 2.450 / 2.727 / 2.259 capacitance only (the review's 2.341 at tt) |

## 7. Reading of the documents

| id | failing case | severity | fix | covered by |
|---|---|---|---|---|
| E1 | Settle figures omitted the regulator's nodes; CLK and RDY stay low in a ramp only on 50 fF. | low | dcsettle and ramp judge TH, VSET and VB; the ramp row names its load. | dc_settle, startup_ramp; CI run of 4fee583 |

## 8. Kit rules outside the sign-off deck

| id | failing case | severity | fix | covered by |
|---|---|---|---|---|
| K1 | licon.15: npc 0.095 um, not 0.1, past gate licons in kobrel_amp (17), kobrel_bias (22) and kobrel_slicer (18); signoff's KLayout deck lacks the rule. | medium | Each gate's npc is drawn from its cut as set on the grid; a lone short finger's cut lies on the grid at most 0.245 um past the diffusion. | `make rules` in `make check`: 0 hits on each drawn cell in the CI run of de59cc0; tests/test_rules.py plants 0.095 um and missing npc |
