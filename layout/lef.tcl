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
port makeall
foreach {name class} $classes {
    findlabel $name
    select area label
    port class $class
    if {[dict exists $uses $name]} { port use [dict get $uses $name] } else { port use signal }
}
lef write $lef -hide
quit -noprompt
