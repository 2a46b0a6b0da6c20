# CI budget, measured

The figures below come from one run of `.ci/run` on a fresh clone of commit
664b757, on this project's machine with 8 cores, on 2026-12-20 (the CI run of
664b757). Wall and CPU seconds of each step were written by `/usr/bin/time` to
build/steps.txt, and the decks, model loads, transients and ngspice CPU of
each pass by `paceline measure` to build/results/sky130_fd_sc_hd/tt_025C_1v80/ledger.json.
CPU is user plus system time of the step and its children.

## 1. Steps against the plan

The plan's budget lines (architecture section 10) are set for six hd cells.
The CI sample of this issue holds three (inv_1, nand2_1, sdfxtp_1), so the
measure line is compared with a line for twice as many cells.

| CI step | Count | CPU minutes | Budget, CPU minutes |
|---|---|---|---|
| install, cargo build --release | crates built from the registry | 1.77 | 5 |
| cargo test --release | 146 tests, 3 ngspice sessions | 1.02 | not budgeted |
| measure three hd cells at tt_025C_1v80 (`paceline flow`) | 62 decks, 62 model loads, 1,973 transients | 14.45 | 30 |
| unseen points and timed paths | not built yet | | 10 |
| Monte Carlo of scan_even | not built yet | | 40 |
| signoff run, no faults yet | | 0.30 | 15 |
| whole CI run | | 17.6 (5 min 8 s wall) | 100 |

## 2. Measure step by pass

| Pass | Decks | Transients | ngspice CPU seconds |
|---|---|---|---|
| first pass, delay (4 arcs, 8 by 8) | 12 | 256 | 131.1 |
| first pass, constraint (4 tables of sdfxtp_1 D, 4 by 4) | 4 | 877 | 204.0 |
| first pass, capacitance | 3 | 7 | 22.0 |
| refinement round 1, centres | 12 | 196 | 111.6 |
| refinement round 1, new points | 10 | 208 | 118.3 |
| refinement round 2, centres | 17 | 364 | 205.5 |
| refinement round 2, new points | 2 | 23 | 29.2 |
| verification of every final centre | 2 | 42 | 45.3 |
| total | 62 | 1,973 | 867.0 |

A model load costs 5.0 to 6.1 s here, so the 62 loads take about 5.7 of the
14.5 CPU minutes. A constraint transient (10 ns at a 10 ps step) costs about
0.20 s, against the plan's 0.22 s. The constraint tables needed 877
transients for 64 points, 13.7 a point, against the plan's estimate of 11.
Delay decks hold at most 24 points so that the long sdfxtp_1 arc spreads over
the workers. That choice costs a model load for every 24 points.

## 3. Per cell

| Cell | Decks | Transients | CPU minutes |
|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | 15 | 277 | 1.96 |
| sky130_fd_sc_hd__nand2_1 | 29 | 558 | 4.00 |
| sky130_fd_sc_hd__sdfxtp_1 | 18 | 1,138 | 8.49 |

On a 2-core machine the same work takes about 9 minutes of wall time, well
inside the 60 minutes of CI.
