# Release run

The release run is `paceline --full flow`: both libraries, every cell built
so far, at tt_025C_1v80, tt_100C_1v80, tt_n40C_1v80 and tt_125C_1v80, with
the unseen-point, mapping and timed-path gates. It is followed by `signoff
run signoff/paceline-release.toml` on its output. Both ran on this
project's machine (8 cores) with 8 workers, outside CI, from a clean clone
of the commit named, and no bulk result is committed.

The whole run is measured at about 1 h 25 min of wall time a corner (section
2), so four corners take about 6 hours and do not fit beside a CI run in
one working session. It is therefore made as one `paceline --full --corner
CORNER flow` a corner, each with its commit. No corner is recorded yet at
tt_100C_1v80, tt_n40C_1v80 or tt_125C_1v80, and signoff has not judged the
release configuration, which lists all four corners (pending rows
release:run:full and release:corner:*).

## 1. First attempt, commit 2d884ce

`paceline --full flow` of 2d884ce started at 20:03 UTC on 2026-12-21. It
was stopped during the first pass of hd at tt_100C_1v80, because hdll at
tt_025C_1v80 had failed in a way that every hdll corner would repeat.

| Library | Corner | Measure | Unseen points | Outcome |
|---|---|---|---|---|
| hd | tt_025C_1v80 | 199 decks, 28,762 transients, 263.2 CPU minutes | 66 points, 1,940 transients, 26.0 CPU minutes | sdfrtp_2 RESET_B recovery_rising left out (below), listed on signoff/pending |
| hdll | tt_025C_1v80 | 174 decks, 24,795 transients, 218.7 CPU minutes | not run | failed: "sky130_fd_sc_hdll__sdlclkp_4/GCLK/combinational cell_fall has no Interior point in the list" |

hd took 50 minutes of wall time and hdll 40, beside builds and short test
runs of other work.

- **The failure.** tests/cases/unseen/release.toml held no point on the
  hdll sdlclkp_4 CLK to GCLK arc, which the unseen-point gate judges on a
  clock gate. Commit ec1cc49 adds the four points of its hd twin (the same
  first-pass grid), and tests/release.rs now checks that every arc the gate
  judges, of every cell of the full run in both libraries, has points in
  the lists. With the four points taken out, that test fails naming the
  arc.
- **hdll left nothing out.** The hdll library of this attempt carried every
  constraint table: no arc of hdll was left out after the two refinement
  rounds. It was not judged by the unseen-point gate, so it counts for
  nothing.
- **The hd arc left out.** RESET_B recovery_rising of sdfrtp_2: "2 of 88
  centres missed after 2 rounds, worst centre at clock slew 0.0187 ns data
  slew 0.1955 ns: written -37.20 ps, ngspice -37.84 ps, error 0.65 ps
  against 1.31 ps allowed (0.49 of it)". The worst of the two missed
  centres was judged a miss by its two trials, while its bisection put the
  boundary within the allowed error. The cause was not looked into. The
  table is left out, as the rule says.

The worst unseen-point errors of hd at tt_025C_1v80 in this attempt are
given below.

| Class | Worst error, ps | Share of the bound | Where |
|---|---|---|---|
| clock-to-output delay | 2.93 | 0.16 | sdfrtp_2 Q cell_fall |
| clock-to-output slew | 0.32 | 0.16 | sdfrtp_2 Q fall_transition |
| setup | 1.96 | 0.57 | dlxtp_1 D setup_falling rise_constraint |
| hold | 2.42 | 0.21 | sdfxtp_1 D hold_rising (!SCE) fall_constraint |
| removal | 1.17 | 0.05 | sdfrtp_2 RESET_B removal_rising |
| through delay | 6.05 | 0.29 | sdlclkp_4 GCLK cell_fall |
| through slew | 1.24 | 0.18 | sdlclkp_4 GCLK rise_transition |

## 2. tt_025C_1v80, commit ec1cc49

`paceline --full --corner tt_025C_1v80 flow` of ec1cc49 ran from 21:39 to
23:04 UTC on 2026-12-21: 5,083 s of wall time and 530.5 CPU minutes
(31,829 s user and 510 s system for the process and its ngspice children,
as /usr/bin/time counted them). Nothing else heavy ran beside it but short
test builds and one niced whole-path deck until 21:50. It exited 1 with "0
failed (), 1 arcs left out", the arc below, which stands on
signoff/pending.

| Library | Measure | Unseen points | Timed paths | Left out |
|---|---|---|---|---|
| hd (7 cells) | 199 decks, 28,762 transients, 270.4 CPU minutes | 66 points, 1,940 transients, 26.1 CPU minutes, no miss | scan_nand worst -1.39 %, scan_aoi worst +2.12 % | sdfrtp_2 RESET_B recovery_rising |
| hdll (6 cells) | 174 decks, 24,795 transients, 215.0 CPU minutes | 56 points, 1,932 transients, 19.3 CPU minutes, no miss | scan_nand worst -2.05 %, scan_aoi worst -1.54 % | none |

- **The mapping gate** passed: mapping_top on both libraries (9 cells) and
  mapping_logic on each.
- **Timed paths.** Every stage and edge is in reports/pipelines.md.
- **hd.** hd gave the same transients and the same left-out arc, with the
  same figures, as the attempt of 2d884ce, whose measure code is the same.
- **The arc left out.** hd sdfrtp_2 RESET_B recovery_rising: 2 of 88
  centres missed after 2 rounds, worst 0.65 ps against 1.31 ps allowed, as
  in section 1. Its cause is a relaxed clock-to-Q run that depends on the
  other points of its deck (design review D33, pending row
  release:miss:relaxed-reference), which is not mended yet.

The worst unseen-point errors of this run are given below. hd's are those
of section 1, to the digit.

| Class | hd | hdll |
|---|---|---|
| clock-to-output delay | 2.93 ps, 0.16 of the bound (sdfrtp_2) | 2.74 ps, 0.14 (sdfrtp_2) |
| clock-to-output slew | 0.32 ps, 0.16 (sdfrtp_2) | 0.42 ps, 0.17 (sdfrtp_2) |
| setup | 1.96 ps, 0.57 (dlxtp_1 D setup_falling) | 2.91 ps, 0.31 (sdfrtp_2 SCE when !D&SCD) |
| hold | 2.42 ps, 0.21 (sdfxtp_1 D when !SCE) | 1.50 ps, 0.24 (sdfrtp_2 SCE when !D&SCD) |
| recovery | left out | 0.89 ps, 0.44 (sdfrtp_2 RESET_B) |
| removal | 1.17 ps, 0.05 (sdfrtp_2 RESET_B) | 0.34 ps, 0.02 (sdfrtp_2 RESET_B) |
| through delay | 6.05 ps, 0.29 (sdlclkp_4 GCLK) | 4.95 ps, 0.26 (sdlclkp_4 GCLK) |
| through slew | 1.24 ps, 0.18 (sdlclkp_4 GCLK) | 0.91 ps, 0.18 (sdlclkp_4 GCLK) |

## 3. Not run

- `paceline --full --corner C flow` at tt_100C_1v80, tt_n40C_1v80 and
  tt_125C_1v80.
- `signoff run signoff/paceline-release.toml`, which needs the libraries of
  all four corners.
- D33 is to be mended before the release run is made again. Its fix
  changes every constraint table, so the run of ec1cc49 at tt_025C_1v80
  would then be made again too.
- The dlxtp_1 hold tables of ec1cc49 were measured with D at rest alone.
  Since 69c8cc7 they also take D moved to its held level 2.98 ns before
  the closing edge (design review D35), and no release run has measured
  them so at any corner.
