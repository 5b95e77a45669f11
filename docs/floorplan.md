# Kobrel floorplan

The MIM load capacitors C1 and C2 take most of the macro, so they lie over the circuits.
The field of 24 MIM units is drawn as kobrel_caps, every analog block lies beneath it on
diffusion, poly, li, metal 1 and metal 2, and the logic is a low strip along the lower
edge. The picture below is drawn by the layout script (`make layout-png`, which runs
`layout/kobrel_core.py --floorplan docs/floorplan.png`) from the drawn field and the drawn
amplifier, bias and slicer; the detector, comparator, regulator, clock gate and logic strip
are estimates until they are drawn, and are dashed.

![floorplan](floorplan.png)

## 1. Regions

The macro's regions are listed below, with their layers and sizes. Sizes of drawn cells are
their bounding boxes as `make layout` prints them and signoff's CELL.area_um2 reads them (commit de59cc0).

| region | what | layers | size |
|---|---|---|---|
| MIM field | C1 (XI, left three columns) and C2 (XO, right three columns): 24 units of cap_mim_m3_1 25 x 25 um at a 26.5 um pitch on one continuous metal 3 VSS plate; each unit's metal 4 top plate a 2 um cross of strips that runs on as the straps of its half | met2 (stack pads), via2, met3, capm, via3, met4 | 158.1 x 108.9 um, 17,217 um^2 |
| XI edge strip | the slicer's and the regulator's floating 0.29 pF coupling capacitors, drawn in those blocks at their left ends, beside the field's XI edge | met3, capm, via3, met4 (their units only) | 13 um wide, the field's height |
| under the field | amplifier, bias, slicer (drawn); detector, comparator, regulator, clock gate (estimates) | diffusion, poly, li, met1, met2 | amplifier 45.5 x 28.7 um (1,303 um^2), bias 38.4 x 28.7 (1,101), slicer 37.2 x 26.5 (988); estimates: detector 36 x 26, comparator 20 x 18, regulator 40 x 35, clock gate 26 x 22; about 6,700 um^2 in all |
| logic strip | kobrel_ctrl from the kit's stock flow, pins on its upper side | met1 to met4 | 162 x 24 um (estimate) |
| edges and straps | seven pins, VDD and VSS straps on metal 5 over the logic strip, a 2 um margin | met4, met5 | 2 um a side |

## 2. The MIM field and the stacks to the amplifier

The field's metal 3 plate is VSS and lies between every circuit below and the XI and XO
plates above, so it shields the blocks from the crystal's swing. XI and XO come down
through two holes in the plate under the middle of its lower edge, 1.75 um either side of
the centre line: metal 4, via3, a metal 3 island inside the hole, via2 and a metal 2 pad.
The amplifier sits beneath that point, so its gate and drain tracks meet the pads with no
wire under a C1 or C2 unit of the other net. The field has no dummy units around it: C1
and C2 are absolute capacitors, mirrored about the centre line so that they extract
equal.

## 3. Capacitors of the blocks beneath the field

A block beneath the field cannot use the MIM layers, which the field takes. A capacitor to
a rail (a filter, a hold or a delay) becomes a MOS capacitor in its block. A floating
capacitor that must stay linear stays a MIM unit and sits in the XI edge strip at its
block's end. The table lists every capacitor of every block and what it becomes.

| block | capacitor | now | under the field | reason |
|---|---|---|---|---|
| kobrel_bias | XCKD, BIASOK delay on NOK to VSS | MOS: nfet_01v8_lvt 12/4 (this drawing) | MOS | a delay to a rail; the lvt NMOS is inverted over most of NOK's ramp, and the charging current is small (XMKP at I/31 to I/36 up against XMKN at I/85 to I/145 down, extracted) so that 48 um^2 give the 1.8 pF MIM's delay (design log rows 77 and 88) |
| kobrel_slicer | XCc, XI to the input, 0.29 pF | MIM, 12 x 12 um in a corner of the slicer, over its resistor bank; the slicer is placed mirrored so that the unit lies in the XI edge strip | MIM unit in the XI edge strip | floating, and must stay linear: the input swings about its self-bias point |
| kobrel_amp | none | | | |
| kobrel_peakdet | XCh, VPK hold to VSS, 2 pF | MIM (schematic) | MOS | a hold to a rail |
| kobrel_peakdet | XClp, XI's low-pass on mean to VSS, 0.29 pF | MIM (schematic) | MOS | a filter to a rail; mean sits near 0.7 V, above an NMOS threshold |
| kobrel_aac | XCc, XI to XA, 0.29 pF | MIM (schematic) | MIM unit in the XI edge strip | floating, and must stay linear |
| kobrel_aac | XCv (VB), XCd (DLY), XCh (TH) to VSS | MIM (schematic) | MOS | filter, delay and hold to a rail |
| kobrel_aac | XCf (IBAMP) and XCpg (PG) to VDD | MIM (schematic) | MOS (PMOS) | filters of mirror gates, to their source rail |
| kobrel_clkgate | XM51 (WAIT), XM62 (LIMIT) | MOS | MOS | already MOS capacitors |
| kobrel_cmp | none | | | |

The bias's is changed by this drawing; the other blocks' change when they are drawn.

## 4. The logic strip

kobrel_ctrl is placed and routed by the kit's stock flow as a wide, low die along the
macro's lower edge. Its pins are on its upper side, which faces the analog blocks, in this
order from left to right, so that each pin lies below the block it meets:

| position | pin | direction | meets |
|---|---|---|---|
| 1 | det | in | comparator (left) |
| 2 | clk_r | in | slicer, clock gate |
| 3 | ana_en | in | clock gate |
| 4 | stop | out | clock gate |
| 5 | clk_en | out | clock gate |
| 6 | en | in | EN pin |
| 7 | rdy | out | RDY pin |
| 8 | bias_ok | in | bias (right) |

## 5. Pins and straps

| pin | edge | layer | notes |
|---|---|---|---|
| XI | left | met4 | from C1's plates, above the coupling units |
| XO | right | met4 | from C2's plates |
| VDD | left | met5 | strap over the logic strip |
| VSS | right | met5 | strap over the logic strip; the field's metal 3 plate ties to it at the lower edge |
| EN, CLK, RDY | lower | met2 or met3 on the standard cells' tracks | beside the logic strip's pins 6, 5 (through the clock gate) and 7 |

No strap crosses the XI and XO plates: the metal 5 straps run over the logic strip only,
and the LEF will obstruct metal 5 over the field.

## 6. Size

The macro comes to 175.1 x 139.4 um, 24,409 um^2, against its 25,000 um^2 budget: the field
and its plate margins 17,217 um^2, the XI edge strip 1,416, the logic strip 3,888 (the
stock flow's die, an estimate until it is run as a strip) and 2 um edges with a 2.5 um gap
between the logic and the field. The circuits beneath the field take about 6,700 um^2 of
its 17,217, so the blocks still to be drawn have room beyond their estimates. The drawn
core (amplifier, bias and slicer) takes 3,391 um^2 against its own 3,000 um^2 budget,
which stays open in signoff/pending (core_area, design log row 79).
