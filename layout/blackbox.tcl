# Verilog black box of the macro, written by Yosys from the pins of its LEF abstract
set lef [open $::env(LEF)]
set text [read $lef]
close $lef

yosys design -reset
yosys add -mod ibamix3
set name ""
foreach line [split $text "\n"] {
    if {[regexp {^\s*PIN\s+(\w+)} $line _ found]} {
        set name $found
    } elseif {$name ne "" && [regexp {^\s*DIRECTION\s+(\w+)} $line _ direction]} {
        yosys add -[string tolower $direction] $name 1 ibamix3
        set name ""
    }
}
yosys setattr -mod -set blackbox 1 ibamix3
yosys write_verilog -blackboxes -noattr $::env(OUTPUT)
