# Kobrel datasheet: 16 MHz Pierce crystal oscillator macro for SKY130

First edition, without the model: the figures that the Python model is to give (start-up
time from a noise-level start, the settled amplitude from the describing function, the
phase-noise estimate) are not built yet and are marked as such below (signoff/pending,
model). Every figure names the run that made it and its netlist: "extracted" where the
amplifier, bias and slicer are simulated from their drawn layouts, "schematic" for the
blocks that are not drawn (detector, comparator, capacitors, clock gate).

## 1. Description

Kobrel is a crystal oscillator hard macro for a SKY130 microcontroller: an NMOS
common-source amplifier with a PMOS current-source load and a 1 Mohm res_xhigh_po gate
resistor, on-chip MIM load capacitors C1 and C2, a beta-multiplier constant-gm bias, a peak
detector and comparator, an AC-coupled self-biased slicer with a Schmitt squaring stage, a
transistor clock gate and power-down sequencer, and a SystemVerilog qualification counter
that holds CLK low, with no runt pulse, until the crystal has run 1,024 consecutive cycles
above the detector threshold. The block diagram is in the README, section 1.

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
| RDY | digital out | high while CLK is released, low otherwise |

## 4. Operating conditions and corners

VDD 1.5 to 1.95 V, -40 to 85 C, core devices only, no trim. Corners of the sign-off:
tt (tt, 1.8 V, 27 C), slow (ss, 1.5 V, -40 C, resistors and capacitors high), fast (ff,
1.95 V, 85 C, resistors and capacitors low); the loop gain is taken at 1.5 V and both ends
of the temperature range at every corner.

## 5. Electrical characteristics

From the `.ci/run` of commit 38e4b63 (clean clone, 2026-12-25, signoff/kobrel.toml; the README's table comes from the same run),
amplifier, bias and slicer extracted, the other blocks schematic, logic as RTL in d_cosim
or as its gate netlist (ramp, pdcurrent). A range spans temperatures, parameters or
mismatch samples.

| characteristic | limit | tt | slow | fast |
|---|---|---|---|---|
| loop gain (y-parameter return ratio), 1.5 V, -40 and 85 C | >= 3 | 5.757 to 6.058 | 4.553 to 4.734 | 7.368 to 7.822 |
| loop gain, 30 mismatch samples, 1.5 V | >= 3 | - | 4.27 to 5.21 | 6.996 to 7.726 |
| -Re(Zc) / Rm at f0 | - | 6.1 to 6.3 | 4.8 to 4.9 | 7.8 to 8.1 |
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

## 6. Timing

| characteristic | limit | tt | slow | fast | run |
|---|---|---|---|---|---|
| DC settle from the EN edge, crystal at rest | <= 10 us | 3.55 us | 3.68 us | 2.84 us | CI run of 38e4b63 |
| DC settle, slow corner at 85 C | <= 10 us | - | 3.56 us | - | same |
| self-biased blocks settled after a 1 us or 1 ms supply ramp, EN high | <= 10 us | 1.52 us | 3.56 us | 2.46 us | same |
| EN to RDY from a 41 / 39 mV start, whole count | (5 ms, model pending) | 224.9 us | 313.1 us | not run | make wakeup, docs/wakeup.md |
| EN to DET from the same start | - | 160.7 us | 248.9 us | not run | same |
| CLKR cycles from DET to RDY | 1,024 plus synchronisers | 1,028 | 1,028 | not run | same |
| cycles to requalify after an EN-low pulse | 1,024 plus synchronisers | 1,030 | 1,030 | 1,030 | enable bench, CI run of 38e4b63 |
| analog off time after such a pulse (minimum-off timer) | - | 1.31 us | 1.68 us | 1.10 us | same |

The start-up time from a noise-level start (row startup_time, 5 ms) needs the model and is
not given yet. An EN-low pulse that a CLKR edge samples shuts the macro down and clears the
qualification; no CLK or RDY edge comes before a new count of 1,024 cycles (rows
enable_pulse_*, 130 and 205 ns pulses at every corner, no runt). At RTL level the logic
bench drives 31 EN-low widths from 0.2 ns to 8 us at six phases and 152 EN falls around
the qualifying edge, with no failure (section 10).

![Wake-up envelopes](wakeup_envelope.png)

## 7. Amplitude and drive level

From the top bench of the CI run of 38e4b63, over the 5 us before EN falls, with the
crystal started charge-neutral at 1.2 mA of motional current (about 20 us earlier): not a
settled amplitude, since the envelope's own time constant is about 0.6 ms; XI's amplitude
moved by +0.03, -0.47 and -0.19 % over the 5 us before. The settled amplitude from the
describing function waits for the model.

| corner | XI (V peak) | XO (V peak) | drive level (uW) |
|---|---|---|---|
| tt | 0.499 | 0.573 | 58.4 |
| slow | 0.454 | 0.484 | 55.1 |
| fast | 0.552 | 0.663 | 60.7 |

The highest drive level is 60.7 uW at fast; crystals of this size are commonly rated 100 to
200 uW.

## 8. Phase noise

Not given: the estimate from .noise is part of the model, which is not built yet
(signoff/pending, model).

## 9. Mismatch yield

`make mc200` (docs/mc200.md): loop gain at slow, 1.5 V, 200 samples at each of -40 and
85 C: 400 of 400 at least 3, least 3.864, mean 4.741 and 4.555. The 30-sample rows of
section 5 hold at every sample. Crossings (docs/crossings.md): each block's shortest bench
at ten crossings of process, supply, temperature and passives, 70 runs, every row met.

## 10. Logic

kobrel_ctrl (rtl/kobrel_ctrl.sv): Icarus bench benches/logic.py (failures 0, runts 0,
unknown outputs after reset 0; CI run of 38e4b63).
The kit's stock OpenROAD flow on sky130hd (flow/run.py, slow ss_100C_1v60 and fast
ff_n40C_1v95, 5 % derate): 0 violations, setup slack 3.819 ns (slow), hold slack
0.083 ns (fast) (same run).

## 11. Layout

The amplifier, bias and slicer are drawn by layout/kobrel_core.py: 1,813, 1,534 and
2,516 um^2, 5,863 um^2 in all, each clean in Magic's and KLayout's DRC and matched by
netgen (CI run of 38e4b63). The detector, comparator, capacitor arrays, clock gate and logic
are not drawn.

![Layout](layout.png)

## 12. Not met or not built

- Core area: 5,863 um^2 against the 3,000 um^2 budget (signoff/pending, core_area).
- The model (model_rneg, startup_time, settled amplitude, phase-noise estimate) and the
  circuit fault that moves a model figure are not built (signoff/pending).
- EN falling at the qualifying edge with the logic as its gate netlist on the transistor
  macro is not run (en_fall_at_qualify); EN-low widths other than 130 and 205 ns are run at
  RTL level only (en_low_sweep).
- A plot of the loop gain over corners and of the model's start-up envelope against the
  transistor run are not made yet.
- CI takes about 43 minutes against the 30 that issue 6 sets (signoff/pending, ci_time).
