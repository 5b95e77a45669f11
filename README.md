# Kobrel: 16 MHz Pierce crystal oscillator macro for SKY130

Kobrel is a crystal oscillator hard macro for a SKY130 microcontroller. One NMOS
common-source amplifier with a PMOS current-source load and a res_xhigh_po gate-bias
resistor drives the crystal between XI and XO, loaded by two on-chip MIM capacitors. A
beta-multiplier constant-gm bias sets the amplifier's transconductance, a peak detector and
comparator report the amplitude, an AC-coupled self-biased slicer with a Schmitt squaring
stage squares XI, and a SystemVerilog qualification counter keeps the clock pin low, with
no runt pulse, until the crystal has run 1,024 cycles above the detector threshold. In its
run mode an amplitude regulator keeps the amplifier at full current while the amplitude is
small and lowers it as XI's amplitude grows, so that XI settles at about 0.3 V peak
(0.26 to 0.35 V over corners) rather than at the rails. One supply (1.5 to 1.95 V), core
devices, -40 to 85 C, no trim. C1 and C2 are drawn as one MIM field that lies over the
analog blocks, and the amplifier, bias and slicer are drawn beneath it on diffusion to
metal 2 (docs/floorplan.md); the other blocks are drawn next.

## 1. Block diagram

```
            crystal (off chip, 9 pF load)
      XI ───────────/\/\/──────────── XO
      │                                │
   C1 ┴ MIM          ┌────────────┐ C2 ┴ MIM
      │     gate ───►│ amp: NMOS  ├───►│ drain
      │              │ PMOS load  │    │
      │         Rf ~1 Mohm XI-XO, equaliser, power-down clamps
      │              └─────▲──────┘
      │                    │ IBAMP (the load's gate; 1.8 pF filter)
      ├──► regulator (aac) ┘ sources into IBAMP as XI's trough, against
      │    its mean, passes 2/11 of an NMOS VGS: XI held near 0.3 V peak
      ├──► slicer (AC-coupled, Schmitt) ─────► CLKR ──┬──► clock gate ──► CLK
      │                                               │    (latch + AND,
      └──► peak detector ──► VPK, VREF ──► cmp ──► DET │     sequencer)
                                                       ▼         ▲ │
            bias (beta multiplier, start-up,      ctrl (SV): sync, │ │ ANAEN to
            BIASOK) ──► IBAMP, IBDET (detector,   1,024 count ─────┘ │ every block
            regulator), IBCMP                                        │
                                   EN ──────────► ─► CLKEN, RDY, STOP ◄┘
```

The pins are VDD, VSS, EN (enable in), XI and XO (the crystal), CLK (the released clock)
and RDY (high while CLK is released). Inside the macro:

- DET: the comparator's output, high while the held peak of XI stands above the detector
  threshold (150 mV peak +-20 %, with hysteresis);
- CLKR: the raw clock, the slicer's square of XI, before the gate;
- CLKEN: the logic's gate enable, which lets CLKR through to CLK; it moves only on a CLKR
  rising edge, after 1,024 consecutive cycles with DET high;
- ANAEN: the analog enable, raised from EN and dropped by the clock gate's sequencer once
  the logic has stopped the clock (STOP) or a timeout ends; it powers every block;
- BIASOK: the bias block's flag that its current has settled; low, it holds every flop of
  the logic clear and CLKR low.

## 2. Results

The table below gives each measured row at the typical (tt, 1.8 V, 27 C), slow (ss, 1.5 V,
-40 C, res and cap high) and fast (ff, 1.95 V, 85 C, res and cap low) corners. A range
spans the temperatures, parameters or mismatch samples that the row runs at that corner.
Every figure in the table comes from the `.ci/run` of commit de59cc0 on a clean clone with
an empty HOME and the Debian system Python first on PATH, on an otherwise idle 8-core
machine (2026-12-27, 48 min 0 s of wall time, 305 CPU-min of user time, exit 0): SIGNOFF
PASS on signoff/kobrel.toml, every row met (the spec check's 48 of 48 items, with the
stretch row supply_pulling beside them), with its five planted faults caught, and SIGNOFF
PASS on signoff/kobrel_amp.toml, kobrel_bias.toml, kobrel_caps.toml and
kobrel_slicer.toml. Against the `.ci/run` of 4fee583 (2026-12-27, 42 min 54 s, the same
checks passed), the netlists differ in the gate contacts' npc and the placement that
follows it (design log row 87), in BIASOK's current ratio, which lowers IBAMP by 1 % (row
88), and in the loop-gain probe's operating-point tolerance and the 1 us ramp's steps (row
89). Most rows moved by under 2 %; stability_margin and model_rneg at tt by 2.8 and 3.4 %,
run_current at tt by 6 % (152.0 to 142.9 uA), the small figures of supply_pulling,
amplitude_ripple and model_amplitude by more, and the mismatch rows' ranges, since each
fixed seed now draws other values. The `.ci/run` of 48f5186
(2026-12-26, 72 min 1 s, exit 0, the same checks passed) made the figures of the text
around the table where no other run is named.
The one item still open stands in signoff/pending: the core area. The MIM field, the
amplifier, the bias and the slicer are simulated as their extracted layouts (capacitance
only, from `make layout`); the detector, comparator, amplitude regulator, clock gate and
logic as their schematics, so signoff labels a row "schematic" whenever one of those is in
its bench, and "configured" where every cell is drawn. The table was printed by `python3
-m kobrel.results` from the build/signoff/kobrel/spec/values.csv of the run of de59cc0.
startup_time is at 1.5 V; model_rneg and model_amplitude at each corner's own supply.

| row | limit | unit | tt | slow | fast | netlist |
|---|---|---|---|---|---|---|
| loop_gain | >= 3 |  | 5.758 to 6.052 | 4.556 to 4.715 | 7.363 to 7.84 | schematic |
| loop_gain_mismatch | >= 3 |  | - | 4.108 to 5.197 | - | schematic |
| dc_settle | <= 10 | us | 3.343 | 5.462 | 3.075 | schematic |
| duty_cycle | >= 45, <= 55 | % | 50.64 | 51.91 | 50.28 | schematic |
| runt_transistor | <= 0 |  | 0 | 0 | 0 | schematic |
| runt_gate | <= 0 |  | 0 | 0 | 0 | schematic |
| runt_logic | <= 0 |  | 0 | - | - | configured |
| pd_current | <= 1 | uA | 0.01529 | 0.002842 | 0.1003 | schematic |
| run_current | <= 400 | uA | 142.9 | - | - | schematic |
| startup_time | <= 5 | ms | 1.503 | 2.07 | 1.148 | schematic |
| model_rneg | <= 5 | % | 1.345 | 1.903 | 1.687 | schematic |
| startup_ramp | <= 10 | us | 3.08 | 5.34 | 2.72 | schematic |
| stability_margin | >= 45 | deg | 86.44 | 63.64 | 93.69 | schematic |
| bias_loop | <= 0.9 |  | 0.5119 | 0.5026 | 0.524 | schematic |
| logic_bench | <= 0 |  | 0 | - | - | configured |
| logic_reset | <= 0 |  | 0 | - | - | configured |
| flow_violations | <= 0 |  | 0 | - | - | configured |
| flow_setup_slack | >= 0 | ns | 4.276 | - | - | configured |
| flow_hold_slack | >= 0 | ns | 0.0853 | - | - | configured |
| supply_pulling | <= 2 | ppm | 0.0608 | 0.07906 | 0.07836 | schematic |
| enable_pulse_runts | <= 0 |  | 0 | 0 | 0 | schematic |
| enable_pulse_early | <= 0 |  | 0 | 0 | 0 | schematic |
| enable_pulse_restart | >= 1 |  | 1 | 1 | 1 | schematic |
| model_amplitude | <= 15 | % | 1.8 | 3.131 | 0.01693 | schematic |
| amplitude_window_1v5 | >= 0.22, <= 0.38 | V | 0.2919 | - | 0.3344 | schematic |
| detector_rest | <= 0 |  | 0 | 0 | 0 | schematic |
| detector_rest_mismatch | <= 0 |  | - | 0 | - | schematic |
| detector_threshold | >= 120, <= 180 | mV | 145.4 | 141.3 | 148.4 | schematic |
| detector_threshold_mismatch | >= 120, <= 180 | mV | - | 129.6 to 150.5 | - | schematic |
| detector_hysteresis | >= 5, <= 20 | % | 8.304 | 7.294 | 9.232 | schematic |
| slicer_duty_small | >= 45, <= 55 | % | 50.44 | 48.96 | 50.16 | configured |
| slicer_swing | >= 95 | % | 100 | 100 | 100 | configured |
| top_unqualified_clock | <= 0 |  | 0 | 0 | 0 | schematic |
| top_ready_again | <= 0 |  | 0 | 0 | 0 | schematic |
| pd_outputs | <= 0 |  | 0 | 0 | 0 | schematic |
| ramp_outputs_low | <= 0 |  | 0 | 0 | 0 | schematic |
| dc_settle_hot | <= 10 | us | - | 3.976 | - | schematic |
| loop_gain_mismatch_fast | >= 3 |  | - | - | 6.912 to 7.706 | schematic |
| loop_gain_mismatch_tt | >= 3 |  | 5.437 to 6.356 | - | - | schematic |
| amplitude_window | >= 0.22, <= 0.38 | V | 0.3002 | 0.2549 | 0.345 | schematic |
| amplitude_set | >= 0.22, <= 0.38 | V | 0.261 | 0.2477 | 0.2752 | schematic |
| amplitude_window_mismatch | >= 0.22, <= 0.38 | V | - | 0.2281 to 0.2672 | - | schematic |
| detector_margin | >= 1.3 |  | 2.062 | 1.803 | 2.322 | schematic |
| drive_level | <= 50 | uW | 21.35 | 17.77 | 24.73 | schematic |
| xo_min | >= 0 | V | 0.1105 | 0.24 | 0.03583 | schematic |
| run_current_regulated | <= 200 | uA | 137.3 | - | - | schematic |
| amplitude_ripple | <= 1 | % | 0.03571 | 0.001522 | 0.1258 | schematic |
| regulation_margin | >= 45 | deg | 89.39 | 89.42 | 89.53 | schematic |
| aac_inner_loop | <= 0.5 |  | 0.3785 | 0.2541 | 0.3632 | schematic |

dc_settle and dc_settle_hot judge XI, XO, IBAMP, the bias's VN and VP, the slicer's input,
VREF, VPK and the amplitude regulator's TH, VSET and VB; startup_ramp judges the same nodes
but VPK. The regulator's hold node TH waits at VDD through its start delay and then falls to
its operating point, so it settles last: TH set all three rows at every corner in the run
of 4fee583. ramp_outputs_low loads CLK and RDY with 50 fF each: from VDD 1.5 V up the
macro holds both pins low, and into a light CMOS load they rise with the supply while it
is below the operating range.

The rows from enable_pulse_runts down are the design's own, from signoff/kobrel.toml
(model_amplitude among them); those from amplitude_window down are the run mode's (below).
The same run measured loop-gain frequency errors of +1.4 to +1.5 ppm at tt, -11.3 to -11.2
ppm at slow and +15.5 ppm at fast, and -Re(Zc)/Rm of 6.1 to 6.3 at tt, 4.8 to 4.9 at slow
and 7.7 to 8.1 at fast (the probe at rest, where the regulator carries no current); the
drawn field's C1 and C2, 1.2 to 1.5 % above the schematic's, moved the zero-phase point
about 1.6 ppm down and the loop gain about 1 % down from the run of 5bbab8e. The loop gain
over 30 mismatch samples at slow spans 4.105 to 5.429 (4.346 to 5.298 in that run, whose
extracted netlists drew other mismatch values for each device). The stability bench's
least margins were the slicer's self-bias loop (88.9, 64.9 and 93.7 degrees at tt, slow
and fast); the amplifier's self-bias loop had 95.3, 95.9 and 95.2 degrees, and the beta
multiplier's return ratio was 0.51, 0.50 and 0.52. The running current is bounded at the
typical corner only; the same top bench read 94.7 uA at slow and 213.1 uA at fast, 20 us
after a start near the set amplitude (the settled figures are in the run-mode table
below). The drawn slicer's Schmitt window (signoff/kobrel_slicer.toml, stretch rows) was
51.0, 115.6 and 187.1 mV at slow, tt and fast, with its first stage's rest point 19.9 to
96.5 mV inside either edge (run of de59cc0); over 30 mismatch samples at slow the upper
margin spans -5.7 to 51.7 mV, 9 of them under the 10 mV that the stretch row asks and 3
below zero (design log row 81), the lower 9.9 to 57.6 mV, one under 10 mV. The regulator's inner loop (row aac_inner_loop) takes 0.38, 0.26
and 0.37 of the amplifier's own damping at tt, slow and fast: gain margins of 8.3, 11.7
and 8.7 dB at the ring.

The top and enable benches shorten the first qualification count of each run to its last
64 cycles (benches/ctrl_fastforward.sv, a bench view of the logic; tests/test_fastforward.py):
the qualifying edge, the runts around it and every later count run on the real logic,
and the whole count from reset is run by `make wakeup` below. So RDY rises about 7 us after
EN in those benches, not 66 us.

### Run mode: the amplitude regulator

kobrel_aac (cells/kobrel_aac.spice) couples XI's AC part onto a node biased at a fixed VB,
holds its trough with a PMOS follower against a PMOS replica on VB (so the sense is XI's
trough against its own mean), and compares the difference with 2/11 of an NMOS VGS in a
weak-inversion NMOS pair. Past the set amplitude the pair steers its tail (a fifth of the
bias current I_b that the amplifier's load mirrors) into a 1 : 8 PMOS mirror that sources
into IBAMP, the
amplifier's load gate, so the load diode carries less of the bias's sink current and the
amplifier's current falls; a 1.8 pF capacitor on IBAMP is the loop's filter, and 1 pF on
the mirror's gate filters the regulator's own noise before the mirror's gain. At small
amplitude the tail goes wholly to VDD: the loop-gain, DC-settle, ramp and start-up rows run
with the amplifier at full current. The design log, section 11, argues the choices (rows
63 to 73).

Settled figures of the same CI run, with the regulator, beside the unregulated macro of
the CI run of ff20c43. The transistor figures come from the amplitude bench's settled run
(benches/regulation.py settled_run): network (a) with the clock gate driving CLK into
50 fF and a crystal of Q / 20 (same Rm, C0 and load frequency), started near the set
amplitude and run 70 us, read over the last 5 us; the blocks as their schematics except
the extracted MIM field, amplifier, bias and slicer. The logic is not simulated there.

| figure | tt 1.8 V | tt 1.5 V | slow 1.5 V | fast 1.95 V | fast 1.5 V |
|---|---|---|---|---|---|
| settled XI, transistors (V peak; rows amplitude_window, _1v5: 0.22 to 0.38) | 0.301 | 0.293 | 0.256 | 0.346 | 0.335 |
| the same, unregulated (ff20c43, Q / 200) | 0.592 | 0.549 | 0.438 | 0.757 | 0.642 |
| set amplitude of the forced-XI law, no crystal (row amplitude_set) | 0.261 | 0.259 | 0.248 | 0.276 | 0.271 |
| lowest XO in a settled cycle (V; row xo_min, >= 0) | 0.109 | 0.122 | 0.239 | 0.035 | 0.042 |
| the same, unregulated (design review D1's reading) | - | - | 0.000 | -0.025 | - |
| XI's mean (V) | 0.455 | 0.458 | 0.534 | 0.431 | 0.426 |
| drive level, transistors (uW; row drive_level, <= 50) | 21.5 | 20.3 | 17.9 | 24.9 | 23.3 |
| the same, unregulated (ff20c43, model) | 82.5 | 74.4 | 58.9 | 94.6 | 79.1 |
| macro supply current, settled (uA; row run_current_regulated at tt, <= 200) | 138.4 | 125.8 | 112.9 | 179.4 | 150.9 |
| the same, unregulated (ff20c43, top bench) | 296 | - | 187.1 | 419.5 | - |
| settled XI over the detector's rising threshold (row detector_margin, >= 1.3) | 2.07 | 2.03 | 1.81 | 2.33 | 2.29 |
| envelope ripple, peak to peak over the last 15 us (%; row amplitude_ripple, < 1) | 0.038 | 0.023 | 0.002 | 0.126 | 0.121 |
| amplitude loop's phase margin with the real crystal, model (deg; row regulation_margin, >= 45) | 89.39 | 89.42 | 89.44 | 89.54 | 89.56 |
| its crossover (krad/s) | 7.33 | 6.68 | 6.02 | 6.92 | 6.27 |
| noise factor F at the settled bias, the regulator's devices live (its current as an ideal source) | 43.0 (42.0) | 36.6 (35.9) | 29.8 (29.4) | 64.8 (62.3) | 52.8 (51.3) |
| phase noise at 1 kHz at the settled bias, estimate (dBc/Hz) | -143.6 | -144.0 | -145.4 | -141.8 | -142.4 |
| the same, unregulated (ff20c43, at rest) | -135.7 | -136.0 | -137.3 | -133.9 | -134.1 |

The unregulated drive level at fast, 94.6 uW from the model, was about 120 uW on the
transistors' amplitude (12.7 % higher); with the regulator the highest is 24.9 uW. Over 30
mismatch samples at slow, 1.5 V the set amplitude spans 0.2285 to 0.2682 V (row
amplitude_window_mismatch, forced-XI bench; 0.236 to 0.274 V in the run of 5bbab8e, design
log row 86). The regulated phase-noise estimate is F at the settled bias in Leeson's form at
the settled power, with the regulator's own devices live: its trough hold is held at the
DC voltage that gives its settled current, and its 1 pF filter before the output mirror
(XCpg) keeps its noise to 1 to 4 % of F (review A1; datasheet, section 8).

`make regulation` ran the same network with the supported crystal at full Q at tt for 1 ms
(docs/regulation.md, 3ae0318's netlists, 90.5 min of wall time): from 0.242 V the envelope
settled at 0.2997 V, within 1 % by 327 us and with no overshoot, ripple 0.0045 % over the
last 100 us, lowest XO 0.107 V, 20.8 uW, 132.6 uA. The model's regulated envelope (dA/dt =
sigma(A) A on the model bench's table) settles at 0.2965 V beside it.

![Regulated envelope at tt, transistors and model](docs/regulation_envelope.png)

### Model

kobrel/model.py is the oscillator in closed form, fed by block simulations at each corner
(benches/model.py, benches model, amplitude and aacset): the amplifier as a pi network of
conductances and capacitances from its y-parameters at 1 MHz, C1 and C2 from the MIM
arrays, the amplifier's DC characteristic on a grid of XI and XO voltages and its change
with a current into IBAMP, the regulator's static law (XI forced by a 16 MHz staircase
from 0.02 to 0.40 V with no crystal: the current it sources into IBAMP against the
amplitude, and its time constant), and the detector's threshold from two envelope ramps.
From these it gives the negative resistance Re(Zc) that the crystal's motional arm sees,
the start-up time with the regulator acting from a noise-level start (the crystal's thermal
noise plus the circuit's own, referred to the motional arm: the variance (1 + F Rm / (Rneg -
Rm)) kT / Lm, with the noise factor F from .noise at the corner), the settled amplitude
from the describing function on the XI-XO orbit at the regulated bias, the amplitude
loop's phase margin with the real crystal (L(s) = (w_c / s) H_reg(s) H_m(s), w_c =
A |dsigma/dI| dI/dA, with the regulator's lag and the amplifier's XI-mean lag), the drive
level, the lowest XO and a phase-noise estimate. Its references on transistors at the same
corner are the return-ratio probe (row model_rneg) and the settled Q / 20 run above (row
model_amplitude). Figures of the same CI run:

| figure | tt 1.8 V | tt 1.5 V | slow 1.5 V | fast 1.95 V | fast 1.5 V |
|---|---|---|---|---|---|
| start-up from a noise-level start (ms; row startup_time at 1.5 V, <= 5) | 1.373 | 1.491 | 2.051 | 1.048 | 1.141 |
| noise factor F at f0 and at rest (times 4kTRm), which sets the start | 114 | 87 | 52 | 211 | 153 |
| start on XI (uV peak; the crystal's thermal noise alone) | 1.07 (0.23) | 0.98 (0.23) | 0.73 (0.19) | 1.46 (0.26) | 1.31 (0.27) |
| -Re(Zc), model / probe (ohm) | 523.1 / 530.5 | 489.4 / 497.8 | 385.0 / 392.5 | 652.1 / 663.4 | 607.3 / 618.0 |
| model_rneg: error (%, <= 5) | 1.39 | 1.67 | 1.90 | 1.70 | 1.72 |
| settled XI, model / transistors (V peak) | 0.296 / 0.301 | 0.287 / 0.293 | 0.248 / 0.256 | 0.346 / 0.346 | 0.335 / 0.335 |
| model_amplitude: difference (%, <= 15) | 1.8 | 1.9 | 3.1 | 0.08 | 0.09 |
| drive level, model (uW) | 21.7 | 20.5 | 17.6 | 25.8 | 24.1 |
| lowest XO, model (V) | 0.137 | 0.150 | 0.272 | 0.044 | 0.054 |
| detector threshold, model bench (mV peak) | 145.7 | 144.1 | 141.6 | 148.6 | 146.4 |
| phase noise at 1 kHz, estimate at rest's F and the settled power (dBc/Hz) | -139.3 | -140.3 | -142.9 | -136.6 | -137.8 |

The start-up is about 10 % longer than in the CI run of 07465d0 (1.337, 1.824 and 1.026 ms
at 1.5 V): the regulator's 1.8 pF on IBAMP shunts the bias noise that led F, so the growth
starts from a smaller noise (design log row 69), and the drawn field's C1 and C2 take
about 1 % of the loop gain. The model's -Re(Zc) is 1.4 to 1.9 % under the probe's, where it
was 0.2 to 1.1 % without the regulator, whose coupling from XI and filter on IBAMP are in
the model's 1 MHz y-parameters (design log rows 64 and 69). The model's settled amplitude
is within 3.2 % of the transistors' at every corner, against 11.3 % at fast unregulated,
where the drain swung furthest below ground. The phase noise is an estimate from .noise in
Leeson's form (datasheet, section 8); the kit's res_xhigh_po makes no noise in ngspice, so
the bench gives each a thermal-noise stand-in.

The planted fault tests/faults/caps_unit_density.patch draws every MIM unit of the field
35.36 um square, as if sized for 1 fF/um2, so that C1 and C2 as extracted double (30.5 pF
at tt against 15.4): built by `make layout`, it fails startup_time (10.26 ms at slow,
1.5 V, in the faults check of the CI run). The
planted fault tests/faults/aac_sense_tap.patch puts the regulator's sense gate on the top
of its offset divider in place of the tap, so the set amplitude loses its offset and fails
amplitude_set (0.067 to 0.099 V); tests/faults/aac_mirror_16.patch draws the regulator's
output mirror 1 : 16, whose inner loop limit-cycled, and fails aac_inner_loop (0.60 to 0.87
against 0.5 at the three corners).

### Amplitude in the top bench

The top bench starts the supported crystal charge-neutral at 0.72 mA of motional current,
about 0.3 V peak on XI, near the set amplitude, and reads the amplitudes, the crystal's
drive level (Rm times the mean square of the motional current) over the 5 us before EN
falls at 24 us, and XI's change from the 5 us before those. With the regulator acting
these are about 20 us after the start, not settled ones (the settled figures are in the
run-mode table above); the supply current there is row run_current's at tt.

| corner | XI (V peak) | XO (V peak) | drive level (uW) | XI's change (%) | supply current (uA) |
|---|---|---|---|---|---|
| tt | 0.305 | 0.326 | 19.6 | -3.62 | 152.0 |
| slow | 0.270 | 0.289 | 19.8 | -0.33 | 94.7 |
| fast | 0.320 | 0.374 | 21.4 | 0.20 | 213.1 |

The top bench at tt of the same run is plotted below (XI, EN and RDY, CLK): the clock is
released after the shortened first count, EN falls at 24 us, and CLK stays low after the
second EN rise at 26 us, since the second count runs whole.

![Top bench at typical](docs/top_tt.png)

### Wake-up from a small amplitude

The records of this section and the next (wake-up, model against wake-up, EN falls with
the gate netlist, mismatch over 200 samples, crossings) ran before the regulator was built,
on the netlists of the commits they name, and were not run again with it: below the
detector threshold the regulator sources under 1 % of the amplifier's bias current (its
forced law in the CI run of 48f5186, at 0.15 V: 0.1 nA at tt, 0.1 uA at fast), so the start
they record is the amplifier's at full current, but their settled amplitudes are
unregulated.

`make wakeup` ran the whole macro with the logic, counting the whole 1,024 cycles, from
under 50 mV peak on XI to a qualified clock (docs/wakeup.md, blocks as their schematics,
commit 13e3ff2's netlists): at tt from 41.2 mV, DET rose 160.7 us and RDY 224.9 us after
EN; at slow from 38.6 mV, 248.9 us and 313.1 us. Neither run had a runt or a CLK edge
before RDY. DET fell once within 70 ns of its first rise at both corners (the 16 MHz
ripple on the held peak at the threshold), and the count started again. `make
model-wakeup` starts the model at those runs' own amplitude (docs/model_wakeup.md): its
envelope reaches the transistors' XI level at DET within -0.3 % (tt) and +2.6 % (slow) of
their time, and its RDY comes at 224.4 and 332.5 us (-0.2 % and +6.2 %).

![Start-up envelope, model against transistors](docs/model_wakeup.png)

`make en-fall-gates` drops EN at 10 phases around the qualifying edge with the logic as its
gate netlist on the transistor macro and the whole first count (docs/en_fall_gates.md of
commit 87a5a48, tt and slow at 1.5 V, 20 runs): all 20 pass, no runt at CLK, RDY falling on
the second CLKR edge after EN (64.9 to 127.7 ns) and no RDY pulse shorter than 62.16 ns.
RDY is a flop on CLKR, so it moves only on a CLKR rising edge or at the clear; the 1 ns RDY
pulse that the earlier run of this record found (EN falling 2.3 ns after the qualifying
edge, when RDY fell at once with EN) is gone (design log rows 53 and 55).

![Wake-up envelopes](docs/wakeup_envelope.png)

### Mismatch, crossings, layout

docs/mc200.md records the loop gain over 200 mismatch samples at slow, 1.5 V, at -40 and
85 C (`make mc200` of commit 1f989fe, the probe's new start): all 400 samples gave a
figure with no operating point falling back on gmin stepping, the least 3.864 (-40 C) and
3.990 (85 C). docs/crossings.md records each
block's shortest bench at ten crossings of the ranges: 70 runs, every row met, none voided
by the simulator. The drawn amplifier, bias and slicer are pictured below, from the
script's GDS: 1,303, 1,101 and 988 um^2 (each GDS cell's extent, implants included, as
`make layout` prints it and signoff's kobrel_*.area_um2 reads it; 3,391 in all, against a
3,000 um^2 budget, pending as core_area with three recorded attempts, design log row 79),
each on diffusion, poly, li, metal 1 and metal 2 only, so that the MIM field lies over
them, except the slicer's 0.29 pF coupling capacitor, which sits at the field's XI edge.
The field, kobrel_caps, is 158.1 x 108.9 um (17,217 um^2): C1 and C2 extract within +1.2
to +1.5 % of 12 of the kit's units each and equal (signoff/kobrel_caps.toml). Each block is
clean in Magic's and KLayout's DRC and matched by netgen in the CI run above. signoff's
KLayout deck does not hold the kit's rule licon.15 (npc 0.1 um around every licon on poly);
`make rules` (layout/rules.py with layout/licon15.drc, part of `make check`) checks it on
every drawn cell and fails on any hit. The macro's
floorplan (docs/floorplan.md) puts every analog block beneath the field and the logic in
a strip along its lower edge: 175.1 x 139.4 um, 24,409 um^2 against the 25,000 um^2
budget, with the undrawn blocks and the logic strip as estimates.

![Layout](docs/layout.png)

![Floorplan](docs/floorplan.png)

Rows that are not met or not built yet stand in signoff/pending with their reasons.

## 3. Use

`make check` needs these tools on PATH, as .ci/run checks before it starts:

- `signoff`, the project's sign-off tool, provided on this machine in /opt/signoff (on PATH
  as /usr/local/bin/signoff; CI gets a fresh copy); the project never edits or wraps it.
  Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that
  everything that failed is on the pending list (signoff/pending);
- ngspice 45 with its Icarus co-simulation (ivlng.so), Icarus Verilog (iverilog, vvp),
  Yosys, OpenROAD with OpenROAD-flow-scripts (under FLOW_HOME, default /opt/orfs/flow),
  Magic, netgen and KLayout (signoff's DRC, extraction and LVS of the drawn blocks), GNU
  make, patch, and the SKY130 kit (sky130A) under PDK_ROOT (default /opt/pdk);
- python3 (3.11 or newer) able to make a virtual environment (on Debian, the python3-venv
  package, which .ci/run installs where it is missing). The Makefile makes build/venv from
  the first python3 on PATH (or BASE_PYTHON=...), installs the pinned packages of
  requirements.txt into it once (numpy, scipy, pytest, matplotlib, gdstk), and runs every
  Python of the project through it, the benches that signoff starts included. A system
  Python that is externally managed is never installed into.

Main job, the top bench at typical (the whole macro with the crystal started at 0.72 mA,
near the set amplitude, and the first count shortened, about 6 minutes) and its plot,
docs/top_tt.png:

    make demo

Tests, the kit's rule licon.15 on the drawn cells (`make rules`), then `signoff run` on each
configuration in signoff/:

    make check

Other targets: `make tables` (gm/ID and inverter delay tables in build/tables), `make logic`
(the d_cosim and gate views of the logic in build/logic), `make layout` (the GDS of the MIM
field and of the amplifier, bias and slicer beneath it in build/gds, which `make signoff`
draws first; Magic, netgen and KLayout check it) and `make layout-png` (docs/layout.png and
the floorplan, docs/floorplan.png). Four records run outside CI, each
writing its table with its run into docs/: `make regulation` (the model bench at tt, then
the regulated network with the supported crystal at full Q for 1 ms, about 55 to 90 minutes
of one core, docs/regulation.md and its plot; REGULATION_ARGS=--reuse measures the last run
again), `make wakeup` (the whole macro from 41 mV peak on
XI to a qualified clock at slow and tt, about 55 minutes, docs/wakeup.md), `make mc200` (the
loop gain over 200 mismatch samples at slow, 1.5 V, docs/mc200.md) and `make crossings`
(each block's shortest bench at ten crossings of the ranges, docs/crossings.md). Two more
compare and probe: `make model-wakeup` (the model from the wake-up runs' start against
them, after `make wakeup`, docs/model_wakeup.md and its plot) and `make en-fall-gates` (EN
falling around the qualifying edge with the logic as its gate netlist, 20 transistor runs of
10 to 15 CPU minutes, docs/en_fall_gates.md). `make plots` draws the datasheet's loop gain
over corners from the last `make signoff`.

## 4. Benches

Each bench prints its figures as `name = number`. The times are wall-clock seconds of one
run at tt in the `.ci/run` of de59cc0, from the file times of its run folder, where the
runs shared the eight cores (the enable bench's two runs at tt, EN low for 130 and 205 ns).
signoff's spec stage took 2,134 s and its faults stage 612 s of that run's 48 min 0 s (305
CPU minutes of user time and 3 of system time, as `time` reported; the run of 4fee583 took
42 min 54 s and 277 CPU minutes; the 28 more were not broken down by bench). The run of
48f5186, whose netlists differ from 4fee583's only in the settle benches' saved nodes, took 72 min 1 s (3,184 and
973 s, 456 CPU minutes of user time; design log row 86). Within the 75-minute bound; the
cuts towards 200 CPU minutes come with the other four blocks.

| bench | what it runs | one run at tt |
|---|---|---|
| loopgain | return-ratio probe on the amplifier and feedback networks (kobrel/loopgain.py) | 2 s |
| stability | phase margins of the amplifier's and slicer's self-bias loops, return ratio of the beta multiplier (kobrel/stability.py) | 8 s |
| pulling | zero-phase frequency from the probe at 1.5 and 1.95 V | 3 s |
| dcsettle | EN edge from power-down, crystal at rest, 40 us | 33 s |
| ramp | supply ramps of 1 us (steps of up to 10 ns with EN high, 20 ns with EN low) and 1 ms (0.1 us with EN high, 0.2 us with EN low), EN high and low, crystal at rest as C0, CLK and RDY on 50 fF each, logic as its gate netlist, gear integration, started damped at 0 V | 177 s |
| top | whole macro with the crystal started at 0.72 mA: qualify (first count shortened), run, EN low, EN high again, 32 us, logic in d_cosim | 318 s |
| gate | clock gate with CLKEN edges every 0.5 ns through the CLKR cycle | 59 s |
| pdcurrent | power-down current over 20 us, logic as its gate netlist, 85 C | 28 s |
| detector | real bias, amplifier, peak detector and comparator on a 16 MHz drive swept at 8 and 16 mV/us, extrapolated to zero rate | 55 s |
| slicer | slicer duty and swing at 75 and 800 mV peak | 196 s |
| enable | whole macro with the crystal, EN low for 130 or 205 ns just after the qualifying edge (first count shortened), then the whole new count, 84 us | 567 and 614 s |
| model | the model fed by block simulations: y-parameters at 1 MHz, DC characteristic and its change with the current into IBAMP, the regulator's forced law, detector threshold, XI's mean time constant; the return-ratio probe as reference, also at the settled current +- 0.1 I_b; .noise with poly-resistor noise stand-ins (benches/model.py model) | 229 s |
| amplitude | the model's settled amplitude, orbit and noise at the regulated bias (the noise with the regulator's devices live and with its current ideal) against the same network on transistors with the clock gate and a Q / 20 crystal, started near the set amplitude, 70 us (benches/model.py amplitude, benches/regulation.py settled_run) | 735 s |
| aacset | the regulator's set amplitude: XI forced through 18 pF by a 16 MHz staircase from 0.02 to 0.40 V, no crystal (benches/model.py aacset) | 121 s |
| aacloop | the regulator's inner loop: XI forced at its set point, a 5 % current step into IBAMP with the loop closed and opened at PG, XI's cycle mean ringing (benches/aacloop.spice, benches/aacloop_post.py) | 85 s |
| logic | Icarus: self-checking bench of kobrel_ctrl around a behavioural analog, clock gate and sequencer, and a reset test (benches/logic.py); no corners | 4 s |
| flow | the kit's stock OpenROAD flow for kobrel_ctrl on sky130hd, slow and fast corners with a 5 % derate (flow/run.py); no corners | 63 s |

The drawn blocks have their own configurations, each with DRC in Magic and KLayout, LVS in
netgen and rows on the extracted block at tt, slow and fast: signoff/kobrel_amp.toml
(amp_gm), kobrel_bias.toml (bias_current, with the planted layout fault), kobrel_caps.toml
(C1 and C2 at 16 MHz within 2 % of 12 of the kit's units, and equal within 0.5 %: +1.33,
+1.18 and +1.50 % at tt, slow and fast, equal) and kobrel_slicer.toml (slicer_trip, its
area goal of 1,000 um^2, and the Schmitt window and rest margins as stretch rows, the
margins also over 30 mismatch samples at slow).

## 5. Repository

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block; kobrel_top.spice joins them |
| layout/ | gdstk script of the MIM field, the amplifier, bias and slicer beneath it, and the floorplan; the core's plot; the kit's rule licon.15 in KLayout (licon15.drc) and its runner (rules.py) |
| rtl/ | kobrel_ctrl.sv and its synthesis script |
| benches/ | ngspice decks, the crystal model, command and post scripts; logic/ the Icarus bench and reset test of kobrel_ctrl; ctrl_fastforward.sv the bench view of the logic |
| flow/ | the kit's stock OpenROAD flow for kobrel_ctrl on sky130hd: config.mk, constraint.sdc, run.py |
| kobrel/ | Python: simulation helper, return-ratio probe, the oscillator model, clock and settling measurements, tables |
| tests/ | pytest; cases/ the project's own inputs, faults/ planted bugs |
| signoff/ | configuration, locked limits copy, pending list |
| docs/ | datasheet, design log, review table, wake-up, model, EN-fall, mismatch and crossing records, plots |
