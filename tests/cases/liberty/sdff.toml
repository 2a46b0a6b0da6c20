# Scan flip-flop of the Liberty writer cases.
name   = "paceline_case__sdfxtp_1"
kind   = "flip_flop"
inputs = ["CLK", "D", "SCD", "SCE"]
clock  = "CLK"

[[output]]
name            = "Q"
function        = "IQ"
max_capacitance = 0.08

[ff]
iq         = "IQ"
iqn        = "IQ_N"
clocked_on = "CLK"
next_state = "(D&!SCE) | (SCD&SCE)"

[[delay]]
related_pin  = "CLK"
pin          = "Q"
timing_type  = "rising_edge"
timing_sense = "non_unate"
data         = "D"
side         = { SCE = false }

[[constraint]]
pin          = "D"
related_pin  = "CLK"
timing_types = ["setup_rising", "hold_rising"]
output       = "Q"
side         = { SCE = false }
when         = "!SCE"
sdf_cond     = "SCE == 1'b0"

[[constraint]]
pin          = "SCD"
related_pin  = "CLK"
timing_types = ["setup_rising", "hold_rising"]
output       = "Q"
side         = { SCE = true }
when         = "SCE"
sdf_cond     = "SCE == 1'b1"
