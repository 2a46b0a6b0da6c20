# CI budget, measured

The figures below come from one run of `.ci/run` on a fresh clone of commit
47d44b9, on this project's machine with 8 cores, on 2026-12-20 (the CI run of
47d44b9). Wall and CPU seconds of each step were written by `/usr/bin/time` to
build/steps.txt, and the decks, model loads, transients and ngspice CPU of
each pass by `paceline measure` to build/results/sky130_fd_sc_hd/tt_025C_1v80/ledger.json.
CPU is user plus system time of the step and its children. The machine is
shared, and the constraint decks took 585 s of CPU in this run against 845 s
in an earlier run of the same decks, so single figures can move by a third.

## 1. Steps against the plan

The plan's budget lines (architecture section 10) are set for six hd cells.
The CI sample of this issue holds three (inv_1, nand2_1, sdfxtp_1).

| CI step | Count | CPU minutes | Budget, CPU minutes |
|---|---|---|---|
| install, cargo build --release | crates built from the registry | 1.84 | 5 |
| cargo test --release | 157 tests, 7 ngspice sessions | 4.09 | not budgeted |
| measure three hd cells at tt_025C_1v80 (`paceline flow`) | 62 decks, 62 model loads, 2,003 transients | 19.78 | 30 for six cells |
| unseen points and timed paths | not built yet | | 10 |
| Monte Carlo of scan_even | not built yet | | 40 |
| signoff run, no faults yet | | 0.29 | 15 |
| whole CI run | | 26.0 (7 min 15 s wall) | 100 |

## 2. Measure step by pass

| Pass | Decks | Transients | ngspice CPU seconds |
|---|---|---|---|
| first pass, delay (4 arcs, 8 by 8) | 12 | 256 | 119.2 |
| first pass, constraint (4 tables of sdfxtp_1 D, 4 by 4) | 4 | 877 | 585.1 |
| first pass, capacitance (every state of the other inputs) | 3 | 37 | 28.5 |
| refinement round 1, centres | 12 | 196 | 119.2 |
| refinement round 1, new points | 10 | 208 | 107.2 |
| refinement round 2, centres | 17 | 364 | 166.5 |
| refinement round 2, new points | 2 | 23 | 25.3 |
| verification of every final centre | 2 | 42 | 35.8 |
| total | 62 | 2,003 | 1,186.8 |

Every deck runs at a 2 ps step (design review D14). A constraint transient
of 6.6 to 7.8 ns then costs about 0.64 s, three times the plan's 0.22 s at a
coarser step, and the constraint tables needed 877 transients for 64 points,
13.7 a point against the plan's 11. A model load costs 5.0 to 6.1 s, so the 62
loads take about 5.7 CPU minutes. Delay decks hold at most 24 points so that
the long sdfxtp_1 arc spreads over the workers, at the price of a model load
for every 24 points.

## 3. Per cell

| Cell | Decks | Transients | CPU minutes |
|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | 15 | 277 | 1.79 |
| sky130_fd_sc_hd__nand2_1 | 29 | 560 | 3.57 |
| sky130_fd_sc_hd__sdfxtp_1 | 18 | 1,166 | 14.41 |

## 4. Outlook

At these costs a 4 by 4 constraint table takes about 2.5 CPU minutes. The plan
counts about 28 constraint tables for the six-cell CI sample, which would take
about 70 CPU minutes against the measure line of 30, and the 12 scan tables of
sdfxtp_1 due next add about 29. The measure line will be exceeded once the
scan arcs are in, so the next issue must change the plan there (fewer trials
a point, shorter constraint transients, or more points a deck) and say so.
On a 2-core machine the present CI run takes about 13 minutes of wall time.
