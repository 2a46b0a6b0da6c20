==========================
paceline library datasheet
==========================

1. Libraries
============

paceline writes Liberty libraries of sky130 standard cells from its own
ngspice runs. The libraries hold the sequential and clock-gating cells of the
sky130A kit's hd and hdll libraries and a few logic cells, characterised with
the kit's combined device models at the tt process and 1.80 V. Only the cell
netlists, the cell sizes and the library header (units and thresholds) are
read from the kit, and every table and arc value comes from paceline's own
runs. Corners are named as the kit names them, for example tt_025C_1v80.

The cells are listed below. An hdll twin has the hd name with the library
prefix changed.

.. list-table::
   :header-rows: 1

   * - Cell (sky130_fd_sc_hd\_\_)
     - Kind
     - hdll twin
   * - sdfxtp_1
     - scan flip-flop
     - yes
   * - sdfrtp_2
     - scan flip-flop with clear
     - yes
   * - dlxtp_1
     - latch
     - no
   * - sdlclkp_4
     - integrated clock gate
     - yes
   * - nand2_1, a21oi_1, inv_1
     - logic
     - yes

2. Temperature
==============

The kit carries no document that states the temperature range of its device
models. This section states what paceline checked about temperature and no
more. Nothing in it states the validity range of the kit's models, and a
temperature inside the checked range is not thereby one at which the models
are known to be accurate.

Every figure of this section comes from one run: ``paceline temperature`` on
commit 643a2c4 with a clean tree, which wrote the report Temperature sweep.
That run used 2 ngspice decks, 2 model loads, 78 transients and 29.4 CPU s.

The checks are summarised below.

.. list-table::
   :header-rows: 1

   * - Check
     - Scope
     - Result
   * - Model-card temperature terms
     - the .model cards of the three device models that hd inv_1 and
       sdfxtp_1 use, from the files that the tt section of the combined
       models includes
     - read and listed (section 2.1)
   * - Delay over temperature
     - hd inv_1 A to Y (both edges) and sdfxtp_1 CLK to Q (rise), -40 C to
       150 C in 5 C steps
     - monotonic and smooth within the limit in all three sequences
       (section 2.2)
   * - Model warnings at 125 C
     - the ngspice logs of both sweeps
     - none found (section 2.3)

2.1 Model-card terms
--------------------

The cards were read from the kit's model files, one .model card a bin, and
the BSIM4 temperature parameters that each card carries were listed. Every
bin of all three devices carries tnom, tempmod, ute, kt1, kt1l, kt2, ua1,
ub1, uc1, at, prt, tvoff, tvfbsdoff, tku0, xtis, tpb, tpbsw, tpbswg, tcj,
tcjsw and tcjswg. In every bin tnom is 30 C and tempmod is 0, and kt1l, prt,
tvoff, tvfbsdoff and tku0 are 0. No card carries ud1, ucste, tnfactor, teta0,
xtid or the tnjts and xts terms.

The devices and two of their terms are given below, over the bins that hold
the transistors of the two cells. The Temperature sweep report, section 4,
gives every term over every bin.

.. list-table::
   :header-rows: 1

   * - Device (sky130_fd_pr\_\_)
     - Bins
     - Bins of the cells
     - kt1
     - ute
   * - nfet_01v8
     - 48
     - 2
     - -0.74351 to -0.36152
     - -1.3065 to -0.74802
   * - pfet_01v8_hvt
     - 48
     - 3
     - -0.78632 to 0.70539
     - -3.0204 to 10.792
   * - special_nfet_01v8
     - 2
     - 1
     - -0.13687
     - -0.94183

The values are the base values of each bin. Most bins of nfet_01v8 and
pfet_01v8_hvt also carry length, width and area forms of kt1, kt2, ute, ua1,
ub1, uc1 and at, and both bins of special_nfet_01v8 carry those of kt1, ute
and at. These forms add to the base value at a device's size, so the ranges
above are not the effective coefficients of the cells' transistors. No term was compared with a reference
value or with a measurement.

2.2 Delay over temperature
--------------------------

Each cell was swept in one ngspice session of the tt models at 1.80 V, one
transient a temperature, set with ``option temp`` in the control block. The
measured input edges are 0.1 ns ramps (20 to 80 %), the output drives 5 fF,
the transient step is 1 ps, and the delays are taken between the 50 % points
of the hd tt_025C_1v80 header. The flip-flop is loaded with Q low by a preset
clock pulse, and D is high long before the measured clock edge. A probe
resistor with a temperature coefficient in each deck read back every
temperature, and ngspice reported every analysis at its temperature.

A sequence passes when its delay moves the same way at every step and every
second difference d(T+5) - 2 d(T) + d(T-5) lies within 0.5 times the size of
the mean first difference, (d(150) - d(-40)) / 38. A step in the delay shows
as two second differences of its size and a kink as one of its change in
slope, so either is caught once it reaches half a mean step, while a smooth
curve such as a power of the absolute temperature stays near 1 % of a step.
The rising outputs of both cells get faster as the temperature rises, so the
rule takes the sense of the whole sweep, and a delay that turns back at any
step fails.

The results are given below, with delays in ps.

.. list-table::
   :header-rows: 1

   * - Sequence
     - -40 C
     - 25 C
     - 125 C
     - 150 C
     - Sense
     - Worst second difference
     - Limit
     - Verdict
   * - inv_1 A to Y, cell_fall
     - 52.716
     - 54.091
     - 56.234
     - 56.811
     - rises
     - -0.0017 at -20 C
     - 0.0539
     - pass
   * - inv_1 A to Y, cell_rise
     - 101.503
     - 92.866
     - 82.295
     - 79.915
     - falls
     - -0.0119 at 115 C
     - 0.2841
     - pass
   * - sdfxtp_1 CLK to Q, cell_rise
     - 240.588
     - 234.492
     - 227.711
     - 226.659
     - falls
     - 0.1003 at -20 C
     - 0.1833
     - pass

The worst second difference of sdfxtp_1 is 0.55 of its limit. The other two
sequences stay below 0.05 of theirs.

2.3 Model warnings at 125 C
---------------------------

A log line that holds any of the words "warning", "fatal", "clamped", "reset
to", "is set to" or "checking parameters", in any case, is taken as a model
warning, and so is a check file such as bsim4v5.out written beside the deck.
These are the forms in which ngspice and its BSIM4 models report a parameter
out of range or a value that they changed. The BSIM4 checks print on standard
error, which reaches the log unbuffered ahead of the deck's own lines, so the
whole log of each sweep is checked. Both sweeps hold 125 C, and neither log
holds a model warning. Each deck also checked that ng_nomodcheck was not set,
so the BSIM4 parameter checks ran.

2.4 Not checked
---------------

The checks above cover the tt models at 1.80 V, the three device models of hd
inv_1 and sdfxtp_1, one input slew and one load, and -40 C to 150 C. No hdll
cell, other process section, supply or cell was swept, and no delay was
compared with a measurement or with a table of another source. An absent
warning shows only that ngspice's own checks found nothing to report, and
says nothing about how well the models fit silicon at any temperature.
