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

## 2. Benches

| # | what failed | cause | fix | run |
|---|---|---|---|---|
| 4 | The top bench took 17.5 min of CPU at tt. | reltol 1e-4 and a 0.25 ns step on 231 transistors. | Default reltol and a 0.5 ns step (125 points a cycle, trapezoidal). | signoff sim top at tt, and 4 us segments of its deck |

## 3. Integration method (design review R8)

The supported crystal with 16 pF on each pin and no amplifier, started at 1,300 V on Cm
(uic, 0.5 ns step, 50 us), kept 0.9244 of its amplitude between 1.5 us and 48.5 us with
trapezoidal integration against 0.9243 from Rm/(2 Lm), and 0.7964 with gear. The benches
where the crystal rings (top) use trapezoidal integration.
