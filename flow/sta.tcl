# Routed sequencer at one Liberty corner, for OpenSTA
# Inputs from the environment: LIBERTY, NETLIST, SPEF, SDC
read_liberty $env(LIBERTY)
read_verilog $env(NETLIST)
link_design ibamix3_seq
read_sdc $env(SDC)
read_spef $env(SPEF)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
check_setup -verbose

# slack, worst over setup, recovery and gating, and over hold and removal
puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"

# The integrated gate must be the only load on CLK, so that nothing behind it
# toggles in power-down.
puts "clock_gate_cells = [llength [get_cells -filter {ref_name == sg13g2_lgcp_1}]]"
set ungated 0
foreach pin [get_pins -of_objects [get_nets clk] -filter {direction == input}] {
  if { [get_property [get_cells -of_objects $pin] ref_name] != "sg13g2_lgcp_1" } {
    incr ungated
  }
}
puts "ungated_clock_loads = $ungated"

# registers that no clock reaches, such as behind a miswired clock gate
set unclocked 0
foreach pin [all_registers -clock_pins] {
  if { [llength [get_property $pin clocks]] == 0 } {
    incr unclocked
  }
}
puts "unclocked_registers = $unclocked"

# size, without the physical-only cells
set area 0.0
foreach cell [get_cells *] {
  set area [expr {$area + [get_property [get_lib_cells -of_objects $cell] area]}]
}
puts "cells = [llength [get_cells *]]"
puts "area_um2 = [format %.1f $area]"
