# ---------------------------------------------------------------------------
# lookup.tcl  OpenSTA table lookups of cells at given points
# ---------------------------------------------------------------------------

# report_dcalc prints no when condition, and two conditional groups of one
# pin pair come out alike in an order of OpenSTA's choosing. The edges are
# therefore walked here as report_dcalc walks them, and each is printed with
# its role and condition before OpenSTA's own lookup text for its arcs.
proc lookup_edge { edge digits } {
  set role [$edge role]
  if { $role == "hold" || $role == "removal" } {
    set min_max min
  } else {
    set min_max max
  }
  set scene [sta::cmd_scene]
  sta::report_line "edge $role"
  sta::report_line [string trimright "when [$edge cond]"]
  foreach arc [$edge timing_arcs] {
    if { [$edge delay_annotated $arc $scene $min_max] } {
      error "$role arc [$arc from_edge] [$arc to_edge] is annotated, not looked up"
    }
    sta::report_line "arc [$arc from_edge] [$arc to_edge]"
    sta::report_line [sta::report_delay_calc_cmd $edge $arc $scene $min_max $digits]
  }
}

proc lookup_edges { from to digits } {
  set from_pin [sta::get_port_pin_error "from" u1/$from]
  set to_pin [sta::get_port_pin_error "to" u1/$to]
  foreach from_vertex [$from_pin vertices] {
    foreach to_vertex [$to_pin vertices] {
      set iterator [$from_vertex out_edge_iterator]
      while { [$iterator has_next] } {
        set edge [$iterator next]
        if { [$edge to] == $to_vertex && [$edge role] != "wire" } {
          lookup_edge $edge $digits
        }
      }
      $iterator finish
    }
  }
}

# library
read_liberty $env(LOOKUP_LIBERTY)
sta::report_line "units time [sta::unit_scale_suffix time] capacitance [sta::unit_scale_suffix capacitance]"

# queries, one a line: id netlist related_pin pin clock_slew input_slew load,
# in seconds and farads
set file [open $env(LOOKUP_QUERIES)]
set queries [split [string trim [read $file]] "\n"]
close $file

set linked ""
foreach query $queries {
  if { [llength $query] != 7 } {
    error "query line does not hold 7 fields: $query"
  }
  lassign $query id netlist related pin clock_slew input_slew load

  # one netlist a cell, each with module lookup and instance u1
  if { $netlist != $linked } {
    read_verilog $netlist
    link_design lookup
    set linked $netlist
  }

  # A register clock pin on an ideal clock sees the clock's transition, and a
  # gate input the port's input transition, so the clock slew is set as both.
  create_clock -name lookup_clock -period 100 [get_ports $related]
  set_clock_transition [sta::time_sta_ui $clock_slew] [get_clocks lookup_clock]
  set_input_transition [sta::time_sta_ui $clock_slew] [get_ports $related]

  # data slews and load
  set data {}
  foreach port [all_inputs] {
    if { [get_name $port] != $related } {
      lappend data $port
    }
  }
  if { $data != {} } {
    set_input_transition [sta::time_sta_ui $input_slew] $data
  }
  set outputs [all_outputs]
  if { $outputs != {} } {
    set_load [sta::capacitance_sta_ui $load] $outputs
  }

  sta::report_line "query $id $related $pin"
  lookup_edges $related $pin 10
}
sta::report_line "lookup end"
