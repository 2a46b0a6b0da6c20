# Capacitor cell of the capacitance test, whose output is tied high.
name   = "paceline_case__capacitor"
kind   = "combinational"
inputs = ["A", "B"]

[[output]]
name            = "Y"
function        = "1"
max_capacitance = 0.05
