# signoff of the release configuration

`signoff run signoff/paceline-release.toml` (signoff 1.6c, run from a clean
checkout of commit 4c4892f with the pending list of this report's commit)
judged the two libraries that `paceline --full flow` wrote at tt_025C_1v80.
It ended in SIGNOFF OPEN, and every open item stands on signoff/pending with
a reason that starts with 'tool:' (section 2).

| Library | Cells | Written by | ngspice work |
|---|---|---|---|
| paceline_hd | inv_1, nand2_1, sdfxtp_1, sdfrtp_2 | `paceline --full flow` of commit d6f44cd, 8 workers | 154 decks, 45,304 transients, 212.1 CPU minutes, 31 min 55 s |
| paceline_hdll | inv_1, nand2_1, a21oi_1, sdfxtp_1, sdfrtp_2 | `paceline --full --library sky130_fd_sc_hdll flow` of commit 4c4892f, 6 workers | 175 decks, 45,897 transients, 204.2 CPU minutes, 55 min 49 s beside other runs |

The hd library was not measured again for 4c4892f. Between the two commits
the delay decks gained a retry at half the step and a longer quiet time
(design review D24), which no hd point of the d6f44cd run needed. The hdll
run ended by refusing ten arcs left out and not yet listed, and
`paceline --full --library sky130_fd_sc_hdll gate` passed once they were.

## 1. Checks

Each check of the run is given below with its result.

| Check | Result | Items | What it said |
|---|---|---|---|
| lock | not applicable | 0 | there is no ../shared/lock |
| spec | not applicable | 0 | the configuration has no [[spec]] row or [[bench]] |
| rebuilt | not applicable | 0 | no [[rebuilt]] view is listed; the release libraries are not committed |
| liberty | pass | 31 of 31 | OpenSTA and Yosys read both libraries, no pin disagrees, no table holds a slew of zero or less, no arc goes against the function; noted the arcs left out (hd sdfxtp_1: D, SCD and SCE setup and hold; hd sdfrtp_2 and hdll sdfrtp_2: D setup and hold; hdll sdfxtp_1: five of its scan arcs) |
| reference | pass | 1 of 1 | kit median 10.81 % on plain netlists (at most 25) over both libraries; constraints lie 37.8 % from the kit's at the median and are not judged |
| logic | open | 7 of 9 | hd inv_1, nand2_1, sdfxtp_1, sdfrtp_2 and hdll inv_1, nand2_1, a21oi_1 agree with the Liberty function; hdll sdfxtp_1 and sdfrtp_2 were not simulated (section 2) |
| arcs | open | 121 of 123 | every hd and hdll item simulated passed, sdfrtp_2 removal among them (section 3); hdll sdfxtp_1 and sdfrtp_2 were not simulated (section 2) |
| goals | not applicable | 0 | no [[goal]] has a bound |
| faults | pass | 2 of 2 | F3 caught by arcs and by the unseen-point gate (section 4) |

The kit median of the hdll cells alone, from signoff's
models/reference.tt_025C_1v80.csv, is 13.27 % over 4,359 entries (inv_1
7.24 %, nand2_1 8.28 %, a21oi_1 10.48 %, sdfrtp_2 30.83 %, sdfxtp_1
33.88 %). The worst arcs item of each hdll cell that signoff simulated is
given below as a share of 5 % or 2 ps.

| Cell | Worst item | Table | ngspice, slowest side state | Share |
|---|---|---|---|---|
| hdll inv_1 | delay A to Y, rise | 135.59 ps | 134.65 ps | 0.14 |
| hdll nand2_1 | delay B to Y, fall | 68.72 ps | 70.60 ps | 0.53 |
| hdll a21oi_1 | slew B1 to Y, fall, between points | 31.62 ps | 33.00 ps | 0.69 |

## 2. Open items: signoff's own hdll netlist

signoff converts the hdll CDL itself. It writes the 0.36 um nfets of hdll
sdfxtp_1 (XMI652 and three more) and sdfrtp_2 (XMI42 and three more) as
sky130_fd_pr__nfet_01v8, whose bins start at 0.42 um, so ngspice stops with
"could not find a valid modelname" and neither cell is simulated. The hd
netlists of the kit give such devices special_nfet_01v8, as paceline's
conversion does (doc/method.rst, section 1.1). The four items (logic and
arcs of each cell) stand on signoff/pending with reasons that start with
'tool:'. In their place stand the unseen-point gate of the hdll run on both
cells' clock-to-Q and written constraints (section 5), tests/twins.rs, which
runs the converted hdll sdfxtp_1, and tests/kit.rs on the conversion.

## 3. Removal of sdfrtp_2

signoff simulates removal from the operating point with CLK=0 D=0 RESET_B=0
SCD=1 SCE=1. At CLK slew 53.13 ps and RESET_B slew 891.2 ps the table now
gives 448.9 ps, and signoff found the cell working at 471.3 ps and disturbed
at 314.2 ps. The run of commit c3065a1 had written 369.9 ps there, measured
after a clock pulse alone, and signoff found it still failing at 388.4 ps.
Removal is now measured under both clock histories and the larger is written
(design review D23).

## 4. Fault F3

tests/faults/swap_scan_setup_hold.patch exchanges the setup_rising and
hold_rising tables of SCD and SCE in the Liberty writer. Each entry rebuilt
paceline in a copy of the project and rewrote both release libraries from the
stored results.

| Entry | Caught by | Figure |
|---|---|---|
| swap_scan_setup_hold_arcs | arcs | sdfrtp_2 SCD setup under SCE, fall: the table gives -444.2 ps, and the cell still fails at -422 ps in ngspice (CLK 167.7 ps, SCD 891.2 ps) |
| swap_scan_setup_hold_unseen | `paceline --full unseen --pins SCD`, exit 1, four arcs missed | hd sdfrtp_2 SCD setup under SCE, rise, at 1.0982 ns and 1.2985 ns: OpenSTA -292.28 ps against 316.41 ps from ngspice, 38.5 times 5 % or 2 ps; hd SCD hold, fall, at 0.2067 and 0.1288 ns: 272.80 against -196.78 ps; hdll sdfrtp_2 the same way, 37.9 and 48.6 times |

## 5. Unseen points of the release run

The gate compared the written arcs of each library at the fixed points of
tests/cases/unseen/points.toml and release.toml. Points count from 1 over the
points of that library in list order. Every class passed in both libraries.

| Class | hd (run of d6f44cd) | Share | hdll (run of 4c4892f) | Share |
|---|---|---|---|---|
| clock-to-output delay | 2.93 ps, sdfrtp_2 cell_fall, point 5 | 0.16 | 2.74 ps, sdfrtp_2 cell_fall, point 7 | 0.14 |
| clock-to-output slew | 0.32 ps, sdfrtp_2 fall_transition, point 6 | 0.16 | 0.42 ps, sdfrtp_2 fall_transition, point 8 | 0.17 |
| setup | 2.09 ps, sdfrtp_2 SCD under SCE, rise, point 9 | 0.25 | 2.32 ps, sdfrtp_2 SCE under !D&SCD, rise, point 19 | 0.27 |
| hold | 1.53 ps, sdfrtp_2 SCE under D&!SCD, fall, point 15 | 0.25 | 1.47 ps, sdfrtp_2 SCE under D&!SCD, rise, point 17 | 0.21 |
| removal | 3.93 ps, sdfrtp_2 RESET_B, rise, point 20 | 0.14 | 3.36 ps, sdfrtp_2 RESET_B, rise, point 24 | 0.13 |

hd compared 20 points with 548 transients and 4.3 CPU minutes, and hdll 24
points with 668 transients and 4.9 CPU minutes. The points on arcs left out
were skipped. No recovery point was compared, because recovery is left out
in both libraries.

## 6. hd against hdll clock-to-Q

tests/twins.rs runs hd and hdll sdfxtp_1 CLK to Q under the hd header at the
four points that signoff's arcs check of hd sdfxtp_1 used in the CI run of
8d20d77. The hdll netlist misses the hd values by more than 5 % or 2 ps in
seven of the eight figures, at every point, so fault F4 of the CI
configuration (the hdll netlist read for hd sdfxtp_1) fails signoff's arcs
check by value.

| Edge | CLK slew | Load | Figure | hd | hdll | Difference | Bound |
|---|---|---|---|---|---|---|---|
| fall | 175.20 ps | 30.79 fF | cell_fall | 304.2 ps | 332.3 ps | +28.0 ps | 15.2 ps |
| fall | 175.20 ps | 30.79 fF | fall_transition | 134.3 ps | 142.6 ps | +8.3 ps | 6.7 ps |
| fall | 63.74 ps | 50.49 fF | cell_fall | 340.9 ps | 368.4 ps | +27.6 ps | 17.0 ps |
| fall | 63.74 ps | 50.49 fF | fall_transition | 217.1 ps | 230.5 ps | +13.5 ps | 10.9 ps |
| rise | 358.40 ps | 160 fF | cell_rise | 1420.8 ps | 1374.1 ps | -46.8 ps | 71.0 ps |
| rise | 358.40 ps | 160 fF | rise_transition | 1684.7 ps | 1569.0 ps | -115.8 ps | 84.2 ps |
| rise | 130.40 ps | 4.261 fF | cell_rise | 236.5 ps | 255.4 ps | +18.9 ps | 11.8 ps |
| rise | 130.40 ps | 4.261 fF | rise_transition | 52.1 ps | 49.5 ps | -2.7 ps | 2.6 ps |

signoff's CI run of 4c4892f caught F4 on hd sdfxtp_1 CLK to Q, fall: the
table gave 332.3 ps at 175.2 ps and 30.79 fF against 304.4 ps from ngspice.
