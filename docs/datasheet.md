# Kobrel datasheet: 16 MHz Pierce crystal oscillator macro for SKY130

Third edition: RDY from a flop on CLKR, the model started from the circuit noise too, the
loop-gain probe's new start and its mismatch row at tt. Every figure names the run that made it and where it comes
from: "model" for the Python model (kobrel/model.py) fed by block simulations at the same
corner, "extracted" where the amplifier, bias and slicer are simulated from their drawn
layouts, "schematic" for the blocks that are not drawn (detector, comparator, capacitors,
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

From the `.ci/run` of commit 07465d0 (clean clone, empty HOME, 2026-12-26, 22 min 4 s, signoff/kobrel.toml; the README's table comes from the same run),
amplifier, bias and slicer extracted, the other blocks schematic, logic as RTL in d_cosim
or as its gate netlist (ramp, pdcurrent). A range spans temperatures, parameters or
mismatch samples.

| characteristic | limit | tt | slow | fast |
|---|---|---|---|---|
| loop gain (y-parameter return ratio), 1.5 V, -40 and 85 C | >= 3 | 5.756 to 6.058 | 4.554 to 4.734 | 7.368 to 7.822 |
| loop gain, 30 mismatch samples, 1.5 V | >= 3 | 5.517 to 6.339 | 4.27 to 5.21 | 6.996 to 7.726 |
| -Re(Zc) / Rm at f0 | - | 6.1 to 6.3 | 4.8 to 4.9 | 7.8 to 8.1 |
| -Re(Zc) at f0, model against the probe (model_rneg) | <= 5 % | 0.48 % | 1.11 % | 0.21 % |
| settled XI amplitude, model against transistors (model_amplitude) | <= 15 % | 1.52 % | 4.52 % | 11.28 % |
| frequency error of the zero-phase point | - | +2.7 to +2.8 ppm | -10.2 to -10.0 ppm | +16.8 to +16.9 ppm |
| supply pulling, 1.5 to 1.95 V | <= 2 ppm | 0.084 ppm | 0.062 ppm | 0.052 ppm |
| duty cycle at CLK | 45 to 55 % | 50.77 % | 52.01 % | 50.65 % |
| runt pulses at CLK (enable, qualify, power-down; gate window) | 0 | 0 | 0 | 0 |
| running current, CLK loaded | <= 400 uA at tt | 296 uA | 187.1 uA | 419.5 uA |
| power-down current, 85 C | <= 1 uA | 0.0153 uA | 0.0027 uA | 0.101 uA |
| CLK and RDY in power-down | below 10 % of VDD | yes | yes | yes |
| detector threshold (XI amplitude) | 120 to 180 mV | 145.5 mV | 141.4 mV | 148.4 mV |
| detector threshold, 30 mismatch samples | 120 to 180 mV | - | 133.2 to 156.8 mV | - |
| detector hysteresis | 5 to 20 % | 8.19 % | 7.24 % | 9.21 % |
| slicer duty at 75 mV on XI | 45 to 55 % | 50.6 % | 49.28 % | 50.04 % |
| slicer swing at 75 and 800 mV | >= 95 % | 100 % | 100 % | 99.99 % |
| least phase margin of the self-bias loops | >= 45 deg | 87.2 deg | 68.2 deg | 91.7 deg |
| beta multiplier return ratio | <= 0.9 | 0.509 | 0.500 | 0.522 |

The slicer's Schmitt window, referred to its first stage's output, is 112.7 / 48.8 /
182.7 mV at tt / slow / fast (signoff/kobrel_slicer.toml in the same run, extracted).

![Loop gain over corners and mismatch](loopgain_corners.png)

The plot is drawn by `make plots` (benches/loopgain_plot.py) from the same run's values.

## 6. Timing

| characteristic | limit | tt | slow | fast | source, run |
|---|---|---|---|---|---|
| start-up, EN to qualified clock from a noise-level start (the crystal's thermal noise plus the circuit's, (1 + F Rm / (Rneg - Rm)) kT / Lm; text below), 1.5 V | <= 5 ms | 1.337 ms | 1.824 ms | 1.026 ms | model, CI run of 07465d0 |
| the same at the corner's own supply (1.8, 1.5, 1.95 V) | - | 1.235 ms | 1.824 ms | 0.945 ms | model, same run |
| DC settle from the EN edge, crystal at rest | <= 10 us | 3.55 us | 3.68 us | 2.84 us | extracted, same run |
| DC settle, slow corner at 85 C | <= 10 us | - | 3.56 us | - | same |
| self-biased blocks settled after a 1 us or 1 ms supply ramp, EN high | <= 10 us | 3.25 us | 3.57 us | 2.45 us | logic as its gate netlist, same run (the 1.52 us at tt of the CI run of ff20c43 came from a false operating point, XI at 1.1 V with VDD at 0; design log row 56) |
| EN to RDY from a 41 / 39 mV start, whole count | - | 224.9 us | 313.1 us | not run | transistors, make wakeup (docs/wakeup.md) |
| the same, model from the same start | - | 224.4 us | 332.5 us | - | model, make model-wakeup (docs/model_wakeup.md) |
| EN to DET from the same start | - | 160.7 us | 248.9 us | not run | transistors, make wakeup |
| CLKR cycles from DET to RDY | 1,024 plus synchronisers | 1,028 | 1,028 | not run | same |
| cycles to requalify after an EN-low pulse | 1,024 plus synchronisers | 1,030 | 1,030 | 1,030 | enable bench, CI run of 07465d0 |
| EN falling to RDY falling, RDY high (1.5 V): 1 to 2 CLKR periods | - | 64.9 to 126.2 ns | 66.7 to 127.7 ns | not run | transistors, logic as its gate netlist, make en-fall-gates (docs/en_fall_gates.md) |
| shortest RDY high pulse (1.5 V): one CLKR period at the flop | - | 62.16 ns | 62.23 ns | not run | same |

The model's start-up is the DC settle (taken as the 10 us bound of row dc_settle), the
envelope's growth from a noise-level start to the detector threshold at the rate that the
negative resistance sets (6.5 to 12.3 per ms at small amplitude), integrated on the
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
(tt) and +2.6 % (slow) of the transistor run's time; its DET comes -0.3 % and +7.8 % from the transistors' (docs/model_wakeup.md; the
wake-up run used the blocks' schematics, the model the extracted amplifier, bias and slicer).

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

Settled amplitude on XI from the model (describing function of the amplifier's DC
characteristic on its XI-XO orbit) against the transistors (the same network with the
crystal's Q divided by 200 at the same Rm, C0 and load frequency, run to a settled
envelope, at each corner's own supply only), and the drive level from the model (Rm Im^2 / 2), CI run of 07465d0:

| corner, supply | XI, model (V peak) | XI, transistors (V peak) | difference | drive level, model (uW) |
|---|---|---|---|---|
| tt, 1.8 V | 0.583 | 0.592 | 1.5 % | 82.4 |
| tt, 1.5 V | 0.553 | not run | - | 74.2 |
| slow, 1.5 V | 0.457 | 0.438 | 4.5 % | 58.9 |
| fast, 1.95 V | 0.672 | 0.757 | 11.3 % | 94.3 |
| fast, 1.5 V | 0.615 | not run | - | 79.0 |

Row model_amplitude bounds the difference at 15 % (signoff/kobrel.toml states why). The
model reads the fast corner at 1.95 V 11 % low: there the drain swings furthest below
ground, where the quasi-static characteristic is least exact. The highest drive level is
94.3 uW at fast from the model; the transistors' amplitude there is 12.7 % higher, which
would make it about 120 uW. Crystals of this size are commonly rated 100 to 200 uW. The
steady amplitude stays above the detector threshold plus 10 % hysteresis at every corner
(model.amplitude_below_threshold 0; design review R6).

The top bench (same run) starts the supported crystal charge-neutral at 1.2 mA of motional
current and reads XI 0.499, 0.454 and 0.552 V, XO 0.573, 0.484 and 0.663 V and 58.4, 55.1 and 60.7 uW about 20 us later at tt,
slow and fast: not settled, since that crystal's envelope settles over about 0.6 ms.

## 8. Phase noise (estimate)

An estimate, not a periodic noise analysis, which ngspice does not have: the circuit side's
noise emf across XI-XO at f0 from .noise (default solver, motional arm removed), as a noise
factor F against Rm's own 4kTRm, in Leeson's form with the crystal's Q and the model's
drive level, flicker noise left out. The kit's res_xhigh_po makes no noise in ngspice's
.noise (a lone one read 1.8 nV/rtHz against its 130 nV/rtHz of 4kTR); the model bench
checks each kind of poly resistor at the corner and gives the 14 noiseless instances a
thermal-noise stand-in of their value (design log row 51). The same F sets the start of
the start-up's growth (section 6). CI run of 07465d0:

| corner, supply | noise factor F | L(1 kHz), estimate (dBc/Hz) |
|---|---|---|
| tt, 1.8 V | 1,007 | -135.7 |
| tt, 1.5 V | 833 | -136.0 |
| slow, 1.5 V | 639 | -137.3 |
| fast, 1.95 V | 1,463 | -133.9 |
| fast, 1.5 V | 1,160 | -134.1 |

A standalone rerun of the noise deck at tt with each device's contribution listed put the
bias's NMOS devices at the top, each a few per cent of the total; their noise can reach XO
only through the bias current that the amplifier's 1 : 23 load mirror copies. The
regulator's 1.8 pF filter on the load's gate now shunts that noise: F at tt, 1.5 V fell
from 833 to 85 with the regulator in (design log row 69).

## 9. Mismatch yield

`make mc200` (docs/mc200.md, commit 1f989fe): loop gain at slow, 1.5 V, 200 samples at
each of -40 and 85 C: 400 of 400 at least 3, none voided, least 3.864 and 3.990, mean 4.741
and 4.557. The 30-sample rows of
section 5 hold at every sample. Crossings (docs/crossings.md): each block's shortest bench
at ten crossings of process, supply, temperature and passives, 70 runs, every row met.

## 10. Logic

kobrel_ctrl (rtl/kobrel_ctrl.sv): 20 flip-flops (sky130_fd_sc_hd__dfrtp_1) and 44 gates
from rtl/synth.tcl; RDY, CLKEN and STOP each leave a flop on CLKR rising. Icarus bench
benches/logic.py (failures 0, runts 0, unknown outputs after reset 0; `signoff sim
signoff/kobrel.toml logic` at a98eab3): 272 RDY pulses, the shortest 62.5 ns (one CLKR
period), each falling on the CLKR edge after the first EN-low sample (266) or at the
clear (6).
The kit's stock OpenROAD flow on sky130hd (flow/run.py, slow ss_100C_1v60 and fast
ff_n40C_1v95, 5 % derate): 0 violations, setup slack 4.276 ns, hold slack 0.085 ns
(`signoff sim signoff/kobrel.toml flow` at fa16dc3, and the CI run of 07465d0). Its gate netlist on the transistor
macro: section 6.

## 11. Layout

The amplifier, bias and slicer are drawn by layout/kobrel_core.py: 1,813, 1,534 and
2,516 um^2, 5,863 um^2 in all, each clean in Magic's and KLayout's DRC and matched by
netgen (CI run of 07465d0). The detector, comparator, capacitor arrays, clock gate and logic
are not drawn.

![Layout](layout.png)

## 12. Not met or not built

- Core area: 5,863 um^2 against the 3,000 um^2 budget (signoff/pending, core_area).
- The phase noise is an estimate in Leeson's form on a .noise figure, without flicker noise;
  ngspice has no periodic noise analysis.
- The detector, comparator, capacitor arrays, clock gate and logic are not drawn.
