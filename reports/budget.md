# CI budget, measured

The scan-constraint change added the scan arcs of sdfxtp_1 under their when
conditions, measured every side state that a condition leaves free,
refined the constraint tables by family and added the unseen-point gate. It
raised the CPU time of the CI flow from 8.6 to 56.3 minutes, and every
constraint table of sdfxtp_1 still misses 5 % or 2 ps between points after the
two rounds that the cap allows, so the CI library carries no setup or hold.
Sections 1 to 3 give the figures of that change, sections 4 to 8 keep
those of the constraint economy change before it, section 9 gives the cost
of the hdll twins, section 10 that of the latch, the clock gate and the
mapping gate, section 11 that of the constraint surfaces, which put
setup and hold back into the CI library, section 12 that of the test time
and the model sections, section 13 that of the automotive corners,
section 14 that of the yield method, section 15 that of the timed
pipelines and section 16 that of the latch hold under two histories of D.

| Run | What | Where |
|---|---|---|
| CI run of c061b02 | `.ci/run` on a fresh clone with an empty HOME, 8 workers | this project's machine, 8 cores, beside the release run |
| release run | `paceline --full flow` of the tree of commit 9e0a9fd on 8 workers | same machine |

## 1. CI flow

The CI run ended in SIGNOFF PASS (39 of 39 arcs items, kit median 9.05 % on
plain netlists), and signoff noted the constraint arcs that the library
leaves out. Its steps are given below, with the plan's budget lines.

| CI step | Wall | CPU minutes | Budget, CPU minutes |
|---|---|---|---|
| cargo build --release | 20 s | 1.2 | 3 |
| cargo test --release (285 tests) | 2 min 8 s | 7.2 | 5 |
| paceline flow (measure and gate, three hd cells) | 11 min 47 s | 56.3 | 45 for the whole CI sample, 10 for the gates |
| signoff run | 5 s | 0.2 | 10 |

The flow's ngspice work, 11,858 transients in 67 decks and 56.2 CPU minutes
against 8.6 before, is given by pass below. The release run shared the
machine, so the wall times are long.

| Pass | Decks | Transients | CPU minutes |
|---|---|---|---|
| first pass, constraint (24 tables) | 12 | 4,756 | 22.8 |
| round 1, constraint centres | 12 | 1,917 | 9.0 |
| round 1, new constraint points | 12 | 1,584 | 8.6 |
| round 2, constraint centres | 12 | 2,619 | 13.3 |
| round 2, new constraint points | 0 | 0 | 0 |
| delay, capacitance, all passes | 19 | 982 | 2.5 |
| total | 67 | 11,858 | 56.2 |

The 24 constraint tables of sdfxtp_1 are setup and hold, rise and fall, of
D and SCD at two side states each and of SCE under two conditions. The first
pass took 12.4 transients and 3.5 CPU seconds a point. Round 1 inserted two
clock slews in each family (0.168 and 0.891 ns), which used the cap, so round
2 only measured centres. A centre took 9 transients, because it starts from
plus and minus 16 ps about its interpolated value.

The sdfxtp_1 tables were compared with bilinear interpolation at every
centre of the final grid. The worst of each arc is given below with its ratio
to 5 % or 2 ps.

| Arc | rise_constraint | fall_constraint |
|---|---|---|
| D setup_rising, !SCE | 17.00 ps, 2.16 | 6.50 ps, 1.93 |
| D hold_rising, !SCE | 16.50 ps, 2.47 | 6.00 ps, 3.00 |
| SCD setup_rising, SCE | 18.50 ps, 1.84 | within |
| SCD hold_rising, SCE | 19.50 ps, 2.23 | 21.00 ps, 1.18 |
| SCE setup_rising, D&!SCD | 7.50 ps, 1.07 | within |
| SCE setup_rising, !D&SCD | 19.00 ps, 2.03 | 5.50 ps, 1.40 |
| SCE hold_rising, D&!SCD | 8.50 ps, 1.75 | 14.50 ps, 1.01 |
| SCE hold_rising, !D&SCD | 18.00 ps, 2.31 | 5.00 ps, 2.50 |

Every arc misses in one table at least, so all eight are left out of the CI
library and stand on signoff/pending. The worst centres lie at a clock slew
of 0.225 or 0.587 ns or at a data slew of 0.891 ns, in the intervals that the
cap left whole. The D tables written before this change had no centre check. On the 4 by 4
grid, in round 1 of this flow, the D tables (now the larger of both SCD
levels) were up to 14.0 ps off at the centre of 0.891 ns clock slew and
0.032 ns data slew (hold fall, -17.42 ps measured against -31.42 ps
interpolated), 7.0 times the bound. The committed sample of b1773ad, measured
at SCD low alone on the same grid, was not checked between points.

The unseen-point gate ran on the written library: 4 points of CLK to Q, one
deck of 4 transients, 0.1 CPU minutes, and one OpenSTA run. Its 16 constraint
points were skipped, because their arcs were left out.

| Class | Worst error | Share of 5 % or 2 ps | Where |
|---|---|---|---|
| clock-to-output delay | 1.94 ps | 0.16 | cell_fall at 0.2356 ns, 0.011 pF |
| clock-to-output slew | 0.13 ps | 0.06 | rise_transition at 0.1456 ns, 0.0037 pF |

## 2. Against the plan

| CI step | Measured, CPU minutes | Budget, CPU minutes |
|---|---|---|
| measure (three hd cells, sdfxtp_1 with all its scan arcs) | 56.2 | 45 for the whole CI sample of six hd and two hdll cells |
| unseen points | 0.1 with the constraint points skipped | 10 with the timed paths |
| cargo test | 7.2, of which the second simulations of tests/setup_sweep.rs, tests/reset.rs and tests/clock_to_q.rs take most | 5 |

The measure step is over the budget of the whole sample with three of its
cells. At the CI flow's cost a point, refining the sdfxtp_1 families until
they pass would take several times the first pass (section 3), which CI
cannot hold within 60 minutes on two cores. The plan must change here, and
the bound does not. The release run refines the families for four rounds
without the transient cap (doc/method.rst, section 4.1), and the CI sample
keeps the plan's cap, measures every scan arc and leaves out what misses.

## 3. Release run

`paceline --full flow` of commit d6f44cd measured inv_1, nand2_1, sdfxtp_1 and
sdfrtp_2 with one uncapped round of constraint refinement: 45,304 transients
in 154 decks, 212.1 CPU minutes of ngspice, 31 min 55 s of wall time on 8
workers with the machine to itself. Recovery and removal of sdfrtp_2 were
measured under both clock histories (design review D23). Its passes are
given below.

| Pass | Decks | Transients | CPU minutes |
|---|---|---|---|
| first pass, constraint | 32 | 11,196 | 60.0 |
| round 1, constraint centres | 32 | 4,510 | 20.8 |
| round 1, new constraint points | 32 | 11,758 | 51.6 |
| every centre of the final grids, constraint | 32 | 16,464 | 74.2 |
| delay, clear and capacitance, all passes | 26 | 1,376 | 5.5 |
| total | 154 | 45,304 | 212.1 |

Every family missed in every interval of round 1, so each grid went to 7 by
7. On 7 by 7 every sdfxtp_1 constraint arc still misses, by 1.02 to 2.75 times
the bound, and sdfrtp_2 misses on D setup and hold (up to 1.63), on SCE hold
under !D&SCD (1.09) and on recovery (13.07 ps on a value near zero, 6.54).
sdfrtp_2 writes SCD setup and hold, SCE setup under both conditions, SCE hold
under D&!SCD and removal, the largest of the release through D and through
SCD, each after a clock pulse and with the clock held low. The gate then
passed on every written arc (the report signoff of the release configuration,
section 4).

The run of commit c3065a1 measured removal after a clock pulse alone: 42,124
transients in 138 decks, 205.1 CPU minutes and 35 min 19 s of wall time with
the CI run sharing the machine for its first 17 minutes, and the same misses.
Two earlier release runs are not the recorded one. One with four uncapped
rounds went to 12 by 12 in round 2 and took 358 CPU minutes and 71 minutes
of wall time before ngspice gave up on trials of its third round (design
review D22), so sdfxtp_1 and sdfrtp_2 were left out whole. One with a round
and the retry, before removal took the release through SCD, took 188.8 CPU
minutes and gave the same misses. The bend of the tables needs grids between
7 and 12 indices an axis.

## 4. Constraint economy: benchmark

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

## 5. Constraint economy: CI flow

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

## 6. Constraint economy: values before and after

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

## 7. Constraint economy: against the plan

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

## 8. Constraint economy: outlook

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

## 9. hdll twins

The hdll change added hdll inv_1 and nand2_1 to the CI sample, fault F4 to
the CI configuration and hdll sdfxtp_1, sdfrtp_2 and a21oi_1 to the release
run. The CI figures below come from `paceline flow` of the tree of commit
319e0ba on 8 workers and from `signoff run signoff/paceline.toml` on its
output.

| Work | Transients | CPU minutes |
|---|---|---|
| hdll inv_1 and nand2_1, all passes (16 decks) | 834 | 1.2 |
| F4 build: hd sdfxtp_1 CLK to Q measured again | 113 | 0.9 |

The CI run of 4c4892f (a clean clone, an empty HOME, 8 workers, with the
hdll release run and two helpers' tests sharing the machine) ended in SIGNOFF
PASS with 325 tests: cargo test 478 s of wall time and 17.9 CPU minutes,
`paceline flow` 1,035 s and 52.4 CPU minutes (51.4 of ngspice for hd and 1.0
for hdll), signoff 97 s. The machine was shared, so these wall and CPU times
are long; the run of 319e0ba alone measured the figures below.

signoff's faults check took 75 s of wall time with F4, against none before,
and the hdll conversion adds no ngspice run of its own. The new tests
(tests/derate.rs, tests/twins.rs, tests/delay_sides.rs and the bins and
conversion cases of tests/kit.rs) took 6.4, 11.1 and a few seconds of wall
time alone.

The release run of the hdll cells (`paceline --full --library
sky130_fd_sc_hdll flow` of commit 4c4892f on 6 workers, beside the CI run and
two helpers' tests) measured hdll inv_1, nand2_1, a21oi_1, sdfxtp_1 and
sdfrtp_2 in 175 decks: 45,897 transients and 204.2 CPU minutes of ngspice,
55 min 49 s of wall time, and 4.9 CPU minutes more for its unseen points.
The first hdll release run, of 319e0ba, lost sdfxtp_1, sdfrtp_2 and a21oi_1
(design review D24) after 44,199 transients and 195.7 CPU minutes.

## 10. Latch, clock gate and mapping gate

The CI sample gained hd a21oi_1, dlxtp_1 and sdlclkp_4 and hdll a21oi_1, and
the flow gained the mapping gate. `paceline flow` of the tree that became the
commit of this section, on 8 workers with the machine to itself, measured as
below.

| Step | Decks | Transients | CPU minutes | Wall |
|---|---|---|---|---|
| hd: inv_1, nand2_1, a21oi_1, sdfxtp_1, dlxtp_1, sdlclkp_4 | 124 | 19,259 | 77.3 | 13 min 30 s |
| hdll: inv_1, nand2_1, a21oi_1 | 37 | 2,181 | 2.5 | under 1 min |
| unseen points, hd (16 points, with D to Q and CLK to GCLK) | | 16 | 0.3 | 6 s |
| mapping gate (three Yosys and OpenSTA runs) | | | | 0.3 s |

The hd figure was 51.4 CPU minutes for three cells in the CI run of
4c4892f, so the latch and the clock gate with their constraint searches
added about 26 CPU minutes. Under the CI cap every constraint arc of dlxtp_1
(2.39 to 5.75 times the bound between points) and of sdlclkp_4 (1.08 to
2.97 times) is left out and listed on signoff/pending, as are those of
sdfxtp_1. signoff ended in SIGNOFF PASS on this output: logic 9 of 9 (dlxtp_1
18 steps, sdlclkp_4 55 steps), arcs 149 of 149, kit median 9.79 % on plain
netlists, and F4 caught.

The CI run of bc4cdc2 (a clean clone, an empty HOME, 8 workers, the machine
to itself) ended in SIGNOFF PASS with 379 tests. Its steps are given below.

| CI step | Wall | CPU minutes | Budget, CPU minutes |
|---|---|---|---|
| cargo build --release | 15 s | 1.1 | 3 |
| cargo test --release (379 tests) | 3 min 9 s | 10.0 | 5 |
| paceline flow (nine cells, unseen points, mapping gate) | 13 min 23 s | 74.6 (ngspice 72.4 hd, 2.7 hdll) | 45 for the whole CI sample, 10 for the gates |
| signoff verdict | 68 s | 1.7 | 10 |


## 11. Constraint surfaces

Every constraint table of the CI sample is now measured on 6 by 5 slews per
side state, fitted, written from the fits and checked at its centres. The
runs below were made on this machine with nothing else running, except
where a line says so.

| Run | What |
|---|---|
| benchmark | `paceline --workers 2 bench` of commit c8bb5c0, timed whole by the operating system over 3 runs after one warm-up; one side state of sdfxtp_1 D (SCE and SCD low), setup and hold rise, through the CI's surface method |
| benchmark before | `paceline --workers 2 bench` of f68fc95, timed the same way; its D setup rise and fall first pass on 4 by 4 slews and the CLK to Q first pass |
| CI flow | `paceline --workers 8` kit and measure of commit 4146695 for hd, then gate of hd and kit, measure and gate of hdll with the retry step of the commit after it |

The benchmark gave the figures below for one side-state table. CPU seconds
are ngspice's own, model load included, as medians of the three runs; the
transients were the same in every run. The whole process took a median of
443 CPU s and 261 s wall for both tables together.

| Table | Transients | CPU s | CPU s a transient | Must reach (plan section 10) |
|---|---|---|---|---|
| D setup_rising rise_constraint | 299 | 187 | 0.62 | 280 transients, 48 CPU s |
| D hold_rising rise_constraint | 290 | 251 | 0.87 | 280 transients, 84 CPU s |

The benchmark of f68fc95 measured 381 transients for its D setup rise and
fall first pass on 4 by 4 slews, 190 a side-state table, at a median of
6.52 CPU s a point, 104 CPU s a table (0.53 CPU s a transient). That first
pass had no centre check, and the two refinement rounds that followed it in
the CI flow of f68fc95 still left every such table missing between points
(section 10). A side-state table now costs 1.8 times that first pass and
passes at every centre. The whole process took a median of 324 CPU s and
215 s wall.

The transients reach the plan's count with every centre passing on the
first check: 254 (setup) and 245 (hold) for the measured grid with its
relaxed runs, and 45 for the centre trials with theirs. The CPU seconds do not. A transient cost 0.51 to 0.57 CPU s
for setup and 0.77 to 0.88 for hold in these runs, against the 0.17 and 0.30
of the plan, and the same deck cost 0.39 and 0.58 under a full machine an
hour and a half earlier, so this machine's speed moves by about half between
runs. The budget row release:budget:constraint-table stands on
signoff/pending.

The CI flow wrote every constraint table of the CI sample. Its measure step
is given below by work, from the ledger of the run.

| Work | Decks | Transients | CPU minutes |
|---|---|---|---|
| first pass, constraint (24 side-state tables) | 24 | 6,386 | 62.0 |
| centre trials, first check | 12 | 1,138 | 11.5 |
| bisection of missed centres (dlxtp_1) | 2 | 48 | 0.4 |
| refinement, constraint (dlxtp_1) | 2 | 427 | 2.1 |
| centre trials after refinement | 2 | 321 | 1.8 |
| delay, all rounds | 46 | 2,780 | 19.4 |
| capacitance | 6 | 65 | 1.1 |
| hd in all | 94 | 11,165 | 98.2 |
| hdll in all (inv_1, nand2_1, a21oi_1) | 37 | 2,181 | 9.0 |
| unseen points, hd (32 points) | 16 | 736 | 11.9 |

The 24 side-state tables took 8,320 transients and 77.7 CPU minutes, 347
transients and 194 CPU s a table. The plan expects 33 CPU minutes for its 32
tables at the expected count. Of the 16 written tables, 13 passed every
centre on the first check. The three D tables of dlxtp_1 that missed were
refined once, and two of them reached the CI caps (setup_falling
fall_constraint at 8 clock slews, hold_falling fall_constraint at 8 by 7).
Every table passed its centres after that, and no arc was left out. The hd
measure step took 17.5 minutes wall on 8 workers. The hdll step measured
the same work as in section 10 at 9.0 CPU minutes against 2.5 there, which
is again this machine's speed between runs. The budget row
release:budget:ci-measure stands on signoff/pending.

The written grids hold 27 to 48 indices an axis, because the fits bend in
the slews themselves between their knots (design review D26), and the CI
library of hd grew from 89 to 409 kB. signoff ended in SIGNOFF PASS on this
output: arcs 165 of 165, logic 9 of 9, and faults F3 (caught by arcs on SCD
setup fall, and by the unseen-point gate on SCD) and F4 caught.

## 12. Test time, model sections and threads

Three changes brought `cargo test --release` from 30.3 to 4.9 CPU minutes
and the CI run from about 46 to 23 minutes of wall time. The decks read the
process section of the combined models on its own (design review D27), every
deck sets one ngspice thread and is refused without it (D28), and the offset
sweeps of the tests run the five offsets that decide their comparison
(doc/method.rst, section 4). The tests also build as one binary whose own
code is not optimised, which cut their build from 136 to about 12 CPU s.
The figures below come from the CI run of 0aa3d31, `.ci/run` on a fresh
clone with an empty HOME and nothing else running.

| CI step | Wall | CPU minutes | Budget, CPU minutes |
|---|---|---|---|
| cargo build --release | 34 s | 2.6 | 3 |
| cargo test --release (437 tests) | 51 s | 4.9 | 5 |
| paceline flow (hd and hdll at tt_025C_1v80) | 17 min 48 s | 83.7 | 50 for the measure step, 10 for the gates |
| .ci/verdict (signoff with F3 twice and F4) | 3 min 50 s | 15.3 | 10 |

The flow's ngspice work is given below by step. A deck now pays about 0.5
CPU s for its model load in place of about 5.

| Step | Decks | Transients | ngspice CPU minutes | Same step in the CI run of 47d689d |
|---|---|---|---|---|
| measure, hd | 94 | 11,165 | 69.4 | 114.5 |
| measure, hdll | 37 | 2,181 | 4.5 | 11.0 |
| unseen points, hd (32 points) | 16 | 736 | 9.3 | 13.5 |

The same transients cost 39 % less for hd and 59 % less for hdll, whose
decks are smaller, so that the model load was a larger share. The written
libraries are byte for byte those of the CI run of 47d689d, which are the
committed samples in liberty/, and `paceline compare` finds no entry that
differs.

The test time of the CI run of 47d689d went mostly into the tests' own
decks, which lacked the one-thread line. In a timed run of the test binaries
of that commit, four at a time on two threads each, ngspice took 2,336 CPU s
in 44 decks, of which about 1,900 in the twelve offset sweeps. With every
deck on one thread, the sections and five offsets a sweep, ngspice took 336
CPU s in 48 decks, of which about 130 in the twelve sweeps and about 190 in
the product's own runs that they check. No second simulation was dropped and
no comparison changed. cargo test lies 0.14 CPU minutes inside its budget,
and this machine's speed moves by up to half between runs (section 11), so
another run can land above it.

## 13. Automotive corners

CI now also measures hd sdfxtp_1 clock-to-Q and D setup and hold at
tt_n40C_1v80 and tt_125C_1v80, gates them by the unseen points there and
judges them with signoff/paceline-corners.toml. The figures below come from
the corner flows of the working tree of 0565564 with the refinement of design
review D30 (`paceline --corner CORNER flow`, 8 workers, beside two compiling
worktrees).

| Corner | Measure decks | Transients | ngspice CPU minutes | Unseen points | Unseen transients | Unseen CPU minutes | Wall |
|---|---|---|---|---|---|---|---|
| tt_n40C_1v80 | 25 | 3,330 | 30.0 | 8 | 244 | 3.4 | 9 min 20 s |
| tt_125C_1v80 | 15 | 2,559 | 29.1 | 8 | 244 | 3.2 | 8 min 33 s |

The CI run of 95a998e, beside two compiling worktrees, measured the same
transients and the same unseen-point errors at both corners, at 23.6 and
21.9 CPU minutes of ngspice for the measure steps and 2.3 and 2.4 for the
unseen points; its flow took 41 minutes of wall time and 153 CPU minutes in
all, and both signoff configurations ended in SIGNOFF PASS.

At -40 C the D setup fall table missed 2 of 38 centres after one round and
passed after the second, which added 406 transients. At 125 C every centre
passed on the first check. The two corners add about 66 CPU minutes to the CI
flow, and the plan's section 10 counts 16 CPU minutes for the eight D setup
tables there, without hold. The budget row release:budget:ci-measure says so.

signoff/paceline-corners.toml ended in SIGNOFF PASS on these libraries (logic
2 of 2, arcs 32 of 32, liberty 14 of 14). Its reference check did not apply,
and said so: the kit ships none of its cells at tt, 1.8 V, -40 C or 125 C,
so no table was compared with the kit's.

## 14. Yield method

The yield method (src/stats) runs no ngspice. It added libm for the normal
distribution, about 14 CPU s to a fresh `cargo build --release` as measured
beside other work, and rand_chacha to the tests' own package for their
sampled second computations. Its 48 tests take about 3 CPU s. The CI run of
2723b1c, with the yield method, the automotive corners and the temperature
sweep, gave the steps below on a quiet machine.

| CI step | Wall | CPU minutes | Budget, CPU minutes |
|---|---|---|---|
| cargo build --release | 32 s | 2.5 | 3 |
| cargo test --release (528 tests) | 53 s | 4.6 | 5 |
| paceline flow (hd and hdll at tt_025C_1v80, hd sdfxtp_1 at tt_n40C_1v80 and tt_125C_1v80) | 30 min 21 s | 148.3 | 50 for the measure step, 10 for the gates |
| paceline temperature | 23 s | 0.5 | none given |
| .ci/verdict (both configurations, five faults) | 5 min 5 s | 23.1 | 10 |

The whole run took 37 minutes of wall time. Its measure steps took 69.2
(hd) and 3.3 (hdll) CPU minutes of ngspice at tt_025C_1v80 and 32.1 and 29.6
at tt_n40C_1v80 and tt_125C_1v80, for the transients of sections 12 and 13,
and the unseen points 6.5, 3.6 and 3.4.

The CI run of 95a998e, without the yield method but beside two compiling
worktrees, took 5.4 CPU minutes for cargo test, and the CI run of 20d2db9,
whose tests are those of 2723b1c, took 6.8 with nothing else running, while
its build step took 3.4 CPU minutes against 2.5 for the same work. The step
stays near its budget, this machine's speed moves it over, and the row
release:budget:cargo-test stands on signoff/pending.

Faults F1 and F2 each build and run one cargo test inside signoff's copy of
the project, so they fall on the signoff step.

## 15. Timed pipelines

The timed-path gate adds one OpenSTA session and one whole-path deck a
pipeline. In CI that is hd scan_nand at tt_025C_1v80, after the hd sample.
The CI run of eabcbf1 (a clean clone with an empty HOME, exit 0, both
configurations SIGNOFF PASS, faults 5 of 5, kit median 9.79 % over 7,248
entries) gave the steps below. The machine was slower than in the run of
2723b1c: hd's measure step took 78.7 CPU minutes for the same 11,165
transients that took 69.2 there.

| CI step | Wall | CPU minutes | Budget, CPU minutes |
|---|---|---|---|
| cargo build --release | 48 s | 3.7 | 3 |
| cargo test --release (571 tests) | 2 min 0 s | 6.9 | 5 |
| paceline flow | 33 min 50 s | 161.2 | 50 for the measure step, 10 for the gates |
| paceline temperature | 22 s | 0.4 | none given |
| .ci/verdict (both configurations, five faults) | 4 min 59 s | 23.5 | 10 |

- **Measure steps.** 78.7 (hd) and 3.7 (hdll) CPU minutes of ngspice at
  tt_025C_1v80, and 31.3 and 30.8 at tt_n40C_1v80 and tt_125C_1v80: 144.5
  against 50.
- **Gates.** The unseen points took 8.3, 3.2 and 3.1 CPU minutes, and the
  scan_nand deck 20 transients and 1.41 CPU minutes: 16.0 against 10 for
  the unseen points and timed paths together. The OpenSTA session takes
  under a second.
- **Tests.** 43 tests were added. Of their ngspice work, the period sweep of
  tests/whole_paths.rs runs the product and the sweep on stage 2 of
  scan_nand alone (scan_nand_stage2.v), because the whole pipeline costs
  three times as much a transient. In a local run of the tests of 6df07cc
  the product's deck there took 20 transients and 33.1 CPU s, against 2 to
  2.4 CPU minutes for the deck of the whole pipeline when the test first
  ran it. The sweep's own CPU time was not counted.
- **Release run.** Each pipeline took 20 transients and 1.35 to 2.15 CPU
  minutes in the release run of ec1cc49 at tt_025C_1v80 (reports/pipelines.md).

The rows release:budget:ci-build, cargo-test, ci-measure, ci-gates and
ci-signoff stand on signoff/pending with these figures.

## 16. Latch hold histories

The hold of dlxtp_1 is now measured with D at rest and with D moved to its
held level 2.98 ns before the closing edge (method section 4.3), so its two
hold tables have two states each. The CI run of 95545ca (a clean clone
with an empty HOME, exit 0 in 26 min 41 s, both configurations SIGNOFF
PASS, faults 5 of 5, kit median 9.79 % over 7,248 entries) gave the steps
below.

| CI step | Wall | CPU minutes | Budget, CPU minutes |
|---|---|---|---|
| cargo build --release | 30 s | 2.3 | 3 |
| cargo test --release (577 tests) | 1 min 19 s | 5.1 | 5 |
| paceline flow | 21 min 41 s | 101.6 | 50 for the measure step, 10 for the gates |
| paceline temperature | 16 s | 0.3 | none given |
| .ci/verdict (both configurations, five faults) | 2 min 55 s | 14.5 | 10 |

- **Machine speed.** hd sdfxtp_1 at tt_n40C_1v80 and tt_125C_1v80 took
  18.1 and 16.7 CPU minutes for the same 3,330 and 2,559 transients that
  took 31.3 and 30.8 in the CI run of eabcbf1, so this machine ran about
  1.8 times as fast as in that run.
- **Measure steps.** hd at tt_025C_1v80 took 12,398 transients and 54.3
  CPU minutes. The 1,233 transients over the 11,165 of the runs before are
  all the lead history of dlxtp_1, whose cell took 3,651 transients and
  11.8 CPU minutes. Its trials are 1.45 to 2.7 ns longer than those with
  D at rest, because the closing edge waits until 4.0 ns in place of 1.3 ns
  plus the part of the clock ramp before its threshold. hdll took 2.5.
  The whole sample took 91.6 against 50.
- **Gates.** The unseen points took 5.2, 1.6 and 1.7 CPU minutes, with both
  histories at each dlxtp_1 hold point, and the scan_nand deck 20
  transients and 0.96: 9.5 against 10 at this speed.
- **Tests.** Six tests were added. tests/latch_lead.rs runs the product's
  lead history at one point (one deck of two tables) and two direct
  searches of 9 transients at a 1 ps step, 18 s of wall time in a local
  run beside nothing else.

The rows release:budget:ci-build, cargo-test, ci-measure, ci-gates and
ci-signoff keep their figures of the slower run of eabcbf1, which this run
does not lower: at that speed its measure step would take about 165.
