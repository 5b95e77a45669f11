# EN falling around the qualifying edge, logic as its gate netlist

Written by benches/en_fall_gates.py (`python3 benches/en_fall_gates.py --vdd 1.5 --jobs 3 --out docs/en_fall_gates.md tt slow`) on 2026-12-26 at commit fc7889b; this invocation took 40 min wall with at most 3 ngspice processes at once, one thread each. Outside CI and signoff: this record closes no row by itself.

## What was run

- The whole macro on transistors (cells/kobrel_top.spice), its leaf blocks as signoff simulates them (kobrel_amp, kobrel_bias and kobrel_slicer extracted by Magic from build/gds, capacitance only; the others their schematics), taken through `signoff sim` of a generated one-bench configuration (build/en_fall_gates/capture_CORNER.toml), which also gives the corner's model header.
- The crystal benches/xtal16m.spice started charge-neutral with 0.54 mA of motional current (as the enable bench), 50 fF on CLK and RDY, trapezoidal integration, 1 ns maximum step; EN rises at 0.2 us, falls once and stays low; each run ends 5 us after EN falls.
- The logic as its gate netlist: build/logic/kobrel_ctrl_gates.v (written by yosys in rtl/synth.tcl, sha256 3ebfcbd3a92a), compiled by Icarus with the kit's cell models $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v and sky130_fd_sc_hd.v, defines FUNCTIONAL and UNIT_DELAY=#1 (functional models, 1 ns clock-to-Q on every flip-flop, no delay in the combinational cells; no USE_POWER_PINS), into build/logic/kobrel_ctrl_gates.vvp (sha256 54e6da743096), run in d_cosim (ivlng) behind the bridges and kit buffers of benches/ctrl_cosim.spice. The first count of 1,024 CLKR cycles runs whole: no fast-forward view.
- Supply 1.5 V at every corner (VDD and the host's supply). Corners: tt = process tt, 27 C; slow = process ss, -40 C, res high, cap high.
- The qualifying edge t_q is the CLKR rising edge on which CLKEN first rises. The reference phase rdy_10 drops EN 10 ns after RDY rises (the enable bench's fall) and gives t_q and the CLKR period; the other phases drop EN at an absolute time, t_q or the next CLKR rising edge plus an offset. Up to the fall such a run is the reference run again, so its edges come at the same times; each run measures its own fall against its own CLKR edges (edge shift: its t_q less the reference's).
- Judged per run: runts at CLK (kobrel.clock.runts against the 62.5 ns period: a pulse narrower than 40% of it, short of the rails, or a glitch; as benches/enable_post.py), RDY as the flop on CLKR rising that it leaves (rtl/kobrel_ctrl.sv): each RDY crossing within 5 ns after a CLKR rising edge (or after ANAEN falls, the clear); no RDY rise on a CLKR edge after the one that first samples EN low (the first after EN's fall, or either edge when EN falls within 0.2 ns of one); RDY, if high at EN's fall or risen after it, falling on the CLKR edge after that sample (RDY fall edge 2: the second CLKR edge after EN's fall) or at the clear; no RDY high pulse shorter than the CLKR period less 1 ns (shortest RDY high). CLK rising after EN falls (at most 3: the logic drops CLKEN on the third CLKR edge that samples EN low), CLK and RDY low at the end, ANAEN falling after EN. Shown, not judged: the highest RDY voltage after the first microsecond (RDY peak), and, in the verdict after 'seen:', an RDY rise after EN's fall from an edge up to the first that samples EN low (the synchroniser has not seen the fall yet; the pulse is then judged as any other), a glitch on RDY that stays under VDD/2 and CLK pulses in a run where RDY never rose.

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

20 runs: 20 pass, 0 fail, 0 could not be judged (error), 0 not run. Runs with something shown but not judged: tt/prev_before_2, tt/before_2, tt/before_0p3, tt/after_1, tt/after_2, slow/prev_before_2, slow/before_2, slow/before_0p3, slow/after_1, slow/after_2.

| corner | phase | EN fall vs t_q (ns) | edge shift (ps) | CLKEN rose | RDY rose | runts | CLK edges after EN | last CLK edge after EN (ns) | RDY edges after EN | RDY fall after EN (ns) | RDY fall edge | shortest RDY high (ns) | RDY peak (V) | STOP after EN (ns) | ANAEN off after EN (ns) | CLK, RDY low at end | CPU (s) | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | rdy_10 | 15.96 | - | 1 | 1 | 0 | 3 | 172.0 | 0 | 111.44 | 2 | 124.78 | 1.518 | 173.9 | 203.8 | yes | 325 | pass |
| tt | prev2_before_2 | -126.73 | -40.5 | 0 | 0 | 0 | 0 | - | 0 | - | - | - | 0.000 | 129.0 | 129.5 | yes | 331 | pass |
| tt | prev_before_2 | -64.24 | -4.1 | 1 | 0 | 0 | 1 | 127.1 | 0 | - | - | - | 0.000 | 128.9 | 159.0 | yes | 359 | pass; seen: CLK released for 1 cycle(s) with RDY never high |
| tt | before_2 | -1.72 | -0.9 | 1 | 1 | 0 | 2 | 127.2 | 1 | 66.54 | 2 | 62.16 | 1.516 | 129.0 | 159.0 | yes | 359 | pass; seen: RDY rose 4.38 ns after EN fell, on the first CLKR edge after the fall, which samples EN low, high for 62.16 ns |
| tt | before_0p3 | -0.05 | 23.5 | 1 | 1 | 0 | 2 | 125.5 | 1 | 64.85 | 2 | 62.39 | 1.519 | 127.3 | 157.3 | yes | 353 | pass; seen: RDY rose 2.46 ns after EN fell, on the first CLKR edge after the fall, which samples EN low, high for 62.39 ns |
| tt | after_1 | 1.28 | 0.0 | 1 | 1 | 0 | 3 | 186.7 | 1 | 126.15 | 2 | 124.82 | 1.514 | 188.5 | 218.6 | yes | 333 | pass; seen: RDY rose 1.33 ns after EN fell, on the CLKR edge before the fall, high for 124.82 ns |
| tt | after_2 | 2.27 | 0.0 | 1 | 1 | 0 | 3 | 185.7 | 1 | 125.15 | 2 | 124.82 | 1.514 | 187.5 | 217.6 | yes | 330 | pass; seen: RDY rose 0.33 ns after EN fell, on the CLKR edge before the fall, high for 124.82 ns |
| tt | after_3 | 3.28 | 0.0 | 1 | 1 | 0 | 3 | 184.7 | 0 | 124.15 | 2 | 124.82 | 1.514 | 186.5 | 216.6 | yes | 328 | pass |
| tt | mid_low | 42.80 | 0.0 | 1 | 1 | 0 | 3 | 145.2 | 0 | 84.64 | 2 | 124.83 | 1.516 | 147.0 | 177.0 | yes | 362 | pass |
| tt | late_low_5 | 57.80 | 0.0 | 1 | 1 | 0 | 3 | 130.2 | 0 | 69.64 | 2 | 124.83 | 1.519 | 132.0 | 162.0 | yes | 354 | pass |
| slow | rdy_10 | 16.11 | - | 1 | 1 | 0 | 3 | 172.0 | 0 | 111.57 | 2 | 124.99 | 1.517 | 173.7 | 205.8 | yes | 319 | pass |
| slow | prev2_before_2 | -126.72 | -6.7 | 0 | 0 | 0 | 0 | - | 0 | - | - | - | 0.000 | 128.9 | 129.6 | yes | 318 | pass |
| slow | prev_before_2 | -64.20 | 6.4 | 1 | 0 | 0 | 1 | 127.2 | 0 | - | - | - | 0.000 | 129.1 | 161.1 | yes | 325 | pass; seen: CLK released for 1 cycle(s) with RDY never high |
| slow | before_2 | -1.70 | 33.8 | 1 | 1 | 0 | 2 | 127.3 | 1 | 66.69 | 2 | 62.23 | 1.518 | 129.1 | 161.1 | yes | 349 | pass; seen: RDY rose 4.47 ns after EN fell, on the first CLKR edge after the fall, which samples EN low, high for 62.23 ns |
| slow | before_0p3 | 0.06 | -23.5 | 1 | 1 | 0 | 3 | 188.1 | 1 | 127.65 | 2 | 125.09 | 1.517 | 189.8 | 222.0 | yes | 348 | pass; seen: RDY rose 2.56 ns after EN fell, on the CLKR edge before the fall, high for 125.09 ns |
| slow | after_1 | 1.34 | 0.0 | 1 | 1 | 0 | 3 | 186.8 | 1 | 126.35 | 2 | 125.00 | 1.517 | 188.5 | 220.6 | yes | 349 | pass; seen: RDY rose 1.34 ns after EN fell, on the CLKR edge before the fall, high for 125.00 ns |
| slow | after_2 | 2.34 | 0.0 | 1 | 1 | 0 | 3 | 185.8 | 1 | 125.34 | 2 | 125.00 | 1.517 | 187.6 | 219.7 | yes | 349 | pass; seen: RDY rose 0.34 ns after EN fell, on the CLKR edge before the fall, high for 125.00 ns |
| slow | after_3 | 3.34 | 0.0 | 1 | 1 | 0 | 3 | 184.8 | 0 | 124.27 | 2 | 124.92 | 1.517 | 186.7 | 218.6 | yes | 324 | pass |
| slow | mid_low | 42.87 | 0.0 | 1 | 1 | 0 | 3 | 145.3 | 0 | 84.82 | 2 | 125.00 | 1.517 | 147.1 | 179.1 | yes | 322 | pass |
| slow | late_low_5 | 57.87 | 0.0 | 1 | 1 | 0 | 3 | 130.3 | 0 | 69.81 | 2 | 125.00 | 1.518 | 132.1 | 164.1 | yes | 325 | pass |

Per corner, from the reference run:

- tt: qualifying edge at 65.8667 us, CLKR period 62.525 ns, high for 31.10 ns after it, RDY 2.61 ns after it.
- slow: qualifying edge at 66.5630 us, CLKR period 62.534 ns, high for 32.75 ns after it, RDY 2.69 ns after it.

Runs (folders build/en_fall_gates/CORNER/PHASE, not kept in git; CPU and wall time of the ngspice process, Icarus inside it):

- tt/rdy_10: finished 2026-12-26T04:28:05, 325 CPU s, 5.5 min wall
- tt/prev2_before_2: finished 2026-12-26T04:33:39, 331 CPU s, 5.6 min wall
- tt/prev_before_2: finished 2026-12-26T04:39:21, 359 CPU s, 6.0 min wall
- tt/before_2: finished 2026-12-26T04:39:28, 359 CPU s, 6.0 min wall
- tt/before_0p3: finished 2026-12-26T04:39:34, 353 CPU s, 5.9 min wall
- tt/after_1: finished 2026-12-26T04:44:56, 333 CPU s, 5.6 min wall
- tt/after_2: finished 2026-12-26T04:45:00, 330 CPU s, 5.5 min wall
- tt/after_3: finished 2026-12-26T04:45:03, 328 CPU s, 5.5 min wall
- tt/mid_low: finished 2026-12-26T04:51:00, 362 CPU s, 6.1 min wall
- tt/late_low_5: finished 2026-12-26T04:50:57, 354 CPU s, 5.9 min wall
- slow/rdy_10: finished 2026-12-26T04:28:00, 319 CPU s, 5.4 min wall
- slow/prev2_before_2: finished 2026-12-26T04:33:20, 318 CPU s, 5.3 min wall
- slow/prev_before_2: finished 2026-12-26T04:33:27, 325 CPU s, 5.5 min wall
- slow/before_2: finished 2026-12-26T04:50:55, 349 CPU s, 5.9 min wall
- slow/before_0p3: finished 2026-12-26T04:56:45, 348 CPU s, 5.8 min wall
- slow/after_1: finished 2026-12-26T04:56:48, 349 CPU s, 5.9 min wall
- slow/after_2: finished 2026-12-26T04:56:50, 349 CPU s, 5.8 min wall
- slow/after_3: finished 2026-12-26T05:02:11, 324 CPU s, 5.4 min wall
- slow/mid_low: finished 2026-12-26T05:02:12, 322 CPU s, 5.4 min wall
- slow/late_low_5: finished 2026-12-26T05:02:17, 325 CPU s, 5.4 min wall

## Reading

Not written by benches/en_fall_gates.py: a rerun of `make en-fall-gates` rewrites the whole file and drops this section.

- All 20 runs pass, with RDY from a flop on CLKR rising (next rdy = count[10] & ~lost1,
  cleared with the other flops; commit a98eab3, unchanged at fc7889b). No runt at CLK in
  any run; both corners behave the same, phase by phase. ANAEN fell in every run, 129.5 to
  222.0 ns after EN, and CLK and RDY ended low.
- No RDY pulse is shorter than a CLKR period at the flop. At the pin the shortest is
  62.16 ns at tt and 62.23 ns at slow (before_2), 0.3 ns under the 62.5 ns period because
  RDY's rise reaches VDD/2 2.6 (tt) to 2.7 ns (slow) after its CLKR edge and its fall 2.3
  to 2.5 ns after (flop, bridge, buf_2 and 50 fF). The full-swing 1 ns pulse of the former after_2 runs
  (design log row 53) is gone: EN falling 2.3 ns after the qualifying edge now leaves RDY
  high for 124.8 ns (tt) and 125.0 ns (slow).
- RDY falls on the second CLKR rising edge after EN falls in every run where it was high
  (the edge after the one on which the en synchroniser first samples EN low): 64.9 to
  127.7 ns after EN, that is 1 to 2 CLKR periods plus 2.3 to 2.5 ns. CLK gives one more
  whole pulse after it: its last rising edge comes 60.4 to 60.7 ns (one period, less RDY's
  fall delay) after RDY falls, on the edge where CLKEN falls with STOP rising.
- RDY rises after EN has fallen in two windows, and only on an edge that had not yet seen
  EN low: EN falling after the qualifying edge but before RDY reaches its pin (after_1,
  after_2: RDY 1.3 and 0.3 ns after EN, launched by the edge before the fall), and EN
  falling in the CLKR period before the qualifying edge (before_2 at both corners,
  before_0p3 at tt: RDY 2.5 to 4.5 ns after EN, on the first edge after the fall, whose
  own sample of EN low reaches RDY's flop only on the next edge). RDY is then high for
  one or two whole periods. Any RDY that moves only on CLKR edges has the second window:
  its rise on an edge is decided from the EN sample of the edge before; removing it takes
  EN itself into RDY, which is what gave the 1 ns pulse.
- CLK released with RDY never high now happens only for EN falling in the period before
  the edge before the qualifying one (prev_before_2: one whole CLK pulse, as before,
  because CLKEN takes lost2 and RDY lost1). The earlier record's 2 and 3 such cycles
  (before_2, before_0p3, after_1) are now RDY pulses of one or two periods. EN falling 2 ns
  before the edge two before the qualifying one (prev2_before_2): CLKEN never rises and
  the macro shuts down with no CLK edge, as before.
- The supply is 1.5 V at both corners, the supply of the loop-gain and start-up rows. The
  locked tt corner of signoff/kobrel.toml is at 1.8 V, so the tt rows here are not the
  enable rows' tt.
- Edge shift: the runs that drop EN at an absolute time are the reference run up to the
  fall; their qualifying edge lands within 41 ps of the reference's. slow/before_0p3 was
  aimed 0.3 ns before the edge but landed 0.06 ns after it (the kit and2 that drives EN is
  slower at slow), so there RDY was launched by the edge before the fall and stayed high
  for two periods.
- Each run took 318 to 362 CPU s (5.3 to 6.1 min wall, three at once), against 569 to
  868 CPU s in the earlier record of 1f5ab5f on the same decks but the logic.
