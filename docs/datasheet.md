# Kobrel datasheet: 16 MHz Pierce crystal oscillator macro for SKY130

Fifth edition: C1 and C2 drawn as one MIM field over the analog blocks, the amplifier,
bias and slicer redrawn beneath it on diffusion to metal 2, the macro's floorplan, the
regulator's noise filter and its inner-loop row. Every figure names the run that made it
and where it comes from: "model" for the Python model (kobrel/model.py) fed by block
simulations at the same corner, "extracted" where the MIM field, amplifier, bias and slicer
are simulated from their drawn layouts, "schematic" for the blocks that are not drawn
(detector, comparator, amplitude regulator, clock gate).

## 1. Description

Kobrel is a crystal oscillator hard macro for a SKY130 microcontroller: an NMOS
common-source amplifier with a PMOS current-source load and a 1 Mohm res_xhigh_po gate
resistor, on-chip MIM load capacitors C1 and C2, a beta-multiplier constant-gm bias, a peak
detector and comparator, an AC-coupled self-biased slicer with a Schmitt squaring stage, a
transistor clock gate and power-down sequencer, a SystemVerilog qualification counter
that holds CLK low, with no runt pulse, until the crystal has run 1,024 consecutive cycles
above the detector threshold, and an amplitude regulator (kobrel_aac) as the run mode. The
regulator senses XI's trough against XI's mean on an AC-coupled copy of XI and, once the
amplitude passes 2/11 of an NMOS VGS, sources current into the amplifier's load gate
(IBAMP) through a 1 : 8 mirror, so that the amplifier runs at full current while the
amplitude is small and XI settles near 0.3 V peak instead of at the rails. The block
diagram is in the README, section 1.

## 2. Supported crystal

| parameter | value |
|---|---|
| load frequency | 16.000000 MHz at 9 pF load |
| motional resistance Rm | 80 ohm (largest supported) |
| shunt capacitance C0 | 3 pF |
| Q at series resonance | 30,000 (Cm 4.145 fF, Lm 23.88 mH, fs 15.99724 MHz) |
| stray per pin | 2 pF to VSS (pad and board), part of the 9 pF |
| on-chip load | C1 = C2 = 12 x 1.265 pF MIM, 18 pF a node with strays and devices |

The bench model is benches/xtal16m.spice (Butterworth-Van Dyke).

## 3. Pins

| pin | kind | function |
|---|---|---|
| VDD, VSS | supply | 1.5 to 1.95 V, one domain for analog and logic |
| EN | digital in, asynchronous | 1 runs, 0 powers down through the sequencer |
| XI, XO | analog | crystal; XI is the amplifier's gate and C1, XO its drain and C2 |
| CLK | digital out | qualified 16 MHz clock, low while not qualified and in power-down; drives 50 fF. Held low from VDD 1.5 V up through a supply ramp; the ramp row holds with 50 fF on the pin, and into a light CMOS load the pin rises with the supply while it is below the operating range |
| RDY | digital out | high while the clock is released; in a supply ramp as CLK (row above); a flop on CLKR rising, so it moves only on a CLKR rising edge (or at power-down) and no RDY pulse is shorter than a CLKR period. Rises on the edge on which CLKEN rises, one CLKR cycle before the first whole CLK pulse; falls on the CLKR rising edge after the EN synchroniser has sampled EN low, 1 to 2 CLKR periods after EN falls (65 to 128 ns on the transistor macro), after which CLK gives one more whole pulse and stops; if CLKR has stopped, RDY falls at once when the sequencer shuts the analog (the EN-low timeout, 3 to 5 us). An EN fall inside the CLKR period before the qualifying edge is not yet sampled there: RDY then rises after EN has fallen and stays high for one period; an EN fall in the period before that releases one whole CLK pulse with RDY low (section 6) |

## 4. Operating conditions and corners

VDD 1.5 to 1.95 V, -40 to 85 C, core devices only, no trim. Corners of the sign-off:
tt (tt, 1.8 V, 27 C), slow (ss, 1.5 V, -40 C, resistors and capacitors high), fast (ff,
1.95 V, 85 C, resistors and capacitors low); the loop gain is taken at 1.5 V and both ends
of the temperature range at every corner, and the start-up time at 1.5 V.

## 5. Electrical characteristics

From the `.ci/run` of commit de59cc0 (clean clone, empty HOME, 2026-12-27, 48 min 0 s, SIGNOFF PASS on every configuration, signoff/kobrel.toml), as is the README's table; sections 6 to 10 name the run of each figure, the `.ci/run` of 48f5186 (2026-12-26, 72 min 1 s) where it is not de59cc0 (the rows of the README's table moved by under 2 % between the two runs but for the ones the README names, design log rows 87 to 89),
MIM field, amplifier, bias and slicer extracted, the other blocks schematic, logic as RTL in d_cosim
or as its gate netlist (ramp, pdcurrent). A range spans temperatures, parameters or
mismatch samples. The small-signal rows are taken at rest, where the regulator carries
no current; the run mode's settled figures are in section 7.

| characteristic | limit | tt | slow | fast |
|---|---|---|---|---|
| loop gain (y-parameter return ratio), 1.5 V, -40 and 85 C | >= 3 | 5.758 to 6.052 | 4.556 to 4.715 | 7.363 to 7.840 |
| loop gain, 30 mismatch samples, 1.5 V | >= 3 | 5.437 to 6.356 | 4.108 to 5.197 | 6.912 to 7.706 |
| -Re(Zc) / Rm at f0 | - | 6.0 to 6.3 | 4.7 to 4.9 | 7.7 to 8.0 |
| -Re(Zc) at f0, model against the probe (model_rneg) | <= 5 % | 1.35 % | 1.90 % | 1.69 % |
| settled XI amplitude, model against transistors (model_amplitude) | <= 15 % | 1.80 % | 3.13 % | 0.02 % |
| frequency error of the zero-phase point | - | +1.4 to +1.5 ppm | -11.3 to -11.2 ppm | +15.4 to +15.5 ppm |
| supply pulling, 1.5 to 1.95 V | <= 2 ppm | 0.061 ppm | 0.079 ppm | 0.078 ppm |
| duty cycle at CLK | 45 to 55 % | 50.64 % | 51.91 % | 50.28 % |
| runt pulses at CLK (enable, qualify, power-down; gate window) | 0 | 0 | 0 | 0 |
| running current, CLK loaded, top bench 20 us after a start near the set amplitude | <= 400 uA at tt | 142.9 uA | 92.0 uA | 209.6 uA |
| running current, settled (amplitude bench) | <= 200 uA at tt | 137.3 uA | 112.0 uA | 177.2 uA |
| power-down current, 85 C | <= 1 uA | 0.0153 uA | 0.0028 uA | 0.100 uA |
| CLK and RDY in power-down | below 10 % of VDD | yes | yes | yes |
| detector threshold (XI amplitude) | 120 to 180 mV | 145.4 mV | 141.3 mV | 148.4 mV |
| detector threshold, 30 mismatch samples | 120 to 180 mV | - | 129.6 to 150.5 mV | - |
| detector hysteresis | 5 to 20 % | 8.30 % | 7.29 % | 9.23 % |
| slicer duty at 75 mV on XI | 45 to 55 % | 50.44 % | 48.96 % | 50.16 % |
| slicer swing at 75 and 800 mV | >= 95 % | 100 % | 100 % | 100 % |
| least phase margin of the self-bias loops | >= 45 deg | 86.4 deg | 63.6 deg | 93.7 deg |
| beta multiplier return ratio | <= 0.9 | 0.512 | 0.503 | 0.524 |
| regulator's inner loop: share of the amplifier's damping it takes away (aac_inner_loop) | <= 0.5 | 0.379 | 0.254 | 0.363 |

The slicer's Schmitt window, referred to its first stage's output, is 115.6 / 51.0 / 187.1 mV at tt / slow / fast (signoff/kobrel_slicer.toml in the same run, extracted); its first stage's rest point lies 19.9 mV or more inside either edge, and 9 of 30 mismatch samples at slow come within 10 mV of the upper edge, 3 of them beyond it (the furthest 5.7 mV), and one within 10 mV of the lower edge (section 12).

![Loop gain over corners and mismatch](loopgain_corners.png)

The plot is drawn by `make plots` (benches/loopgain_plot.py) from the same run's values.

## 6. Timing

| characteristic | limit | tt | slow | fast | source, run |
|---|---|---|---|---|---|
| start-up, EN to qualified clock from a noise-level start (the crystal's thermal noise plus the circuit's, (1 + F Rm / (Rneg - Rm)) kT / Lm; text below), 1.5 V | <= 5 ms | 1.503 ms | 2.070 ms | 1.148 ms | model with the regulator acting, CI run of de59cc0 |
| the same at the corner's own supply (1.8, 1.5, 1.95 V) | - | 1.383 ms | 2.070 ms | 1.054 ms | model, same run |
| DC settle from the EN edge, crystal at rest, over XI, XO, IBAMP, the bias's VN and VP, the slicer's input, VREF, VPK and the amplitude regulator's TH, VSET and VB (TH, held at VDD through the regulator's start delay, settles last at every corner) | <= 10 us | 3.34 us | 5.46 us | 3.08 us | extracted, CI run of de59cc0 |
| DC settle, slow corner at 85 C, the same nodes | <= 10 us | - | 3.98 us | - | same |
| self-biased blocks settled after a 1 us or 1 ms supply ramp, EN high, over the same nodes but VPK | <= 10 us | 3.08 us | 5.34 us | 2.72 us | logic as its gate netlist, CI run of de59cc0, TH the last node at every corner (the 1.52 us at tt of the CI run of ff20c43 came from a false operating point, XI at 1.1 V with VDD at 0; design log row 56; the ramp deck now starts damped at 0 V, row 67) |
| EN to RDY from a 41 / 39 mV start, whole count | - | 224.9 us | 313.1 us | not run | transistors, make wakeup (docs/wakeup.md), without the regulator (not run again with it) |
| the same, model from the same start | - | 224.4 us | 332.5 us | - | model, make model-wakeup (docs/model_wakeup.md) |
| EN to DET from the same start | - | 160.7 us | 248.9 us | not run | transistors, make wakeup |
| CLKR cycles from DET to RDY | 1,024 plus synchronisers | 1,028 | 1,028 | not run | same |
| cycles to requalify after an EN-low pulse | 1,024 plus synchronisers | 1,030 | 1,030 | 1,030 | enable bench, CI run of 48f5186 |
| EN falling to RDY falling, RDY high (1.5 V): 1 to 2 CLKR periods | - | 64.9 to 126.2 ns | 66.7 to 127.7 ns | not run | transistors, logic as its gate netlist, make en-fall-gates (docs/en_fall_gates.md), without the regulator |
| shortest RDY high pulse (1.5 V): one CLKR period at the flop | - | 62.16 ns | 62.23 ns | not run | same |

The model's start-up is the DC settle (taken as the 10 us bound of row dc_settle), the
envelope's growth from a noise-level start to the detector threshold at the rate that the
negative resistance sets (6.5 to 12.1 per ms at small amplitude), integrated on the
describing function's compression, then 1,024 + 4 cycles. The start is the crystal's own
thermal noise plus the circuit's noise referred to the motional arm (design review D9):
the circuit side's open-circuit noise emf across XI-XO at f0, with Rm's own, is a series
noise of F times 4kTRm in the loop (F from the same corner's .noise, section 8), and the
growing resonator, whose net negative resistance is Rneg - Rm, gathers it on top of the
crystal's equilibrium kT / Lm (0.19 to 0.27 uV peak on XI alone), so that the motional
current starts from the mean square

    <i^2> = (1 + F Rm / (Rneg - Rm)) kT / Lm,

peak sqrt(2 <i^2>) times the XI volts per motional ampere (kobrel/model.py,
start_variance, which derives it; tests/test_model.py checks it by hand and against the
exact second-order arm). The model bench prints the F it used and this start
(model.start_noise_factor, model.v_start_uv, and model.v_thermal_uv for the crystal
alone), and stops with an error where F is missing or not a positive finite number; it
has no crystal-only start to fall back on. From the wake-up run's own start of
41 / 39 mV, the model's envelope reaches the transistors' XI level at DET within -0.3 %
(tt) and +2.6 % (slow) of the transistor run's time; its DET comes -0.3 % and +7.8 % from
the transistors' (docs/model_wakeup.md; the wake-up run used the blocks' schematics, the
model the extracted amplifier, bias and slicer; both before the regulator was built).

With the regulator the envelope grows at sigma(A) of the regulated loop: the regulator's
static law from the forced-XI run sources under 1 % of the amplifier's bias current below
0.15 V (0.1 nA at tt, 0.1 uA at fast in the CI run of 5bbab8e), so the growth to the
threshold is the full-current amplifier's. The start-up is about 10 % longer than in the
third edition (1.337, 1.824 and 1.026 ms at 1.5 V, CI run of 07465d0) because the start is
smaller: the regulator's 1.8 pF on IBAMP cut F at rest about tenfold (section 8).

![Start-up envelope, model against transistors](model_wakeup.png)

An EN-low pulse that a CLKR edge samples shuts the macro down and clears the
qualification; no CLK or RDY edge comes before a new count of 1,024 cycles (rows
enable_pulse_*, 130 and 205 ns pulses at every corner, no runt). At RTL level the logic
bench drives 31 EN-low widths from 0.2 ns to 8 us at six phases and 152 EN falls around
the qualifying edge, with no failure (section 10); there every RDY pulse lasts at least
a CLKR period and RDY falls 62.6 to 124.9 ns after EN. With the logic as its gate netlist
on the transistor macro and the whole first count (`make en-fall-gates`,
docs/en_fall_gates.md, tt and slow at 1.5 V), EN falling at 10 phases from two CLKR edges
before the qualifying edge to late in its low phase passed all 20 runs: no runt at CLK,
RDY falling on the second CLKR edge after EN's fall (64.9 to 127.7 ns after it), no RDY
pulse shorter than 62.16 ns, CLK's last edge one period after RDY's fall. RDY leaves a
flop on CLKR, so it rises after EN has fallen only on an edge that had not yet sampled EN
low, and then stays high for one or two whole periods: EN falling 1.7 ns before the
qualifying edge gave RDY for 62.2 ns, EN falling 2.3 ns after it RDY for 125 ns (the
former RDY, gated by EN at once, gave a 1 ns pulse there; design log row 53).

![Wake-up envelopes](wakeup_envelope.png)

## 7. Amplitude and drive level

The run mode: the amplitude regulator (kobrel_aac) holds XI near its set amplitude at every
corner. Settled figures from the CI run of 48f5186, the transistors from the amplitude
bench's settled run (benches/regulation.py settled_run: network (a), the clock gate
driving CLK into 50 fF, a crystal of Q / 20 at the same Rm, C0 and load frequency, started
near the set amplitude and run 70 us, read over the last 5 us; MIM field, amplifier, bias
and slicer extracted, the rest schematic, the logic not simulated), the model from the describing
function at the regulated bias with the regulator's static law; beside them the
unregulated macro of the CI run of ff20c43.

| characteristic | limit | tt 1.8 V | tt 1.5 V | slow 1.5 V | fast 1.95 V | fast 1.5 V |
|---|---|---|---|---|---|---|
| settled XI amplitude, transistors (V peak) | 0.22 to 0.38 | 0.301 | 0.293 | 0.256 | 0.346 | 0.335 |
| the same, model (V peak) | - | 0.296 | 0.287 | 0.248 | 0.346 | 0.335 |
| model against transistors (model_amplitude) | <= 15 % | 1.8 % | 1.9 % | 3.1 % | 0.08 % | 0.09 % |
| the same, unregulated (ff20c43, transistors, Q / 200) | - | 0.592 | 0.549 | 0.438 | 0.757 | 0.642 |
| set amplitude of the forced-XI law (the regulator alone, no crystal) | 0.22 to 0.38 | 0.261 | 0.259 | 0.248 | 0.276 | 0.271 |
| set amplitude, 30 mismatch samples | 0.22 to 0.38 | - | - | 0.229 to 0.268 | - | - |
| settled XI over the detector's rising threshold | >= 1.3 | 2.07 | 2.03 | 1.81 | 2.33 | 2.29 |
| lowest XO in a settled cycle (V) | >= 0 | 0.109 | 0.122 | 0.239 | 0.035 | 0.042 |
| the same, unregulated (design review D1) | - | - | - | 0.000 | -0.025 | - |
| XI's mean (V) | - | 0.455 | 0.458 | 0.534 | 0.431 | 0.426 |
| drive level, Rm times the mean square of the motional current, transistors (uW) | <= 50 | 21.5 | 20.3 | 17.9 | 24.9 | 23.3 |
| the same, unregulated (ff20c43, model) | - | 82.5 | 74.4 | 58.9 | 94.6 | 79.1 |
| macro supply current, settled (uA) | <= 200 at tt | 138.4 | 125.8 | 112.9 | 179.4 | 150.9 |
| the same, unregulated (ff20c43, top bench) | <= 400 at tt | 296 | - | 187.1 | 419.5 | - |
| envelope ripple, peak to peak over the last 15 us (%) | < 1 | 0.038 | 0.023 | 0.002 | 0.126 | 0.121 |
| amplitude loop's phase margin with the real crystal, model (deg) | >= 45 | 89.39 | 89.42 | 89.44 | 89.54 | 89.56 |
| its crossover, model (krad/s) | - | 7.33 | 6.68 | 6.02 | 6.92 | 6.27 |
| regulator's own lag, tau_reg, and the amplifier's XI mean, tau_m (us) | - | 0.80, 0.67 | 0.84, 0.67 | 0.89, 0.74 | 0.60, 0.57 | 0.64, 0.58 |

The unregulated highest drive level, 94.6 uW at fast from the model, was about 120 uW on
the transistors' 12.7 % higher amplitude, at or over the 100 to 200 uW that crystals of
this size are commonly rated; the regulated highest is 24.9 uW. The amplitude loop is the
crystal's envelope, an integrator near the settled amplitude (dA/dt = sigma(I) A with
sigma = 0 there), closed by the regulator's law and two lags, the regulator's own (0.60 to
0.89 us, longer since its 1 pF filter XCpg) and the amplifier's XI mean (0.57 to 0.74 us):
L(s) = (w_c / s) / ((1 + s tau_reg)(1 + s tau_m)), w_c = A |dsigma/dI| dI/dA. Crossing over
at 6 to 7.4 krad/s, about two decades under either lag, it keeps about 89.4 degrees. The
regulator's own inner loop, through IBAMP, the amplifier's current and XI's mean, is
row aac_inner_loop (section 5): with XI forced and a 5 % step into IBAMP it takes 0.26 to
0.38 of the amplifier's own damping away, 8.3 to 11.7 dB of gain margin at its ring. The Q / 20 crystal moves that
crossover 20 times up (0.12 to 0.15 Mrad/s), still at least 7 times under the lags' poles
(1.1 to 1.8 Mrad/s), and its settled runs show a ripple under 0.13 %.

`make regulation` (docs/regulation.md) ran the same network at tt with the supported
crystal at full Q for 1 ms (3ae0318's netlists, all blocks schematic): from 0.242 V the
envelope settled at 0.2997 V, within 1 % by 327 us and with no overshoot, ripple 0.0045 %
over the last 100 us, lowest XO 0.107 V, 20.8 uW, 132.6 uA. The model's regulated
envelope settles at 0.2965 V beside it, on a like time constant.

![Regulated envelope at tt, transistors and model](regulation_envelope.png)

The top bench (same CI run) starts the supported crystal charge-neutral at 0.72 mA of
motional current, about 0.3 V on XI, and reads XI 0.305, 0.270 and 0.320 V, XO 0.326,
0.289 and 0.374 V and 19.6, 19.8 and 21.4 uW about 20 us later at tt, slow and fast: not
settled (XI moved -3.6, -0.3 and +0.2 % over the 5 us before).

## 8. Phase noise (estimate)

An estimate, not a periodic noise analysis, which ngspice does not have: the circuit side's
noise emf across XI-XO at f0 from .noise (default solver, motional arm removed), as a noise
factor F against Rm's own 4kTRm, in Leeson's form with the crystal's Q and the drive level,
flicker noise left out. The kit's res_xhigh_po makes no noise in ngspice's .noise (a lone
one read 1.8 nV/rtHz against its 130 nV/rtHz of 4kTR); the model bench checks each kind of
poly resistor at the corner and gives the 17 noiseless instances a thermal-noise stand-in
of their value (design log row 51). F at rest sets the start of the start-up's growth
(section 6). With the regulator the estimate is taken at the settled bias, with the
regulator's own devices live: network (a), the regulator's trough hold held through 1 H at
the DC voltage that makes it source its settled current I_inj(A_ss) into IBAMP (found by a
DC sweep and checked within 2 % in the noise run), so that at f0 the hold is free; beside
it the same bias with the regulator's current given as an ideal, noiseless source; and the
model's settled drive level. The regulator's pair, tail and dead-zone units reach IBAMP
through its 1 : 8 mirror and the load's 1 : 23; a 1 pF capacitor from PG to VDD (XCpg,
review A1) filters them before that gain, with a pole near 1 MHz at the settled current.
CI run of 48f5186, beside the unregulated estimate of the CI run of ff20c43 (F at rest, the
unregulated drive level):

| corner, supply | F at the settled bias, regulator live (ideal source) | L(1 kHz), settled, estimate (dBc/Hz) | F at rest | L(1 kHz) with F at rest and the settled power | unregulated (ff20c43): F, L(1 kHz) |
|---|---|---|---|---|---|
| tt, 1.8 V | 43.0 (42.0) | -143.6 | 114 | -139.3 | 1,007, -135.7 |
| tt, 1.5 V | 36.6 (35.9) | -144.0 | 87 | -140.3 | 833, -136.0 |
| slow, 1.5 V | 29.8 (29.4) | -145.4 | 52 | -142.9 | 639, -137.3 |
| fast, 1.95 V | 64.8 (62.3) | -141.8 | 211 | -136.6 | 1,463, -133.9 |
| fast, 1.5 V | 52.8 (51.3) | -142.4 | 153 | -137.8 | 1,160, -134.1 |

Without XCpg the regulator's devices raised F at the settled bias by 20 to 64 % (60.1
against 40.6 at tt, 35.6 against 28.7 at slow, 98.7 against 60.1 at fast; design log row
82); with it, by 1.4 to 4 %. What the estimate still leaves out: the trough hold's
sampled noise (it conducts only at XI's troughs, a cyclostationary noise that .noise, linear
about a DC point, cannot see), noise that the 16 MHz swing mixes to the carrier, flicker
noise and its up-conversion; Leeson's form itself is an estimate.

A standalone rerun of the noise deck at tt, before the regulator, with each device's
contribution listed put the bias's NMOS devices at the top, each a few per cent of the
total; their noise can reach XO only through the bias current that the amplifier's 1 : 23
load mirror copies. The regulator's 1.8 pF filter on the load's gate now shunts that noise
(F at tt, 1.5 V from 833 to 85 at rest, design log row 69), and at the settled bias the
amplifier's lower current lowers F again; the lower drive level (20 against 74 uW) gives
back part of that, since in Leeson's form the phase noise rises as the power falls.

## 9. Mismatch yield

`make mc200` (docs/mc200.md, commit 1f989fe, before the regulator): loop gain at slow,
1.5 V, 200 samples at each of -40 and 85 C: 400 of 400 at least 3, none voided, least 3.864
and 3.990, mean 4.741 and 4.557. The 30-sample rows of sections 5 and 7 hold at every
sample in the CI run of de59cc0 (loop gain 4.108 to 5.197 at slow, the regulator at
rest in the network; set amplitude 0.228 to 0.267 V; the slicer's rest margins, a stretch
row, miss at 9 of 30 samples on the upper edge and one on the lower, section 12). The mismatch run of 200 samples was not run
again with the drawn field and the redrawn core. Crossings (docs/crossings.md, before
the regulator): each block's shortest bench at ten crossings of process, supply,
temperature and passives, 70 runs, every row met; the regulator's rows were not run at the
crossings.

## 10. Logic

kobrel_ctrl (rtl/kobrel_ctrl.sv): 20 flip-flops (sky130_fd_sc_hd__dfrtp_1) and 44 gates
from rtl/synth.tcl; RDY, CLKEN and STOP each leave a flop on CLKR rising. Icarus bench
benches/logic.py (failures 0, runts 0, unknown outputs after reset 0; `signoff sim
signoff/kobrel.toml logic` at a98eab3): 272 RDY pulses, the shortest 62.5 ns (one CLKR
period), each falling on the CLKR edge after the first EN-low sample (266) or at the
clear (6).
The kit's stock OpenROAD flow on sky130hd (flow/run.py, slow ss_100C_1v60 and fast
ff_n40C_1v95, 5 % derate): 0 violations, setup slack 4.276 ns, hold slack 0.085 ns
(`signoff sim signoff/kobrel.toml flow` at fa16dc3, and the CI run of 48f5186). Its gate netlist on the transistor
macro: section 6.

## 11. Layout

The macro's floorplan (floorplan.md) puts C1 and C2, drawn as one MIM field of 24 units of
25 x 25 um on a continuous metal 3 VSS plate, over every analog block, with the logic in a
strip along the lower edge: 175.1 x 139.4 um, 24,409 um^2 estimated against the 25,000
um^2 budget. The field and the amplifier, bias and slicer beneath it are drawn by
layout/kobrel_core.py, each clean in Magic's and KLayout's DRC and matched by netgen (CI
run of de59cc0), with no hit of the kit's rule licon.15 (`make rules`, which signoff's
DRC does not cover); the detector, comparator, amplitude regulator, clock gate and logic are
not drawn yet.

The table below gives each drawn cell's extent, as signoff's area figure reads it.

| cell | size (um) | area (um^2) | layers |
|---|---|---|---|
| kobrel_caps (the field) | 158.1 x 108.9 | 17,217 | met2 to met4 |
| kobrel_amp | 45.5 x 28.7 | 1,303 | diffusion to met2 |
| kobrel_bias | 38.4 x 28.7 | 1,101 | diffusion to met2 |
| kobrel_slicer | 37.2 x 26.5 | 988 | diffusion to met2; its coupling MIM to met4 |

The core (amplifier, bias, slicer) takes 3,391 um^2 against its 3,000 um^2 budget.

![Layout](layout.png)

![Floorplan](floorplan.png)

## 12. Not met or not built

- Core area: 3,391 um^2 against the 3,000 um^2 budget (signoff/pending, core_area), after
  three recorded attempts (design log row 79).
- The slicer's rest margin under mismatch at slow: 9 of 30 samples under 10 mV on the upper
  edge, 3 of them below zero, and one on the lower (stretch rows, CI run of de59cc0; the
  schematic shows the same spread, design log row 81).
- The phase noise is an estimate in Leeson's form on a .noise figure, without flicker noise
  or the peak hold's sampled noise; ngspice has no periodic noise analysis.
- The detector, comparator, amplitude regulator, clock gate and logic are not drawn; the
  rows run on their schematics, and the macro is not assembled (no LEF, pins or straps).
- The regulated figures at full Q come from one `make regulation` run at tt only, of
  3ae0318's netlists; slow and fast use the Q / 20 crystal. The wake-up, EN-fall,
  200-sample and crossing records ran before the regulator and were not run again with it
  or with the redrawn core.
- The settled frequency of the run mode is not given: the transistor runs' trapezoidal
  integration lowers a 16 MHz resonance by up to 210 ppm (design log row 72), and the
  zero-phase rows are taken at rest.
