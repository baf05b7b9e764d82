# Whole path timing

# load the run settings
if {![info exists ::env(WORSTARC_PATH_SETUP)]} {
  puts "Error: WORSTARC_PATH_SETUP is not set"
  exit 1
}
source $::env(WORSTARC_PATH_SETUP)
foreach name {liberty verilog top input output slew load case_values calculator spef sdf_write sdf_read
              output_edges} {
  if {![info exists $name]} {
    puts "Error: the run settings do not set $name"
    exit 1
  }
}

# tell constant pins and false when conditions
proc constant_pin {pin} {
  return [expr {[sta::pin_sim_logic_value $pin] in {0 1}}]
}

# 1 where an edge's when condition is false under the constants, 0 where it holds or is unknown
proc when_false {edge} {
  set cond [$edge cond]
  if {$cond eq ""} {
    return 0
  }
  set instance [get_full_name [[[$edge from] pin] instance]]
  set text ""
  foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|\S} $cond] {
    if {[regexp {^[A-Za-z_]} $token]} {
      set value [sta::pin_sim_logic_value [get_pins $instance/$token]]
      if {$value ni {0 1}} {
        return 0
      }
      append text $value
    } elseif {[dict exists {! ! * && + || ^ ^ ( ( ) ) 0 0 1 1} $token]} {
      append text [dict get {! ! * && + || ^ ^ ( ( ) ) 0 0 1 1} $token]
    } else {
      puts "Error: cannot read the when condition $cond of $instance"
      exit 1
    }
  }
  return [expr "!($text)"]
}

# read and link
read_liberty $liberty
read_verilog $verilog
link_design $top

# Annotate the SPEF, and either write SDF from it or read the SDF of an earlier run.
# The SPEF stays in the SDF run because OpenSTA does not read back the two-value
# IOPATH that it writes for a three-state arc, so it calculates that arc again.
# A path without wires has no SPEF, and its nets are loaded by pins alone.
if {$spef ne ""} {
  read_spef $spef
}
if {$sdf_read ne ""} {
  read_sdf $sdf_read
} elseif {$spef ne ""} {
  report_parasitic_annotation -report_unannotated
}

# constrain
foreach {port value} $case_values {
  set_case_analysis $value [get_ports $port]
}
# OpenSTA 3.1.0 merges into a pin's slew the slews of the arcs that case analysis disables: arcs
# from or to a constant pin, when groups that the constants make false (xnor2's when !B with B high)
# and arcs whose sense the constants remove. Each such edge is disabled, so that only the arcs that
# the constants leave enabled set a slew. is_disabled_constant also flags an edge that keeps some of
# its arcs, a non_unate arc with its side input held, and such an edge stays.
foreach edge [sta::disabled_edges_sorted] {
  if {[$edge role] eq "wire" || ![$edge is_disabled_constant]} {
    continue
  }
  set live 0
  foreach arc [$edge timing_arcs] {
    if {![sta::timing_arc_disabled $edge $arc]} {
      incr live
    }
  }
  if {$live == 0 || [when_false $edge] || [constant_pin [[$edge from] pin]] || [constant_pin [[$edge to] pin]]} {
    sta::disable_edge $edge
  }
}
set_input_transition $slew [get_ports $input]
set_load $load [all_outputs]
set_delay_calculator $calculator

# Time each input edge. Case analysis leaves one output edge per input edge, so a
# second one is an error, unless the case names the output edge, as a bus needs.
foreach in_edge {rise fall} {
  set found 0
  set out_edges {rise fall}
  if {[dict exists $output_edges $in_edge]} {
    set out_edges [dict get $output_edges $in_edge]
  }
  foreach out_edge $out_edges {
    set ends [find_timing_paths -${in_edge}_from [get_ports $input] -${out_edge}_to [get_ports $output] \
                -unconstrained -path_delay max]
    foreach end $ends {
      incr found
      set points [get_property $end points]
      foreach point $points {
        puts "point $in_edge [get_full_name [get_property $point pin]] [get_property $point arrival]"
      }
      puts "delay $in_edge $out_edge [get_property [lindex $points end] arrival]"
    }
  }
  if {$found != 1} {
    puts "Error: $found paths from $in_edge at $input to $output"
    exit 1
  }
}

# write or check the annotation
if {$sdf_read ne ""} {
  report_annotated_delay -report_unannotated
} else {
  write_sdf -digits 6 -no_timestamp -no_version $sdf_write
}
puts "timed $top"
