# scan_aoi: one ideal clock on every register (plan section 6.2). The clock
# transition is set by sta/stage_delays.tcl to the whole-path deck's clock
# ramp, because set_input_transition on a clock port is ignored.
create_clock -name clk -period 4.0 [get_ports clk]
set_input_delay 0 -clock clk [get_ports din]
set_output_delay 0 -clock clk [get_ports dout]
