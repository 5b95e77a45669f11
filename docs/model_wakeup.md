# The model's start-up against the wake-up run

Written by benches/model_wakeup.py (`python3 benches/model_wakeup.py --out docs/model_wakeup.md --plot docs/model_wakeup.png tt=build/model_wakeup/tt/spec/model/tt slow=build/model_wakeup/slow/spec/model/slow`), run of 2026-12-26 at commit 4e2116e. The model's inputs come from the model bench at each corner (build/model_wakeup/tt/spec/model/tt, build/model_wakeup/slow/spec/model/slow), on the netlists that signoff/kobrel.toml simulates (amplifier, bias and slicer extracted); the transistor run is the record of `make wakeup` (docs/wakeup.md), on the blocks' schematics. The model starts at the transistor run's own XI amplitude 4.5 us after EN and grows at sigma(A) of the describing function; the transistor envelope is half XI's swing in 0.5 us windows.

| figure | tt | slow |
|---|---|---|
| supply (V) | 1.80 | 1.50 |
| XI at the start, 4 to 5 us after EN (mV peak) | 41.1 | 38.5 |
| growth rate at the start, model (1/ms) | 9.15 | 6.14 |
| detector threshold, model bench (mV peak) | 145.6 | 141.6 |
| XI when DET rises, transistors (mV peak) | 145.6 | 135.5 |
| DET rises, model (us after EN) | 160.2 | 268.2 |
| DET rises, transistors (us after EN) | 160.7 | 248.9 |
| model reaches the transistors' XI at DET (us after EN) | 160.2 | 255.4 |
| RDY rises, model (us after EN) | 224.4 | 332.5 |
| RDY rises, transistors (us after EN) | 224.9 | 313.1 |

The model's DET time differs from the transistors' by -0.3 % at tt, +7.8 % at slow; at the transistors' own XI level at DET by -0.3 % at tt, +2.6 % at slow.
