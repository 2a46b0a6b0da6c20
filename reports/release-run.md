# Release run

The release run is `paceline --full flow`: both libraries, every cell built
so far, at tt_025C_1v80, tt_100C_1v80, tt_n40C_1v80 and tt_125C_1v80, with
the unseen-point, mapping and timed-path gates. It is followed by `signoff
run signoff/paceline-release.toml` on its output. Both ran on this
project's machine (8 cores) with 8 workers, outside CI, from a clean clone
of the commit named, and no bulk result is committed.

The whole run is measured at about 1 h 30 min of wall time a corner (section
1), so four corners take about 6 hours and do not fit beside a CI run in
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
