=========================
paceline measurement method
=========================

1. Sessions
===========

Every deck is one ngspice batch session. It loads
``$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`` once at the
corner's process section, includes the cell's subcircuit from the kit's hd
SPICE netlist, and loops over its points in a ``.control`` block with
``alter`` on sources and the load. It never uses ``reset``. ngspice runs on one
thread, in the folder of its worker (build/runs/wN), with as many workers as
cores. Decks are rendered from the templates below.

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
   * - templates/constraint_relaxed.sp
     - the relaxed clock-to-output run shared by a row of clock slews
   * - templates/capacitance_point.sp
     - charge drawn by one input pin over a rising and a falling edge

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

2. Thresholds and inputs
========================

Units, thresholds and slew_derate_from_library come from the header of the
kit's Liberty file for the library and corner, and the same values are
written into paceline's header. Inputs are straight ramps. A table index s is
a 20 to 80 % time of s times the derate, so the full ramp lasts s times the
derate divided by 0.6. A measured 20 to 80 % output time is written divided
by the derate. Delay runs from the input's 50 % point, which lies at a known
time on the ramp, to the output's 50 % crossing.

3. Delay and slew
=================

A combinational arc holds the side inputs at the state in cells/CELL.toml,
which for nand2_1 is the only sensitising one. The input rises and falls once
in one transient and both output edges are measured. A clock-to-output arc
presets the flip-flop with a short clock pulse, sets the data up long before
the measured clock edge, and measures one rising and one falling output edge.
Each output must reach within 5 % of its rail before the next edge, and the
quiet time after an edge grows with the load (1 ns plus 20 ns per pF).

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
offset, with the data edge moving and the clock edge fixed at 4 ns. A trial
passes when the output has crossed its 50 % level by the clock edge plus 1.10
times the relaxed clock-to-output, and lies within 10 % of the new rail at the
end of the transient. The relaxed run has the data settled 2 ns before the
clock and is shared by every point of a row of clock slews.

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

The first point of a row brackets 2 ns (setup from -0.5 to 1.5 ns, hold from
-1 to 1 ns) with 13 halvings. Every later point starts from its neighbour's
result plus and minus 64 ps with 9 halvings. Both ends are checked first. A
bracket that does not bracket is widened four times about its centre, at most
three times, and each widening adds two halvings to keep the resolution. The
result is the passing end of the final bracket. paceline replays every point's
logged trials through the same search (src/measure/bisect.rs) and rejects a
log that differs from it.

tests/setup_sweep.rs compares one setup and one hold value (D rising, clock
slew 0.1 ns, data slew 0.2 ns) with a sweep of the data offset in 1 ps steps,
run at a 1 ps transient step, that measures clock-to-output by trig and targ.
They must agree within 1.5 ps, and the fall value at the same point lies over
40 ps away, so an exchanged rise and fall is caught.

The side state of each constraint is its when condition. paceline checks
from the ff group's next_state that the side state lets the pin reach the
storage node and that the output switches.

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
table is left out of the written Liberty and listed in
build/lib/CORNER/paceline_hd__CORNER.omitted. No default value ever stands in
for a run.
