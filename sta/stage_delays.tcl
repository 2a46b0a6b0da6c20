# ---------------------------------------------------------------------------
# stage_delays.tcl  OpenSTA arrival and setup of every pipeline stage
# ---------------------------------------------------------------------------

# Lines are printed with sta::report_line, so that they keep their place
# among OpenSTA's own.

# library
read_liberty $env(STAGES_LIBERTY)
sta::report_line "units time [sta::unit_scale_suffix time]"

# netlist and constraints
read_verilog $env(STAGES_NETLIST)
link_design $env(STAGES_MODULE)
read_sdc $env(STAGES_SDC)

# No wire load. A net's own set_load takes precedence over any wire load
# model, so each net carries the capacitance of its pins alone.
set_load 0 [get_nets *]

# An ideal clock reaches the registers with the slew of
# set_clock_transition, and set_input_transition on its port is ignored.
# The slews are printed as OpenSTA holds them, late then early.
set transition [sta::time_sta_ui $env(STAGES_CLOCK_TRANSITION)]
foreach clock [all_clocks] {
  set_clock_transition $transition $clock
  set slews {}
  foreach min_max {max min} {
    foreach rise_fall {rise fall} {
      lappend slews [sta::time_sta_ui [$clock slew $rise_fall $min_max]]
    }
  }
  set edges {}
  foreach edge [$clock waveform] {
    lappend edges [sta::time_sta_ui $edge]
  }
  sta::report_line "clock [get_name $clock] period [sta::time_sta_ui [$clock period]] transitions $slews waveform $edges"
}

# Each capturing pin for each data edge. -to would take precedence over
# -rise_to and -fall_to and report the worse edge for both, so the edge's
# own option stands alone.
foreach pin $env(STAGES_PINS) {
  foreach edge {rise fall} {
    sta::report_line "stage $pin $edge"
    report_checks -path_delay max -${edge}_to [get_pins $pin] -format json
  }
}
sta::report_line "stages end"
