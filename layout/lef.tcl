# LEF abstract of the macro from its GDS, in Magic
# Each pin's direction and use follow the port table.
set gds [lindex $argv end-1]
set lef [lindex $argv end]
set classes {
    lop input lon input bbp input bbn input iref input pd input clk input
    outp output outn output ready output
    vdd inout vss inout vddd inout
}
set uses {vdd power vddd power vss ground}

gds readonly true
gds read $gds
load ibamix3
select top cell

# Magic takes a port from the tile under its label. The layout labels each pin at a rectangle
# that nothing else on its layer shares rows with, so the port is that rectangle alone.
port makeall
foreach {name class} $classes {
    findlabel $name
    select area label
    port class $class
    if {[dict exists $uses $name]} { port use [dict get $uses $name] } else { port use signal }
}
lef write $lef -hide

# every port must be a top-metal rectangle on the boundary, at least 2 um each way
set file [open $lef]
set text [read $file]
close $file
regexp {SIZE\s+([\d.]+)\s+BY\s+([\d.]+)} $text _ width height
set faults {}
foreach {_ name body} [regexp -all -inline {PIN (\w+)\n(.*?)END \1} $text] {
    set layers [regexp -all -inline {LAYER (\w+)} $body]
    foreach {_ layer} $layers {
        if {$layer ni {TopMetal1 TopMetal2}} { lappend faults "$name on $layer" }
    }
    set rects [regexp -all -inline {RECT ([\d.]+) ([\d.]+) ([\d.]+) ([\d.]+)} $body]
    if {[llength $rects] == 0} { lappend faults "$name has no port" }
    foreach {_ x0 y0 x1 y1} $rects {
        if {$x1 - $x0 < 2.0 || $y1 - $y0 < 2.0} { lappend faults "$name $x0 $y0 $x1 $y1 under 2 um" }
        if {$x0 > 0 && $y0 > 0 && $x1 < $width && $y1 < $height} { lappend faults "$name $x0 $y0 $x1 $y1 off the boundary" }
    }
}
if {[llength $faults] > 0} {
    puts stderr "lef: [join $faults {; }]"
    file delete $lef
}
quit -noprompt
