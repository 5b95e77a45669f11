# Kobrel datasheet: 16 MHz Pierce crystal oscillator macro for SKY130

Fourth edition: the amplitude regulator as the run mode (XI settled at 0.26 to 0.35 V peak,
the drive level at most 25 uW, XO above VSS), its rows, and the model with the regulator
acting. Every figure names the run that made it and where it comes from: "model" for the
Python model (kobrel/model.py) fed by block simulations at the same corner, "extracted"
where the amplifier, bias and slicer are simulated from their drawn layouts, "schematic"
for the blocks that are not drawn (detector, comparator, capacitors, amplitude regulator,
clock gate).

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
| CLK | digital out | qualified 16 MHz clock, low while not qualified and in power-down; drives 50 fF |
| RDY | digital out | high while the clock is released; a flop on CLKR rising, so it moves only on a CLKR rising edge (or at power-down) and no RDY pulse is shorter than a CLKR period. Rises on the edge on which CLKEN rises, one CLKR cycle before the first whole CLK pulse; falls on the CLKR rising edge after the EN synchroniser has sampled EN low, 1 to 2 CLKR periods after EN falls (65 to 128 ns on the transistor macro), after which CLK gives one more whole pulse and stops; if CLKR has stopped, RDY falls at once when the sequencer shuts the analog (the EN-low timeout, 3 to 5 us). An EN fall inside the CLKR period before the qualifying edge is not yet sampled there: RDY then rises after EN has fallen and stays high for one period; an EN fall in the period before that releases one whole CLK pulse with RDY low (section 6) |

## 4. Operating conditions and corners

VDD 1.5 to 1.95 V, -40 to 85 C, core devices only, no trim. Corners of the sign-off:
tt (tt, 1.8 V, 27 C), slow (ss, 1.5 V, -40 C, resistors and capacitors high), fast (ff,
1.95 V, 85 C, resistors and capacitors low); the loop gain is taken at 1.5 V and both ends
of the temperature range at every corner, and the start-up time at 1.5 V.

## 5. Electrical characteristics

From the `.ci/run` of commit 5bbab8e (clean clone, empty HOME, 2026-12-26, 55 min 25 s, signoff/kobrel.toml; the README's table comes from the same run),
amplifier, bias and slicer extracted, the other blocks schematic, logic as RTL in d_cosim
or as its gate netlist (ramp, pdcurrent). A range spans temperatures, parameters or
mismatch samples. The small-signal rows are taken at rest, where the regulator carries
no current; the run mode's settled figures are in section 7.

| characteristic | limit | tt | slow | fast |
|---|---|---|---|---|
| loop gain (y-parameter return ratio), 1.5 V, -40 and 85 C | >= 3 | 5.861 to 6.166 | 4.634 to 4.817 | 7.496 to 7.959 |
| loop gain, 30 mismatch samples, 1.5 V | >= 3 | 5.619 to 6.451 | 4.346 to 5.298 | 7.121 to 7.857 |
| -Re(Zc) / Rm at f0 | - | 6.2 to 6.4 | 4.8 to 5.0 | 7.8 to 8.2 |
| -Re(Zc) at f0, model against the probe (model_rneg) | <= 5 % | 1.40 % | 2.01 % | 1.88 % |
| settled XI amplitude, model against transistors (model_amplitude) | <= 15 % | 1.81 % | 2.85 % | 0.06 % |
| frequency error of the zero-phase point | - | +3.0 to +3.1 ppm | -9.9 to -9.8 ppm | +17.3 ppm |
| supply pulling, 1.5 to 1.95 V | <= 2 ppm | 0.059 ppm | 0.097 ppm | 0.047 ppm |
| duty cycle at CLK | 45 to 55 % | 50.80 % | 52.02 % | 50.36 % |
| runt pulses at CLK (enable, qualify, power-down; gate window) | 0 | 0 | 0 | 0 |
| running current, CLK loaded, top bench 20 us after a start near the set amplitude | <= 400 uA at tt | 143.0 uA | 92.3 uA | 209.6 uA |
| running current, settled (section 7) | <= 200 uA at tt | 137.4 uA | 111.8 uA | 178.0 uA |
| power-down current, 85 C | <= 1 uA | 0.0155 uA | 0.0029 uA | 0.102 uA |
| CLK and RDY in power-down | below 10 % of VDD | yes | yes | yes |
| detector threshold (XI amplitude) | 120 to 180 mV | 145.5 mV | 141.4 mV | 148.4 mV |
| detector threshold, 30 mismatch samples | 120 to 180 mV | - | 133.2 to 156.8 mV | - |
| detector hysteresis | 5 to 20 % | 8.19 % | 7.24 % | 9.21 % |
| slicer duty at 75 mV on XI | 45 to 55 % | 50.6 % | 49.28 % | 50.04 % |
| slicer swing at 75 and 800 mV | >= 95 % | 100 % | 100 % | 99.99 % |
| least phase margin of the self-bias loops | >= 45 deg | 87.2 deg | 68.2 deg | 91.2 deg |
| beta multiplier return ratio | <= 0.9 | 0.509 | 0.500 | 0.522 |

The slicer's Schmitt window, referred to its first stage's output, is 112.7 / 48.8 / 182.7 mV at tt / slow / fast (signoff/kobrel_slicer.toml in the same run, extracted).

![Loop gain over corners and mismatch](loopgain_corners.png)

The plot is drawn by `make plots` (benches/loopgain_plot.py) from the same run's values.

## 6. Timing

| characteristic | limit | tt | slow | fast | source, run |
|---|---|---|---|---|---|
| start-up, EN to qualified clock from a noise-level start (the crystal's thermal noise plus the circuit's, (1 + F Rm / (Rneg - Rm)) kT / Lm; text below), 1.5 V | <= 5 ms | 1.467 ms | 2.016 ms | 1.127 ms | model with the regulator acting, CI run of 5bbab8e |
| the same at the corner's own supply (1.8, 1.5, 1.95 V) | - | 1.352 ms | 2.016 ms | 1.035 ms | model, same run |
| DC settle from the EN edge, crystal at rest | <= 10 us | 3.15 us | 4.34 us | 2.85 us | extracted, same run |
| DC settle, slow corner at 85 C | <= 10 us | - | 3.45 us | - | same |
| self-biased blocks settled after a 1 us or 1 ms supply ramp, EN high | <= 10 us | 2.81 us | 3.79 us | 1.72 us | logic as its gate netlist, same run (the 1.52 us at tt of the CI run of ff20c43 came from a false operating point, XI at 1.1 V with VDD at 0; design log row 56; the ramp deck now starts damped at 0 V, row 67) |
| EN to RDY from a 41 / 39 mV start, whole count | - | 224.9 us | 313.1 us | not run | transistors, make wakeup (docs/wakeup.md), without the regulator (not run again with it) |
| the same, model from the same start | - | 224.4 us | 332.5 us | - | model, make model-wakeup (docs/model_wakeup.md) |
| EN to DET from the same start | - | 160.7 us | 248.9 us | not run | transistors, make wakeup |
| CLKR cycles from DET to RDY | 1,024 plus synchronisers | 1,028 | 1,028 | not run | same |
| cycles to requalify after an EN-low pulse | 1,024 plus synchronisers | 1,030 | 1,030 | 1,030 | enable bench, CI run of 5bbab8e |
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
corner. Settled figures from the CI run of 5bbab8e, the transistors from the amplitude
bench's settled run (benches/regulation.py settled_run: network (a), the clock gate
driving CLK into 50 fF, a crystal of Q / 20 at the same Rm, C0 and load frequency, started
near the set amplitude and run 70 us, read over the last 5 us; amplifier, bias and slicer
extracted, the rest schematic, the logic not simulated), the model from the describing
function at the regulated bias with the regulator's static law; beside them the
unregulated macro of the CI run of ff20c43.

| characteristic | limit | tt 1.8 V | tt 1.5 V | slow 1.5 V | fast 1.95 V | fast 1.5 V |
|---|---|---|---|---|---|---|
| settled XI amplitude, transistors (V peak) | 0.22 to 0.38 | 0.302 | 0.294 | 0.257 | 0.347 | 0.337 |
| the same, model (V peak) | - | 0.297 | 0.288 | 0.249 | 0.347 | 0.336 |
| model against transistors (model_amplitude) | <= 15 % | 1.8 % | 1.9 % | 2.8 % | 0.06 % | 0.20 % |
| the same, unregulated (ff20c43, transistors, Q / 200) | - | 0.592 | 0.549 | 0.438 | 0.757 | 0.642 |
| set amplitude of the forced-XI law (the regulator alone, no crystal) | 0.22 to 0.38 | 0.262 | 0.260 | 0.249 | 0.276 | 0.272 |
| set amplitude, 30 mismatch samples | 0.22 to 0.38 | - | - | 0.236 to 0.274 | - | - |
| settled XI over the detector's rising threshold | >= 1.3 | 2.07 | 2.04 | 1.81 | 2.34 | 2.30 |
| lowest XO in a settled cycle (V) | >= 0 | 0.107 | 0.120 | 0.236 | 0.034 | 0.041 |
| the same, unregulated (design review D1) | - | - | - | 0.000 | -0.025 | - |
| XI's mean (V) | - | 0.454 | 0.457 | 0.532 | 0.431 | 0.426 |
| drive level, Rm times the mean square of the motional current, transistors (uW) | <= 50 | 21.2 | 20.1 | 17.7 | 24.6 | 23.0 |
| the same, unregulated (ff20c43, model) | - | 82.5 | 74.4 | 58.9 | 94.6 | 79.1 |
| macro supply current, settled (uA) | <= 200 at tt | 137.4 | 124.9 | 111.8 | 178.0 | 150.2 |
| the same, unregulated (ff20c43, top bench) | <= 400 at tt | 296 | - | 187.1 | 419.5 | - |
| envelope ripple, peak to peak over the last 15 us (%) | < 1 | 0.039 | 0.024 | 0.002 | 0.123 | 0.120 |
| amplitude loop's phase margin with the real crystal, model (deg) | >= 45 | 89.47 | 89.48 | 89.43 | 89.59 | 89.62 |
| its crossover, model (krad/s) | - | 7.37 | 7.00 | 6.36 | 7.00 | 6.23 |

The unregulated highest drive level, 94.6 uW at fast from the model, was about 120 uW on
the transistors' 12.7 % higher amplitude, at or over the 100 to 200 uW that crystals of
this size are commonly rated; the regulated highest is 24.6 uW. The amplitude loop is the
crystal's envelope, an integrator near the settled amplitude (dA/dt = sigma(I) A with
sigma = 0 there), closed by the regulator's law and two lags, the regulator's own (0.44 to
0.82 us) and the amplifier's XI mean (0.58 to 0.75 us): L(s) = (w_c / s) / ((1 + s
tau_reg)(1 + s tau_m)), w_c = A |dsigma/dI| dI/dA. Crossing over at 6 to 7.4 krad/s, about two
decades under either lag, it keeps about 89.5 degrees. The Q / 20 crystal moves that
crossover 20 times up (0.12 to 0.15 Mrad/s), still at least 9 times under the lags' poles
(1.2 to 2.3 Mrad/s), and its settled runs show a ripple under 0.13 %.

`make regulation` (docs/regulation.md) ran the same network at tt with the supported
crystal at full Q for 1 ms (3ae0318's netlists, all blocks schematic): from 0.242 V the
envelope settled at 0.2997 V, within 1 % by 327 us and with no overshoot, ripple 0.0045 %
over the last 100 us, lowest XO 0.107 V, 20.8 uW, 132.6 uA. The model's regulated
envelope settles at 0.2965 V beside it, on a like time constant.

![Regulated envelope at tt, transistors and model](regulation_envelope.png)

The top bench (same CI run) starts the supported crystal charge-neutral at 0.72 mA of
motional current, about 0.3 V on XI, and reads XI 0.299, 0.279 and 0.323 V, XO 0.335,
0.313 and 0.376 V and 20.6, 19.8 and 21.2 uW about 20 us later at tt, slow and fast: not
settled (XI moved -0.5, -2.5 and 0.0 % over the 5 us before).

## 8. Phase noise (estimate)

An estimate, not a periodic noise analysis, which ngspice does not have: the circuit side's
noise emf across XI-XO at f0 from .noise (default solver, motional arm removed), as a noise
factor F against Rm's own 4kTRm, in Leeson's form with the crystal's Q and the drive level,
flicker noise left out. The kit's res_xhigh_po makes no noise in ngspice's .noise (a lone
one read 1.8 nV/rtHz against its 130 nV/rtHz of 4kTR); the model bench checks each kind of
poly resistor at the corner and gives the 17 noiseless instances a thermal-noise stand-in
of their value (design log row 51). F at rest sets the start of the start-up's growth
(section 6). With the regulator the estimate is taken at the settled bias: network (a) with
the regulator's settled current into IBAMP given as an ideal, noiseless source, and the
model's settled drive level; the regulator's own noise is left out. CI run of
5bbab8e, beside the unregulated estimate of the CI run of ff20c43 (F at rest, the
unregulated drive level):

| corner, supply | F at the settled bias | L(1 kHz), settled, estimate (dBc/Hz) | F at rest | L(1 kHz) with F at rest and the settled power | unregulated (ff20c43): F, L(1 kHz) |
|---|---|---|---|---|---|
| tt, 1.8 V | 40.6 | -143.8 | 111 | -139.4 | 1,007, -135.7 |
| tt, 1.5 V | 34.8 | -144.2 | 85 | -140.3 | 833, -136.0 |
| slow, 1.5 V | 28.7 | -145.5 | 51 | -143.0 | 639, -137.3 |
| fast, 1.95 V | 60.1 | -142.0 | 205 | -136.7 | 1,463, -133.9 |
| fast, 1.5 V | 49.4 | -142.6 | 148 | -137.8 | 1,160, -134.1 |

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
sample in the CI run of 5bbab8e (loop gain 4.346 to 5.298 at slow, the regulator at
rest in the network; set amplitude 0.236 to 0.274 V). Crossings (docs/crossings.md, before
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
(`signoff sim signoff/kobrel.toml flow` at fa16dc3, and the CI run of 5bbab8e). Its gate netlist on the transistor
macro: section 6.

## 11. Layout

The amplifier, bias and slicer are drawn by layout/kobrel_core.py: 1,813, 1,534 and
2,516 um^2, 5,863 um^2 in all, each clean in Magic's and KLayout's DRC and matched by
netgen (CI run of 5bbab8e). The detector, comparator, capacitor arrays, amplitude
regulator, clock gate and logic are not drawn.

![Layout](layout.png)

## 12. Not met or not built

- Core area: 5,863 um^2 against the 3,000 um^2 budget (signoff/pending, core_area).
- The phase noise is an estimate in Leeson's form on a .noise figure, without flicker noise;
  ngspice has no periodic noise analysis.
- The detector, comparator, capacitor arrays, amplitude regulator, clock gate and logic
  are not drawn; the run mode's rows run on the regulator's schematic.
- The run mode's phase-noise estimate leaves out the regulator's own noise (its settled
  current enters the noise deck as an ideal source).
- The regulated figures at full Q come from one `make regulation` run at tt only; slow and
  fast use the Q / 20 crystal. The wake-up, EN-fall, 200-sample and crossing records ran
  before the regulator and were not run again with it.
- The settled frequency of the run mode is not given: the transistor runs' trapezoidal
  integration lowers a 16 MHz resonance by up to 210 ppm (design log row 72), and the
  zero-phase rows are taken at rest.
