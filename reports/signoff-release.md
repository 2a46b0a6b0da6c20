# signoff of the release configuration

`signoff run signoff/paceline-release.toml` (signoff 1.6c) judged the library
that `paceline --full flow` of commit d6f44cd wrote, with the pending list of
the same commit. The library holds inv_1, nand2_1, sdfxtp_1 and sdfrtp_2 at
tt_025C_1v80. It ended in SIGNOFF PASS. The flow ran 154 decks of 45,304
transients, 212.1 CPU minutes of ngspice on 8 workers, and took 31 min 55 s
of wall time.

## 1. Checks

Each check of the run is given below with its result.

| Check | Result | Items | What it said |
|---|---|---|---|
| lock | not applicable | 0 | there is no ../shared/lock |
| spec | not applicable | 0 | the configuration has no [[spec]] row or [[bench]] |
| rebuilt | not applicable | 0 | no [[rebuilt]] view is listed; the release library is not committed |
| liberty | pass | 16 of 16 | OpenSTA read it with 0 complaints, Yosys read it, 0 conditions differ, no pin disagrees, no table holds a slew of zero or less, no arc goes against the function; noted the arcs left out (sdfxtp_1: D, SCD and SCE setup and hold; sdfrtp_2: D setup and hold) |
| reference | pass | 1 of 1 | kit median 11.216 % on plain netlists (at most 25) over 2,344 entries, sdfxtp_1 furthest at 25.5 %; constraints lie 36.2 % from the kit's at the median and are not judged |
| logic | pass | 4 of 4 | inv_1 3 steps, nand2_1 10, sdfxtp_1 162 and sdfrtp_2 200 steps agree with the Liberty function |
| arcs | pass | 67 of 67 | sdfrtp_2 removal among them (below) |
| goals | not applicable | 0 | no [[goal]] has a bound |
| faults | pass | 2 of 2 | F3 caught by arcs and by the unseen-point gate (below) |

## 2. Removal of sdfrtp_2

signoff simulates removal from the operating point with CLK=0 D=0 RESET_B=0
SCD=1 SCE=1. At CLK slew 53.13 ps and RESET_B slew 891.2 ps the table now
gives 448.9 ps, and signoff found the cell working at 471.3 ps and disturbed
at 314.2 ps. The run of commit c3065a1 had written 369.9 ps there, measured
after a clock pulse alone, and signoff found it still failing at 388.4 ps.
Removal is now measured under both clock histories and the larger is written
(design review D23).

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
more lay on arcs left out and were skipped), with 548 transients and 4.3 CPU
minutes. Every class passed.

| Class | Worst error | Share of 5 % or 2 ps | Where |
|---|---|---|---|
| clock-to-output delay | 2.93 ps | 0.16 | sdfrtp_2 cell_fall, point 5 |
| clock-to-output slew | 0.32 ps | 0.16 | sdfrtp_2 fall_transition, point 6 |
| setup | 2.09 ps | 0.25 | sdfrtp_2 SCD under SCE, rise_constraint, point 9 |
| hold | 1.53 ps | 0.25 | sdfrtp_2 SCE under D&!SCD, fall_constraint, point 15 |
| removal | 3.93 ps | 0.14 | sdfrtp_2 RESET_B, rise_constraint, point 20 |

Points count from 1 over tests/cases/unseen/points.toml followed by
tests/cases/unseen/release.toml. No recovery point was compared, because the
recovery arc was left out.
