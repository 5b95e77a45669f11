# EN falling around the qualifying edge, logic as its gate netlist

Written by benches/en_fall_gates.py (`python3 benches/en_fall_gates.py --vdd 1.5 --reuse --out docs/en_fall_gates.md tt slow`) on 2026-12-26 at commit 1f5ab5f; this invocation took 0 min wall with at most 3 ngspice processes at once, one thread each (runs kept by --reuse ran earlier: see the list of runs at the end). Outside CI and signoff: this record closes no row by itself.

## What was run

- The whole macro on transistors (cells/kobrel_top.spice), its leaf blocks as signoff simulates them (kobrel_amp, kobrel_bias and kobrel_slicer extracted by Magic from build/gds, capacitance only; the others their schematics), taken through `signoff sim` of a generated one-bench configuration (build/en_fall_gates/capture_CORNER.toml), which also gives the corner's model header.
- The crystal benches/xtal16m.spice started charge-neutral with 0.54 mA of motional current (as the enable bench), 50 fF on CLK and RDY, trapezoidal integration, 1 ns maximum step; EN rises at 0.2 us, falls once and stays low; each run ends 5 us after EN falls.
- The logic as its gate netlist: build/logic/kobrel_ctrl_gates.v (written by yosys in rtl/synth.tcl, sha256 cac297c3c2d2), compiled by Icarus with the kit's cell models $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v and sky130_fd_sc_hd.v, defines FUNCTIONAL and UNIT_DELAY=#1 (functional models, 1 ns clock-to-Q on every flip-flop, no delay in the combinational cells; no USE_POWER_PINS), into build/logic/kobrel_ctrl_gates.vvp (sha256 eeb69b220fc1), run in d_cosim (ivlng) behind the bridges and kit buffers of benches/ctrl_cosim.spice. The first count of 1,024 CLKR cycles runs whole: no fast-forward view.
- Supply 1.5 V at every corner (VDD and the host's supply). Corners: tt = process tt, 27 C; slow = process ss, -40 C, res high, cap high.
- The qualifying edge t_q is the CLKR rising edge on which CLKEN first rises. The reference phase rdy_10 drops EN 10 ns after RDY rises (the enable bench's fall) and gives t_q and the CLKR period; the other phases drop EN at an absolute time, t_q or the next CLKR rising edge plus an offset. Up to the fall such a run is the reference run again, so its edges come at the same times; each run measures its own fall against its own CLKR edges (edge shift: its t_q less the reference's).
- Judged per run: runts at CLK (kobrel.clock.runts against the 62.5 ns period: a pulse narrower than 40% of it, short of the rails, or a glitch; as benches/enable_post.py), RDY rising after EN falls (none allowed), CLK rising after EN falls (at most 3: the logic drops CLKEN on the third CLKR edge that samples EN low), CLK and RDY low at the end, ANAEN falling after EN. Shown, not judged: the highest RDY voltage after the first microsecond (RDY peak), how long RDY first stayed high (RDY high), and, in the verdict after 'seen:', a glitch on RDY that stays under VDD/2 and CLK pulses in a run where RDY never rose.

Phases (where EN's fall was aimed; the table gives where it landed, at EN's VDD/2 crossing against CLKR's):

- rdy_10: 10 ns after RDY rises, the enable bench's fall (reference)
- prev2_before_2: 2 ns before the CLKR edge two before the qualifying one
- prev_before_2: 2 ns before the CLKR edge before the qualifying one
- before_2: 2 ns before the qualifying edge
- before_0p3: 0.3 ns before the qualifying edge
- after_1: 1 ns after the qualifying edge, before RDY rises
- after_2: 2 ns after the qualifying edge, as RDY rises
- after_3: 3 ns after the qualifying edge, just after RDY rises
- mid_low: mid low phase, 20 ns before the next rising edge
- late_low_5: late in CLKR's low phase, 5 ns before the next rising edge

## Results

20 runs: 18 pass, 2 fail, 0 could not be judged (error), 0 not run. Runs with something shown but not judged: tt/prev_before_2, tt/before_2, tt/before_0p3, tt/after_1, slow/prev_before_2, slow/before_2, slow/before_0p3, slow/after_1.

| corner | phase | EN fall vs t_q (ns) | edge shift (ps) | CLKEN rose | RDY rose | runts | CLK edges after EN | last CLK edge after EN (ns) | RDY edges after EN | RDY high (ns) | RDY peak (V) | STOP after EN (ns) | ANAEN off after EN (ns) | CLK, RDY low at end | CPU (s) | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | rdy_10 | 15.96 | - | 1 | 1 | 0 | 3 | 172.1 | 0 | 14.67 | 1.516 | 173.9 | 203.9 | yes | 679 | pass |
| tt | prev2_before_2 | -126.74 | -28.7 | 0 | 0 | 0 | 0 | - | 0 | - | 0.000 | 129.0 | 129.5 | yes | 738 | pass |
| tt | prev_before_2 | -64.18 | -63.3 | 1 | 0 | 0 | 1 | 127.1 | 0 | - | 0.000 | 128.9 | 158.9 | yes | 725 | pass; seen: CLK released for 1 cycle(s) with RDY never high |
| tt | before_2 | -1.72 | -0.9 | 1 | 0 | 0 | 2 | 127.1 | 0 | - | 0.000 | 129.0 | 159.0 | yes | 719 | pass; seen: CLK released for 2 cycle(s) with RDY never high |
| tt | before_0p3 | -0.05 | 23.5 | 1 | 0 | 0 | 2 | 125.5 | 0 | - | 0.000 | 127.3 | 157.3 | yes | 822 | pass; seen: CLK released for 2 cycle(s) with RDY never high |
| tt | after_1 | 1.28 | 0.0 | 1 | 0 | 0 | 3 | 186.7 | 0 | - | 0.171 | 188.5 | 218.6 | yes | 868 | pass; seen: RDY glitch to 0.17 V without crossing VDD/2; CLK released for 3 cycle(s) with RDY never high |
| tt | after_2 | 2.27 | 0.0 | 1 | 1 | 0 | 3 | 185.7 | 1 | 0.99 | 1.508 | 187.6 | 217.6 | yes | 656 | FAIL: RDY rose 1 time(s) after EN fell (0.33 ns after EN, high for 0.99 ns) |
| tt | after_3 | 3.28 | 0.0 | 1 | 1 | 0 | 3 | 184.7 | 0 | 1.99 | 1.515 | 186.5 | 216.6 | yes | 612 | pass |
| tt | mid_low | 42.80 | 0.0 | 1 | 1 | 0 | 3 | 145.2 | 0 | 41.51 | 1.515 | 147.0 | 177.0 | yes | 666 | pass |
| tt | late_low_5 | 57.80 | 0.0 | 1 | 1 | 0 | 3 | 130.2 | 0 | 56.51 | 1.515 | 132.0 | 162.0 | yes | 831 | pass |
| slow | rdy_10 | 16.11 | - | 1 | 1 | 0 | 3 | 172.0 | 0 | 14.87 | 1.516 | 173.7 | 205.9 | yes | 655 | pass |
| slow | prev2_before_2 | -126.72 | -6.6 | 0 | 0 | 0 | 0 | - | 0 | - | 0.000 | 128.9 | 129.6 | yes | 712 | pass |
| slow | prev_before_2 | -64.20 | 6.2 | 1 | 0 | 0 | 1 | 127.2 | 0 | - | 0.000 | 129.1 | 161.1 | yes | 700 | pass; seen: CLK released for 1 cycle(s) with RDY never high |
| slow | before_2 | -1.70 | 33.8 | 1 | 0 | 0 | 2 | 127.2 | 0 | - | 0.000 | 129.1 | 161.1 | yes | 662 | pass; seen: CLK released for 2 cycle(s) with RDY never high |
| slow | before_0p3 | 0.06 | -23.5 | 1 | 0 | 0 | 3 | 188.1 | 0 | - | 0.000 | 189.9 | 221.9 | yes | 569 | pass; seen: CLK released for 3 cycle(s) with RDY never high |
| slow | after_1 | 1.34 | 0.0 | 1 | 0 | 0 | 3 | 186.8 | 0 | - | 0.455 | 188.5 | 220.7 | yes | 610 | pass; seen: RDY glitch to 0.46 V without crossing VDD/2; CLK released for 3 cycle(s) with RDY never high |
| slow | after_2 | 2.34 | 0.0 | 1 | 1 | 0 | 3 | 185.8 | 1 | 1.07 | 1.484 | 187.5 | 219.6 | yes | 723 | FAIL: RDY rose 1 time(s) after EN fell (0.34 ns after EN, high for 1.07 ns) |
| slow | after_3 | 3.34 | 0.0 | 1 | 1 | 0 | 3 | 184.8 | 0 | 2.08 | 1.516 | 186.5 | 218.6 | yes | 592 | pass |
| slow | mid_low | 42.87 | 0.0 | 1 | 1 | 0 | 3 | 145.2 | 0 | 41.62 | 1.516 | 147.0 | 179.1 | yes | 710 | pass |
| slow | late_low_5 | 57.87 | 0.0 | 1 | 1 | 0 | 3 | 130.3 | 0 | 56.62 | 1.516 | 132.1 | 164.1 | yes | 673 | pass |

Per corner, from the reference run:

- tt: qualifying edge at 65.8667 us, CLKR period 62.523 ns, high for 31.10 ns after it, RDY 2.61 ns after it.
- slow: qualifying edge at 66.5630 us, CLKR period 62.534 ns, high for 32.75 ns after it, RDY 2.69 ns after it.

Runs (folders build/en_fall_gates/CORNER/PHASE, not kept in git; CPU and wall time of the ngspice process, Icarus inside it):

- tt/rdy_10: finished 2026-12-25T23:03:13, 679 CPU s, 11.4 min wall (kept by --reuse: the same deck, every included file older than the run)
- tt/prev2_before_2: finished 2026-12-25T23:57:16, 738 CPU s, 12.4 min wall (kept by --reuse: the same deck, every included file older than the run)
- tt/prev_before_2: finished 2026-12-25T23:57:03, 725 CPU s, 12.2 min wall (kept by --reuse: the same deck, every included file older than the run)
- tt/before_2: finished 2026-12-25T23:15:16, 719 CPU s, 12.0 min wall (kept by --reuse: the same deck, every included file older than the run)
- tt/before_0p3: finished 2026-12-25T23:29:06, 822 CPU s, 13.8 min wall (kept by --reuse: the same deck, every included file older than the run)
- tt/after_1: finished 2026-12-25T23:28:42, 868 CPU s, 14.6 min wall (kept by --reuse: the same deck, every included file older than the run)
- tt/after_2: finished 2026-12-26T00:03:54, 656 CPU s, 11.0 min wall (kept by --reuse: the same deck, every included file older than the run)
- tt/after_3: finished 2026-12-26T00:20:21, 612 CPU s, 10.3 min wall (kept by --reuse: the same deck, every included file older than the run)
- tt/mid_low: finished 2026-12-25T23:39:04, 666 CPU s, 11.2 min wall (kept by --reuse: the same deck, every included file older than the run)
- tt/late_low_5: finished 2026-12-25T23:27:54, 831 CPU s, 13.9 min wall (kept by --reuse: the same deck, every included file older than the run)
- slow/rdy_10: finished 2026-12-25T23:02:50, 655 CPU s, 11.0 min wall (kept by --reuse: the same deck, every included file older than the run)
- slow/prev2_before_2: finished 2026-12-26T00:09:12, 712 CPU s, 11.9 min wall (kept by --reuse: the same deck, every included file older than the run)
- slow/prev_before_2: finished 2026-12-26T00:08:48, 700 CPU s, 11.7 min wall (kept by --reuse: the same deck, every included file older than the run)
- slow/before_2: finished 2026-12-25T23:13:57, 662 CPU s, 11.1 min wall (kept by --reuse: the same deck, every included file older than the run)
- slow/before_0p3: finished 2026-12-25T23:38:39, 569 CPU s, 9.6 min wall (kept by --reuse: the same deck, every included file older than the run)
- slow/after_1: finished 2026-12-25T23:38:57, 610 CPU s, 10.2 min wall (kept by --reuse: the same deck, every included file older than the run)
- slow/after_2: finished 2026-12-26T00:16:01, 723 CPU s, 12.1 min wall (kept by --reuse: the same deck, every included file older than the run)
- slow/after_3: finished 2026-12-26T00:20:01, 592 CPU s, 9.9 min wall (kept by --reuse: the same deck, every included file older than the run)
- slow/mid_low: finished 2026-12-25T23:50:35, 710 CPU s, 11.9 min wall (kept by --reuse: the same deck, every included file older than the run)
- slow/late_low_5: finished 2026-12-25T23:14:07, 673 CPU s, 11.3 min wall (kept by --reuse: the same deck, every included file older than the run)

## Reading

Not written by benches/en_fall_gates.py: a rerun of `make en-fall-gates` rewrites the whole file and drops this section.

- No runt at CLK in any of the 20 runs. Both corners behave the same, phase by phase. ANAEN
  fell in every run, 130 to 222 ns after EN, and CLK and RDY ended low.
- The supply is 1.5 V at both corners, the supply of the loop-gain and start-up rows. The locked tt corner
  of signoff/kobrel.toml is at 1.8 V, so the tt rows here are not the enable rows' tt.
- after_2 fails at both corners. EN falls 2.3 ns after the qualifying edge. That is after
  CLKEN has risen in the logic (1 ns clock-to-Q) but before RDY reaches its pin (2.6 to
  2.7 ns after the edge, through the bridge, buf_2 and 50 fF). RDY then rises 0.33 ns after
  EN has fallen and stays high for about 1 ns. The cause is that RDY is combinational,
  `rdy = clk_en & en & ~lost1` (rtl/kobrel_ctrl.sv), with the asynchronous EN as an input:
  an EN fall inside the window from CLKEN rising to RDY reaching the pin gives a full-swing
  RDY pulse about 1 ns wide after EN fell. At after_1 (EN 1.3 ns after the edge) the same
  pulse stays under VDD/2 (0.17 V at tt, 0.46 V at slow). At after_3 (EN 3.3 ns after the
  edge) RDY rises before EN falls and is high for 2 ns. The width of the window depends on
  the clock-to-Q that the cell models are given (UNIT_DELAY=#1 here, with no delay from SDF).
- When EN falls from two CLKR edges before the qualifying one, through 0.3 ns before it,
  and up to 1.3 ns after it, CLKEN still rises on the qualifying edge and RDY never rises.
  CLK is then released for 1 to 3 full cycles with RDY low: 1 cycle when EN falls 2 ns
  before the previous edge, 2 cycles just before the qualifying edge, 3 cycles from about
  the edge onward. No pulse is a runt. The reason is `clk_en <= count[10] & ~lost2`, where
  lost2 is EN seen low two edges late. When EN falls 2 ns before the edge two before the
  qualifying one (prev2_before_2), CLKEN never rises and the macro shuts down with no CLK
  edge. The datasheet's pin table gives RDY as "high while CLK is released, low otherwise",
  and these runs contradict it. So does the reference run, where CLK runs for 3 edges after
  RDY falls with EN.
- Edge shift: the runs that drop EN at an absolute time are the reference run up to the
  fall. Their qualifying edge lands within 64 ps of the reference's. The shift is largest
  when EN falls in the cycle before the edge, and the "EN fall vs t_q" column is measured
  in each run itself. slow/before_0p3 was aimed 0.3 ns before the edge but landed 0.06 ns
  after it (the kit and2 that drives EN is slower at slow), so slow has no run that falls
  less than 1.7 ns before the edge.
