set here [file dirname [file normalize [info script]]]
source [file join $here idac.tcl]
if {[info exists env(LAYOUT_OUT)]} {
    set out $env(LAYOUT_OUT)
} else {
    set out [file join [file dirname $here] build layout]
}
file mkdir $out

drc off
load tq_idac
set part [idac::draw 0 0]

# PORT LABELS
# A label sits 0.1 um inside the edge point, so that it lands on the metal.
lassign [dict get $part bbox] x1 y1 x2 y2
set index 1
foreach name {vdd vss trim0 trim1 trim2 trim3 trim4 ipf if1 if2} {
    lassign [dict get $part $name] layer x y
    set x [expr {min(max($x, $x1 + 0.1), $x2 - 0.1)}]
    set y [expr {min(max($y, $y1 + 0.1), $y2 - 0.1)}]
    box $x $y $x $y
    label $name c $layer
    port make $index
    incr index
}

puts "tq_idac: [format %.2f [expr {$x2 - $x1}]] x [format %.2f [expr {$y2 - $y1}]] um"
dict for {name point} [dict remove $part oxide] {
    puts "  $name $point"
}
gds write [file join $out tq_idac.gds]
idac::add_oxide [file join $out tq_idac.gds] tq_idac [dict get $part oxide]
quit -noprompt
