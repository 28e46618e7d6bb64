# DESIGN AND PARASITICS
foreach library $::env(TIMING_LIBS) { read_liberty $library }
read_db $::env(RESULTS_DIR)/6_final.odb

proc read_parasitics {} {
    set spef $::env(RESULTS_DIR)/6_final.spef
    sta::set_path_divider [lindex [exec grep -m1 DIVIDER $spef] 1]
    read_spef $spef
    sta::set_path_divider /
}
read_parasitics

# CONSTRAINTS
# Port budgets count from this corner's own clock arrival. The parasitics are read again
# because a port load set after them is timed wrongly until then.
set ::clock_tree_built 1
source $::env(MITE_SDC)
set_propagated_clock [all_clocks]
read_parasitics

# REPORTS
proc report_to {name script} {
    sta::redirect_file_begin $::env(TIMING_REPORTS)/$name.rpt
    uplevel 1 $script
    sta::redirect_file_end
}
report_to annotation { report_parasitic_annotation }
report_to clocks { report_clock_properties }
report_to check_setup { check_setup -verbose }
report_to setup { report_checks -path_delay max -group_path_count 10 -fields {slew cap fanout} -digits 2 }
report_to hold { report_checks -path_delay min -group_path_count 10 -fields {slew cap fanout} -digits 2 }

# FIGURES
foreach {side name} {max setup min hold} {
    set slack [sta::worst_slack_cmd $side]
    if {abs($slack) > 1e-6} { error "no constrained $name path at $::env(TIMING_CORNER)" }
    puts [format "SLACK %s %s %.4f" $name $::env(TIMING_CORNER) [expr {$slack * 1e9}]]
}

# D CHANGES AGAINST THE CLK2G PIN
# {clock edge} and the earliest (min) or latest (max) arrival in ps after that edge, over both
# transitions at the pin.
proc edge_arrivals {pin side} {
  set vertex [lindex [$pin vertices] 0]
  set found {}
  foreach transition {rise fall} {
    set paths [$vertex path_iterator $transition $side]
    while {[$paths has_next]} {
      set path [$paths next]
      if {![regexp {^\S+ \S+ \S+ (\S+) ([v^]) } [$path tag] -> clock mark]} continue
      set edge [expr {$mark eq "^" ? "rise" : "fall"}]
      set time [expr {([$path arrival] - [[sta::find_clock $clock] time $edge]) * 1e12}]
      set key [list $clock $edge]
      if {[dict exists $found $key]} { set time [tcl::mathfunc::$side $time [dict get $found $key]] }
      dict set found $key $time
    }
    $paths finish
  }
  return $found
}

proc edge_arrival {pin side clock edge} {
  set found [edge_arrivals $pin $side]
  if {![dict exists $found [list $clock $edge]]} {
    error "no $side arrival from the $edge edge of $clock at [get_full_name $pin]"
  }
  return [dict get $found [list $clock $edge]]
}

# The driving cell's delay lies between the ideal edge and the pin, so the edge at the pin is
# taken where it reaches the nearest load of the pin's net.
proc pin_edge {side edge} {
  set times {}
  foreach pin [get_pins -of_objects [get_nets clk2g]] {
    if {[get_property $pin direction] eq "input"} { lappend times [edge_arrival $pin $side clk2g $edge] }
  }
  if {![llength $times]} { error "the clk2g net reaches no load" }
  return [tcl::mathfunc::min {*}$times]
}

foreach {group edge names} {rising rise {d[0] d[1] d[2] d[3]} falling fall {d[4] d[5] d[6] d[7]}} {
  set earliest {}
  set latest {}
  foreach name $names {
    set pin [sta::get_port_pin_error port [get_ports $name]]
    lappend earliest [expr {[edge_arrival $pin min clk2g $edge] - [pin_edge min $edge]}]
    lappend latest [expr {[edge_arrival $pin max clk2g $edge] - [pin_edge max $edge]}]
  }
  puts [format "D_CHANGE %s %s %.2f %.2f" $group $::env(TIMING_CORNER) \
          [tcl::mathfunc::min {*}$earliest] [tcl::mathfunc::max {*}$latest]]
}

# COMPARATOR HOLD
set comparator [lindex [find_timing_paths -from [get_ports comp_out] -path_delay min] 0]
if {$comparator eq "" || [$comparator is_unconstrained]} { error "comp_out has no hold check" }
puts [format "COMP_OUT_HOLD %s %.2f" $::env(TIMING_CORNER) [expr {[$comparator slack] * 1e12}]]

# D PATH ON THE PIN
foreach register [get_cells u_serializer.u_d_register_*] {
  set clock_net [get_full_name [get_nets -of_objects [get_pins [get_full_name $register]/CLK]]]
  if {$clock_net ne "clk2g"} { error "[get_full_name $register] is clocked from net $clock_net, not the clk2g pin's net" }
}

# D PATH WIRE CAPACITANCE
# Extracted wire capacitance of each net of the d path, in fF, against the serializer bench's
# wire loads: the registers' clock net, and each register's output and port net.
array set scene_keys {}
set scene [sta::parse_scene_or_default scene_keys]
foreach {class pattern pin} {clock u_d_register_* CLK data u_d_register_* Q data u_d_port_* Y} {
  set cells [get_cells u_serializer.$pattern]
  if {[llength $cells] != 8} { error "[llength $cells] d path cells u_serializer.$pattern, not 8" }
  set nets {}
  foreach cell $cells {
    set net [get_nets -of_objects [get_pins [get_full_name $cell]/$pin]]
    dict set nets [get_full_name $net] $net
  }
  dict for {name net} $nets {
    puts [format "D_PATH_NET %s %s %s %.4f" $::env(TIMING_CORNER) $class $name \
            [expr {[$net wire_capacitance $scene max] * 1e15}]]
  }
}
