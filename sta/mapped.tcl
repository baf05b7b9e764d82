# Mapped netlist timing check

# read and link
read_liberty cells.lib
read_verilog mapped.v
link_design small

# constrain against a virtual clock
create_clock -name virtual -period 10
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]

# report
check_setup -verbose
report_checks -path_delay max -fields {slew cap input_pins}
report_checks -path_delay min -fields {slew cap input_pins}

puts "timed small with [llength [get_cells *]] cells"
