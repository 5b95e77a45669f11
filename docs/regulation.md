# Kobrel regulated amplitude with the supported crystal

Written by benches/regulation.py (`python3 benches/regulation.py --corner tt --model build/regulation_model/spec/model/tt/model_inputs.npz --out docs/regulation.md --plot docs/regulation_envelope.png`), run of 2026-12-26 at git commit 3ae0318: 90.5 min of wall time for the one ngspice process (its .lib load included), sharing the machine with other runs. This record was written again by `--reuse` on 2026-12-26 at commit e8b9c8d: the same run's output measured again, not simulated again.

What ran: network (a) of benches/loopgain.py (bias, amplifier, slicer, peak detector, comparator and the amplitude regulator kobrel_aac, every enable high), kobrel_caps and the 2 pF pin strays, the clock gate enabled driving CLK into 50 fF; the blocks as their schematics (cells/), not extracted; corner tt (kit models as kobrel/spice.py's header writes them). The crystal is the supported one of benches/xtal16m.spice at full Q, its arm written out with a 0 V source in series with Rm, started charge-neutral with 0.6 mA of motional current; trapezoidal integration, 0.5 ns steps, 1000 us. The logic is not simulated (in the top bench it is d_cosim and draws no supply current).

The run's length (1 ms by default) was picked from a 20 us trial at tt: the envelope rose from 0.245 to 0.254 V between 4 and 20 us at about 0.5 mV/us, so about 0.1 ms to reach 0.3 V, then about 4.6 / (5 to 8 krad/s) = 0.6 to 0.9 ms for a loop crossing over there to come within 1%.

The envelope is half XI's peak-to-peak in each cycle. Settled amplitude, lowest XO, drive level and supply current are over the last 5 us; the ripple is (max - min) / mean of the envelope over the last 100 us, drift included; the settling time is when the envelope enters 1% of the settled amplitude for good.

| figure | value |
|---|---|
| XI amplitude in the first 1 us (V peak) | 0.2418 |
| settled XI amplitude (V peak) | 0.2997 |
| settling time to within 1% (us) | 326.8 |
| ripple over the last window (%) | 0.0045 |
| XI mean (V) | 0.4504 |
| lowest XO (V) | 0.1069 |
| drive level (uW) | 20.77 |
| supply current (uA) | 132.6 |
| frequency offset from 16 MHz as simulated (ppm; trapezoidal integration at steps of up to 0.5 ns lowers it by up to 210 ppm, so it is not the crystal's frequency) | -201.6 |
| DET low in the window | 0 |

![XI envelope](regulation_envelope.png)

The plot draws the model's envelope beside the transistors' when the script is given one (its model_envelope argument); this run was given one.
