# Inverter of the Liberty writer cases.
name   = "paceline_case__inv_1"
kind   = "combinational"
inputs = ["A"]

[[output]]
name            = "Y"
function        = "!A"
max_capacitance = 0.05

[[delay]]
related_pin  = "A"
pin          = "Y"
timing_type  = "combinational"
timing_sense = "negative_unate"
