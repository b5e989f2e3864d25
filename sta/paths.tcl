# Timed paths of one mapped design, from the Liberty tables and again from the SDF written from them
# The caller sets liberty, netlist, top, loads {port pF ...}, wire (pF on every net) and cases, each
# case {label slew start end levels}.
read_liberty $liberty
read_verilog $netlist
link_design $top

# time only the state that the ngspice run holds
set sta_cond_default_arcs_enabled 0
foreach {port cap} $loads {
  set_load $cap [get_ports $port]
}
if {$wire > 0} {
  set_load $wire [get_nets *]
}

# OpenSTA 3.1.0 leaves the arcs that the constants disable in its slew merge, so the output of
# a21oi_1 B1 with A1 and A2 low took the transition of the A1&!A2 group. Disable those arcs
# outright while a case holds, which leaves the delays as they were.
proc hold {levels} {
  global held
  foreach {port level} $levels {
    set_case_analysis $level [get_ports $port]
  }
  set held {}
  foreach cell [get_cells *] {
    foreach edge [join [get_timing_edges -of_objects $cell]] {
      if {[$edge is_disabled_constant]} {
        set_disable_timing $edge
        lappend held $edge
      }
    }
  }
}

proc release {levels} {
  global held
  foreach edge $held {
    unset_disable_timing $edge
  }
  foreach {port level} $levels {
    unset_case_analysis [get_ports $port]
  }
}

proc report_edges {label start end} {
  foreach edge {rise fall} {
    puts "PATH $label $edge"
    report_checks -unconstrained -${edge}_from [get_ports $start] -to [get_ports $end] \
      -fields {cap slew input_pins} -digits 6
  }
}

# report from the tables, writing one SDF per case
foreach case $cases {
  lassign $case label slew start end levels
  set_input_transition $slew [all_inputs]
  hold $levels
  report_edges liberty:$label $start $end
  write_sdf -digits 6 -no_timestamp $label.sdf
  release $levels
}

# report again from each SDF
foreach case $cases {
  lassign $case label slew start end levels
  read_sdf $label.sdf
  set_input_transition $slew [all_inputs]
  hold $levels
  report_edges sdf:$label $start $end
  release $levels
}
puts "PATHS DONE"
