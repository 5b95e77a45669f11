# Kobrel: 16 MHz Pierce crystal oscillator macro for SKY130

Kobrel is a crystal oscillator hard macro for a SKY130 microcontroller. One NMOS
common-source amplifier with a PMOS current-source load and a res_xhigh_po gate-bias
resistor drives the crystal between XI and XO, loaded by two on-chip MIM capacitors. A
beta-multiplier constant-gm bias sets the amplifier's transconductance, a peak detector and
comparator report the amplitude, an AC-coupled self-biased slicer squares XI, and a
SystemVerilog qualification counter keeps the clock pin low, with no runt pulse, until the
crystal has run 1,024 cycles above the detector threshold. One supply (1.5 to 1.95 V), core
devices, -40 to 85 C, no trim.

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
      ├──► slicer (AC-coupled, self-biased) ──► CLKR ──┬──► clock gate ──► CLK
      │                                               │    (latch + AND,
      └──► peak detector ──► VPK, VREF ──► cmp ──► DET │     sequencer)
                                                       ▼         ▲ │
            bias (beta multiplier, start-up,      ctrl (SV): sync, │ │ ANAEN to
            BIASOK) ──► IBAMP, IBDET, IBCMP       1,024 count ─────┘ │ every block
                                   EN ──────────► ─► CLKEN, RDY, STOP ◄┘
```

## 2. Results

The table gives each row of the specification at the typical, slow (ss, 1.5 V, -40 C,
res and cap high) and fast (ff, 1.95 V, 85 C, res and cap low) corners. Every figure comes
from the run `signoff run signoff/kobrel.toml` of this revision, on the schematic netlists
(no block is drawn yet), and is written in build/signoff/kobrel/spec/values.csv.

RESULTS_TABLE

Rows that are not met or not built yet stand in signoff/pending with their reasons.

## 3. Use

The project needs ngspice 45 (with its Icarus co-simulation), Icarus Verilog, Yosys, the
SKY130 kit under PDK_ROOT, Python 3.11 with numpy, scipy, pytest and matplotlib, and
`signoff`, the project's sign-off tool. Only a run whose last line is SIGNOFF PASS is
signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

Main job, the whole macro at typical with a plot of the wake-up (docs/wakeup_tt.png):

    make demo

Tests, then `signoff run` on each configuration in signoff/:

    make check

Other targets: `make tables` (gm/ID and inverter delay tables in build/tables), `make logic`
(the d_cosim and gate views of the logic in build/logic).

## 4. Repository

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block; kobrel_top.spice joins them |
| rtl/ | kobrel_ctrl.sv and its synthesis script |
| benches/ | ngspice decks, the crystal model, command and post scripts |
| kobrel/ | Python: simulation helper, return-ratio probe, clock and settling measurements, tables |
| tests/ | pytest; cases/ the project's own inputs, faults/ planted bugs |
| signoff/ | configuration, locked limits copy, pending list |
| docs/ | design log, review table |
