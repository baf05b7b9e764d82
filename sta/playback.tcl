# OpenSTA on the RC playback benches: dmp_ceff_two_pole and ccs_ceff at each driver pin and far end

# load the run settings
if {![info exists ::env(WORSTARC_PLAYBACK_SETUP)]} {
  puts "Error: WORSTARC_PLAYBACK_SETUP is not set"
  exit 1
}
source $::env(WORSTARC_PLAYBACK_SETUP)
foreach name {liberty verilog top spef case_values case_analysis slews loads pins dcalc} {
  if {![info exists $name]} {
    puts "Error: the run settings do not set $name"
    exit 1
  }
}

# read, link and annotate
read_liberty $liberty
read_verilog $verilog
link_design $top
read_spef $spef
report_units

# constrain
if {$case_analysis} {
  foreach {port value} $case_values {
    set_case_analysis $value [get_ports $port]
  }
  # OpenSTA 3.1.0 merges into a pin's slew the slews of the arcs whose source pin case analysis
  # holds constant. Its later change "dcalc: no slew merge for constant disabled arcs" stops that,
  # so here those arcs are disabled, as in the path runs.
  foreach pin [get_pins -hierarchical *] {
    if {[get_property $pin direction] eq "input" && [sta::pin_sim_logic_value $pin] in {0 1}} {
      set_disable_timing $pin
    }
  }
} else {
  # without case analysis every when group of the arc is live; the side inputs launch nothing
  foreach {port value} $case_values {
    set_disable_timing [get_ports $port]
  }
}
foreach {port slew} $slews {
  set_input_transition $slew [get_ports $port]
}
foreach {port load} $loads {
  set_load $load [get_ports $port]
}

foreach calculator {dmp_ceff_two_pole ccs_ceff} {
  set_delay_calculator $calculator
  # Pin arrivals are read only after a timing update: in OpenSTA 3.1.0 get_property on a pin's
  # arrival before one crashes, and find_timing_paths makes one.
  find_timing_paths -unconstrained -path_delay max
  foreach {label pin edge} $pins {
    set found [get_pins $pin]
    puts "pin $calculator $label [get_property $found arrival_max_$edge] [get_property $found slew_max_$edge]"
  }
  # report_dcalc under ccs_ceff crashes OpenSTA 3.1.0 on an RC net, so Ceff is dmp_ceff_two_pole's.
  if {$calculator eq "dmp_ceff_two_pole"} {
    foreach {label from to} $dcalc {
      puts "dcalc $label"
      report_dcalc -from [get_pins $from] -to [get_pins $to] -digits 6
      puts "end dcalc $label"
    }
  }
}
puts "timed $top"
