=========================
paceline measurement method
=========================

1. Sessions
===========

Every deck is one ngspice batch session. It loads the corner's process
section of ``$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`` once,
includes the cell's subcircuit (section 1.1), and loops over its points in a
``.control`` block with ``alter`` on sources and the load. It never uses
``reset``. Decks are rendered from the templates below. A pass of a delay arc
is split into decks of 64 points or more, so that the model load is shared.

ngspice reads every section of a ``.lib`` file to find the one that a deck
names, and the combined file holds ten sections over the same 2 MB of model
files. The flow therefore writes the process section alone, with its include
paths made absolute, to ``build/runs/sky130_PROCESS.lib.spice``, and every
deck reads that file at the same section. An inverter deck took 5.3 CPU s
with the combined file and 0.46 s with the section alone, and printed the same
delay to 12 digits (one-off decks of the session of issue 19, repeated by
tests/kit.rs on every run).

ngspice runs on one thread, in the folder of its worker (build/runs/wN), with
as many workers as cores. ngspice takes its thread count from its own
``num_threads`` variable and not from ``OMP_NUM_THREADS``, so every deck sets
``num_threads=1`` in its control block and the runner refuses a deck without
it. An inverter deck without that line used 12.2 CPU s in 6.9 s of wall time
alone, and eight copies of it at once took 59 to 70 s of wall time each.

.. list-table::
   :header-rows: 1

   * - Template
     - Deck
   * - templates/header.sp
     - models, netlist, supplies, sources, cell, load, ``.control`` frame
   * - templates/delay_point.sp
     - one point of a delay arc: both output edges in one transient
   * - templates/constraint_point.sp
     - one point of a constraint table: the bisection loop
   * - templates/constraint_capture.sp
     - one trial's verdict for setup, hold and recovery: the output at 1.10
       times the relaxed clock-to-output and at the end
   * - templates/constraint_removal.sp
     - one removal trial's verdict: the highest output over the window
   * - templates/constraint_relaxed.sp
     - the relaxed clock-to-output run shared by the points of one clock slew
   * - templates/constraint_edge.sp
     - a flip-flop bracket's clock edge and stop time
   * - templates/latch_edge.sp, latch_setup.sp, latch_hold.sp
     - a latch bracket's closing edge and stop time, and one setup or hold
       trial's verdict
   * - templates/gate_pulse.sp, gate_relaxed.sp, gate_trial.sp
     - a clock gate bracket's whole clock pulse, its relaxed run, and one
       trial's verdict on GCLK
   * - templates/clear_point.sp
     - one point of a clear arc: the output's fall after the clear input
   * - templates/capacitance_point.sp
     - charge drawn by one input pin over a rising and a falling edge
   * - templates/temperature_sweep.sp
     - one cell's delay at each temperature of the datasheet's sweep

Every figure is printed as ``name = value`` under a marker line (point, trial,
relaxed, result) and read by paceline. A deck fails as a whole on an ngspice
error, a non-zero exit, "simulation(s) aborted", "Timestep too small", a
missing or repeated figure, or a log that ends before the deck's last line.
Each transient prints the time it reached, and a transient that ended before
its stop time fails its point.

The options are ``method=gear trtol=1`` and every deck runs at a 2 ps step,
which also bounds ngspice's internal step. A 10 ps step read a 20.9 ps
clock-to-output slew of sdfxtp_1 as 24.3 ps and put a hold value 1.6 ps on the
unsafe side (design review D14).

1.1 Netlists
------------

hd cells are taken from the kit's hd SPICE netlist as they stand. hdll cells
come from the hdll CDL, whose M cards name short models (nfet_01v8,
pfet_01v8_hvt) and carry CDL-only parameters. The kit step writes each device
as an X card of the combined models, with these rules.

.. list-table::
   :header-rows: 1

   * - CDL
     - X card
   * - model nfet_01v8, pfet_01v8_hvt
     - sky130_fd_pr__ with the same name, or its special\_ variant where no
       bin of the first holds the device's length and width
   * - w, l, nf, sa, sb, sd
     - kept as bare numbers in microns, which the models' scale reads as hd's
       650000u form
   * - m
     - kept; where it is above 1, mult is set to m so that the mismatch term
       scales with the whole width
   * - mult
     - 1 or equal to m; any other value fails
   * - topography, area, perim
     - dropped
   * - anything else
     - fails, as does a model that the combined models do not define

The hdll CDL names its 0.36 um nfets nfet_01v8, whose bins start at
0.42 um. The hd netlists give such devices special_nfet_01v8, whose bins hold
0.36 to 0.42 um, and the conversion does the same (four devices each in
sdfxtp_1 and sdfrtp_2, two in sdlclkp_4). The models are found by following
the ``.include`` cards of the tt section, because the special models are
included one level down. tests/kit.rs checks the sum of w times m on every
net of the converted sdlclkp_4 against the CDL.

2. Thresholds and inputs
========================

Units, thresholds and slew_derate_from_library come from the header of the
kit's Liberty file for the library and corner, and the same values are
written into paceline's header. Inputs are straight ramps. A table index s is
a 20 to 80 % time of s times the derate, so the full ramp lasts s times the
derate divided by 0.6. A measured 20 to 80 % output time is written divided
by the derate. Delay runs from the input's 50 % point, which lies at a known
time on the ramp, to the output's 50 % crossing. hd has a derate of 1.0 and
hdll 0.75. tests/derate.rs measures hdll inv_1 at index 0.2 ns and 10 fF with
a second deck whose ramp is worked out from the header: a 150 ps input ramp,
and a rise transition of 143.257 ps from the product against 143.236 ps from
the deck's 20 to 80 % time over 0.75 (107.4 ps without the derate, 191.0 ps
with it applied twice).

3. Delay and slew
=================

A combinational arc holds the side inputs at the state in cells/CELL.toml,
which for nand2_1 is the only sensitising one. Where several states
sensitise the arc and no when condition picks one, the description lists
them all, each is measured in its own deck, and each table entry takes the
largest value, the slowest state's. For B1 to Y of hd a21oi_1 at 0.1 ns and
10 fF the state A1=1 A2=0 was slowest in all four tables (cell_rise 234.8 ps
against 172.1 ps with both low), in tests/delay_sides.rs. The input rises and falls once
in one transient and both output edges are measured. A clock-to-output arc
presets the flip-flop with a short clock pulse, sets the data up long before
the measured clock edge, and measures one rising and one falling output edge.
The quiet time after an edge grows with the load (1 ns plus 40 ns per pF;
20 ns per pF left the rise of hdll a21oi_1 at 1.617 V under 75 fF).
The measured clock edge waits that long after the preset pulse rises, and no
less than 1.2 ns, and the output must rest within 5 % of its rail just before
it and reach within 5 % of the other rail before the next edge. A fixed start
at 1.2 ns had left Q of sdfxtp_1 at 0.42 V under 0.16 pF and read its
cell_rise 322 ps early (design review D19). tests/clock_to_q.rs compares the
CLK to Q rise at 0.01 ns clock slew and 0.16 pF with a deck of one settled
clock edge at a 1 ps step, within 1 ps.

A clear arc (RESET_B to Q of sdfrtp_2) loads a 1 with a clock pulse, then
lowers RESET_B with the table's slew, one transient a point, and writes only
cell_fall and fall_transition.

A delay point whose transient stops short of its stop time runs once more at
0.999 ps, just off half the step, before its deck fails, as constraint
trials and relaxed runs do (design review D22). ngspice stopped a sdlclkp_4
relaxed run at a clock breakpoint that met the step grid, at 2 ps and again
at 1 ps, while 0.999, 1.5 and 2.1 ps ran through. ngspice gave up at 7.775 ns on the last point of the first hdll
sdfxtp_1 CLK to Q deck (1.5 ns slew, 0.16 pF) with "Timestep too small" on
node vdata#branch, and took the deck and the cell with it.
tests/clock_to_q.rs runs that point and requires the retry to have run and
the point to complete. The retried transient is not counted in the ledger.

The first pass uses 8 input slews from 0.01 to 1.5 ns and 8 loads from 0.5 fF
to the output's max_capacitance, both geometric. Each refinement round
measures the centre of every interval pair, compares it with bilinear
interpolation, and inserts the midpoint of both axes of each centre whose
error exceeds half the arc bound (2.5 % or 1 ps). Refinement stops after two
rounds, at 12 indices an axis, or at its cap of new points (design review
D13). After the last round every centre of the final grid is measured and
compared with the whole arc bound (5 % or 2 ps), and a table over it fails its
cell. The worst centre of each round and of this check is written to the
cell's notes in build/results.

4. Setup and hold
=================

Setup and hold of a flip-flop are found by bisection on the data-to-clock
offset. A trial passes when the output has crossed its 50 % level by the
clock edge plus 1.10 times the relaxed clock-to-output, and lies within 10 %
of the new rail at the end of the transient. The relaxed run has the data
settled 2 ns before the clock and is shared by every point of the same
clock slew. Every constraint deck, of flip-flops, latches and clock gates
alike, loads the output with 5 fF, and the written setup, hold, recovery and
removal apply at that load.

.. list-table::
   :header-rows: 1

   * - Table
     - Data before the clock
     - Data edge under test
     - Output
   * - setup_rising, rise_constraint
     - low
     - rises before the clock
     - rises
   * - setup_rising, fall_constraint
     - high
     - falls before the clock
     - falls
   * - hold_rising, rise_constraint
     - low, output preset high
     - rises after the clock
     - falls
   * - hold_rising, fall_constraint
     - high, output preset low
     - falls after the clock
     - rises

A table runs in one deck, row by row from the smallest clock slew. The
first point of the first row brackets 2 ns (setup from -0.5 to 1.5 ns, hold
from -1 to 1 ns) with 12 halvings. Each later point of that row starts from
plus and minus 16 ps about a value predicted from the row with 6 halvings:
its neighbour for the second point, and a straight line through the two
points before it in the logarithm of the data slew after that. The first
point of every later row starts from plus and minus 16 ps about the first
point of the row before it. Every other point of a later row starts from its
neighbour in the row before, shifted by the difference between the two rows'
first points, so no prediction extrapolates a fit. A point predicted this way
or by a fit takes plus and minus the larger of 8 ps and its bound (5 % of
the predicted value), halved to 0.5 ps. Both ends are checked first. A
bracket that does not bracket is widened four times about its centre, at
most three times, and each widening adds two halvings to keep the
resolution. The result is the passing end of the final bracket. paceline
replays every point's logged trials through the same search
(src/measure/bisect.rs), with each bracket worked out again from the values
before it, and rejects a log that differs from it.

Each transient starts from a short preset and stops once the output has
settled. A clock pulse from 0.2 to 0.7 ns loads the preset level. The
clock edge under test and the stop time are placed for each bracket, so
that every trial of one bracket shares them, by the rules below.

.. list-table::
   :header-rows: 1

   * - Time
     - Setup
     - Hold
   * - data edge under test, earliest start
     - 1.25 ns
     - 1.25 ns
   * - data at its mid level
     - from the start
     - from 1.0 ns
   * - clock edge, earliest threshold crossing
     - its ramp starts at 1.3 ns or later
     - 4.0 ns
   * - stop time
     - 0.5 ns after the later of the checked time and the end of the data edge
     - as for setup

The floors were measured on sdfxtp_1. A setup table run with its data edge
starting at 0.75 ns, 30 ps after the preset pulse, put one setup value 2.8 ps
below the value of the long transients of 47d44b9. From 1.0 ns on, every
setup value of the D tables lay within 0.26 ps of it. The hold of D depends on
how long D has held its mid level before the clock. For the hold fall point
at 0.053 ns clock and data slew, the threshold of the push-out criterion lay
at -80.93 ps with the clock starting 0.53 ns after the master took the mid
level, and at -81.31, -81.53, -81.66, -81.78 and -81.91 ps for 1.03, 1.53,
2.03, 2.53 and 3.28 ns (2 ps step, offsets swept in 0.125 ps steps). The scan multiplexer holds a node between two off transistors
(a_657_47# in the kit netlist), which settles slowly after D changes. The hold
tables therefore keep the lead of 3 ns of the earlier transients, and only
their tail is cut. The 0.5 ns tail was checked against tails of 1.0, 1.5 and
2.5 ns on all four D tables, which gave the same values to the last digit.

ngspice passes a vector to a command (``tran 2p $&tstop``) with six
significant digits, so the deck takes a transient as complete at its stop
time within 1e-5. ngspice can abandon the last step of a transient when
rounding leaves less than 1e-20 s of it, with "Timestep too small" and "tran
simulation(s) aborted" in its log. It was seen in 28 of 30 runs whose data edge ended 1.881 ns before the stop
time, and in none whose edge ended 1.880 ns before it. paceline
takes those two lines, and only those, as the end of the transient, because
every transient's own record must still show that it reached its stop time.

tests/setup_sweep.rs compares one setup and one hold value (D rising, clock
slew 0.1 ns, data slew 0.2 ns) with a sweep of the data offset in 1 ps steps,
run at a 1 ps transient step, that measures clock-to-output by trig and targ.
They must agree within 1.5 ps, and the fall value at the same point lies over
40 ps away, so an exchanged rise and fall is caught. Every offset sweep of the
tests runs five offsets, from 2 ps below the product's value to 2 ps above it:
only a boundary at -1, 0 or 1 ps can agree within 1.5 ps, and each of those
has a failing run below it and passing runs above it inside the window, so the
comparison gives the same verdict as over the 25 offsets that it ran before
issue 19. Only a pass/fail order that turns more than once is seen over fewer
offsets than before.

The side state of each constraint comes from its when condition. A
condition that leaves an input free lists every state it allows, and each
state is measured and the larger value written: D under !SCE at both SCD
levels, and SCD under SCE at both D levels (design review D20). paceline
checks that every state meets its condition and, from the ff group's
next_state, that it lets the pin reach the storage node and that the output
switches.

.. list-table::
   :header-rows: 1

   * - Pin
     - when
     - Side states measured
   * - D
     - !SCE
     - SCE=0 with SCD=0 and with SCD=1
   * - SCD
     - SCE
     - SCE=1 with D=0 and with D=1
   * - SCE
     - D&!SCD
     - D=1, SCD=0 (SCE rising moves Q from 1 to 0)
   * - SCE
     - !D&SCD
     - D=0, SCD=1 (SCE rising moves Q from 0 to 1)

tests/setup_sweep.rs also compares the SCE setup rise under !D&SCD with an
offset sweep at the same point (111.33 ps from both, with the fall value
183.11 ps away), so an exchanged edge of the scan enable is caught.

Recovery and removal of RESET_B against CLK (sdfrtp_2) use the same search
on the release edge, with a 1 for the clock to capture through D (SCE=0) and
through SCD (SCE=1), the larger written. Recovery passes when Q takes
the clocked 1 within 1.10 times the relaxed clock-to-output (RESET_B released
2 ns before the clock). Removal passes while Q stays within 10 % of VDD of
its reset level from 1 ns to the stop time, taken as the maximum of Q over
that window. tests/reset.rs compares both with offset sweeps at 0.1 ns clock
and 0.2 ns release slew (recovery -66.406 ps, removal 199.219 ps, equal in
both simulations). Both depend on what the clock did while RESET_B was low,
so each side state is measured under two clock histories and the larger
value is written: a clock pulse after the operating point, which loads the
preset data, and the clock low from the operating point to the measured
edge. Two nodes between series devices of the cell (a_1187_47 and
a_1293_47) keep about 1.0 V after the pulse and sit at about 0.02 V from the
operating point, and at the point above removal is 199.219 ps after the
pulse and 248.535 ps with the clock held, each equal to its own offset sweep
in tests/reset.rs (design review D23). Setup and hold are measured after the
preset pulse alone, because they need it to load their preset data.

4.1 Constraint surfaces
-----------------------

A constraint table is not refined by bilinear interpolation. Each side state
of a table is measured on a coarse grid, fitted with a smooth surface, and
the table is written on a dense grid taken from the fits (design review D25).
The measured grid has the clock slews and data slews below, in ns.

.. list-table::
   :header-rows: 1

   * - Axis
     - Measured indices
   * - clock slew
     - 0.01, 0.035, 0.122, 0.429, 0.802, 1.5
   * - data slew
     - 0.01, 0.035, 0.122, 0.429, 1.5

The fit is a not-a-knot cubic spline in the logarithm of each slew, taken
along the data slew and then along the clock slew through every measured
value of one side state (src/measure/surface.rs). It covers exactly the
measured span, never extrapolates, and needs 4 measured indices an axis.
The written indices start from the measured indices of every side state. A
written table is looked up bilinearly in the slews themselves, so an index
is inserted wherever that lookup departs from the fits by more than 0.1 ps
on a mesh of 8 sub-intervals an interval. Each insertion halves an interval
in the logarithm, in the cell of the largest departure first and on the axis
along which the fits bend most there, up to 48 indices an axis. A grid that
stops at that cap keeps its departure, and the centres take it from their
allowed error in place of 0.1 ps (design review D26). At every written index
the value is the larger of the side states, each from its own fit, and at a
measured index that is the measured value.

Every cell of every side state's measured grid is then checked at its
centre in the logarithm of both slews, which no fit has seen. Each side
state runs two trials there, at the written value plus and at it less the
allowed error, which is 5 % or 2 ps less 0.6 ps (the 0.1 ps of the written
grid and the 0.5 ps of a measured point). A table whose departure leaves no
allowed error at a centre misses. The centre passes when every side
state passes the upper trial and at least one fails the lower, which places
the larger true value within the allowed error (design review S5). A centre
that misses is bisected at every side state from that state's own fit. A
state whose own fit missed there by more than the allowed error takes the
centre's slews as measured indices on both axes, and every state does when
none did. The new rows and columns are measured from the state's fit before
the insertion, the surfaces are fitted again, and every centre of the
refined table is checked again, because a new knot moves the whole fit.

.. list-table::
   :header-rows: 1

   * - Run
     - Refinement rounds
     - Measured indices an axis
   * - CI sample (paceline flow)
     - 1
     - 2 new (8 clock by 7 data slews at most)
   * - release (paceline --full flow)
     - 2
     - 9

A table with a centre that still misses leaves its arc out of the written
Liberty, listed in build/lib/CORNER/paceline_LIBRARY__CORNER.omitted with its
worst centre, and the flow fails unless the arc stands on signoff/pending
under release:arc:CORNER/CELL/PIN/TIMING_TYPE[WHEN]. The D setup tables of sdfxtp_1
are needed by the timed paths and its SCD tables by fault F3, so the CI flow
fails when any of them is left out at the CI corner (design review S4).

4.2 Unseen points
-----------------

The unseen-point gate compares OpenSTA's own table lookup with a direct
ngspice run at a fixed list of points (tests/cases/unseen/points.toml for
the CI sample, with tests/cases/unseen/release.toml in the release run).
Every clock-to-output and constraint table of the written library needs a
point off the grid in both axes outside the last interval and a point in the
last interval of both axes. A delay point must lie at least 0.1 of its
interval away from either index and from the interval's midpoint, where
refinement measures, and sits at 0.33 or 0.67 of an interval. A constraint
point must lie at least 0.1 of an interval of every side state's measured
grid away from its indices and its centre, in the logarithm, and on no
written index. It is placed by the measured grid that every side state
starts from. The listed constraint points lie at a third or two thirds of
a measured interval in the logarithm, which every halving that refinement
or the written grid makes keeps at a third or two thirds of a smaller
interval. The gate fails on a point that breaks its rule.

sta/lookup.tcl reads the written library, links a netlist of one instance of
the cell, sets the clock slew with set_clock_transition, the constrained pin's
slew with set_input_transition and the load with set_load, and prints
OpenSTA's delay calculation for every timing edge between the two pins, with
its role and when condition. report_dcalc prints no condition, so the script
walks the edges itself. src/sta.rs reads the text, matches a condition by its
truth table, and checks that the table variables OpenSTA reports equal the
query. The direct run is the product's measurement at that point: a delay
deck for clock-to-output, and a constraint search from the 2 ns first bracket
for each data edge, side state and data history (section 4.3), the larger
written.

The bound is 5 % or 2 ps, whichever is larger, and the worst error is taken
for each class (clock-to-output delay, clock-to-output slew, through delay,
through slew, setup, hold, recovery, removal). An arc that misses is left out of the written library and
must stand on signoff/pending, and a point on an arc already left out is
skipped and named in the report (build/unseen/LIBRARY/CORNER/report.json).
The latch's GATE to Q and its D setup_falling and hold_falling are gated
like a flip-flop's arcs. D to Q of the latch while transparent and CLK to
GCLK of the clock gate are combinational arcs that the pipelines time as
they do a clock-to-output arc, so the gate covers them too, in the classes
through delay and through slew. A combinational arc of a logic cell is not
gated.

4.3 Latches
-----------

dlxtp_1 is transparent while GATE is high, and its D setup_falling and
hold_falling are searched against the closing GATE edge with the same
bisection as the flip-flop's. Each point has its own relaxed run, because
the transparent D-to-Q depends on the data slew: D changes while the latch is
well open, and its D-to-Q is the reference. The criterion is the latch row
of plan section 4.4.

.. list-table::
   :header-rows: 1

   * - Check
     - A trial passes when
   * - setup_falling
     - Q reaches the new value with D-to-Q at most 1.10 times the transparent
       D-to-Q, and is still within 10 % of that rail after the closing ramp
   * - hold_falling
     - Q moves less than 10 % of VDD from its held value after D changes

GATE is high from the operating point, and a trial stops only after the
closing ramp has ended. tests/latch.rs compares all four values at 0.1 ns
GATE slew and 0.2 ns D slew, the hold with D at rest, with offset sweeps of
1 ps steps: setup rise 146.973 ps, setup fall 71.289 ps, hold rise
-139.648 ps and hold fall -65.430 ps, equal in both simulations, with rise
and fall 76 ps apart.

The latch keeps charge from D's last edge for tens of ns, so its hold
depends on when D last moved. hold_falling is therefore measured under two
histories of D, each a state of its own in the surfaces of section 4.1, and
the larger value is written. The relaxed run is the same under both.

.. list-table::
   :header-rows: 1

   * - History
     - D before the trial's edge
     - Closing edge, threshold crossing
     - Q's held level read at
   * - at rest
     - at the held level from the operating point
     - as for setup
     - 1.0 ns
   * - lead
     - at the other level from the operating point, at the held level from
       1.0 ns (20 ps edge)
     - 4.0 ns, 2.98 ns after D's edge ends
     - 2.0 ns

Under the lead no trial's data edge starts before 2.0 ns, so a bracket that
reaches further ahead of the closing edge places that edge later, with a
longer lead. In paceline flow on the source of 69c8cc7 the lead history lay
0.9 to 3.5 ps above D at rest at every measured point of both hold tables of
the CI sample, so it gives every written value there. setup_falling is
measured with D at rest alone. The dense study of the latch hold table
(report *Constraint surfaces, dense study*) had D at rest, so the surface of
the lead history is checked only at the centres of section 4.1 and the
unseen points of section 4.2.

The written hold is measured for a D at rest and for a D that took its held
level 2.98 ns before the closing edge. Other leads were measured at one
point alone, 1.5 ns GATE and D slew, by a direct search of 0.25 ps
resolution whose earlier D edge has the table's slew (the deck
tests/cases/latch/hold_lead.sp, run for this section, working files not
kept). The
results are given below, with the earlier edge's end before GATE's
threshold crossing.

.. list-table::
   :header-rows: 1

   * - Earlier D edge
     - rise_constraint, ps
     - fall_constraint, ps
   * - none, D at rest
     - 17.0
     - -12.0
   * - 1.5 ns
     - 20.75
     - -9.75
   * - 2 ns
     - 20.75
     - -9.75
   * - 3 ns
     - 20.25
     - -9.75
   * - 6 ns
     - 20.0
     - -10.0
   * - 12 ns
     - 19.5
     - -10.5
   * - 24 ns
     - 19.0
     - -10.25

Every longer lead needed no more hold there than 3 ns, and a lead of 1.5 or
2 ns needed 0.5 ps more, 0.05 ps above the written 20.70 ps of the CI sample
of 69c8cc7 and within the 2 ps bound. Leads under 1.5 ns were not measured.
tests/latch_lead.rs compares the written tables of the CI sample at that
point with the direct search at a 3 ns lead, within 5 % or 2 ps, and the
product's lead history with it within 1.5 ps.

GATE to Q is measured as a clock-to-output arc: D is set while GATE is low
and the latch opens. D to Q is a combinational arc with GATE held high.

4.4 Clock gates
---------------

sdlclkp_4 latches the OR of GATE and SCE while CLK is low and gives
GCLK = CLK & M0. Its Liberty carries clock_gating_integrated_cell
"latch_posedge_precontrol", the statetable on the internal pin M0, and the
clock gate pin roles. The setup and hold of GATE and of SCE are searched
against the rising CLK edge with the other enable input low. A trial clocks
one whole pulse (CLK high for 1 ns) and is judged by the output that is
right for its data edge (plan section 4.4, design review R1).

.. list-table::
   :header-rows: 1

   * - Data edge
     - Setup passes when
     - Hold passes when
   * - enabling (rises)
     - GCLK gives a full pulse, both edges within 1.10 times the relaxed
       CLK-to-GCLK
     - GCLK stays below 10 % of VDD through the pulse
   * - disabling (falls)
     - GCLK stays below 10 % of VDD through the pulse
     - GCLK gives a full pulse, both edges within 1.10 times the relaxed
       CLK-to-GCLK

A runt pulse fails and an early, safe disabling edge passes, which
tests/clock_gate.rs checks on synthetic records. It also compares the GATE
setup at 0.1 ns CLK slew and 0.2 ns GATE slew with an offset sweep of 1 ps
steps: 114.746 ps against 114.746 ps for the enabling edge and 178.223 ps
against 177.223 ps for the disabling edge. CLK to GCLK is measured with the
gate enabled, as a combinational arc with both edges.

5. Capacitance and area
=======================

Input pin capacitance is the charge that the pin's source delivers over a
rising and a falling edge of 0.05 ns index slew, divided by the swing. It is
measured in every state of the other inputs, and the largest rise and the
largest fall are written. Each charge
window opens 0.1 ns before its ramp, because ngspice's integ drops the first
sample inside the window. tests/capacitance.rs measures linear test
capacitors of 3 fF and 0.5 fF this way and requires 1 %. Area is the
LEF SIZE of the cell.

6. Failures
===========

A point that fails leaves its table unwritten, and a cell with any failed
table, or with a delay table that misses between points, is left out of the
written Liberty and listed in build/lib/CORNER/paceline_hd__CORNER.omitted.
A constraint arc that misses between points or at an unseen point is left
out alone and listed there with its error (section 4). No default value ever
stands in for a run.

7. Mapping gate
===============

Yosys maps tests/cases/mapping/mapping.v with every library written at a
corner, and OpenSTA links and times each mapped netlist with the same
libraries (src/mapping.rs). mapping_top holds inferred NAND and AND-OR-INVERT
logic and an inferred latch, and instantiates two sdfxtp_1 and one
sdlclkp_4. It is mapped to all libraries read together. mapping_logic holds
only inferred logic and is mapped to each library alone, so every library is
used. The libraries hold no plain D flip-flop, so a register cannot be
inferred, and the clock gate is instantiated.

A run fails on an unmapped or unknown cell, on any Yosys or OpenSTA warning,
on a failed link, and on a missing report. ABC's default script crashes on a
library without a buffer cell, so logic is mapped with amap, and the one
warning excused is ABC's note that the library has no buffer. ABC refuses a
library of fewer than three logic cells, which is why hdll a21oi_1 is in the
CI sample beside inv_1 and nand2_1. Under CI's bare environment, with TERM
unset, this Yosys waited without end in its ABC pass (TERM=dumb did the
same), so the gate runs Yosys with TERM=xterm.


8. Corners
==========

A corner is named as the kit names its Liberty files, PROCESS_TEMPC_VOLTS
with n for a minus sign (tt_n40C_1v80). Its process is the section of the
combined models that the decks read, and its temperature goes into every
deck's ``.temp``. A corner outside -40 to 150 C, the range of the
temperature sweep of the datasheet, or outside 1.28 to 1.95 V, the supplies
of the kit's own hd corners, is refused.

The thresholds, units and supplies of a library come from the header of the
kit's Liberty file at that corner. The kit ships hd at tt_025C_1v80 and
tt_100C_1v80 and hdll at tt_025C_1v80 only, so elsewhere the library's
tt_025C_1v80 header is taken with nom_temperature and operating_conditions
set to the corner. The corner must then share that header's process and
supply, and the written Liberty says in its second comment line which header
it took.

.. list-table::
   :header-rows: 1

   * - Run
     - Corners
     - Cells
   * - ``paceline flow`` (CI)
     - tt_025C_1v80
     - hd inv_1, nand2_1, a21oi_1, sdfxtp_1, dlxtp_1 and sdlclkp_4 without
       their SCE arcs, and hdll inv_1, nand2_1 and a21oi_1
   * - ``paceline flow`` (CI)
     - tt_n40C_1v80, tt_125C_1v80
     - hd sdfxtp_1: clock-to-Q and D setup and hold; its SCD and SCE arcs
       wait for the full run
   * - ``paceline --full flow``
     - tt_025C_1v80, tt_100C_1v80, tt_n40C_1v80, tt_125C_1v80
     - every hd and hdll cell built so far, every arc

The CI tables at the automotive corners refine as the full run does, in 2
rounds of up to 9 measured indices an axis, because the one round of the CI
caps left the D setup fall table of sdfxtp_1 missing 2 of 38 centres at
-40 C (design review D30).

The unseen-point gate runs at every corner of a run on the points of the cells
and pins that the corner's sample measures, and prints how many listed points
it leaves to other runs. The mapping gate maps only libraries that hold the
whole design, so the CI libraries at the automotive corners, which hold
sdfxtp_1 alone, are not mapped there. signoff judges every listed cell at
every corner of one configuration, so CI runs signoff/paceline.toml at the
typical corner and signoff/paceline-corners.toml at the automotive corners.
A table left out at a corner stands on signoff/pending under a key that
names the corner. The release run goes on past a library and corner that
fails, and exits non-zero at the end if any failed or left an arc out.

9. Yield method
===============

The yield method predicts the pipeline delay T_d = max_i SD_i and the
yield P(T_d <= T) at a target T from the mean and sigma of every stage
delay SD_i and the stage correlation matrix. It follows the analytic method
of the yield paper (*Yield Prediction of High Performance Pipelined Circuit
with Respect to Delay Failures in sub-100nm Technology*, sections 2 and 3).
A stage delay is clock-to-Q plus logic plus the setup of the next register.
The code is in src/stats/.

9.1 Stage file
--------------

``paceline yield`` and ``paceline bound`` read a TOML file of stages, with
delays in ps. Its keys are given below, and examples are in
tests/cases/yield/.

.. list-table::
   :header-rows: 1

   * - Key
     - Holds
   * - ``correlation``
     - n by n matrix, row i for the i-th stage of the file
   * - ``[[stage]]`` ``name``
     - stage name, unique and not empty
   * - ``[[stage]]`` ``mean``
     - mean delay, ps, finite and above 0
   * - ``[[stage]]`` ``sigma``
     - standard deviation, ps, finite and above 0

The ``correlation`` key must stand before the first ``[[stage]]`` table,
because TOML gives a key after a table to that table, and the stage then
refuses it as unknown. A file is refused on a TOML error, an unknown or
missing key, or a breach of the rules below. The same rules hold for the arguments of the commands.

.. list-table::
   :header-rows: 1

   * - Rule
     - Tolerance
   * - every figure finite
     - none
   * - diagonal of the correlation matrix
     - exactly 1
   * - symmetry, abs(rho_ij - rho_ji)
     - at most 1e-9
   * - correlations off the diagonal within [-1, 1], then clamped to it
     - 1e-9
   * - least eigenvalue of the matrix, by cyclic Jacobi in at most 100 sweeps
     - at least -1e-9
   * - target T of ``paceline yield``
     - finite and above 0
   * - target yield P_D of ``paceline bound``
     - strictly between 0 and 1

9.2 Independent stages
----------------------

For independent stages the yield is the product of equation 6::

    P_D = prod_i Phi((T - mu_i) / sigma_i)

Phi(x) is 0.5 erfc(-x / sqrt(2)) with erfc from the libm crate, which keeps
its relative precision in the lower tail. Phi^-1 is Wichura's AS241
(PPND16), good to about 1e-16, and refuses a probability of 0, 1 or beyond.

9.3 Maximum of stages
---------------------

The maximum of two Gaussians X_1 and X_2 with correlation rho takes Clark's
moments (equation 8) in the forms below::

    rho     clamped to [-1, 1]
    a^2   = (sigma_1 - sigma_2)^2 + 2 (1 - rho) sigma_1 sigma_2, clamped at 0
    alpha = (mu_1 - mu_2) / a
    m_1   = mu_1 Phi(alpha) + mu_2 Phi(-alpha) + a phi(alpha)
    m_2   = (mu_1^2 + sigma_1^2) Phi(alpha) + (mu_2^2 + sigma_2^2) Phi(-alpha)
            + (mu_1 + mu_2) a phi(alpha)
    mu_y  = m_1,  sigma_y = sqrt(m_2 - m_1^2)

This form of a^2 cannot fall below 0 for a clamped rho. Design review D4
found a^2 of -1.7e-18, and so a NaN, at the sample correlation of
1.0000000000000002 that perfectly correlated stages give. The moments are taken about the midpoint of the two
means, which leaves mu_y and sigma_y as they are and keeps m_2 - m_1^2 from
cancelling. When a is below 1e-9 (sigma_1 + sigma_2) the two variables move
together, and the maximum is the one with the larger mean (the first on a
tie), with its own correlations.

The stages fold two at a time in stage order, and each partial maximum is
taken as Gaussian (equations 9 and 18). After each fold the correlation of
z = max(x_1, x_2) with every remaining stage x_k is updated (equation 19)::

    rho(z, x_k) = (sigma_1 rho_1k Phi(alpha) + sigma_2 rho_2k Phi(-alpha)) / sigma_z

The transcription of the paper garbles equations 8 and 19. It writes a for
alpha and rho_31 twice, and the code follows the forms above. A non-finite
mean, sigma, correlation or result, or a variance that is not positive, is
an error in every step. The fold order changes the result only through the
Gaussian approximation. On the independent example the two orders differ by
0.006 ps in mean and 0.021 ps in sigma.

The Clark Gaussian yield is Phi((T - mu_y) / sigma_y) of the folded
maximum, the form in which the paper's tables give the yield of its IDD
model.

9.4 Correlated stages
---------------------

With correlation the yield is the multivariate normal probability of
equations 16 and 17::

    P_D = P(X_i <= T for every i),  X ~ N(mu, Sigma),  Sigma_ij = rho_ij sigma_i sigma_j

It is computed by ``mvn::orthant`` (src/stats/mvn.rs), with upper limit T
for every stage and the fixed seed 11, by Genz's separation of variables
(Genz, Numerical computation of multivariate normal probabilities, 1992).
The stages are standardised and factored by Cholesky, and at each step the
remaining stage with the smallest expected interval probability comes next.
A stage whose leftover variance is at most 1e-12 adds no dimension, and its
limit bounds the last stage that it depends on, so perfectly correlated
stages, rho = -1 and a stage that is the sum of two others are all handled.
The integral runs a Korobov lattice of 4001 points with generator 1525, each
point used with its mirror after a tent transform, under 10 random shifts
drawn by splitmix64 from the seed. The estimate is the mean over the shifts
and its error 3 times their standard error. It always runs the 10 shifts,
and a result whose error exceeds 1e-4 or is not finite is an error. For
rho = 1 the result must be Phi(min_i (T - mu_i) / sigma_i).

9.5 Target yield bound
----------------------

For a target yield P_D every stage must satisfy equation 21::

    mu_i + sigma_i Phi^-1(P_D) <= T

This is necessary only. Four independent stages that each meet it exactly
yield 0.95^4 = 81.45 % for P_D = 95 % (design review R5).
``paceline bound`` prints it as the necessary limit, beside two allowed
limits: equation 22 applied to unequal stages for independent stages, and
the union bound for any correlation::

    independent stages:  mu_i + sigma_i Phi^-1(P_D^(1/n)) <= T
    any correlation:     mu_i + sigma_i Phi^-1(1 - (1 - P_D)/n) <= T

Each limit is printed as the least target delay that the stage allows, and
the pipeline's as the greatest over its stages. The deviates for P_D = 95 %
and four stages are given below.

.. list-table::
   :header-rows: 1

   * - Limit
     - Deviate
   * - necessary, Phi^-1(0.95)
     - 1.644854
   * - independent, Phi^-1(0.95^(1/4)) = Phi^-1(0.987259)
     - 2.234002
   * - any correlation, Phi^-1(0.9875)
     - 2.241403

9.6 Compared models
-------------------

The bound of Lai, Robinson and Ross and the integrals of equations 11 and
12 are printed beside Clark's figures and never gated.

For the bound, equation 14, sum_i (1 - Phi((c - m_i) / sigma_i)) = 1, is
solved for c by bisection between min_i (m_i - 10 sigma_i) and
max_i (m_i + 10 sigma_i), in at most 200 halvings, until the interval no
longer splits. Equation 13 then takes its Gaussian form, which the
transcription garbles in its equation 15 (sigma^2 phi(c))::

    E[max_i X_i] <= c + sum_i [ sigma_i phi(z_i) + (m_i - c)(1 - Phi(z_i)) ],  z_i = (c - m_i) / sigma_i

One stage exceeds c with probability 1 only as c goes to minus infinity, so
its bound is its mean.

The integrals treat the stages as independent, with F(x) = prod_i
Phi((x - mu_i) / sigma_i). The paper integrates from 0, which holds for
positive delays. Here the lower limit is L = max_i (mu_i - 10 sigma_i),
below which F is under 1e-23, and the upper limit is
U = max_i (mu_i + 10 sigma_i)::

    E[Y]         = L + int_L^U (1 - F(x)) dx
    E[(Y - L)^2] = 2 int_L^U (x - L)(1 - F(x)) dx

Equation 12 as printed carries x^2 where the tail form of a second moment
has 2x. The rule is five-point Gauss-Legendre on panels of half the least
sigma (8 to 20,000 panels), and it fails unless its mean and sigma agree
with the rule on twice the panels within 1e-6 of the least sigma.

9.7 Commands
------------

``paceline yield STAGES.toml --target T`` prints the rows below, then exits
non-zero if any figure failed. A failed integral is printed in its row, after
which the command fails.

.. list-table::
   :header-rows: 1

   * - Row
     - Figures
   * - Clark maximum in stage order, Gaussian yield
     - mean, sigma, Phi((T - mu_y) / sigma_y)
   * - IDD product, equation 6
     - yield
   * - multivariate normal integral
     - yield, its error estimate and block count
   * - compared: equations 11 and 12, independent stages
     - mean, sigma
   * - compared: LRR bound on the mean
     - bound and c

``paceline bound STAGES.toml --yield P_D`` prints, for every stage and for
the pipeline, the necessary limit and both allowed limits, and says which
allowed limit applies: the one for independent stages when every
correlation off the diagonal is 0, else the one for any correlation.

9.8 Tests
---------

tests/yield_model.rs compares each figure with a hand calculation or a
second computation made differently. The comparisons are given below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Compared with
     - Tolerance
   * - Clark mean and sigma of N(105, 6^2) and N(100, 4^2) at rho 0.5625,
       in both orders
     - hand values 105.416577 and 5.529057 ps (a = 5, alpha = 1); the
       exchange of Phi(alpha) and Phi(-alpha) gives 102.003 ps
     - 1e-9 ps
   * - Clark, two independent stages
     - integrals of equations 11 and 12
     - 1e-7 ps
   * - Clark, four unequal independent stages in both orders
     - integrals of equations 11 and 12
     - 2 % of sigma on the mean, 5 % on sigma
   * - Clark, four stages with unequal correlations
     - mean and sigma integrated from the multivariate normal integral
     - 5 % of sigma on the mean, 8 % on sigma
   * - Clark Gaussian yield, the same stages, at the mean and 1 and 2 sigma
       above it
     - multivariate normal integral
     - 3 points
   * - correlation update against every remaining stage
     - hand calculation of a four-stage fold
     - 1e-12
   * - rho of 1.0000000000000002, equal sigmas
     - the stage of greatest mean, and Phi(min_i (T - mu_i) / sigma_i)
     - exact, 1e-15
   * - rho of 1.0000000000000002, sigmas 4 and 2 ps
     - moments of max(100 + 4 Z, 104 + 2 Z) by quadrature
     - 1e-6 ps
   * - integral at rho of 1.0000000000000002
     - Phi(min_i (T - mu_i) / sigma_i)
     - 2e-4
   * - integral of independent stages
     - IDD product
     - 2e-4
   * - stages at each allowed limit, independent and correlated
     - IDD product and integral
     - at least P_D
   * - stages at the necessary limit
     - IDD product (0.95^4) and integral
     - below P_D
   * - LRR bound of two N(100, 2^2)
     - hand value 100 + 4 phi(0) = 101.595769 ps
     - 1e-9 ps
   * - Phi^-1 at nine points from 1e-300 to 0.999999
     - quantiles to 20 digits
     - 1e-13 relative

A fixed-seed sampling of the same Gaussian model is the second computation
of the yield figures. 200,000 samples are drawn by Box-Muller from ChaCha8
(rand_chacha), correlated through the Cholesky factor of the matrix. The
allowance is four standard errors: sigma/sqrt(N) on a mean,
sigma/sqrt(2N) on a sigma and sqrt(p(1 - p)/N) on a yield. Clark's mean and
sigma also get the allowance of the Gaussian approximation given above, and
the integral 1e-4 for its own error.

10. Stages
==========

A stage delay is clock-to-Q plus logic plus the capturing register's setup
(plan section 7.1), for one data edge at the capturing D. OpenSTA gives it
from the written Liberty and a whole-path ngspice deck gives it from the
kit's transistors. The timed-path gate compares the two, edge by edge
(src/stages).

10.1 Pipelines
--------------

tests/cases/pipelines/LIBRARY/ holds scan_nand (5 sdfxtp_1, nand2_1 chains
of depth 6, 8, 5 and 7) and scan_aoi (5 sdfrtp_2 with RESET_B tied high,
chains of a21oi_1 and nand2_1 alternating from an a21oi_1, of depth 5, 7, 6
and 4) as structural Verilog for hd and hdll, written by generate.py there.
Side inputs are tied at the non-controlling value, so every gate inverts,
and the scan pins are tied low. src/pipeline.rs reads this subset of
Verilog and finds the stages by walking back from each register's D through
gates with one input on a wire to the launching register's Q. An unknown
cell, a gate with two inputs on wires, an undeclared or undriven net and a
missing endmodule fail (tests/pipeline.rs).

10.2 OpenSTA
------------

sta/stage_delays.tcl reads the library of one library and corner, links the
pipeline, reads its SDC (one ideal clock of 4 ns), sets no wire load (a
load of 0 on every net), and sets the clock transition to the decks' clock
slew of 0.1 ns in library units. It then runs report_checks -path_delay max
-format json once with -rise_to and once with -fall_to each capturing D.
OpenSTA takes -to before -rise_to and -fall_to, so a command that gives both
reports the worse edge twice; the script gives -rise_to or -fall_to alone,
and tests/sta_stages.rs checks each JSON edge against the text report's.
The JSON gives seconds to four significant digits, so an arrival is known to
0.1 ps. The stage delay is the arrival plus the setup (the report's margin);
the required time must equal the clock edge less the setup. Any Warning or
Error line, an unparsed line, a missing, repeated or non-finite figure, and
a start or end point that is not the stage's fail the step. OpenSTA links a
missing cell as a black box with a warning and exits 0, so the warning check
is what catches it; before OpenSTA runs, every table and pin capacitance
that the stages read is looked up in the library and each one missing is
named (tests/timed_paths.rs).

A hand calculation checks one stage: stage 2 of hd scan_nand on the
committed sample at a 0.1 ns clock transition, from the clock-to-Q table at
the first NAND's pin capacitance, each NAND's tables at its input slew and
the next pin's capacitance, and the setup table at the data slew and the
clock transition. It gave 530.556 ps rising and 567.213 ps falling against
OpenSTA's 530.58 and 567.2 ps (tests/sta_stages.rs, within 1 ps).

10.3 Whole-path decks
---------------------

One deck a pipeline and corner holds the pipeline's transistors from the
kit netlists (src/stages/paths.rs, templates/path_*.sp). Every register has
its own ideal clock with the same ramps, made from the 0.1 ns slew index
as every other input ramp is.

- Preset. One clock pulse on every register loads its preset through SCD
  with SCE high. SCE and SCD then fall to 0 V at 1.25 ns and stay there.
  This is the one place where the deck departs from the netlist's ties.
- Launch. Every register's clock rises at the same time, 0.53 ns after the
  scan pins fall (the gap that the constraint decks leave after their
  preset). The presets are chosen so that every register toggles there.
  r0's preset is 0 in one run and 1 in the other, so the two runs launch a
  rising and a falling wave into every stage.
- Capture. Each stage's capturing register gets its next rising edge a
  period P after the launch, with a 50 % clock of that period. So every
  stage is bracketed in the same transients, each on its own period.
- Criterion. The flip-flop criterion of plan section 4.4 judges each
  capture against that register's relaxed clock-to-Q for the same edge,
  measured in place with every period at the estimate plus 2 ns.
- Search. Each stage starts from OpenSTA's figure plus and minus 32 ps, with
  2 end checks and 7 halvings to 0.5 ps, and widens by 4 at most 3 times.
  A stage that has converged keeps its passing period while the others go
  on. Rust replays every stage's trials with src/measure/bisect.rs, and a
  trial that the deck judged otherwise, a missing figure or a transient that
  stopped short fails the stage. No failed stage gets a value.
- Second wave. A passing capture of stage k launches a second wave into
  stage k + 1, which reaches its D about P_k less the setup after that
  stage's capture edge. Every trial measures when it arrived, and the
  replay fails a stage where it came sooner than the capture edge plus the
  relaxed clock-to-Q. The least margin seen on hd scan_nand was 182 ps.
- Shortest period. A 50 % clock with whole ramps cannot be shorter than
  twice the ramp plus 10 ps, 0.343 ns at this slew, and a bracket below it
  fails the stage with that reason.

A launch 2 ns after the scan pins fall instead gave every stage of hd
scan_nand at tt_025C_1v80 the same delay except stage 1 rise, 0.5 ps (one
step) lower, and cost 34 % more CPU time (169 against 126 CPU s, runs made
while the whole-path decks were built).

Plan section 8 gives the Monte Carlo samples one transient for both edges.
The nominal deck here uses two runs, one per wave; the Monte Carlo decks are
not built yet.

The second simulation is a sweep of the capture period in 1 ps steps at a
1 ps transient step, written apart from the product (tests/whole_paths.rs).
It runs on scan_nand_stage2.v, stage 2 of scan_nand alone with r2 driving
the first gate of stage 3, which costs a third of the whole pipeline a
transient. Its boundary equalled the product's figure for both edges:
538.1 ps rising and 570.2 ps falling, with relaxed clock-to-Q of 208.7 and
186.5 ps.

10.4 Timed-path gate
--------------------

Every stage and edge of OpenSTA must lie within 10 % of ngspice's, the
error taken as (OpenSTA - ngspice) / ngspice (plan section 9.2). The gate
prints every row and the worst, fails on a miss, and never stands on
signoff/pending. A pipeline whose cells or arcs are left out of the library
at a corner cannot be timed, and its step fails with the missing arcs named.
The CI flow times hd scan_nand at tt_025C_1v80 after the hd sample is
written. `paceline --full flow` times scan_nand and scan_aoi on hd and hdll
at every corner and exits non-zero at the end if any of them missed or
failed. `paceline stages PIPELINE` runs one pipeline on the chosen samples
and writes build/stages/LIBRARY/CORNER/PIPELINE.json, and `paceline yield
--means` takes each stage's larger ngspice edge from it as the stage's
nominal mean (plan section 7.7).

The run of `paceline --library sky130_fd_sc_hd --corner tt_025C_1v80
stages scan_nand` on the committed sample, with the tree of 6df07cc, gave
the rows below, in 20 transients and 1.56 CPU minutes.

.. list-table::
   :header-rows: 1

   * - Stage
     - Edge
     - OpenSTA, ps
     - ngspice, ps
     - Error
   * - 1
     - rise
     - 461.28
     - 467.28
     - -1.28 %
   * - 1
     - fall
     - 497.90
     - 498.90
     - -0.20 %
   * - 2
     - rise
     - 530.58
     - 538.08
     - -1.39 %
   * - 2
     - fall
     - 567.20
     - 569.70
     - -0.44 %
   * - 3
     - rise
     - 405.58
     - 410.58
     - -1.22 %
   * - 3
     - fall
     - 484.30
     - 485.80
     - -0.31 %
   * - 4
     - rise
     - 474.88
     - 480.88
     - -1.25 %
   * - 4
     - fall
     - 553.60
     - 557.10
     - -0.63 %

OpenSTA is faster than ngspice on every row, by 1.0 to 7.5 ps. The rising
rows, whose setup is the smaller (48.7 against 108.0 ps), lie about 1.3 %
low.
