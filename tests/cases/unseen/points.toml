# Points of the unseen-point gate, in ns and pF. A delay point lies at
# 0.33 or 0.67 of an interval of the written grid. A constraint point lies
# at a third or two thirds of an interval of the measured grid in the
# logarithm of both slews, which keeps it apart from every measured index,
# every centre and every index that refinement or the written grid adds,
# because each of those halves an interval in the logarithm.

# sky130_fd_sc_hd__sdfxtp_1 CLK to Q
[[point]]
cell = "sky130_fd_sc_hd__sdfxtp_1"
pin = "Q"
related_pin = "CLK"
timing_type = "rising_edge"
clock_slew = 0.2356
load = 0.01100

[[point]]
cell = "sky130_fd_sc_hd__sdfxtp_1"
pin = "Q"
related_pin = "CLK"
timing_type = "rising_edge"
clock_slew = 0.14563
load = 0.003696

[[point]]
cell = "sky130_fd_sc_hd__sdfxtp_1"
pin = "Q"
related_pin = "CLK"
timing_type = "rising_edge"
clock_slew = 1.2470
load = 0.09982

[[point]]
cell = "sky130_fd_sc_hd__sdfxtp_1"
pin = "Q"
related_pin = "CLK"
timing_type = "rising_edge"
clock_slew = 0.9862
load = 0.13036

# sky130_fd_sc_hd__sdfxtp_1 D setup when !SCE
[[point]]
cell = "sky130_fd_sc_hd__sdfxtp_1"
pin = "D"
related_pin = "CLK"
timing_type = "setup_rising"
when = "!SCE"
clock_slew = 0.1856
input_slew = 0.2822

[[point]]
cell = "sky130_fd_sc_hd__sdfxtp_1"
pin = "D"
related_pin = "CLK"
timing_type = "setup_rising"
when = "!SCE"
clock_slew = 1.2177
input_slew = 0.9888

# sky130_fd_sc_hd__sdfxtp_1 D hold when !SCE
[[point]]
cell = "sky130_fd_sc_hd__sdfxtp_1"
pin = "D"
related_pin = "CLK"
timing_type = "hold_rising"
when = "!SCE"
clock_slew = 0.2822
input_slew = 0.1856

[[point]]
cell = "sky130_fd_sc_hd__sdfxtp_1"
pin = "D"
related_pin = "CLK"
timing_type = "hold_rising"
when = "!SCE"
clock_slew = 0.9882
input_slew = 0.6513

# sky130_fd_sc_hd__sdfxtp_1 SCD setup when SCE
[[point]]
cell = "sky130_fd_sc_hd__sdfxtp_1"
pin = "SCD"
related_pin = "CLK"
timing_type = "setup_rising"
when = "SCE"
clock_slew = 0.1856
input_slew = 0.2822

[[point]]
cell = "sky130_fd_sc_hd__sdfxtp_1"
pin = "SCD"
related_pin = "CLK"
timing_type = "setup_rising"
when = "SCE"
clock_slew = 1.2177
input_slew = 0.9888

# sky130_fd_sc_hd__sdfxtp_1 SCD hold when SCE
[[point]]
cell = "sky130_fd_sc_hd__sdfxtp_1"
pin = "SCD"
related_pin = "CLK"
timing_type = "hold_rising"
when = "SCE"
clock_slew = 0.2822
input_slew = 0.1856

[[point]]
cell = "sky130_fd_sc_hd__sdfxtp_1"
pin = "SCD"
related_pin = "CLK"
timing_type = "hold_rising"
when = "SCE"
clock_slew = 0.9882
input_slew = 0.6513

# sky130_fd_sc_hd__dlxtp_1 GATE to Q
[[point]]
cell = "sky130_fd_sc_hd__dlxtp_1"
pin = "Q"
related_pin = "GATE"
timing_type = "rising_edge"
clock_slew = 0.2356
load = 0.01100

[[point]]
cell = "sky130_fd_sc_hd__dlxtp_1"
pin = "Q"
related_pin = "GATE"
timing_type = "rising_edge"
clock_slew = 0.14563
load = 0.003696

[[point]]
cell = "sky130_fd_sc_hd__dlxtp_1"
pin = "Q"
related_pin = "GATE"
timing_type = "rising_edge"
clock_slew = 1.2470
load = 0.09982

[[point]]
cell = "sky130_fd_sc_hd__dlxtp_1"
pin = "Q"
related_pin = "GATE"
timing_type = "rising_edge"
clock_slew = 0.9862
load = 0.13036

# sky130_fd_sc_hd__dlxtp_1 D setup, closing GATE edge
[[point]]
cell = "sky130_fd_sc_hd__dlxtp_1"
pin = "D"
related_pin = "GATE"
timing_type = "setup_falling"
clock_slew = 0.1856
input_slew = 0.2822

[[point]]
cell = "sky130_fd_sc_hd__dlxtp_1"
pin = "D"
related_pin = "GATE"
timing_type = "setup_falling"
clock_slew = 1.2177
input_slew = 0.9888

# sky130_fd_sc_hd__dlxtp_1 D hold, closing GATE edge
[[point]]
cell = "sky130_fd_sc_hd__dlxtp_1"
pin = "D"
related_pin = "GATE"
timing_type = "hold_falling"
clock_slew = 0.2822
input_slew = 0.1856

[[point]]
cell = "sky130_fd_sc_hd__dlxtp_1"
pin = "D"
related_pin = "GATE"
timing_type = "hold_falling"
clock_slew = 0.9882
input_slew = 0.6513

# sky130_fd_sc_hd__sdlclkp_4 GATE setup
[[point]]
cell = "sky130_fd_sc_hd__sdlclkp_4"
pin = "GATE"
related_pin = "CLK"
timing_type = "setup_rising"
clock_slew = 0.1856
input_slew = 0.2822

[[point]]
cell = "sky130_fd_sc_hd__sdlclkp_4"
pin = "GATE"
related_pin = "CLK"
timing_type = "setup_rising"
clock_slew = 1.2177
input_slew = 0.9888

# sky130_fd_sc_hd__sdlclkp_4 GATE hold
[[point]]
cell = "sky130_fd_sc_hd__sdlclkp_4"
pin = "GATE"
related_pin = "CLK"
timing_type = "hold_rising"
clock_slew = 0.2822
input_slew = 0.1856

[[point]]
cell = "sky130_fd_sc_hd__sdlclkp_4"
pin = "GATE"
related_pin = "CLK"
timing_type = "hold_rising"
clock_slew = 0.9882
input_slew = 0.6513

# sky130_fd_sc_hd__dlxtp_1 D to Q while transparent
[[point]]
cell = "sky130_fd_sc_hd__dlxtp_1"
pin = "Q"
related_pin = "D"
timing_type = "combinational"
clock_slew = 0.2356
load = 0.01100

[[point]]
cell = "sky130_fd_sc_hd__dlxtp_1"
pin = "Q"
related_pin = "D"
timing_type = "combinational"
clock_slew = 0.14563
load = 0.003696

[[point]]
cell = "sky130_fd_sc_hd__dlxtp_1"
pin = "Q"
related_pin = "D"
timing_type = "combinational"
clock_slew = 1.2470
load = 0.09982

[[point]]
cell = "sky130_fd_sc_hd__dlxtp_1"
pin = "Q"
related_pin = "D"
timing_type = "combinational"
clock_slew = 0.9862
load = 0.13036

# sky130_fd_sc_hd__sdlclkp_4 CLK to GCLK, enabled
[[point]]
cell = "sky130_fd_sc_hd__sdlclkp_4"
pin = "GCLK"
related_pin = "CLK"
timing_type = "combinational"
clock_slew = 0.11518
load = 0.017126

[[point]]
cell = "sky130_fd_sc_hd__sdlclkp_4"
pin = "GCLK"
related_pin = "CLK"
timing_type = "combinational"
clock_slew = 0.60951
load = 0.047328

[[point]]
cell = "sky130_fd_sc_hd__sdlclkp_4"
pin = "GCLK"
related_pin = "CLK"
timing_type = "combinational"
clock_slew = 1.24312
load = 0.504799

[[point]]
cell = "sky130_fd_sc_hd__sdlclkp_4"
pin = "GCLK"
related_pin = "CLK"
timing_type = "combinational"
clock_slew = 1.37348
load = 0.3655
