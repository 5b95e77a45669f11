# Kobrel wake-up from under 50 mV

Written by benches/wakeup.py (`python3 benches/wakeup.py --out docs/wakeup.md slow tt`), run of 2026-12-25, 53 min on one ngspice process a corner. The whole macro on transistors, its blocks as their schematics (cells/), the logic as RTL in d_cosim, the supported crystal started charge-neutral with 0.1 mA of motional current, EN rising at 0.2 us; each run stops 2 us after RDY rises or at 600 us. XI's start is its peak between 4 and 5 us after EN.

| figure | slow | tt |
|---|---|---|
| XI at the start (mV peak) | 38.6 | 41.23 |
| DET rises (us after EN) | 248.9 | 160.7 |
| XI when DET rises (mV peak) | 135.4 | 145.4 |
| DET falls after rising | 1 | 1 |
| RDY rises (us after EN) | 313.1 | 224.9 |
| DET to RDY (CLKR cycles) | 1028 | 1028 |
| runts at CLK | 0 | 0 |
| CLK edges before RDY | 0 | 0 |
| verdict | pass | pass |
