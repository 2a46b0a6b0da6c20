# signoff of the release configuration

`signoff run signoff/paceline-release.toml` (signoff 1.6c) judged the library
that `paceline --full flow` of commit c3065a1 wrote, with the pending list of
commit 8087e21. The library holds inv_1, nand2_1, sdfxtp_1 and sdfrtp_2 at
tt_025C_1v80. It ended in SIGNOFF OPEN: every check passed but arcs, whose
one failing item stands on signoff/pending.

## 1. Checks

Each check of the run is given below with its result.

| Check | Result | Items | What it said |
|---|---|---|---|
| lock | not applicable | 0 | there is no ../shared/lock |
| spec | not applicable | 0 | the configuration has no [[spec]] row or [[bench]] |
| rebuilt | not applicable | 0 | no [[rebuilt]] view is listed; the release library is not committed |
| liberty | pass | 16 of 16 | OpenSTA read it with 0 complaints, Yosys read it, 0 conditions differ, no pin disagrees, no table holds a slew of zero or less, no arc goes against the function; noted the arcs left out (sdfxtp_1: D, SCD and SCE setup and hold; sdfrtp_2: D setup and hold) |
| reference | pass | 1 of 1 | kit median 11.216 % on plain netlists (at most 25) over 2,344 entries, sdfxtp_1 furthest at 25.5 %; constraints lie 37.7 % from the kit's at the median and are not judged |
| logic | pass | 4 of 4 | inv_1 3 steps, nand2_1 10, sdfxtp_1 162 and sdfrtp_2 200 steps agree with the Liberty function |
| arcs | open | 66 of 67 | one fail, on signoff/pending (below) |
| goals | not applicable | 0 | no [[goal]] has a bound |
| faults | pass | 2 of 2 | F3 caught by arcs and by the unseen-point gate (below) |

## 2. The open item

signoff simulates the removal of sdfrtp_2 from the state CLK=0 D=0 RESET_B=0
SCD=1 SCE=1 and finds the cell still failing at 388.4 ps where the table gives
369.9 ps (CLK slew 53.13 ps, RESET_B slew 891.2 ps). The table is the larger
of two side states, the 1 through D (SCE=0) and through SCD (SCE=1). An
earlier run that measured through D alone gave 368.1 ps at the same point and
the same verdict (386.5 ps), so the side state is not the cause. paceline's
removal decks toggle the clock while RESET_B is low, and the removal of this
cell depends on that history: at 0.1 ns clock and 0.2 ns release slew the
product gives 199.2 ps, and a first version of the offset sweep of
tests/reset.rs, with no clock pulse during reset, put the boundary between
250 and 260 ps. The arc stands on signoff/pending
as paceline-release:arcs:sky130_fd_sc_hd__sdfrtp_2/tt_025C_1v80/removal/CLK-RESET_B/rise
and is not yet left out of the release library.

## 3. Fault F3

tests/faults/swap_scan_setup_hold.patch exchanges the setup_rising and
hold_rising tables of SCD and SCE in the Liberty writer. Each entry rebuilt
paceline in a copy of the project and rewrote the release library from the
stored results.

| Entry | Caught by | Figure |
|---|---|---|
| swap_scan_setup_hold_arcs | arcs | sdfrtp_2 SCD setup under SCE, fall: the table gives -444.2 ps, and the cell still fails at -422 ps in ngspice (CLK 167.7 ps, SCD 891.2 ps) |
| swap_scan_setup_hold_unseen | `paceline --full unseen --pins SCD`, exit 1 | SCD setup under SCE, rise, at 1.0982 ns and 1.2985 ns: OpenSTA -292.28 ps against 316.41 ps from ngspice, 38.5 times 5 % or 2 ps; SCD hold, fall, at 0.2067 and 0.1288 ns: 272.80 against -196.78 ps |

## 4. Unseen points of the release run

The gate of `paceline --full flow` compared 20 points of the written arcs (24
more lay on arcs left out and were skipped), in 11 decks of 488 transients and
3.3 CPU minutes. Every class passed.

| Class | Worst error | Share of 5 % or 2 ps | Where |
|---|---|---|---|
| clock-to-output delay | 2.93 ps | 0.16 | sdfrtp_2 cell_fall, point 5 |
| clock-to-output slew | 0.32 ps | 0.16 | sdfrtp_2 fall_transition, point 6 |
| setup | 2.09 ps | 0.25 | sdfrtp_2 SCD under SCE, rise_constraint, point 9 |
| hold | 1.53 ps | 0.25 | sdfrtp_2 SCE under D&!SCD, fall_constraint, point 15 |
| removal | 3.04 ps | 0.13 | sdfrtp_2 RESET_B, rise_constraint, point 20 |

Points count from 1 over tests/cases/unseen/points.toml followed by
tests/cases/unseen/release.toml. No recovery point was compared, because the
recovery arc was left out.
