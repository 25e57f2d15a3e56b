set here [file dirname [file normalize [info script]]]
read_liberty $here/disable_edges.lib
read_verilog $here/disable_edges.v
link_design disable_edges
create_clock -name pc -period 40 -waveform {0 20} [get_ports pc]
set_input_delay 0 -clock pc [get_ports a]
set_output_delay 0 -clock pc [get_ports y]

report_edges -from [get_pins register/PC] -to [get_pins register/Y]
report_arrival register/Y
report_dcalc -from register/PC -to register/Y
