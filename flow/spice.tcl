# Routed sequencer as a SPICE subcircuit on the kit's standard-cell netlists
# Inputs from the environment: ODB, CELLS (the kit's cell SPICE), OUTPUT
read_db $env(ODB)

# Fill cells are left out (no -include_fillers). They hold no devices.
write_cdl -masters $env(CELLS) $env(OUTPUT)

# The benches connect the subcircuit by position, so its pin order is checked here.
set expected {bias_en buf_en clk mix_en pd ready VSS VDD}
set netlist [open $env(OUTPUT)]
set text [string map {"\n+" ""} [read $netlist]]
close $netlist
if { ![regexp -line {^\.SUBCKT ibamix3_seq (.*)$} $text -> pins] || [string trim $pins] ne $expected } {
  puts "Error: ibamix3_seq pins are not in the order {$expected}"
  exit 1
}
