# Kobrel loop gain over 200 mismatch samples

Written by benches/mc200.py (`make mc200`), run of 2026-12-26 on the
netlists that signoff/kobrel.toml names (extracted where a block is drawn). Each sample is
one fixed seed of signoff's mismatch run at the slow corner (ss, res and cap high) and
1.5 V. A failed sample is one that gave no figure or fell below the specification's 3.

The table below gives the yield and spread at each end of the temperature range.

| temp (C) | samples | with a figure | at least 3 | yield | least | mean | sigma | command |
|---|---|---|---|---|---|---|---|---|
| -40 | 200 | 200 | 200 | 100.0% | 3.864 | 4.741 | 0.313 | `signoff sim signoff/kobrel.toml loopgain --corner slow --samples 200 --at temp=-40 -j 3` |
| 85 | 200 | 200 | 200 | 100.0% | 3.990 | 4.557 | 0.197 | `signoff sim signoff/kobrel.toml loopgain --corner slow --samples 200 --at temp=85 -j 3` |

No sample failed.

No bench warned (every operating point converged from its start).
