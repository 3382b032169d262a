# The two tq_apf all-pass stages of tq_core, drawn mirror-symmetric about a
# vertical axis: stage 1 on the left, stage 2 on the right.

namespace eval apf {
    variable x0 0.0
    variable y0 0.0
    variable width 234.8          ;# twice the axis position
    variable height 230.0
    variable mirror 0             ;# 1 while drawing the stage 2 half
    variable cells [dict create]
    variable trunks [dict create]

    # NPN ARRAY
    variable unit_pitch 6.3       ;# npn13G2 substrate rings abut
    variable row_base 9.0         ;# emitter centre of the bottom row
    variable track_pitch 0.6
    variable array_left 60.7      ;# leaves room for the cap column beside the trunks

    # Trunk columns of the left channel, outside in, one per stage-1 net.
    variable trunk_order {c9 c10 c11 c12 lp ln t ap an outp outn vdd d e if dm em}
    variable trunk_first 39.5

    # Device names of the stage-local nets: C B E, or C E for a diode.
    variable devices {
        Q1  {unit e ap if}     Q2  {unit d an if}
        Q3  {unit outp lp t}   Q4  {unit outn ln t}
        Q5  {diode vdd dm}     Q6  {diode dm d}
        Q7  {diode vdd em}     Q8  {diode em e}
        Q9  {unit c9 d outp}   Q10 {unit c10 e outn}
        Q11 {unit c11 ap lp}   Q12 {unit c12 an ln}
    }

    # Rows from the bottom. Central eight columns: Q1/Q2 and Q5 to Q8 of both
    # stages in common centroid, each stage the mirror image of the other.
    # Side columns hold the stage-1 units, inside out, and stage 2 mirrors them.
    variable central {
        {Q5.2 Q6.2 Q7.2 Q8.2 Q8.1 Q7.1 Q6.1 Q5.1}
        {Q6.2 Q5.2 Q8.2 Q7.2 Q7.1 Q8.1 Q5.1 Q6.1}
        {Q1.2 Q2.2 Q2.1 Q1.1 Q1.2 Q2.2 Q2.1 Q1.1}
        {Q1.1 Q2.1 Q2.2 Q1.2 Q1.1 Q2.1 Q2.2 Q1.2}
        {Q6.1 Q5.1 Q8.1 Q7.1 Q7.2 Q8.2 Q5.2 Q6.2}
        {Q5.1 Q6.1 Q7.1 Q8.1 Q8.2 Q7.2 Q6.2 Q5.2}
    }
    variable side {
        {Q3 Q10 Q9}
        {Q4 Q9 Q10}
        {Q12 Q4 Q3}
        {Q11 Q3 Q4}
        {Q10 Q9 Q4}
        {Q9 Q10 Q3}
    }
}

# PRIMITIVES

proc apf::snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc apf::mx {x} {
    variable mirror
    variable width
    if {$mirror} { return [expr {$width - $x}] }
    return $x
}

proc apf::rect {layer x1 y1 x2 y2} {
    variable x0
    variable y0
    set xa [mx $x1]
    set xb [mx $x2]
    if {$xa > $xb} { lassign [list $xa $xb] xb xa }
    if {$y1 > $y2} { lassign [list $y1 $y2] y2 y1 }
    box [snap [expr {$x0 + $xa}]]um [snap [expr {$y0 + $y1}]]um \
        [snap [expr {$x0 + $xb}]]um [snap [expr {$y0 + $y2}]]um
    paint $layer
}

# Single cut; Magic adds the cut inside the painted square.
proc apf::via {type x y} {
    rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc apf::hwire {layer y xa xb {w 0.3}} {
    if {$xa > $xb} { lassign [list $xa $xb] xb xa }
    rect $layer [expr {$xa - 0.2}] [expr {$y - $w / 2}] [expr {$xb + 0.2}] [expr {$y + $w / 2}]
}

proc apf::vwire {layer x ya yb {w 0.3}} {
    if {$ya > $yb} { lassign [list $ya $yb] yb ya }
    rect $layer [expr {$x - $w / 2}] [expr {$ya - 0.2}] [expr {$x + $w / 2}] [expr {$yb + 0.2}]
}

proc apf::place {cell x y} {
    variable x0
    variable y0
    box 0 0 0 0
    getcell $cell child 0 0 parent [snap [expr {$x0 + [mx $x]}]]um [snap [expr {$y0 + $y}]]um
}

proc apf::devcell {type args} {
    variable cells
    set key [list $type {*}$args]
    if {![dict exists $cells $key]} {
        set params [dict merge [sg13g2::${type}_defaults] $args]
        catch {set params [sg13g2::${type}_check $params]}
        dict set cells $key [magic::gencell_makecell sg13g2::$type {*}$params]
    }
    return [dict get $cells $key]
}

proc apf::load_kit {} {
    global env
    if {[cellname list exists npn13G2] == 0} {
        gds readonly true
        gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
    }
}

# Magic writes no EXTBlock (111/0) over rppd bodies, so it is added to the
# written GDS over each PolyRes body. The bodies here are all vertical.
proc apf::add_extblock {gds} {
    global env
    set python python3
    if {[info exists env(LAYOUT_PYTHON)]} { set python $env(LAYOUT_PYTHON) }
    exec $python -c {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
body = layout.layer(128, 0)
block = layout.layer(111, 0)
for cell in layout.each_cell():
    region = db.Region(cell.shapes(body))
    if not region.is_empty():
        cell.shapes(block).insert(region.sized(int(0.2 / layout.dbu), int(0.61 / layout.dbu)))
layout.write(sys.argv[1])
} $gds
}

# NETS AND TRUNKS

proc apf::net {local stage} {
    if {$local in {vdd vss}} { return $local }
    set ports {inp {a m} inn {b n} outp {g1 g2} outn {f1 f2} if {if1 if2} ib {ib1 ib2}}
    if {[dict exists $ports $local]} { return [lindex [dict get $ports $local] [expr {$stage - 1}]] }
    return $local$stage
}

proc apf::trunk_x {local stage} {
    variable trunk_order
    variable trunk_first
    variable width
    set x [expr {$trunk_first + [lsearch -exact $trunk_order $local]}]
    if {$stage == 2} { return [expr {$width - $x}] }
    return $x
}

# A line meets its trunk with one via3; trunks are drawn last over all their taps.
proc apf::tap {local stage y} {
    variable trunks
    set x [trunk_x $local $stage]
    set saved $apf::mirror
    set apf::mirror 0
    via via3 $x $y
    set apf::mirror $saved
    dict lappend trunks [list $local $stage] $y
}

proc apf::draw_trunks {extents} {
    variable trunks
    variable mirror
    set mirror 0
    dict for {key ys} $trunks {
        lassign $key local stage
        set ys [concat $ys [dict get $extents $local]]
        vwire metal4 [trunk_x $local $stage] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.4
    }
}

# NPN UNITS

# One npn13G2 with its terminals brought up on Metal2 stubs: base at -2 um,
# emitter at 0 and collector at +2 um from the emitter centre, mirrored for
# stage 2. Returns the stub x positions.
proc apf::unit {kind x y flip} {
    set s [expr {$flip ? -1.0 : 1.0}]
    place npn13G2 $x $y
    set xc [expr {$x + 2.0 * $s}]
    set xb [expr {$x - 2.0 * $s}]
    switch $kind {
        dummy {
            # Emitter, base and collector shorted on Metal1 up to the ring tie.
            rect metal1 [expr {$x - 0.35}] [expr {$y - 1.26}] [expr {$x + 0.35}] [expr {$y + 3.4}]
            return {}
        }
        diode {
            rect metal1 $x [expr {$y - 1.26}] [expr {$x + 1.7 * $s}] [expr {$y - 1.02}]
            rect metal1 [expr {$x + 1.4 * $s}] [expr {$y - 1.26}] [expr {$x + 1.7 * $s}] [expr {$y + 1.25}]
        }
        unit {
            rect metal1 $x [expr {$y - 1.26}] [expr {$x - 2.2 * $s}] [expr {$y - 1.02}]
            via via1 $xb [expr {$y - 1.14}]
            rect metal2 [expr {$xb - 0.15}] [expr {$y - 1.29}] [expr {$xb + 0.15}] [expr {$y - 0.99}]
        }
    }
    rect metal1 $x [expr {$y + 1.01}] [expr {$x + 2.2 * $s}] [expr {$y + 1.25}]
    via via1 $xc [expr {$y + 1.13}]
    rect metal2 [expr {$xc - 0.15}] [expr {$y + 0.98}] [expr {$xc + 0.15}] [expr {$y + 1.28}]
    if {$kind eq "diode"} { return [list $xc $x] }
    return [list $xc $xb $x]
}

proc apf::column_x {j} {
    variable array_left
    variable unit_pitch
    return [expr {$array_left + ($j + 4) * $unit_pitch + $unit_pitch / 2}]
}

# Eighteen columns, j = -4 to 13; dummies at -4, 0, 9 and 13.
proc apf::row_devices {r} {
    variable central
    variable side
    set row [lrepeat 18 X]
    foreach name [lindex $central $r] j {1 2 3 4 5 6 7 8} { lset row [expr {$j + 4}] $name }
    foreach name [lindex $side $r] j {-1 -2 -3} {
        lset row [expr {$j + 4}] $name.1
        lset row [expr {9 - $j + 4}] $name.2
    }
    return $row
}

# Terminals of one row as {local stage x} with the stub x of each.
proc apf::row_terminals {r} {
    variable devices
    set terms {}
    set j -5
    foreach name [row_devices $r] {
        incr j
        if {$name eq "X"} continue
        lassign [split $name .] dev stage
        set spec [dict get $devices $dev]
        set x [column_x $j]
        set s [expr {$stage == 2 ? -1.0 : 1.0}]
        set nets [lrange $spec 1 end]
        if {[lindex $spec 0] eq "diode"} {
            set xs [list [expr {$x + 2.0 * $s}] $x]
        } else {
            set xs [list [expr {$x + 2.0 * $s}] [expr {$x - 2.0 * $s}] $x]
        }
        foreach local $nets xt $xs {
            set key [list $local [expr {$local eq "vdd" ? 0 : $stage}]]
            lappend terms [list {*}$key $xt]
        }
    }
    return $terms
}

# Each net of a row gets one Metal3 track running from its stubs to its trunk;
# nets whose spans do not overlap share a track.
proc apf::row_tracks {r} {
    variable width
    set spans [dict create]
    foreach term [row_terminals $r] {
        lassign $term local stage x
        set key [list $local $stage]
        if {$stage == 0} {
            set ends [list [trunk_x $local 1] [trunk_x $local 2]]
        } else {
            set ends [list [trunk_x $local $stage]]
        }
        if {[dict exists $spans $key]} { set ends [concat $ends [dict get $spans $key]] }
        dict set spans $key [list [tcl::mathfunc::min $x {*}$ends] [tcl::mathfunc::max $x {*}$ends]]
    }
    set slots {}
    set result [dict create]
    foreach key [lsort [dict keys $spans]] {
        lassign [dict get $spans $key] lo hi
        set k 0
        while {1} {
            set free 1
            foreach other [lindex $slots $k] {
                lassign $other olo ohi
                if {$lo < $ohi + 1.0 && $olo < $hi + 1.0} { set free 0 }
            }
            if {$free} break
            incr k
        }
        while {[llength $slots] <= $k} { lappend slots {} }
        lset slots $k [concat [lindex $slots $k] [list [list $lo $hi]]]
        dict set result $key [list $k $lo $hi]
    }
    return $result
}

proc apf::draw_array {} {
    variable row_base
    variable track_pitch
    variable array_left
    variable unit_pitch
    variable devices
    variable mirror
    set mirror 0

    # Row pitch from the fullest row: stubs stay 1.5 um below the next row.
    set most 0
    for {set r 0} {$r < 6} {incr r} {
        set tracks($r) [row_tracks $r]
        dict for {key value} $tracks($r) { set most [expr {max($most, [lindex $value 0] + 1)}] }
    }
    set pitch [snap [expr {ceil((2.65 + $track_pitch * $most) * 10.0) / 10.0}]]
    set left $array_left
    set right [expr {$array_left + 18 * $unit_pitch}]

    for {set r 0} {$r < 6} {incr r} {
        set y [expr {$row_base + $r * $pitch}]
        set j -5
        foreach name [row_devices $r] {
            incr j
            set x [column_x $j]
            if {$name eq "X"} {
                unit dummy $x $y 0
                continue
            }
            lassign [split $name .] dev stage
            set spec [dict get $devices $dev]
            set kind [lindex $spec 0]
            set xs [unit $kind $x $y [expr {$stage == 2}]]
            # stubs start at the collector and base vias and inside the emitter pad
            set starts [expr {$kind eq "diode" ? {1.33 0.7} : {1.33 -1.09 0.7}}]
            foreach local [lrange $spec 1 end] xt $xs start $starts {
                set key [list $local [expr {$local eq "vdd" ? 0 : $stage}]]
                set ty [expr {$y + 1.6 + $track_pitch * [lindex [dict get $tracks($r) $key] 0]}]
                vwire metal2 $xt [expr {$y + $start}] $ty
                via via2 $xt $ty
            }
        }
        dict for {key value} $tracks($r) {
            lassign $key local stage
            lassign $value k lo hi
            set ty [expr {$y + 1.6 + $track_pitch * $k}]
            hwire metal3 $ty $lo $hi
            if {$stage == 0} {
                tap $local 1 $ty
                tap $local 2 $ty
            } else {
                tap $local $stage $ty
            }
        }
    }

    # Substrate ties: contacts on the upper and lower sides of the npn rings.
    # Added Activ of its own would need the 0.2 um pSD margin of npnG2.c,
    # which Magic gives only to taps it sees beside the npn marker.
    for {set r 0} {$r < 6} {incr r} {
        set y [expr {$row_base + $r * $pitch}]
        foreach centre {3.33 -2.88} {
            set yc [expr {$y + $centre}]
            rect psubdiffcont [expr {$left + 0.3}] [expr {$yc - 0.08}] [expr {$right - 0.3}] [expr {$yc + 0.08}]
            rect metal1 [expr {$left - 1.6}] [expr {$yc - 0.15}] [expr {$right + 1.6}] [expr {$yc + 0.15}]
        }
    }
    set top [expr {$row_base + 5 * $pitch + 3.5}]
    rect metal1 [expr {$left - 1.6}] 0 [expr {$left - 0.4}] $top
    rect metal1 [expr {$right + 0.4}] 0 [expr {$right + 1.6}] $top
    return [expr {$row_base + 6 * $pitch - 1.65}]
}

# CAPACITORS

# One 5 pF cap_cmim with both plates brought out below its lower edge onto
# Metal4 pads. Returns the pad centres {top bottom}; stage 2 is mirrored.
proc apf::cap {x y} {
    set cell [devcell cap_cmim w 57.7 l 57.7 wmax 0 lmax 0]
    set half 29.45
    place $cell [expr {$x + $half}] [expr {$y + $half}]
    set pads {}
    foreach a [list [expr {$x + 4.0}] [expr {$x + 10.0}]] plate {top bottom} {
        if {$plate eq "top"} {
            # TopMetal1 tab over a Metal5 island kept 1 um off the bottom plate.
            rect metal6 $a [expr {$y - 4.2}] [expr {$a + 3.0}] [expr {$y + 1.5}]
            rect metal5 [expr {$a + 0.25}] [expr {$y - 3.9}] [expr {$a + 2.75}] [expr {$y - 1.0}]
            rect via5 [expr {$a + 0.45}] [expr {$y - 3.78}] [expr {$a + 2.55}] [expr {$y - 1.42}]
        } else {
            rect metal5 $a [expr {$y - 3.9}] [expr {$a + 3.0}] [expr {$y + 0.3}]
        }
        rect metal4 [expr {$a + 0.25}] [expr {$y - 3.9}] [expr {$a + 2.75}] [expr {$y - 1.0}]
        rect via4 [expr {$a + 0.5}] [expr {$y - 3.65}] [expr {$a + 2.5}] [expr {$y - 1.25}]
        lappend pads [list [expr {$a + 1.5}] [expr {$y - 3.9}]]
    }
    return $pads
}

# A Metal3 line from a trunk to below a cap pad, then a Metal4 riser up to it.
proc apf::cap_feed {local stage line pad} {
    lassign $pad px py
    set tx [trunk_x $local 1]
    hwire metal3 $line $tx $px
    via via3 $px $line
    vwire metal4 $px $line [expr {$py + 0.5}] 0.6
    tap $local $stage $line
}

# OUTER COLUMN

# Attenuator, outside in: ra1 ra2 rs rb2 rb1, bodies vertical.
proc apf::draw_resistors {stage} {
    set cell [devcell rppd w 1 l 77 bar 0 guard 0]
    set yc 140.0
    set top [expr {$yc + 38.74}]
    set bottom [expr {$yc - 38.74}]
    set xs {2.5 5.5 8.5 11.5 14.5}
    foreach x $xs { place $cell $x $yc }
    foreach {i k end} {0 1 bottom 1 2 top 2 3 bottom 3 4 top} {
        set y [set $end]
        rect metal2 [expr {[lindex $xs $i] - 0.43}] [expr {$y - 0.185}] [expr {[lindex $xs $k] + 0.43}] [expr {$y + 0.185}]
    }

    # Ports a and b leave at the outer edge, ap and an go to their trunks.
    via via2 2.5 $top
    hwire metal3 $top 0.2 2.5
    via via2 8.5 $top
    hwire metal3 $top 8.5 [trunk_x ap 1]
    tap ap $stage $top
    via via2 8.5 $bottom
    hwire metal3 $bottom 8.5 [trunk_x an 1]
    tap an $stage $bottom
    vwire metal2 14.5 $bottom 100.0
    via via2 14.5 100.0
    hwire metal3 100.0 0.2 14.5
    return [list inp [list metal3 0.1 $top] inn [list metal3 0.1 100.0]]
}

# hv NMOS: the bias mirror with bottoms aligned and the cascodes with tops
# aligned under the vdd rail. Guard rings stay apart, because overlapping
# rings merge their contacts into bars the deck refuses, and are joined on
# Metal1 to the vss strap at x = 17.
proc apf::draw_mos {stage} {
    set bottom 90.0
    set line [expr {$bottom - 1.0}]
    set y_drain 93.0
    set previous {}
    foreach device {{ib 10 19.28} {lp 10 24.48} {ln 10 29.68} {t 65 34.88}} {
        lassign $device drain w x
        set h [expr {$w / 2.0}]
        set yc [expr {$bottom + $h + 1.01}]
        place [devcell sg13_hv_nmos w $w l 2 nf 1 guard 1] $x $yc
        # source strip to the guard ring
        rect metal1 [expr {$x + 1.04}] [expr {$yc - 0.15}] [expr {$x + 1.65}] [expr {$yc + 0.15}]
        # gate down to the ib line
        rect metal2 [expr {$x - 0.89}] [expr {$yc - $h - 0.2}] [expr {$x + 0.89}] [expr {$line - 0.2}]
        if {$drain eq "ib"} {
            rect metal2 [expr {$x - 1.29}] [expr {$yc - $h - 0.365}] [expr {$x + 0.87}] [expr {$yc - $h + 0.3}]
        } else {
            via via2 [expr {$x - 1.19}] $y_drain
            hwire metal3 $y_drain [expr {$x - 1.19}] [trunk_x $drain 1]
            tap $drain $stage $y_drain
            set y_drain [expr {$y_drain + 0.6}]
        }
        if {$previous ne ""} {
            rect metal1 [expr {$previous + 1.7}] [expr {$bottom + 2.0}] [expr {$x - 1.7}] [expr {$bottom + 2.3}]
        }
        set previous $x
    }
    hwire metal2 $line 0.2 [expr {$previous + 0.69}] 0.4

    set top 226.0
    set y_source 223.0
    set previous {}
    foreach device {{c9 20 18.78} {c10 20 22.98} {c11 10 27.18} {c12 10 31.38}} {
        lassign $device source w x
        set h [expr {$w / 2.0}]
        set yc [expr {$top - $h - 1.01}]
        place [devcell sg13_hv_nmos w $w l 1 nf 1 guard 1] $x $yc
        # drain to gate, gate up to the vdd rail
        rect metal2 [expr {$x - 0.79}] [expr {$yc + $h - 0.3}] [expr {$x + 0.37}] [expr {$yc + $h + 0.365}]
        rect metal2 [expr {$x - 0.39}] [expr {$yc + $h + 0.2}] [expr {$x + 0.39}] 227.5
        via via2 [expr {$x + 0.69}] $y_source
        hwire metal3 $y_source [expr {$x + 0.69}] [trunk_x $source 1]
        tap $source $stage $y_source
        set y_source [expr {$y_source - 0.6}]
        if {$previous ne ""} {
            rect metal1 [expr {$previous + 1.2}] [expr {$top - 3.15}] [expr {$x - 1.2}] [expr {$top - 2.85}]
        }
        set previous $x
    }
    rect metal1 16.0 0 17.6 $top
    return [list ib [list metal2 0.1 $line]]
}

# PART

proc apf::draw_stage_side {stage} {
    variable mirror
    set mirror [expr {$stage == 2}]
    set ports [draw_resistors $stage]
    set ports [dict merge $ports [draw_mos $stage]]
    set mirror 0
    return $ports
}

# Draws both stages into the edit cell with the lower left corner at x y (um).
proc apf::draw {x y} {
    variable x0
    variable y0
    variable width
    variable height
    variable trunks
    variable mirror
    set x0 $x
    set y0 $y
    set trunks [dict create]
    load_kit

    set array_top [draw_array]

    # Caps in a cross: stage 1 top left and bottom right, stage 2 the others.
    # Each stage feeds its upper cap from the middle channel and its lower cap
    # from below; the lower feeds of the two stages cross on separate lines.
    set mirror 0
    lassign [cap 57.0 166.9] tl_top tl_bottom
    lassign [cap 118.9 96.0] br_top br_bottom
    set mirror 1
    lassign [cap 57.0 166.9] tr_top tr_bottom
    lassign [cap 118.9 96.0] bl_top bl_bottom
    foreach stage {1 2} {
        set mirror [expr {$stage == 2}]
        if {$stage == 1} {
            set upper [list $tl_top $tl_bottom]
            set lower [list $br_top $br_bottom]
            set base 84.0
        } else {
            set upper [list $tr_top $tr_bottom]
            set lower [list $bl_top $bl_bottom]
            set base 85.2
        }
        cap_feed d $stage 158.0 [lindex $upper 0]
        cap_feed e $stage 158.6 [lindex $upper 1]
        cap_feed d $stage $base [lindex $lower 1]
        cap_feed e $stage [expr {$base + 0.6}] [lindex $lower 0]
    }

    set side1 [draw_stage_side 1]
    set side2 [draw_stage_side 2]

    # Rails: vss along the bottom, vdd along the top, Metal1 and Metal2 stitched.
    set mirror 0
    foreach {ya yb} [list 0.0 3.0 227.0 $height] {
        rect metal1 0 $ya $width $yb
        rect metal2 0 $ya $width $yb
        rect via1 0.5 [expr {$ya + 1.2}] [expr {$width - 0.5}] [expr {$ya + 1.8}]
    }
    foreach stage {1 2} {
        set mirror 0
        set tx [trunk_x vdd $stage]
        via via3 $tx 228.5
        via via2 $tx 228.5
        rect metal3 [expr {$tx - 0.3}] 228.2 [expr {$tx + 0.3}] 228.8
        dict lappend trunks [list vdd $stage] 228.5
    }
    set extents [dict create]
    foreach local $apf::trunk_order { dict set extents $local {} }
    dict set extents if 0.2
    dict set extents outp [expr {$height - 0.2}]
    dict set extents outn [expr {$height - 0.2}]
    draw_trunks $extents

    # Port points on the part's edges, in um of the edit cell.
    set ports [dict create]
    foreach stage {1 2} side [list $side1 $side2] {
        dict for {local point} $side {
            lassign $point layer px py
            set px [expr {$stage == 2 ? $width - $px : $px}]
            dict set ports [net $local $stage] [list $layer [snap [expr {$x0 + $px}]] [snap [expr {$y0 + $py}]]]
        }
        foreach local {if outp outn} {
            set py [expr {$local eq "if" ? 0.1 : $height - 0.1}]
            dict set ports [net $local $stage] [list metal4 [snap [expr {$x0 + [trunk_x $local $stage]}]] [snap [expr {$y0 + $py}]]]
        }
    }
    dict set ports vss [list metal2 [snap [expr {$x0 + $width / 2}]] [snap [expr {$y0 + 0.1}]]]
    dict set ports vdd [list metal2 [snap [expr {$x0 + $width / 2}]] [snap [expr {$y0 + $height - 0.1}]]]
    return [dict create bbox [list $x0 $y0 [expr {$x0 + $width}] [expr {$y0 + $height}]] ports $ports]
}
