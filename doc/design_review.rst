=====================
paceline design review
=====================

The table below holds every finding on the plan: D1 to D12 from the first
review (paceline design review of the plan, findings section), D13, D14
and D15 found while building the characterisation core, D16 from a
measurement for R6, D17 and D18 found while shortening the constraint
transients, D19 to D23 found while building the scan constraints and the
unseen-point gate, D24 found in the release run of the hdll twins, D25 and S1 to S6 from the third round of the review (Design review of the paceline plan, section Third round: constraint surfaces), D26 found while building those surfaces, D27 and D28 found while bringing the test time down, D29 and D30 found while building the automotive corners, D31 and D32 found while building the timed pipelines, D33 and D34 found in a release run, D35 found by direct runs of the latch hold, and R1 to R6 from the second review of the plan. Each row gives the failing case, its severity, the fix and
the test or run that covers it. A part that is not built yet says so and stands
on signoff/pending.

The runs named here are the CI run of commit 47d44b9, whose counts the plan
quotes in its section 10, and the benchmark and CI runs of the constraint
economy change, which the report *CI budget, measured* describes.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The hdll CDL carries m and sa, sb, sd. Dropping them gives the hdll
       sdlclkp_4 a quarter of its GCLK driver and moves hdll inv_1 delays by
       13 %.
     - serious
     - Keep every declared parameter and m, give m above 1 the value mult=m,
       fail on anything unmapped.
     - Built in src/kit.rs (parse_cdl_subckt, x_card). The model names are
       checked against the subcircuits that the combined models define, and
       every kept parameter against what the model declares. The CDL's
       mult=1 beside m=4 becomes mult=4. CDL values are bare microns, which
       the models' scale reads as hd's 650000u, and a unit suffix is refused.
       tests/kit.rs: the sum of w times m on every net of hdll sdlclkp_4
       against the CDL (GCLK 6.6, VPWR 9.34), sa, sb and sd kept on inv_1,
       m=4 with mult=4, an unknown model, an unknown parameter, a garbled
       value and a missing .ENDS failing, and an operating point of the
       converted inv_1 in ngspice. hdll inv_1 and nand2_1 run in CI, and
       hdll sdfxtp_1, sdfrtp_2 and a21oi_1 in the release run.
   * - D2
     - One pass criterion cannot measure latch and clock-gate constraints.
     - serious
     - A criterion for each cell kind.
     - Flip-flop criterion built (src/measure/constraint.rs): output past its
       threshold at 1.10 times the relaxed clock-to-output and settled within
       10 % of the rail. Tests: tests/cells.rs (levels of every D table),
       tests/setup_sweep.rs (second simulation). Latch criterion built
       (src/measure/latch.rs): setup on D-to-Q push-out against the
       transparent D-to-Q of its own point and holding after close, hold on a
       10 % of VDD excursion from the held value. tests/latch.rs (each data
       edge in both orders of pass and fail, cases just past 1.10 times and
       10 % of VDD, a garbled latch log, and all four D values against offset
       sweeps, equal). Clock-gate criterion built (src/measure/gate.rs),
       tests/clock_gate.rs.
   * - D3
     - reset and setseed draw new mismatch within a sample.
     - serious
     - .options seed per sample deck, alter without reset.
     - Characterisation decks loop with alter and never reset
       (templates/). The Monte Carlo decks and their repeat test are not built
       yet, pending row release:step:montecarlo.
   * - D4
     - Perfect correlation gives NaN, and NaN passes a gate.
     - serious
     - Clamp rho, degenerate branch, reject non-finite values.
     - Built in src/stats/clark.rs: rho clamped, a^2 as (sigma_1 -
       sigma_2)^2 + 2 (1 - rho) sigma_1 sigma_2, a degenerate branch below
       1e-9 (sigma_1 + sigma_2), and every non-finite figure an error in
       src/stats/ (*paceline measurement method*, section 9.3). tests/yield_model.rs:
       sample_correlation_above_one_gives_no_nan,
       perfectly_correlated_pair_with_unequal_sigmas,
       degenerate_pair_keeps_the_winner_and_its_correlations,
       non_finite_figures_fail, and
       perfectly_correlated_integral_gives_the_least_deviate for the
       integral of src/stats/mvn.rs; tests/mvn.rs (rho = 1 over four
       stages in both orders, a sample correlation of 1.0000000000000002,
       rho = -1, a copy of a stage and a stage that is the sum of two
       others, each against its closed form). Non-finite figures also fail in every
       measurement (`Record::figure`, `Table::check`, deck rendering),
       tests/parse.rs, tests/deck.rs, tests/liberty.rs.
   * - D5
     - A stage simulated for one data edge while STA reports the worse of two.
     - serious
     - Both edges for every stage and sample.
     - Built for the nominal whole-path decks: two runs a deck launch a
       rising and a falling wave into every stage, and OpenSTA is compared
       with -rise_to and -fall_to, edge by edge (method section 10;
       tests/whole_paths.rs, tests/sta_stages.rs). On hd scan_nand stage 2
       the edges differ by 36.6 ps in OpenSTA and 31.6 ps in ngspice. The
       Monte Carlo samples are not built yet (release:step:montecarlo).
   * - D6
     - Ideal clocks with zero slew in OpenSTA, and the clock gate never seen.
     - serious
     - set_clock_transition, set_propagated_clock for gated_scan.
     - Built for the scan pipelines: sta/stage_delays.tcl sets the clock
       transition to the decks' 0.1 ns slew index and reads it back, and a
       run without it fails (tests/sta_stages.rs). gated_scan and its
       propagated clock are not built yet (release:pipeline:gated_scan).
   * - D7
     - The CI budget was 2.6 to 4 times too small.
     - serious
     - Warm brackets, one relaxed run per clock slew, per-family refinement
       with a cap, faults that rebuild only what they touch, measured counts.
     - Built for the CI cells. The first point of a row brackets 2 ns with 12
       halvings; every later point starts from plus and minus 16 ps about a
       value predicted from the two points before it, with 6 halvings; one
       relaxed run per clock slew; both data edges of a pin and check in one
       deck; constraint transients that stop 0.5 ns after the checked time.
       tests/bisect.rs, tests/warm_bracket.rs. Benchmark and flow counts in
       *CI budget, measured*. With every scan arc of sdfxtp_1 (24 constraint
       tables with the side states of D20) the CI flow took 56.2 CPU minutes of ngspice,
       over the measure line of 45 for the whole sample, and its capped
       refinement left every constraint arc out (D21). The release run
       refines without the cap.
   * - D8
     - The Monte Carlo gate could not fail on an unbalanced pipeline.
     - serious
     - Acceptance run on scan_even.
     - Not built yet, pending row release:pipeline:scan_even.
   * - D9
     - The 5-point yield bound at 80 % is 1.77 standard errors.
     - serious
     - Compare where the Monte Carlo yield is 94 to 97 %, with a bootstrap
       error beside every bound, and see R4.
     - Not built yet, pending row release:report:montecarlo.
   * - D10
     - A failing bisection trial was counted as a failed measurement.
     - minor
     - A trial is a pass or a fail. Only a malformed run fails the point.
     - Built. The constraint deck reports each trial as pass or fail and ends
       a point early only on a transient that stopped short (state 2), a search
       past the offset limit of 3 ns (state 3) or no bracket after three
       widenings (state 4). Each trial prints the figures it was judged by,
       and the replay judges it again, for setup, hold, recovery and removal
       alike. Refinement and centre points start from plus and minus 16 ps
       about their interpolated value, and unseen points from the 2 ns first
       bracket. tests/bisect.rs, tests/parse.rs, tests/warm_bracket.rs,
       tests/reset.rs.
   * - D11
     - The correlation update was tested on three stages only.
     - minor
     - A four-stage test against the integral.
     - Built in src/stats/clark.rs (fold), which updates the correlation
       against every remaining stage. tests/yield_model.rs:
       fold_updates_every_remaining_stage (four stages against a hand
       calculation) and four_correlated_stages_against_the_integral (Clark
       mean and sigma of four stages with unequal correlations against the
       integral), which fault F2 must fail by value in signoff's faults
       check.
   * - D12
     - Unseen points and timed paths were budgeted at half their cost.
     - minor
     - Budget line of 10 CPU minutes.
     - Unseen points built (src/unseen.rs, src/sta.rs, sta/lookup.tcl); their
       cost in the CI run is in *CI budget, measured*. Timed paths built
       (src/stages): hd scan_nand took 20 transients and 1.56 CPU minutes
       (method section 10.4); the CI cost is in *CI budget, measured*,
       section 15.
   * - D13
     - The refinement cap of half the first pass's transients is 32 for
       inv_1, less than the 49 centre checks of one round. inv_1 and nand2_1
       could never be refined and missed between points by up to 9.4 %
       (round 1 of the CI run of 47d44b9: 3.74 times half the bound).
     - serious
     - Centre checks are not counted against the cap, and the cap is half the
       first pass's transients or 64 new points per delay arc, whichever is
       larger.
     - CI run of 47d44b9: after refinement every centre of every final delay
       and slew grid was measured, and the worst lies at 0.62 of the arc bound
       (inv_1 cell_fall, 3.1 %). A table over the bound fails its cell. The
       signoff run passes every between-point item.
   * - D14
     - A 10 ps transient step read the 20.9 ps clock-to-output slew of
       sdfxtp_1 as 24.3 ps (+16 %), which signoff's arcs check failed, and put
       the D hold rise value 1.6 ps on the unsafe side of a sweep at a 1 ps
       step.
     - serious
     - Every deck runs at a 2 ps step. A one-point comparison gave the slew as
       20.9 ps at 2 ps and 1 ps alike, and setup and hold lie within 0.15 ps of
       1 ps runs.
     - tests/setup_sweep.rs (sweep at a 1 ps step, 1.5 ps agreement). The
       signoff run of the CI run named in *CI budget, measured* passes arcs.
   * - D15
     - ngspice's integ drops the first sample inside its window. A charge
       window opened on the ramp's first corner read a 3 fF test capacitor as
       2.964 fF on the rising edge.
     - minor
     - Each window opens 0.1 ns before its ramp.
     - tests/capacitance.rs: 3 fF and 0.5 fF linear capacitors within 1 %,
       rise equal to fall.
   * - D16
     - setseed followed by reset does fix a sample's draws (correction to D3).
     - serious
     - A Monte Carlo session runs many samples with setseed and reset, the
       deck carries no .options seed, and a test compares a sample run alone
       with the same sample run last in a session.
     - Not built yet, pending row release:step:montecarlo.
   * - D17
     - A constraint trial that starts too soon after its preset measures a
       different cell state. A setup data edge 30 ps after the preset pulse
       put sdfxtp_1 D setup rise 2.8 ps below the value of long transients,
       and the hold of D moved by 1 ps as the lead of D's mid level before the
       clock grew from 0.5 to 3.3 ns.
     - serious
     - Setup data and clock edges start no sooner than 1.25 and 1.3 ns, and
       the hold tables keep a lead of 3 ns (*paceline measurement method*, section 4).
     - CI run of 5a37e39: every setup and hold entry of the committed
       sample within 0.25 ps of the sample of 47d44b9 (*CI budget, measured*,
       section 6).
   * - D18
     - ngspice abandons the last step of a transient when rounding leaves
       less than 1e-20 s of it ("Timestep too small", then "tran
       simulation(s) aborted"), so a deck whose stop time follows a data edge
       by an odd number of picoseconds failed as a whole.
     - serious
     - Those two lines, and only as a pair with a step below 1e-20 s, end the
       transient. Each transient's record must still show that it reached
       its stop time.
     - tests/parse.rs (the pair, a step at and just below the limit, an
       abort without the step line, the step line without the abort, a
       garbled step).
   * - D19
     - The clock-to-output deck started its measured clock edge at 1.2 ns
       whatever the load, while Q still fell from the preset pulse. Under
       0.16 pF at 0.01 ns clock slew Q stood at 0.42 V at the edge, and
       sdfxtp_1 cell_rise read 1025.55 ps where a deck of one settled edge
       gives 1347.46 ps. The table fell with load at its last index. Found
       while building the unseen-point gate: the table of commit b1773ad
       fell from 1033.10 to 1025.55 ps between 0.1375 and 0.16 pF.
     - serious
     - The measured clock edge waits 0.2 ns plus the quiet time of the load
       (1 ns plus 20 ns a pF), no sooner than 1.2 ns, and each point checks
       that the output rests within 5 % of its rail just before the edge.
     - tests/clock_to_q.rs (product against a deck of one edge at 0.01 ns
       and 0.16 pF, 1 ps step, within 1 ps; the product gave 1347.55 ps
       against 1347.46 ps).
   * - D20
     - A when condition that leaves a side input free was measured at one
       state of it. Under when "SCE" the SCD tables of sdfxtp_1 move by up to
       16.6 ps between D low and D high (hold fall at 0.01 ns slews, -109.86
       against -126.46 ps), and the later state differs from table to table.
       Seen in a flow run made while building this change, with each D level
       described as an arc of its own.
     - serious
     - Every state the condition allows is listed in the cell description
       and measured, and the larger value is written (D under !SCE for both
       SCD levels, SCD under SCE for both D levels).
     - tests/cells.rs (each side state meets its when and lets the pin reach
       the storage node; the larger value in both orders; a state outside
       the condition, a repeated state and the pin in its own state fail).
       The unseen-point gate takes the larger of its direct runs the same
       way.
   * - D21
     - Constraint tables of 4 by 4 slews from 0.01 to 1.5 ns, refined for two
       rounds under the cap of half the first pass's transients, still miss
       5 % or 2 ps between points on every sdfxtp_1 constraint arc (1.01 to
       3.00 times the bound in the CI flow of this change). Setup and hold
       bend sharply between 0.28 and 1.5 ns of clock slew, and the cap
       allowed two inserted clock slews a family.
     - serious
     - The arc is left out of the CI library and stands on signoff/pending
       with its error, and the flow fails if it does not. The release run
       refines each family once without the cap, to 7 by 7 where every
       interval missed. A release run of four rounds reached 12 by 12 in the
       second and took 358 CPU minutes, and was lost to D22. Intervals are
       ranked by the summed ratio of their misses so that the bend is split
       first.
     - CI flow in *CI budget, measured*, section 1; pending rows
       release:arc:tt_025C_1v80/sky130_fd_sc_hd__sdfxtp_1/*; release run in section 3.
   * - D22
     - ngspice gave up on a few refinement trials of the hold tables
       ("Timestep too small", trouble with node vdata#branch, timestep
       2.5e-24 s) and the deck's later measurements printed errors, so the
       whole deck of up to 240 points failed and with it sdfxtp_1 and
       sdfrtp_2 in the release run of 9e0a9fd. The failed trials had a slow
       clock ramp (0.587 ns slew) under way at the data edge.
     - serious
     - A trial whose transient stops short runs once more at half the step
       (1 ps, now 0.999 ps, because a breakpoint that met the 1 ps grid stopped
       a sdlclkp_4 relaxed run again); if that stops short too, the trial is printed without the
       figures it would be judged by and its point alone fails. The first 41
       points of the failed deck, run again with the retry, retried four
       trials, and each converged at 1 ps.
     - tests/warm_bracket.rs (a trial without its judged figures fails its
       point and no other; a trial that claims its stop time must carry
       them).
   * - D23
     - Removal of sdfrtp_2 depends on what the clock did while RESET_B was
       low. The decks pulsed the clock to load the preset data, which leaves
       two nodes between series devices (a_1187_47, a_1293_47) at about
       1.0 V; from the operating point with the clock low they sit at about
       0.02 V. At CLK slew 53.13 ps and RESET_B slew 891.2 ps the boundary is
       370 ps after the pulse and 450 ps with the clock held (2 ps offset
       sweeps run by hand for this finding, the D=0 SCD=1 SCE=1 side state),
       and the same at a clock edge 20 ns later, so the state lasts. signoff
       simulated removal from the operating point and found the release
       library's 369.9 ps too short.
     - serious
     - Recovery and removal measure each side state under both histories,
       the pulse and the clock held low from the operating point, and write
       the larger (ClockHistory in src/cells.rs). Setup and hold keep the
       pulse, which loads their preset data; whether their values also move
       with the charge on such nodes was not measured.
     - tests/reset.rs (the four variants of the RESET_B arc in order, the
       held deck without the pulse, and the product under the held clock
       against an offset sweep without the pulse: 248.535 ps from both, the
       pulsed value 199.219 ps); release run and signoff in the report
       *signoff of the release configuration*.
   * - D24
     - The release run of 319e0ba lost hdll sdfxtp_1 and sdfrtp_2 whole:
       ngspice gave up part-way through the last CLK to Q point of a first
       pass deck (1.5 ns slew, 0.16 pF, "Timestep too small" on
       vdata#branch), and the delay deck had no retry. hdll a21oi_1 was lost
       too, because 1 ns plus 20 ns per pF of quiet time left its output at
       1.617 V under 75 fF before the next edge.
     - serious
     - A delay point whose transient stops short runs once more at half the
       step, and fails alone if that stops short too. The quiet time is 1 ns
       plus 40 ns per pF.
     - tests/clock_to_q.rs (the hdll point must retry and complete);
       tests/reset.rs (clear deck times under the new quiet time); release
       run recorded in *signoff of the release configuration*.
   * - D25
     - Bilinear refinement of constraint tables cannot reach 5 % or 2 ps at
       CI cost. The release run of d6f44cd refined every sdfxtp_1 family to
       7 by 7 and every arc still missed at the centres by 1.02 to 2.75
       times the bound, and the CI library of f68fc95 held no constraint.
     - serious
     - Each side state is measured on 6 clock by 5 data slews, fitted by a
       not-a-knot spline in the logarithm of both slews, written on a grid
       taken from the fits, and checked at every centre by two trials at the
       bound less 0.6 ps (src/measure/surface.rs, doc/method.rst section
       4.1).
     - tests/surface.rs (the fit through every measured value exactly, a
       cubic surface within 0.1 ps off its grid and in the last interval,
       a bend that gains indices only where it bends, the larger of two
       crossing states in both orders, centres just inside and just past
       the allowed error for setup and hold, fewer than 4 indices, a missing
       and a non-finite value, and a fitted value at an inserted index
       against a direct bisection); the dense study of
       *Constraint surfaces, dense study*; the CI run in *CI budget,
       measured*, section 11.
   * - D26
     - The written grid cannot follow the fits within 0.1 ps in 24 indices
       an axis. On sdfxtp_1 D (SCE and SCD low) the written grid reached
       39 by 38 for setup rise and 37 by 39 for hold rise, and at 24 indices
       it stayed 0.338 and 0.158 ps from the fits (benchmark of the working
       tree of 556a47f). At 48 indices D setup fall still stopped just over
       0.100 ps from its fit (CI flow of the working tree of d2fe8cf) and
       reached 0.100 ps at 41 by 48 in the CI flow of 4146695. A spline through a setup that grows almost in
       proportion to the data slew bends between its knots in the slew
       itself, and bilinear lookup follows such a bend only slowly.
     - serious
     - 48 indices an axis. A grid that stops at the cap keeps its
       departure, and the centres of that table take it from their allowed
       error in place of 0.1 ps, so the bound is still met at the centres.
       A departure that leaves no allowed error is a miss of the table, not
       a failed measurement.
     - tests/surface.rs (a grid at its cap keeps its departure, the
       allowance with 0.05, 0.3, 1.49 and 1.51 ps of departure, a spike
       that leaves no allowed error as a miss).
   * - D27
     - A deck that reads the combined models with ``.lib FILE tt`` spends
       5.3 CPU s before its first point, because ngspice reads every
       section of the file, and the file holds ten over the same 2 MB of
       model files. The plan's 5.8 to 6.7 s a model load (its section 4.1)
       was mostly this.
     - moderate
     - The flow and the tests write the process section alone, with its
       includes made absolute, and every deck reads that file at the same
       section: 0.46 CPU s for the same inverter deck.
     - tests/kit.rs (the section kept with absolute includes; a missing,
       unterminated, empty, garbled, nested or repeated section fails; one
       inverter transient through the combined file and through the section
       prints the same delay to 12 digits).
   * - D28
     - ngspice takes its thread count from its own num_threads variable,
       not from OMP_NUM_THREADS. The tests' own decks lacked the line, so
       each took every core, and eight at once ran about eight times slower
       than alone. The tests' second simulations took most of 30 CPU
       minutes of cargo test in the CI run of 47d689d.
     - serious
     - Every deck sets num_threads=1 in its control block, and the runner
       of the product and that of the tests refuse a deck without it.
     - tests/parse.rs (a deck without the line, with two threads, with the
       line outside its control block or with no control block is refused
       before ngspice starts).
   * - D29
     - The plan moves D hold at the automotive corners to the full run
       (S1), while the users sign off hold at -40 C and 125 C and issue 10
       asks for it in CI.
     - moderate
     - CI measures hd sdfxtp_1 clock-to-Q and D setup and hold at both
       automotive corners, gated by the unseen points there. Its cost is
       recorded in *CI budget, measured*.
     - The CI flow at tt_n40C_1v80 and tt_125C_1v80 (signoff/paceline-corners.toml).
   * - D30
     - At tt_n40C_1v80 the D setup fall table of hd sdfxtp_1 (SCE low)
       still missed 2 of its 38 centres after the one round of the CI
       caps: 41.69 ps written against 40.19 ps from ngspice at clock slew
       1.2827 ns and data slew 0.0137 ns, 1.50 ps against 1.45 ps allowed
       (corner flow of the working tree of 0565564). The same table passed
       at 25 C and 125 C.
     - moderate
     - The CI samples at the automotive corners refine as the full run
       does, 2 rounds and 9 measured indices an axis; the bound is
       unchanged.
     - The CI flow at tt_n40C_1v80 (*CI budget, measured*, section 13).
   * - D31
     - report_checks given -to and -rise_to (or -fall_to) of the same pin
       reports the worse edge for both, because OpenSTA takes -to first: on
       r2/D of hd scan_nand both gave 0.4592 ns, where the text report gives
       0.4819 ns rising and 0.4592 ns falling. A timed-path gate built so
       would compare the falling path with both ngspice edges.
     - serious
     - sta/stage_delays.tcl gives -rise_to or -fall_to alone, and every
       JSON edge is checked against the text report's edge.
     - tests/sta_stages.rs (the edges differ and each matches the text
       report); with -to put back, this test and the hand calculation fail.
   * - D32
     - OpenSTA links a pipeline with a cell missing from the library as a
       black box, with a warning, and exits 0; the stage through it would
       be timed without that cell, or not at all.
     - serious
     - Every OpenSTA warning fails the step, and before OpenSTA runs each
       table and pin capacitance that the stages read is looked up in the
       written library and each one missing is named.
     - tests/sta_stages.rs (unknown_cell.v fails naming nor2_1; scan_aoi
       against the CI sample fails naming sdfrtp_2), tests/timed_paths.rs
       (a left-out setup table and pin capacitance are named).
   * - D33
     - A constraint deck runs one relaxed clock-to-Q run a row, with the
       clock placed after the data ramp of the row's first point, so the
       reference of a point depends on the other points of its deck. In the
       release run of 2d884ce a centre of hd sdfrtp_2 RESET_B
       recovery_rising at tt_025C_1v80 was judged against 207.394 ps in its
       check deck and 207.252 ps in its bisection deck. The 0.156 ps earlier
       check time turned its lower trial from a pass (0.9016 V at Q) into a
       fail (0.8973 V), so the table was left out on a centre whose
       bisected error was 0.65 ps against 1.31 ps allowed. The 0.14 ps
       change of the relaxed run itself with its clock placement was not
       explained.
     - moderate
     - Not mended yet: the relaxed run is to be placed at one time, with
       one data edge, for every row of a clock slew, or measured once a side
       state and clock slew, before the release run is made again.
     - tests/centre_miss.rs, a listed miss under the pending row
       release:miss:relaxed-reference; one ngspice run of the lower trial
       under both references (working files, not kept) gave the two
       verdicts.
   * - D34
     - The unseen-point report named a compared point by its place among
       the points left after the skipped ones, and a skipped point by its
       place among the sample's: in the release run of ec1cc49 the worst
       removal point and a skipped recovery point were both "point 66".
     - minor
     - Every point is named by its position in the lists read in order,
       the CI list then the release list.
     - tests/unseen.rs (points_keep_their_place_in_the_lists).
   * - D35
     - dlxtp_1 hold was measured with D at rest only. A D moved 3 ns
       before GATE fell needed 3.0 ps more at 1.5 ns slews.
     - serious
     - Hold also measured after D moves 2.98 ns ahead.
     - tests/latch_lead.rs, tests/latch.rs
   * - S1
     - The constraint budget was miscounted: 40 side-state tables at 75 CPU
       s are 50 CPU minutes, and the first point of a row takes 14
       transients.
     - serious
     - Costs recounted per row, D hold at the automotive corners moved to
       the full run, budget lines at the expected count and at the caps.
     - The benchmark and the CI run in *CI budget, measured*, section 11,
       which count transients and CPU seconds a side-state table. A
       transient there cost 0.4 to 0.7 CPU s, not the 0.17 and 0.30 of the
       plan, and the budget row release:budget:constraint-table says so.
   * - S2
     - Bracket prediction needed the extrapolation that the fit forbids.
     - serious
     - Later rows are predicted from the row before shifted by their own
       first point, a centre from its own state's fit, each bracket plus and
       minus the larger of 8 ps and the point's bound.
     - tests/warm_bracket.rs (a later row about the row before, a failed
       point of a later row failing alone, the transients of two rows);
       tests/surface.rs (the bracket half width and its halvings);
       tests/reset.rs (a fitted bracket that widens).
   * - S3
     - The refinement caps allowed about three times the budget.
     - serious
     - CI allows 1 round and 2 new measured indices an axis, the full run 2
       rounds and 9 indices an axis.
     - tests/surface.rs (a missed centre becomes measured indices of the
       state that missed, in both orders of two states and within 2 an
       axis; a table at its caps keeps its miss); tables at their caps are
       counted in *CI budget, measured*, section 11.
   * - S4
     - A left-out table broke F3 and the timed paths.
     - serious
     - The CI flow fails when sdfxtp_1 D setup or an SCD table is missing
       from the CI library, naming the check that cannot run, and F3 is back
       in signoff/paceline.toml.
     - tests/unseen.rs (needed arcs written, left out, missed by the gate in
       both orders, of a failed, absent or half-measured cell); F3 in the CI
       run of *CI budget, measured*, section 11.
   * - S5
     - Verification at the full bound did not secure the unseen points.
     - serious
     - The written grid follows the fits within 0.1 ps and a centre must be
       within the bound less 0.6 ps.
     - tests/surface.rs (allowed error of a setup and a hold value, centres
       just inside and just past, the larger state judged in both orders);
       the unseen-point gate of the CI run.
   * - S6
     - One signoff configuration could not hold the CI corners.
     - minor
     - A second CI configuration, signoff/paceline-corners.toml.
     - signoff/paceline-corners.toml, run by .ci/verdict after
       signoff/paceline.toml; tests/verdict.rs (every configuration must
       pass, in either order of a passing and a failing one).
   * - R1
     - Clock-gate setup and removal criteria cover one data edge only. An
       early, safe GATE fall fails and a runt clock passes; a correct removal
       trial on sdfrtp_2 never gives a clock-to-output.
     - serious
     - Pass by expected output for each data edge: enabled, a full GCLK pulse
       with both edges within 1.10 of relaxed; disabled, GCLK below 10 % of
       VDD. Removal passes when Q stays within 10 % of its reset level.
     - Removal built for sdfrtp_2 (src/measure/constraint.rs, the highest Q
       over the window against 10 % of VDD); tests/reset.rs (a trial just
       either side of the limit, an offset sweep that agrees with the product
       at one point). The clock gate judges each trial by the output that is
       right for its data edge (src/measure/gate.rs); tests/clock_gate.rs (a
       runt GCLK pulse fails, an early safe disabling edge passes, each data
       edge in both orders, a statetable with a missing row fails, and GATE
       setup against an offset sweep: 114.746 ps in both for the enabling
       edge, 178.223 against 177.223 ps for the disabling edge).
   * - R2
     - The accuracy gates run only at tt_025C_1v80 on the CI cells, so a
       wrong table at -40 C or 125 C can be released.
     - serious
     - `paceline flow --full` runs every gate on every library, corner and
       pipeline of the release, exits non-zero on a miss, and leaves out and
       lists what misses. A release needs that run.
     - `paceline --full flow` covers both libraries at tt_025C_1v80,
       tt_100C_1v80, tt_n40C_1v80 and tt_125C_1v80, goes on past a failed
       sample and exits non-zero at the end on any failure or arc left out;
       tests/release.rs (the samples of every library and corner, two
       missed tables left out and listed in both orders, a pending row at
       another corner that does not stand for this one). CI gates hd
       sdfxtp_1 at the automotive corners. No release run of it is recorded
       yet (pending row release:run:full).
   * - R3
     - The plan lets an accuracy bound be doubled after a miss.
     - serious
     - No bound is widened. A miss leaves the cell, arc or corner out and
       lists it with its error. The last sentence of the plan's section 9.2 is
       not followed.
     - No bound in the project is wider than signoff's arc bound or the gates
       of the plan. The refinement compares with half the arc bound.
   * - R4
     - A yield that ignores three of four equal stages passes the 5-point
       bound over the whole 94 to 97 % range.
     - serious
     - Also gate the yield, within 5 points, where the Monte Carlo yield is
       about 80 %.
     - Not built yet. The rule stands in the pending row
       release:report:montecarlo.
   * - R5
     - `paceline bound` prints the necessary limit of equation 21 as allowed,
       so four stages at that limit yield 81 % for a target of 95 %.
     - serious
     - Print equation 21 as necessary only, and as allowed a limit with
       P_D^(1/n) for independent stages or 1-(1-P_D)/n for any correlation,
       tested by the yield of stages at that limit.
     - Built in src/stats/bound.rs and ``paceline bound``, which prints
       equation 21 as necessary and both allowed limits
       (*paceline measurement method*, section 9.5). tests/yield_model.rs:
       stage_deviates_against_hand_values,
       independent_stages_at_the_allowed_limit_reach_the_yield,
       independent_stages_at_the_necessary_limit_fall_short and
       correlated_stages_at_the_limits, the last on the integral of
       src/stats/mvn.rs.
   * - R6
     - The Monte Carlo run costs about 66 CPU minutes with a deck a sample,
       over its budget of 40.
     - serious
     - Many samples a session with reset only between samples, fewer trials,
       and a budget recomputed from measured costs.
     - Not built yet. The rule stands in the pending row
       release:step:montecarlo. Model loads of 5.0 to 6.1 s were measured
       here (*CI budget, measured*).
