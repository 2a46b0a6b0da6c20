# CI budget, measured

The constraint economy change (commits e983e70 to 5a37e39) cut the CPU time
of the flow from 19.8 to 8.6 minutes. The figures below come from three runs.

| Run | What | Where |
|---|---|---|
| benchmark before | `paceline bench` at commit 487d622 (the method of 47d44b9), three counted runs after one warm-up | this project's machine, 8 cores |
| benchmark after | `paceline bench` at commit e983e70, three counted runs after one warm-up | same machine |
| CI run of 5a37e39 | `.ci/run` on a fresh clone with an empty HOME | same machine, 8 cores |

Wall and CPU seconds of each CI step were written by `/usr/bin/time` to
build/steps.txt, and the decks, model loads, transients and ngspice CPU of
each pass by `paceline measure` to
build/results/sky130_fd_sc_hd/tt_025C_1v80/ledger.json. CPU is user plus
system time of the step and its children. The machine is shared, and other
engineers' builds ran beside both benchmarks, so single figures can move by
a tenth. Medians are quoted.

## 1. Benchmark

`paceline bench` characterises the sdfxtp_1 D setup_rising table (rise and
fall, 4 by 4) and the first pass of the CLK to Q delay arc (8 by 8) alone,
under build/bench, and prints the counts of each. CPU seconds a point include
each deck's share of its model load. CPU seconds a transient leave the model
loads out, taking a load at the cost of a session that only loads the models.

The whole process, timed over the three counted runs, is given below.

| Whole process | Before (487d622) | After (e983e70) | After / before |
|---|---|---|---|
| CPU seconds, median (min to max) | 260.5 (254.4 to 292.9) | 130.4 (126.7 to 130.6) | 0.50 |
| wall seconds, median | 119.5 | 97.6 | 0.82 |

The counts that the benchmark prints, as medians of the three counted runs,
are given below.

| Work | Figure | Before | After |
|---|---|---|---|
| D setup, 32 points | transients a point | 13.66 | 11.91 |
| | CPU seconds a point | 6.845 | 2.953 |
| | CPU seconds a transient | 0.487 | 0.240 |
| | decks, transients a model load | 2, 218.5 | 1, 381.0 |
| CLK to Q, 64 points | CPU seconds a point | 0.637 | 0.503 |
| | decks, transients a model load | 3, 21.3 | 1, 64.0 |
| both | CPU seconds a point | 2.681 | 1.326 |

## 2. CI flow

The CI run of 5a37e39 ended in SIGNOFF PASS with 43 of 43 arcs items passed
and a kit median of 9.71 % on plain netlists. Its steps are listed below
against the plan's budget lines (architecture section 10), which are set for
the whole CI sample. The CI sample of this run holds three hd cells.

| CI step | Count | CPU minutes | Budget, CPU minutes |
|---|---|---|---|
| install, cargo build --release | | 1.18 | 3 |
| cargo test --release | 234 tests | 2.60 | 5 |
| measure three hd cells at tt_025C_1v80 (`paceline flow`) | 25 decks, 25 model loads, 1,899 transients | 8.59 | 45 for the whole sample |
| signoff run, no faults yet | | 0.22 | 10 |
| whole CI run | | 12.6 (5 min 45 s wall) | 100 |

The measure step by pass is given below.

| Pass | Decks | Transients | ngspice CPU seconds |
|---|---|---|---|
| first pass, delay (4 arcs, 8 by 8) | 4 | 256 | 48.9 |
| first pass, constraint (sdfxtp_1 D setup and hold, rise and fall, 4 by 4) | 2 | 773 | 251.0 |
| first pass, capacitance | 3 | 37 | 17.7 |
| refinement round 1, centres | 4 | 196 | 49.9 |
| refinement round 1, new points | 4 | 208 | 47.9 |
| refinement round 2, centres | 4 | 364 | 58.4 |
| refinement round 2, new points | 2 | 23 | 16.8 |
| verification of every final centre | 2 | 42 | 24.6 |
| total | 25 | 1,899 | 515.2 |

The flow ran 76.0 transients a model load, against 32 in the CI run of
47d44b9. The constraint deck spent 12.1 transients a point and 3.92 CPU
seconds a point over setup and hold together. A hold transient lasts about
4.8 ns against about 2.3 ns for setup, because the hold tables keep the 3 ns
lead of D's mid level (design review D17), so a hold point costs more than the
setup point of the benchmark. The cells took the CPU minutes below.

| Cell | Decks | Transients | CPU minutes |
|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | 7 | 277 | 0.56 |
| sky130_fd_sc_hd__nand2_1 | 9 | 560 | 1.00 |
| sky130_fd_sc_hd__sdfxtp_1 | 9 | 1,062 | 7.02 |

## 3. Values before and after

`paceline compare` read every table of the committed sample of 47d44b9 and of
the sample that the flow of e983e70 wrote, which is now committed. The worst
difference of each table kind is given below.

| Table kind | Tables | Entries | Worst difference, ps | Where |
|---|---|---|---|---|
| cell_rise, cell_fall | 8 | 1,056 | 0 | no entry differs |
| rise_transition, fall_transition | 8 | 1,056 | 0 | no entry differs |
| rise_constraint | 2 | 32 | 0.250 | D hold_rising at clock slew 1.5 ns, data slew 0.053 ns |
| fall_constraint | 2 | 32 | 0.250 | D hold_rising at clock slew 0.01 ns, data slew 0.28 ns |

Every setup and hold entry lies within 0.25 ps of its old value, inside the
0.5 ps resolution of the new search. Pin capacitances did not change.

## 4. Against the plan

The costs that plan section 10 asks each step to reach are compared below.

| Work | Must reach | Measured | Met |
|---|---|---|---|
| constraint point, benchmark | 8 transients of at most 0.35 s, 2.8 CPU s | 11.91 transients of 0.240 s, 2.953 CPU s | no, 5 % over |
| transients a model load, CI flow | at least 50 | 76.0 | yes |

The constraint point misses by 0.15 CPU s because it takes 11.9 transients
where the plan counts 8. The plan's line "A later point starts from a bracket
of plus and minus 16 ps around the value predicted from the two points before
it in the row ..., which takes 2 end checks and 6 halvings" does not hold on
these tables. The straight line through the two points before a point missed
the 16 ps bracket at 27 of the 48 later points of the CI run, and each miss
costs a widening, so a later point took 11.1 trials on average. The first
point of each row takes 14. Each transient is cheaper than the plan's 0.35 s.

## 5. Outlook

Replaying the search on the committed tables (the bisection alone, not an
ngspice run) gave 8 misses of 48 instead of 27 for a prediction that adds the
step of the row before to the neighbour, which would bring a point from about
11.8 to about 10.2 transients. That rule is not the plan's and is not built.
The planned CI sample holds about 36 constraint tables, half of them setup.
At the flow's 3.92 CPU seconds a point, they would need about 38 CPU minutes,
inside the measure line of 45 with about 7 left for the 26 delay tables,
which the CI run measured at about 1.0 CPU minute for each arc of 4 tables.
The measure line will then be tight, and the hold lead is the largest single
cost left.
