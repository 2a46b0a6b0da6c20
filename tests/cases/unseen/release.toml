# Points of the unseen-point gate for the arcs that only the release run
# measures, in ns and pF, placed as in the CI list.

# The SCE arcs of the CI cells, which the CI sample leaves to the
# release run.

# sky130_fd_sc_hd__sdfxtp_1 SCE setup when D&!SCD
[[point]]
cell = "sky130_fd_sc_hd__sdfxtp_1"
pin = "SCE"
related_pin = "CLK"
timing_type = "setup_rising"
when = "D&!SCD"
clock_slew = 0.1856
input_slew = 0.2822

[[point]]
cell = "sky130_fd_sc_hd__sdfxtp_1"
pin = "SCE"
related_pin = "CLK"
timing_type = "setup_rising"
when = "D&!SCD"
clock_slew = 1.2177
input_slew = 0.9888

# sky130_fd_sc_hd__sdfxtp_1 SCE hold when D&!SCD
[[point]]
cell = "sky130_fd_sc_hd__sdfxtp_1"
pin = "SCE"
related_pin = "CLK"
timing_type = "hold_rising"
when = "D&!SCD"
clock_slew = 0.2822
input_slew = 0.1856

[[point]]
cell = "sky130_fd_sc_hd__sdfxtp_1"
pin = "SCE"
related_pin = "CLK"
timing_type = "hold_rising"
when = "D&!SCD"
clock_slew = 0.9882
input_slew = 0.6513

# sky130_fd_sc_hd__sdfxtp_1 SCE setup when !D&SCD
[[point]]
cell = "sky130_fd_sc_hd__sdfxtp_1"
pin = "SCE"
related_pin = "CLK"
timing_type = "setup_rising"
when = "!D&SCD"
clock_slew = 0.1856
input_slew = 0.2822

[[point]]
cell = "sky130_fd_sc_hd__sdfxtp_1"
pin = "SCE"
related_pin = "CLK"
timing_type = "setup_rising"
when = "!D&SCD"
clock_slew = 1.2177
input_slew = 0.9888

# sky130_fd_sc_hd__sdfxtp_1 SCE hold when !D&SCD
[[point]]
cell = "sky130_fd_sc_hd__sdfxtp_1"
pin = "SCE"
related_pin = "CLK"
timing_type = "hold_rising"
when = "!D&SCD"
clock_slew = 0.2822
input_slew = 0.1856

[[point]]
cell = "sky130_fd_sc_hd__sdfxtp_1"
pin = "SCE"
related_pin = "CLK"
timing_type = "hold_rising"
when = "!D&SCD"
clock_slew = 0.9882
input_slew = 0.6513

# sky130_fd_sc_hd__sdlclkp_4 SCE setup
[[point]]
cell = "sky130_fd_sc_hd__sdlclkp_4"
pin = "SCE"
related_pin = "CLK"
timing_type = "setup_rising"
clock_slew = 0.1856
input_slew = 0.2822

[[point]]
cell = "sky130_fd_sc_hd__sdlclkp_4"
pin = "SCE"
related_pin = "CLK"
timing_type = "setup_rising"
clock_slew = 1.2177
input_slew = 0.9888

# sky130_fd_sc_hd__sdlclkp_4 SCE hold
[[point]]
cell = "sky130_fd_sc_hd__sdlclkp_4"
pin = "SCE"
related_pin = "CLK"
timing_type = "hold_rising"
clock_slew = 0.2822
input_slew = 0.1856

[[point]]
cell = "sky130_fd_sc_hd__sdlclkp_4"
pin = "SCE"
related_pin = "CLK"
timing_type = "hold_rising"
clock_slew = 0.9882
input_slew = 0.6513

# sky130_fd_sc_hd__sdfrtp_2 CLK to Q
[[point]]
cell = "sky130_fd_sc_hd__sdfrtp_2"
pin = "Q"
related_pin = "CLK"
timing_type = "rising_edge"
clock_slew = 0.2356
load = 0.04054

[[point]]
cell = "sky130_fd_sc_hd__sdfrtp_2"
pin = "Q"
related_pin = "CLK"
timing_type = "rising_edge"
clock_slew = 0.14563
load = 0.004758

[[point]]
cell = "sky130_fd_sc_hd__sdfrtp_2"
pin = "Q"
related_pin = "CLK"
timing_type = "rising_edge"
clock_slew = 1.247
load = 0.19096

[[point]]
cell = "sky130_fd_sc_hd__sdfrtp_2"
pin = "Q"
related_pin = "CLK"
timing_type = "rising_edge"
clock_slew = 0.9862
load = 0.25644

# sky130_fd_sc_hd__sdfrtp_2 D setup when !SCE
[[point]]
cell = "sky130_fd_sc_hd__sdfrtp_2"
pin = "D"
related_pin = "CLK"
timing_type = "setup_rising"
when = "!SCE"
clock_slew = 0.1856
input_slew = 0.2822

[[point]]
cell = "sky130_fd_sc_hd__sdfrtp_2"
pin = "D"
related_pin = "CLK"
timing_type = "setup_rising"
when = "!SCE"
clock_slew = 1.2177
input_slew = 0.9888

# sky130_fd_sc_hd__sdfrtp_2 D hold when !SCE
[[point]]
cell = "sky130_fd_sc_hd__sdfrtp_2"
pin = "D"
related_pin = "CLK"
timing_type = "hold_rising"
when = "!SCE"
clock_slew = 0.2822
input_slew = 0.1856

[[point]]
cell = "sky130_fd_sc_hd__sdfrtp_2"
pin = "D"
related_pin = "CLK"
timing_type = "hold_rising"
when = "!SCE"
clock_slew = 0.9882
input_slew = 0.6513

# sky130_fd_sc_hd__sdfrtp_2 SCD setup when SCE
[[point]]
cell = "sky130_fd_sc_hd__sdfrtp_2"
pin = "SCD"
related_pin = "CLK"
timing_type = "setup_rising"
when = "SCE"
clock_slew = 0.1856
input_slew = 0.2822

[[point]]
cell = "sky130_fd_sc_hd__sdfrtp_2"
pin = "SCD"
related_pin = "CLK"
timing_type = "setup_rising"
when = "SCE"
clock_slew = 1.2177
input_slew = 0.9888

# sky130_fd_sc_hd__sdfrtp_2 SCD hold when SCE
[[point]]
cell = "sky130_fd_sc_hd__sdfrtp_2"
pin = "SCD"
related_pin = "CLK"
timing_type = "hold_rising"
when = "SCE"
clock_slew = 0.2822
input_slew = 0.1856

[[point]]
cell = "sky130_fd_sc_hd__sdfrtp_2"
pin = "SCD"
related_pin = "CLK"
timing_type = "hold_rising"
when = "SCE"
clock_slew = 0.9882
input_slew = 0.6513

# sky130_fd_sc_hd__sdfrtp_2 SCE setup when D&!SCD
[[point]]
cell = "sky130_fd_sc_hd__sdfrtp_2"
pin = "SCE"
related_pin = "CLK"
timing_type = "setup_rising"
when = "D&!SCD"
clock_slew = 0.1856
input_slew = 0.2822

[[point]]
cell = "sky130_fd_sc_hd__sdfrtp_2"
pin = "SCE"
related_pin = "CLK"
timing_type = "setup_rising"
when = "D&!SCD"
clock_slew = 1.2177
input_slew = 0.9888

# sky130_fd_sc_hd__sdfrtp_2 SCE hold when D&!SCD
[[point]]
cell = "sky130_fd_sc_hd__sdfrtp_2"
pin = "SCE"
related_pin = "CLK"
timing_type = "hold_rising"
when = "D&!SCD"
clock_slew = 0.2822
input_slew = 0.1856

[[point]]
cell = "sky130_fd_sc_hd__sdfrtp_2"
pin = "SCE"
related_pin = "CLK"
timing_type = "hold_rising"
when = "D&!SCD"
clock_slew = 0.9882
input_slew = 0.6513

# sky130_fd_sc_hd__sdfrtp_2 SCE setup when !D&SCD
[[point]]
cell = "sky130_fd_sc_hd__sdfrtp_2"
pin = "SCE"
related_pin = "CLK"
timing_type = "setup_rising"
when = "!D&SCD"
clock_slew = 0.1856
input_slew = 0.2822

[[point]]
cell = "sky130_fd_sc_hd__sdfrtp_2"
pin = "SCE"
related_pin = "CLK"
timing_type = "setup_rising"
when = "!D&SCD"
clock_slew = 1.2177
input_slew = 0.9888

# sky130_fd_sc_hd__sdfrtp_2 SCE hold when !D&SCD
[[point]]
cell = "sky130_fd_sc_hd__sdfrtp_2"
pin = "SCE"
related_pin = "CLK"
timing_type = "hold_rising"
when = "!D&SCD"
clock_slew = 0.2822
input_slew = 0.1856

[[point]]
cell = "sky130_fd_sc_hd__sdfrtp_2"
pin = "SCE"
related_pin = "CLK"
timing_type = "hold_rising"
when = "!D&SCD"
clock_slew = 0.9882
input_slew = 0.6513

# sky130_fd_sc_hd__sdfrtp_2 RESET_B recovery
[[point]]
cell = "sky130_fd_sc_hd__sdfrtp_2"
pin = "RESET_B"
related_pin = "CLK"
timing_type = "recovery_rising"
clock_slew = 0.1856
input_slew = 0.2822

[[point]]
cell = "sky130_fd_sc_hd__sdfrtp_2"
pin = "RESET_B"
related_pin = "CLK"
timing_type = "recovery_rising"
clock_slew = 1.2177
input_slew = 0.9888

# sky130_fd_sc_hd__sdfrtp_2 RESET_B removal
[[point]]
cell = "sky130_fd_sc_hd__sdfrtp_2"
pin = "RESET_B"
related_pin = "CLK"
timing_type = "removal_rising"
clock_slew = 0.2822
input_slew = 0.1856

[[point]]
cell = "sky130_fd_sc_hd__sdfrtp_2"
pin = "RESET_B"
related_pin = "CLK"
timing_type = "removal_rising"
clock_slew = 0.9882
input_slew = 0.6513

# The hdll twins take the points of their hd cells. Their grids start from
# the same indices, and placement is checked against the grid each writes.

# sky130_fd_sc_hdll__sdfxtp_1 CLK to Q
[[point]]
cell = "sky130_fd_sc_hdll__sdfxtp_1"
pin = "Q"
related_pin = "CLK"
timing_type = "rising_edge"
clock_slew = 0.2356
load = 0.01100

[[point]]
cell = "sky130_fd_sc_hdll__sdfxtp_1"
pin = "Q"
related_pin = "CLK"
timing_type = "rising_edge"
clock_slew = 0.14563
load = 0.003696

[[point]]
cell = "sky130_fd_sc_hdll__sdfxtp_1"
pin = "Q"
related_pin = "CLK"
timing_type = "rising_edge"
clock_slew = 1.2470
load = 0.09982

[[point]]
cell = "sky130_fd_sc_hdll__sdfxtp_1"
pin = "Q"
related_pin = "CLK"
timing_type = "rising_edge"
clock_slew = 0.9862
load = 0.13036

# sky130_fd_sc_hdll__sdfxtp_1 D setup when !SCE
[[point]]
cell = "sky130_fd_sc_hdll__sdfxtp_1"
pin = "D"
related_pin = "CLK"
timing_type = "setup_rising"
when = "!SCE"
clock_slew = 0.1856
input_slew = 0.2822

[[point]]
cell = "sky130_fd_sc_hdll__sdfxtp_1"
pin = "D"
related_pin = "CLK"
timing_type = "setup_rising"
when = "!SCE"
clock_slew = 1.2177
input_slew = 0.9888

# sky130_fd_sc_hdll__sdfxtp_1 D hold when !SCE
[[point]]
cell = "sky130_fd_sc_hdll__sdfxtp_1"
pin = "D"
related_pin = "CLK"
timing_type = "hold_rising"
when = "!SCE"
clock_slew = 0.2822
input_slew = 0.1856

[[point]]
cell = "sky130_fd_sc_hdll__sdfxtp_1"
pin = "D"
related_pin = "CLK"
timing_type = "hold_rising"
when = "!SCE"
clock_slew = 0.9882
input_slew = 0.6513

# sky130_fd_sc_hdll__sdfxtp_1 SCD setup when SCE
[[point]]
cell = "sky130_fd_sc_hdll__sdfxtp_1"
pin = "SCD"
related_pin = "CLK"
timing_type = "setup_rising"
when = "SCE"
clock_slew = 0.1856
input_slew = 0.2822

[[point]]
cell = "sky130_fd_sc_hdll__sdfxtp_1"
pin = "SCD"
related_pin = "CLK"
timing_type = "setup_rising"
when = "SCE"
clock_slew = 1.2177
input_slew = 0.9888

# sky130_fd_sc_hdll__sdfxtp_1 SCD hold when SCE
[[point]]
cell = "sky130_fd_sc_hdll__sdfxtp_1"
pin = "SCD"
related_pin = "CLK"
timing_type = "hold_rising"
when = "SCE"
clock_slew = 0.2822
input_slew = 0.1856

[[point]]
cell = "sky130_fd_sc_hdll__sdfxtp_1"
pin = "SCD"
related_pin = "CLK"
timing_type = "hold_rising"
when = "SCE"
clock_slew = 0.9882
input_slew = 0.6513

# sky130_fd_sc_hdll__sdfxtp_1 SCE setup when D&!SCD
[[point]]
cell = "sky130_fd_sc_hdll__sdfxtp_1"
pin = "SCE"
related_pin = "CLK"
timing_type = "setup_rising"
when = "D&!SCD"
clock_slew = 0.1856
input_slew = 0.2822

[[point]]
cell = "sky130_fd_sc_hdll__sdfxtp_1"
pin = "SCE"
related_pin = "CLK"
timing_type = "setup_rising"
when = "D&!SCD"
clock_slew = 1.2177
input_slew = 0.9888

# sky130_fd_sc_hdll__sdfxtp_1 SCE hold when D&!SCD
[[point]]
cell = "sky130_fd_sc_hdll__sdfxtp_1"
pin = "SCE"
related_pin = "CLK"
timing_type = "hold_rising"
when = "D&!SCD"
clock_slew = 0.2822
input_slew = 0.1856

[[point]]
cell = "sky130_fd_sc_hdll__sdfxtp_1"
pin = "SCE"
related_pin = "CLK"
timing_type = "hold_rising"
when = "D&!SCD"
clock_slew = 0.9882
input_slew = 0.6513

# sky130_fd_sc_hdll__sdfxtp_1 SCE setup when !D&SCD
[[point]]
cell = "sky130_fd_sc_hdll__sdfxtp_1"
pin = "SCE"
related_pin = "CLK"
timing_type = "setup_rising"
when = "!D&SCD"
clock_slew = 0.1856
input_slew = 0.2822

[[point]]
cell = "sky130_fd_sc_hdll__sdfxtp_1"
pin = "SCE"
related_pin = "CLK"
timing_type = "setup_rising"
when = "!D&SCD"
clock_slew = 1.2177
input_slew = 0.9888

# sky130_fd_sc_hdll__sdfxtp_1 SCE hold when !D&SCD
[[point]]
cell = "sky130_fd_sc_hdll__sdfxtp_1"
pin = "SCE"
related_pin = "CLK"
timing_type = "hold_rising"
when = "!D&SCD"
clock_slew = 0.2822
input_slew = 0.1856

[[point]]
cell = "sky130_fd_sc_hdll__sdfxtp_1"
pin = "SCE"
related_pin = "CLK"
timing_type = "hold_rising"
when = "!D&SCD"
clock_slew = 0.9882
input_slew = 0.6513

# sky130_fd_sc_hdll__sdfrtp_2 CLK to Q
[[point]]
cell = "sky130_fd_sc_hdll__sdfrtp_2"
pin = "Q"
related_pin = "CLK"
timing_type = "rising_edge"
clock_slew = 0.2356
load = 0.04054

[[point]]
cell = "sky130_fd_sc_hdll__sdfrtp_2"
pin = "Q"
related_pin = "CLK"
timing_type = "rising_edge"
clock_slew = 0.14563
load = 0.004758

[[point]]
cell = "sky130_fd_sc_hdll__sdfrtp_2"
pin = "Q"
related_pin = "CLK"
timing_type = "rising_edge"
clock_slew = 1.247
load = 0.19096

[[point]]
cell = "sky130_fd_sc_hdll__sdfrtp_2"
pin = "Q"
related_pin = "CLK"
timing_type = "rising_edge"
clock_slew = 0.9862
load = 0.25644

# sky130_fd_sc_hdll__sdfrtp_2 D setup when !SCE
[[point]]
cell = "sky130_fd_sc_hdll__sdfrtp_2"
pin = "D"
related_pin = "CLK"
timing_type = "setup_rising"
when = "!SCE"
clock_slew = 0.1856
input_slew = 0.2822

[[point]]
cell = "sky130_fd_sc_hdll__sdfrtp_2"
pin = "D"
related_pin = "CLK"
timing_type = "setup_rising"
when = "!SCE"
clock_slew = 1.2177
input_slew = 0.9888

# sky130_fd_sc_hdll__sdfrtp_2 D hold when !SCE
[[point]]
cell = "sky130_fd_sc_hdll__sdfrtp_2"
pin = "D"
related_pin = "CLK"
timing_type = "hold_rising"
when = "!SCE"
clock_slew = 0.2822
input_slew = 0.1856

[[point]]
cell = "sky130_fd_sc_hdll__sdfrtp_2"
pin = "D"
related_pin = "CLK"
timing_type = "hold_rising"
when = "!SCE"
clock_slew = 0.9882
input_slew = 0.6513

# sky130_fd_sc_hdll__sdfrtp_2 SCD setup when SCE
[[point]]
cell = "sky130_fd_sc_hdll__sdfrtp_2"
pin = "SCD"
related_pin = "CLK"
timing_type = "setup_rising"
when = "SCE"
clock_slew = 0.1856
input_slew = 0.2822

[[point]]
cell = "sky130_fd_sc_hdll__sdfrtp_2"
pin = "SCD"
related_pin = "CLK"
timing_type = "setup_rising"
when = "SCE"
clock_slew = 1.2177
input_slew = 0.9888

# sky130_fd_sc_hdll__sdfrtp_2 SCD hold when SCE
[[point]]
cell = "sky130_fd_sc_hdll__sdfrtp_2"
pin = "SCD"
related_pin = "CLK"
timing_type = "hold_rising"
when = "SCE"
clock_slew = 0.2822
input_slew = 0.1856

[[point]]
cell = "sky130_fd_sc_hdll__sdfrtp_2"
pin = "SCD"
related_pin = "CLK"
timing_type = "hold_rising"
when = "SCE"
clock_slew = 0.9882
input_slew = 0.6513

# sky130_fd_sc_hdll__sdfrtp_2 SCE setup when D&!SCD
[[point]]
cell = "sky130_fd_sc_hdll__sdfrtp_2"
pin = "SCE"
related_pin = "CLK"
timing_type = "setup_rising"
when = "D&!SCD"
clock_slew = 0.1856
input_slew = 0.2822

[[point]]
cell = "sky130_fd_sc_hdll__sdfrtp_2"
pin = "SCE"
related_pin = "CLK"
timing_type = "setup_rising"
when = "D&!SCD"
clock_slew = 1.2177
input_slew = 0.9888

# sky130_fd_sc_hdll__sdfrtp_2 SCE hold when D&!SCD
[[point]]
cell = "sky130_fd_sc_hdll__sdfrtp_2"
pin = "SCE"
related_pin = "CLK"
timing_type = "hold_rising"
when = "D&!SCD"
clock_slew = 0.2822
input_slew = 0.1856

[[point]]
cell = "sky130_fd_sc_hdll__sdfrtp_2"
pin = "SCE"
related_pin = "CLK"
timing_type = "hold_rising"
when = "D&!SCD"
clock_slew = 0.9882
input_slew = 0.6513

# sky130_fd_sc_hdll__sdfrtp_2 SCE setup when !D&SCD
[[point]]
cell = "sky130_fd_sc_hdll__sdfrtp_2"
pin = "SCE"
related_pin = "CLK"
timing_type = "setup_rising"
when = "!D&SCD"
clock_slew = 0.1856
input_slew = 0.2822

[[point]]
cell = "sky130_fd_sc_hdll__sdfrtp_2"
pin = "SCE"
related_pin = "CLK"
timing_type = "setup_rising"
when = "!D&SCD"
clock_slew = 1.2177
input_slew = 0.9888

# sky130_fd_sc_hdll__sdfrtp_2 SCE hold when !D&SCD
[[point]]
cell = "sky130_fd_sc_hdll__sdfrtp_2"
pin = "SCE"
related_pin = "CLK"
timing_type = "hold_rising"
when = "!D&SCD"
clock_slew = 0.2822
input_slew = 0.1856

[[point]]
cell = "sky130_fd_sc_hdll__sdfrtp_2"
pin = "SCE"
related_pin = "CLK"
timing_type = "hold_rising"
when = "!D&SCD"
clock_slew = 0.9882
input_slew = 0.6513

# sky130_fd_sc_hdll__sdfrtp_2 RESET_B recovery
[[point]]
cell = "sky130_fd_sc_hdll__sdfrtp_2"
pin = "RESET_B"
related_pin = "CLK"
timing_type = "recovery_rising"
clock_slew = 0.1856
input_slew = 0.2822

[[point]]
cell = "sky130_fd_sc_hdll__sdfrtp_2"
pin = "RESET_B"
related_pin = "CLK"
timing_type = "recovery_rising"
clock_slew = 1.2177
input_slew = 0.9888

# sky130_fd_sc_hdll__sdfrtp_2 RESET_B removal
[[point]]
cell = "sky130_fd_sc_hdll__sdfrtp_2"
pin = "RESET_B"
related_pin = "CLK"
timing_type = "removal_rising"
clock_slew = 0.2822
input_slew = 0.1856

[[point]]
cell = "sky130_fd_sc_hdll__sdfrtp_2"
pin = "RESET_B"
related_pin = "CLK"
timing_type = "removal_rising"
clock_slew = 0.9882
input_slew = 0.6513

# sky130_fd_sc_hdll__sdlclkp_4 GATE setup
[[point]]
cell = "sky130_fd_sc_hdll__sdlclkp_4"
pin = "GATE"
related_pin = "CLK"
timing_type = "setup_rising"
clock_slew = 0.1856
input_slew = 0.2822

[[point]]
cell = "sky130_fd_sc_hdll__sdlclkp_4"
pin = "GATE"
related_pin = "CLK"
timing_type = "setup_rising"
clock_slew = 1.2177
input_slew = 0.9888

# sky130_fd_sc_hdll__sdlclkp_4 GATE hold
[[point]]
cell = "sky130_fd_sc_hdll__sdlclkp_4"
pin = "GATE"
related_pin = "CLK"
timing_type = "hold_rising"
clock_slew = 0.2822
input_slew = 0.1856

[[point]]
cell = "sky130_fd_sc_hdll__sdlclkp_4"
pin = "GATE"
related_pin = "CLK"
timing_type = "hold_rising"
clock_slew = 0.9882
input_slew = 0.6513

# sky130_fd_sc_hdll__sdlclkp_4 SCE setup
[[point]]
cell = "sky130_fd_sc_hdll__sdlclkp_4"
pin = "SCE"
related_pin = "CLK"
timing_type = "setup_rising"
clock_slew = 0.1856
input_slew = 0.2822

[[point]]
cell = "sky130_fd_sc_hdll__sdlclkp_4"
pin = "SCE"
related_pin = "CLK"
timing_type = "setup_rising"
clock_slew = 1.2177
input_slew = 0.9888

# sky130_fd_sc_hdll__sdlclkp_4 SCE hold
[[point]]
cell = "sky130_fd_sc_hdll__sdlclkp_4"
pin = "SCE"
related_pin = "CLK"
timing_type = "hold_rising"
clock_slew = 0.2822
input_slew = 0.1856

[[point]]
cell = "sky130_fd_sc_hdll__sdlclkp_4"
pin = "SCE"
related_pin = "CLK"
timing_type = "hold_rising"
clock_slew = 0.9882
input_slew = 0.6513

# sky130_fd_sc_hdll__sdlclkp_4 CLK to GCLK, enabled: the points of the hd
# twin, whose first-pass grid is the same (8 slews from 0.01 to 1.5 ns, 8
# loads from 0.5 fF to 0.64 pF)
[[point]]
cell = "sky130_fd_sc_hdll__sdlclkp_4"
pin = "GCLK"
related_pin = "CLK"
timing_type = "combinational"
clock_slew = 0.11518
load = 0.017126

[[point]]
cell = "sky130_fd_sc_hdll__sdlclkp_4"
pin = "GCLK"
related_pin = "CLK"
timing_type = "combinational"
clock_slew = 0.60951
load = 0.047328

[[point]]
cell = "sky130_fd_sc_hdll__sdlclkp_4"
pin = "GCLK"
related_pin = "CLK"
timing_type = "combinational"
clock_slew = 1.24312
load = 0.504799

[[point]]
cell = "sky130_fd_sc_hdll__sdlclkp_4"
pin = "GCLK"
related_pin = "CLK"
timing_type = "combinational"
clock_slew = 1.37348
load = 0.3655
