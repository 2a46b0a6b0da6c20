# paceline

paceline characterises sky130 sequential and clock-gating cells with ngspice,
writes Liberty that OpenSTA and Yosys read, and predicts the timing yield of
small pipelines from their stage statistics with the analytic method of the
yield paper (Yield Prediction of High Performance Pipelined Circuit with
Respect to Delay Failures in sub-100nm Technology, sections 2 and 3). It is a
Rust command-line program. ngspice, OpenSTA and Yosys run as child processes.

## 1. Use

On a fresh machine of this project's kind, one command does all set-up and
runs the main job on the fixed sample (hd inv_1, nand2_1, a21oi_1, sdfxtp_1,
dlxtp_1 and sdlclkp_4 and hdll inv_1, nand2_1 and a21oi_1, at tt_025C_1v80,
and hd sdfxtp_1 clock-to-Q and D setup and hold at tt_n40C_1v80 and
tt_125C_1v80, with the pipeline scan_nand timed on the hd library by OpenSTA
and by whole-path ngspice runs):

    make flow

and one command does all set-up and passes the tests (unit and integration
tests, the flow, the temperature sweep of the datasheet, then signoff's
verdict on both CI configurations):

    make test

Both need `$PDK_ROOT` to name the folder that holds sky130A. `make` installs
the Debian packages it needs where they are missing, builds with
`CARGO_HOME` inside the clone, and stops with a message when a tool of the
machine image (cargo, sta, signoff) is missing. CI runs `.ci/run`, which calls
`make test`.

The steps can be run alone once built. Each runs over every sample of the
run (hd, then hdll at the typical corner, then hd at -40 C and 125 C), or over
one library's with `--library LIB` or one corner's with `--corner CORNER`:

| Command | Reads | Writes |
|---|---|---|
| `paceline kit` | kit netlists (hd spice, hdll CDL converted to X cards), LEF, Liberty header | build/kit/LIBRARY/, reports/twins.md |
| `paceline measure` | build/kit/, cells/*.toml | build/results/LIBRARY/CORNER/CELL.json, build/runs/wN/ |
| `paceline liberty` | build/results/, header | build/lib/CORNER/paceline_hd__CORNER.lib and paceline_hdll__CORNER.lib |
| `paceline unseen [--pins P,Q]` | build/lib/, build/results/, tests/cases/unseen/points.toml | build/unseen/LIBRARY/CORNER/report.json: OpenSTA's lookup against a direct ngspice run at every listed point |
| `paceline gate` | build/results/, signoff/pending | the library, then the unseen-point gate; an arc that misses is left out and must stand on signoff/pending |
| `paceline flow` | | kit, measure and gate of each sample in turn, the timed-path gate on hd scan_nand after the hd sample, then the mapping gate |
| `paceline stages PIPELINE` | build/lib/, tests/cases/pipelines/LIBRARY/PIPELINE.v and PIPELINE.sdc, kit netlists | build/stages/LIBRARY/CORNER/PIPELINE.json and a table of stage, edge, OpenSTA delay (sta/stage_delays.tcl), whole-path ngspice delay and error: the timed-path gate, which fails on any stage and edge more than 10 % off, on a cell or arc left out of the library, and on any OpenSTA warning |
| `paceline map` | build/lib/, tests/cases/mapping/mapping.v | build/mapping/CORNER/: the design mapped by Yosys to the libraries of each corner read together, and its logic module to each library alone, each netlist linked and timed by OpenSTA; fails on an unmapped or unknown cell or any warning |
| `paceline --full flow` | as `paceline flow`, with tests/cases/unseen/release.toml | the release run of every cell built so far at tt_025C_1v80, tt_100C_1v80, tt_n40C_1v80 and tt_125C_1v80 under build/full/, outside CI: hd inv_1, nand2_1, a21oi_1, sdfxtp_1, sdfrtp_2, dlxtp_1 and sdlclkp_4, and hdll inv_1, nand2_1, a21oi_1, sdfxtp_1, sdfrtp_2 and sdlclkp_4, with the timed-path gate on scan_nand and scan_aoi in both libraries at every corner. It goes on past a library and corner that fails and exits non-zero at the end if any failed, any timed-path gate missed or failed, or an arc was left out |
| `paceline --library LIB remeasure CELL` | kit, build/results/ | the cell's netlist read again and its delay arcs alone measured again into its stored results; fault F4 builds with it |
| `paceline bench` | kit, cells/sdfxtp_1.toml | build/bench/: one side state of sdfxtp_1 D (SCE and SCD low), its setup and hold rise tables through the CI's surface method alone, with their transients, CPU seconds and transients a model load |
| `paceline study [--from FOLDER]` | kit, cells/sdfxtp_1.toml, dlxtp_1.toml, sdlclkp_4.toml | build/study/ (five dense constraint tables at hd tt_025C_1v80, one deck a row), tests/cases/surfaces/ and reports/constraint-surfaces.md, which compares fits on subsets with every dense point they did not use. With `--from` the report is written again from stored tables, with no new runs |
| `paceline temperature` | kit, hd inv_1 and sdfxtp_1 | reports/temperature.md: inv_1 and sdfxtp_1 delays from -40 C to 150 C in 5 C steps, judged monotonic and smooth, the model cards' temperature terms, and the 125 C logs checked for model warnings; fails on any miss |
| `paceline compare OLD NEW` | two Liberty files that paceline wrote | the worst difference of each table kind |
| `paceline yield STAGES.toml --target T [--means REPORT]` | stage means, sigmas (ps) and correlations, as in tests/cases/yield/; with `--means`, a stage report of `paceline stages`, whose larger ngspice delay of each stage's two edges replaces the file's means | the pipeline mean and sigma by Clark, and the yield at T ps by the IDD product, the Clark Gaussian and the multivariate normal integral, beside the compared models; no sample is read |
| `paceline bound STAGES.toml --yield P_D` | the same stage file | each stage's necessary limit (equation 21) and allowed limits for independent stages and for any correlation, as the least target delay it allows |

As each deck of `paceline measure` or the unseen-point gate ends, one line on
standard error names the library, the pass, the decks done of the pass's
total, the cell, and the transients and ngspice CPU minutes of the step so
far, so a CI log of `paceline flow` shows the measure step as it runs.

## 2. Sign-off

The project needs `signoff`, the tested sign-off command of this machine. It
judges every Liberty file that paceline writes against fresh ngspice runs and
the kit's own tables:

    signoff run signoff/paceline.toml
    signoff run signoff/paceline-corners.toml

The second judges hd sdfxtp_1 at the automotive corners, because signoff
judges every listed cell at every corner of one configuration. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that all
that failed stands on signoff/pending, which also lists every part of the
plan not built yet. CI fails on SIGNOFF FAIL or SIGNOFF ERROR and prints the
pending list.

The CI configuration plants faults F3 (setup and hold of the scan pins
exchanged in the writer, which signoff's arcs check and the unseen-point
gate on SCD must catch) and F4 (the hdll sdfxtp_1 netlist read for hd
sdfxtp_1). The CI flow fails when the D setup or SCD tables of sdfxtp_1 are
missing from its library, because the timed paths and F3 need them. The
release run is judged by its own configuration, which plants F3 as well:

    target/release/paceline --full flow
    signoff run signoff/paceline-release.toml

## 3. Layout

| Path | Holds |
|---|---|
| src/ | command line, kit, decks, ngspice sessions, measurements, Liberty writer and reader, unseen-point gate, mapping gate, temperature sweep; src/stats the yield method; src/pipeline.rs and src/stages the timed pipelines and the timed-path gate |
| sta/ | OpenSTA Tcl of the table lookups (lookup.tcl) and of the pipelines' stage delays (stage_delays.tcl) |
| templates/ | SPICE deck templates |
| cells/ | cell descriptions: pins, functions, arcs and side states |
| signoff/ | signoff configuration and the pending list |
| liberty/ | committed Liberty samples of the CI run, hd and hdll, compared with the fresh build by signoff |
| reports/ | short reports, each naming its run |
| doc/ | method and the design review table |
| tests/ | Rust tests: the package paceline-tests (tests/Cargo.toml), one test binary whose modules are the files of tests/ and whose shared helpers are in tests/common; tests/cases holds inputs the project writes, tests/faults the planted bugs |
