# Draws tq_core: the I_F mirror below, the pair of all-pass stages above, and the
# wires between them. Writes tq_core.gds to $LAYOUT_OUT, else build/layout.
set here [file dirname [file normalize [info script]]]
source [file join $here idac.tcl]
source [file join $here apf_pair.tcl]
if {[info exists env(LAYOUT_OUT)]} {
    set out $env(LAYOUT_OUT)
} else {
    set out [file join [file dirname $here] build layout]
}
file mkdir $out

namespace eval core {}

proc core::rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Single cut; Magic adds the cut inside the painted square.
proc core::via {type x y} {
    rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# A 0.6 um wire from the part's edge point (layer x y) along one axis
proc core::vwire {layer x ya yb} {
    rect $layer [expr {$x - 0.3}] [expr {min($ya, $yb) - 0.3}] [expr {$x + 0.3}] [expr {max($ya, $yb) + 0.3}]
}
proc core::hwire {layer y xa xb} {
    rect $layer [expr {min($xa, $xb) - 0.3}] [expr {$y - 0.3}] [expr {max($xa, $xb) + 0.3}] [expr {$y + 0.3}]
}

drc off
apf::load_kit
cellname create tq_core
load tq_core

# PLACEMENT
# The stages sit right-aligned over the mirror, so the mirror's outputs at its
# top right corner meet the tails with short, equal-layer runs across a 20 um channel.
set mirror [idac::draw 0 0]
lassign [dict get $mirror bbox] mx1 my1 mx2 my2
set stages_x [expr {$mx2 - 234.8}]
set stages_y [expr {$my2 + 20.0}]
set stages [apf::draw $stages_x $stages_y]

# TAIL CURRENTS
# if1 and if2 leave the mirror on Metal3, cross the channel at two heights and
# climb to the stages' Metal4 tail trunks.
foreach {net height} [list if1 [expr {$my2 + 6.1}] if2 [expr {$my2 + 12.1}]] {
    lassign [dict get $mirror $net] layer xm ym
    lassign [dict get $stages ports $net] layer4 xs ys
    core::vwire metal3 $xm $ym $height
    core::hwire metal3 $height $xm $xs
    core::via via3 $xs $height
    core::vwire metal4 $xs $height $ys
}

# VSS
# A Metal2 strap down the left side joins the two bottom rails.
core::rect metal2 -10 0 0 4
core::rect metal2 -10 0 -6 [expr {$stages_y + 3.0}]
core::rect metal2 -10 $stages_y [expr {$stages_x + 1.0}] [expr {$stages_y + 3.0}]

# VDD
# The same on the right, from the mirror's top rail to the stages' top rail.
core::rect metal2 [expr {$mx2 - 1.0}] [expr {$my2 - 4.0}] [expr {$mx2 + 10.0}] $my2
core::rect metal2 [expr {$mx2 + 6.0}] [expr {$my2 - 4.0}] [expr {$mx2 + 10.0}] [expr {$stages_y + 230.0}]
core::rect metal2 [expr {$mx2 - 1.0}] [expr {$stages_y + 227.0}] [expr {$mx2 + 10.0}] [expr {$stages_y + 230.0}]

# PORTS
# Labels sit 0.1 um inside each edge point, so they land on the metal.
set index 1
foreach name {vdd vss trim0 trim1 trim2 trim3 trim4 ipf ib1 ib2 a b g1 f1 m n g2 f2} {
    if {$name in {vdd vss ib1 ib2 a b g1 f1 m n g2 f2}} {
        lassign [dict get $stages ports $name] layer x y
        lassign [dict get $stages bbox] x1 y1 x2 y2
    } else {
        lassign [dict get $mirror $name] layer x y
        lassign [dict get $mirror bbox] x1 y1 x2 y2
    }
    set x [expr {min(max($x, $x1 + 0.1), $x2 - 0.1)}]
    set y [expr {min(max($y, $y1 + 0.1), $y2 - 0.1)}]
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make $index
    incr index
}

set gds [file join $out tq_core.gds]
gds write $gds
apf::add_extblock $gds
idac::add_oxide $gds tq_core [dict get $mirror oxide]
quit -noprompt
