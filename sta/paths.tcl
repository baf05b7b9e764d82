# Whole path timing

# load the run settings
if {![info exists ::env(WORSTARC_PATH_SETUP)]} {
  puts "Error: WORSTARC_PATH_SETUP is not set"
  exit 1
}
source $::env(WORSTARC_PATH_SETUP)
foreach name {liberty verilog top input output slew load case_values calculator spef sdf_write sdf_read} {
  if {![info exists $name]} {
    puts "Error: the run settings do not set $name"
    exit 1
  }
}

# read and link
read_liberty $liberty
read_verilog $verilog
link_design $top

# Annotate either the SPEF, writing SDF from it, or the SDF of an earlier run.
if {$sdf_read ne ""} {
  read_sdf $sdf_read
} else {
  read_spef $spef
  report_parasitic_annotation -report_unannotated
}

# constrain
foreach {port value} $case_values {
  set_case_analysis $value [get_ports $port]
}
set_input_transition $slew [get_ports $input]
set_load $load [all_outputs]
set_delay_calculator $calculator

# Time each input edge. Case analysis leaves one output edge per input edge,
# so a second one is an error.
foreach in_edge {rise fall} {
  set found 0
  foreach out_edge {rise fall} {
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
