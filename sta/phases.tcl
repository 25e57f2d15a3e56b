set root [file dirname [file dirname [file normalize [info script]]]]
set corner tt
if {[info exists env(PLAQ_CORNER)]} { set corner $env(PLAQ_CORNER) }
set netlist $root/sta/chain.v
if {[info exists env(PLAQ_NETLIST)]} { set netlist [file normalize $env(PLAQ_NETLIST)] }
set library $root/lib/plaq_$corner.lib
if {[info exists env(PLAQ_LIBRARY)]} { set library [file normalize $env(PLAQ_LIBRARY)] }

# the period, a quarter, and the PC ramps of the four-phase clock
set period 40.0
set quarter 10.0
set ramp 10.0

if {![file readable $library]} {
  puts "phases: error: no library $library"
  exit 2
}
if {![file readable $netlist]} {
  puts "phases: error: no netlist $netlist"
  exit 2
}
puts "phases: corner $corner, library $library, netlist $netlist"
if {[catch {read_liberty $library; read_verilog $netlist; link_design phase_chain} message]} {
  puts "phases: error: $message"
  exit 2
}

# a cell missing from the library links as a black box, with no arcs to time
foreach instance [get_cells *] {
  if {[get_property $instance liberty_cell] eq "NULL"} {
    puts "phases: error: [get_full_name $instance] ([get_property $instance ref_name]) is not in the library"
    exit 2
  }
}

# A clock edge is where the Liberty thresholds place it. The rise is taken at 50% of the
# supply, halfway up the ramp, and the fall at 20%, 0.8 of the way down, so the edge pair
# is 0.5 ramp + hold quarter + 0.8 ramp apart (23 ns), not 20 ns.
set high [expr {0.5 * $ramp + $quarter + 0.8 * $ramp}]
foreach phase {0 1 2 3} {
  set rise [expr {$phase * $quarter}]
  create_clock -name pc$phase -period $period -waveform [list $rise [expr {$rise + $high}]] [get_ports pc$phase]
}

# The characteriser indexes the rising PC by its 20-80% slew and the falling PC by its
# 30-10% slew, so a linear ramp of 10 ns is 6 ns rising and 2 ns falling. The clock
# transition sets the checks, and the port transition sets the enable and disable arcs,
# which OpenSTA would otherwise look up at a slew of zero.
set pins [get_ports {pc0 pc1 pc2 pc3}]
set_clock_transition -rise [expr {0.6 * $ramp}] [all_clocks]
set_clock_transition -fall [expr {0.2 * $ramp}] [all_clocks]
set_input_transition -rise [expr {0.6 * $ramp}] $pins
set_input_transition -fall [expr {0.2 * $ramp}] $pins

# 10 fF on every net, the load of the Verilog models' specify values
set_load 0.01 [get_nets *]

# Inputs are held by phase 3 of the cycle before. They arrive one enable delay after its
# rise and return to 00 as it falls, which is a falling edge only.
set enable 2.0
set data [all_inputs -no_clocks]
if {[llength $data] == 0} {
  puts "phases: error: $netlist has no data inputs"
  exit 2
}
set_input_delay $enable -clock pc3 $data
set_input_delay 0.0 -fall -clock pc3 -clock_fall -add_delay $data

# Outputs are read by a phase 0 slice. Its setup is zero, a rising rail must wait for the
# end of its high time, and a return to 00 must come after its hold of a falling datum.
# A netlist may end at registers, such as a ROM column, and have no outputs.
set release 2.0
set outputs [all_outputs]
if {[llength $outputs] > 0} {
  set_output_delay -max 0.0 -clock pc0 $outputs
  set_output_delay -min -rise [expr {-$high}] -clock pc0 $outputs
  set_output_delay -min -fall [expr {-$release}] -clock pc0 $outputs
}

report_checks -path_delay min_max -group_path_count 100 -endpoint_path_count 1 -fields {slew cap} -digits 3
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3

set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]
if {![string is double -strict $setup] || ![string is double -strict $hold] || abs($setup) > 1e6 || abs($hold) > 1e6} {
  puts "phases: error: no timed path (worst setup slack $setup, hold $hold)"
  exit 2
}
if {$setup < 0 || $hold < 0} {
  exit 1
}
