namespace eval idac {
    variable x0 0
    variable y0 0

    # UNIT ARRAY
    variable unit_w 2.5          ;# sigma(I_U) near 0.17 %, for the code step under mismatch
    variable unit_l 200.0
    variable columns 5           ;# 3 units and a dummy at each end
    variable rows 69             ;# r = -34..34
    variable array_x 5.0
    variable array_y 5.0

    # Group code of the cells at c = +-1, by |r| = 1..34. A digit k is the group
    # of bit k, F the fixed units. The code at |r| places its if1 units at (c, r)
    # and (-c, -r) and its if2 units at (-c, r) and (c, -r).
    variable codes 434F42F43F41F43F42F43FFFFFFFFFFFFF

    variable bus_order {fixed1 group1_0 group1_1 group1_2 group1_3 group1_4
                        fixed2 group2_0 group2_1 group2_2 group2_3 group2_4}
}

# HELPERS

proc idac::snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc idac::rect {layer x1 y1 x2 y2} {
    variable x0
    variable y0
    box [snap [expr {$x0 + min($x1, $x2)}]] [snap [expr {$y0 + min($y1, $y2)}]] \
        [snap [expr {$x0 + max($x1, $x2)}]] [snap [expr {$y0 + max($y1, $y2)}]]
    paint $layer
}

proc idac::via1 {x y} {
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc idac::via2 {x y} {
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Terminal at (x, y) to the metal3 line at line_x, on a metal2 wire
proc idac::hook {x y line_x} {
    via1 $x $y
    rect m2 [expr {min($x - 0.15, $line_x - 0.2)}] [expr {$y - 0.15}] \
        [expr {max($x + 0.15, $line_x + 0.2)}] [expr {$y + 0.15}]
    via2 $line_x $y
}

proc idac::vline {x ya yb} {
    rect m3 [expr {$x - 0.2}] $ya [expr {$x + 0.2}] $yb
}

proc idac::row_y {row} {
    variable array_y
    variable pitch_y
    return [expr {$array_y + $row * $pitch_y}]
}

# Drain tracks: two between the tap and the drain vias, one above the gate line
proc idac::track {y index} {
    variable gate_y
    return [expr {$y + [lindex [list 0.25 0.76 [expr {$gate_y + 0.71}]] $index]}]
}

# Switch and inverter slots span two rows, so that every source wire into the
# bus region runs between the array tracks
proc idac::slot_y {slot} {
    return [row_y [expr {2 * $slot}]]
}

proc idac::unit_x {column} {
    variable array_x
    variable pitch_x
    variable unit_l
    return [expr {$array_x + $unit_l / 2.0 + 0.34 + $column * $pitch_x}]
}

# DEVICE CELLS

proc idac::device {name type w l} {
    set parent [cellname list self]
    load $name
    box 0 0 0 0
    set parameters [dict merge [sg13g2::${type}_defaults] \
        [list w $w l $l nf 1 topc 1 botc 0 guard 0 doports 0 \
             viasrc 0 viadrn 0 viagate 0]]
    sg13g2::${type}_draw $parameters
    load $parent
}

proc idac::place {cell x y} {
    variable x0
    variable y0
    box [snap [expr {$x0 + $x}]] [snap [expr {$y0 + $y}]] \
        [snap [expr {$x0 + $x}]] [snap [expr {$y0 + $y}]]
    getcell $cell child 0 0
}

# Gate contact pad with a via1 on a small device; returns the via's y
proc idac::gate_pad {x y w} {
    set bottom [expr {$y + $w / 2.0 + 0.045}]
    rect m1 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] [expr {$bottom + 0.405}]
    return [expr {$bottom + 0.205}]
}

# ARRAY ASSIGNMENT

proc idac::cell_net {c r} {
    variable codes
    set height [expr {abs($r)}]
    if {$c == 0} {
        if {$height <= 12} {return ipf}
        if {$height >= 33} {return dummy}
        # fixed pairs on the centre column alternate ABBA, so that their
        # spread in r matches between the outputs
        return fixed[string index 1221 [expr {($height - 13) % 4}]]
    }
    if {$r == 0} {
        return group[expr {$c < 0 ? 1 : 2}]_0
    }
    set code [string index $codes [expr {$height - 1}]]
    set out [expr {$c * $r > 0 ? 1 : 2}]
    if {$code eq "F"} {return fixed$out}
    return group${out}_$code
}

# UNIT ROW

proc idac::unit_row {row} {
    variable columns
    variable bus_order
    variable bus_x
    variable track_y
    variable unit_l
    variable unit_y
    variable gate_y
    variable right_rail
    variable rows
    variable unit_w
    set y [row_y $row]
    set r [expr {$row - $rows / 2}]
    set strip [expr {$unit_l / 2.0 + 0.19}]
    set gate_half [expr {$unit_l / 2.0 - 0.02}]
    set strip_bottom [expr {$y + $unit_y - $unit_w / 2.0 - 0.025}]
    set strip_top [expr {$y + $unit_y + $unit_w / 2.0 - 0.165}]
    set drain_y [expr {$y + $unit_y - 0.095}]
    set gate [expr {$y + $gate_y}]

    # Tap and source rail
    set left [expr {[unit_x 0] - $unit_l / 2.0 - 0.34}]
    set right [expr {[unit_x [expr {$columns - 1}]] + $unit_l / 2.0 + 0.34}]
    rect hvpsd $left $y $right [expr {$y + 0.5}]
    rect hvpsc [expr {$left + 0.34}] [expr {$y + 0.17}] [expr {$right - 0.34}] [expr {$y + 0.33}]
    rect m1 2.4 $y [expr {$right_rail + 1.0}] [expr {$y + 0.5}]

    # Gate line, in two pieces around a dummy in the middle, tied to the ipf
    # bus on metal2. It starts at the first drain so that a reference there joins it.
    set pieces {}
    set start ""
    for {set column 1} {$column < $columns - 1} {incr column} {
        set x [unit_x $column]
        if {[cell_net [expr {$column - 2}] $r] eq "dummy"} {
            if {$start ne ""} {lappend pieces $start $end}
            set start ""
            continue
        }
        if {$start eq ""} {set start [expr {$x - $strip - 0.13}]}
        set end [expr {$x + $gate_half}]
    }
    lappend pieces $start $end
    foreach {start end} $pieces {
        rect m1 $start $gate $end [expr {$gate + 0.36}]
        via1 [expr {$start + 0.84}] [expr {$gate + 0.18}]
    }
    rect m2 0.6 [expr {$gate + 0.03}] [expr {$start + 0.99}] [expr {$gate + 0.33}]

    # Tracks: the two lower ones for the output with more nets in the row, the
    # upper one for the other, so that no if1 track runs beside an if2 track.
    # A tie alternates with the row, so that the upper track matches the output
    # of the next row's lowest.
    set nets {}
    for {set column 1} {$column < $columns - 1} {incr column} {
        set net [cell_net [expr {$column - 2}] $r]
        if {$net ne "ipf" && $net ne "dummy" && [lsearch $nets $net] < 0} {
            lappend nets $net
            dict set track_start $net [expr {[unit_x $column] - $strip}]
        }
    }
    set outputs [lmap net $nets {regexp -inline {[12]} $net}]
    set ones [llength [lsearch -all $outputs 1]]
    set twos [llength [lsearch -all $outputs 2]]
    set major [expr {$ones > $twos || ($ones == $twos && $row % 2 == 0) ? 1 : 2}]
    set order {}
    set lower 0
    foreach output $outputs {
        if {$output == $major} {
            lappend order $lower
            incr lower
        } else {
            lappend order 2
        }
    }

    for {set column 0} {$column < $columns} {incr column} {
        set x [unit_x $column]
        place idac_unit $x [expr {$y + $unit_y}]
        set drain [expr {$x - $strip}]
        set source [expr {$x + $strip}]
        rect m1 [expr {$source - 0.13}] [expr {$y + 0.4}] [expr {$source + 0.13}] [expr {$strip_bottom + 0.05}]

        # Dummies: drain, gate and source on vss
        if {$column == 0 || $column == $columns - 1} {
            set net dummy
        } else {
            set net [cell_net [expr {$column - 2}] $r]
        }
        if {$net eq "dummy"} {
            rect m1 [expr {$drain - 0.13}] [expr {$y + 0.4}] [expr {$drain + 0.13}] [expr {$strip_bottom + 0.05}]
            rect m1 [expr {$drain - 0.13}] $strip_bottom [expr {$x - $gate_half + 0.08}] [expr {$gate + 0.16}]
            continue
        }
        if {$net eq "ipf"} {
            rect m1 [expr {$drain - 0.13}] [expr {$strip_top - 0.05}] [expr {$drain + 0.13}] [expr {$gate + 0.05}]
            continue
        }

        # Drain to its track: via1 and via2 stacked on the contact column
        set track [track $y [lindex $order [lsearch $nets $net]]]
        via1 $drain $drain_y
        rect m2 [expr {$drain - 0.15}] [expr {$drain_y - 0.25}] [expr {$drain + 0.15}] [expr {$drain_y + 0.25}]
        via2 $drain $drain_y
        rect m3 [expr {$drain - 0.15}] [expr {min($drain_y, $track) - 0.15}] [expr {$drain + 0.15}] [expr {max($drain_y, $track) + 0.15}]
        via2 $drain $track
    }

    # Tracks run right to their bus
    foreach net $nets index $order {
        set track [track $y $index]
        set x [expr {$bus_x + [lsearch $bus_order $net]}]
        rect m2 [expr {[dict get $track_start $net] - 0.2}] [expr {$track - 0.15}] [expr {$x + 0.2}] [expr {$track + 0.15}]
        via2 $x $track
        dict lappend track_y $net $track
    }
}

# SWITCHES AND INVERTERS

# One switch: drain and gate go right to their lines, source goes left to its bus
proc idac::steer {slot cell w drain gate source} {
    variable switch_x
    variable line
    variable bus_x
    variable bus_order
    variable track_y
    set y [slot_y $slot]
    set origin [expr {$y + ($w > 2 ? 4.6 : 2.4)}]
    place $cell $switch_x $origin
    hook [expr {$switch_x - 0.44}] [expr {$y + ($w > 2 ? 5.0 : 2.7)}] [dict get $line $drain]
    hook $switch_x [gate_pad $switch_x $origin $w] [dict get $line $gate]
    set x [expr {$bus_x + [lsearch $bus_order $source]}]
    hook [expr {$switch_x + 0.44}] [expr {$y + 1.6}] $x
    dict lappend track_y $source [expr {$y + 1.6}]
}

proc idac::inverters {bit} {
    variable inverter_x
    variable tap_inverter
    variable vdd_right
    variable trim_x
    variable line
    set x $inverter_x
    set trim [expr {$trim_x + $bit}]
    set slot [expr {5 + 4 * $bit}]

    # NMOS: trim to trimb, trimb to bit
    foreach {offset output input} {0 trimb trim 1 bit trimb} {
        set y [slot_y [expr {$slot + $offset}]]
        place idac_invn $x [expr {$y + 1.8}]
        hook [expr {$x - 0.44}] [expr {$y + 1.7}] [dict get $line $output]
        set gate [gate_pad $x [expr {$y + 1.8}] 1.0]
        hook $x $gate [expr {$input eq "trim" ? $trim : [dict get $line trimb]}]
        rect m1 [expr {$x + 0.31}] [expr {$y + 1.4}] [expr {$tap_inverter + 0.3}] [expr {$y + 2.0}]
    }

    # PMOS: trimb to bit below, trim to trimb above, one well and its tap.
    # Their gate wires share the switches' height, so that two trimb wires
    # from either side merge instead of passing 0.1 um apart.
    foreach {offset output input} {2 bit trimb 3 trimb trim} {
        set y [slot_y [expr {$slot + $offset}]]
        place idac_invp $x [expr {$y + 2.4}]
        hook [expr {$x - 0.44}] [expr {$y + 2.7}] [dict get $line $output]
        set gate [gate_pad $x [expr {$y + 2.4}] 2.0]
        hook $x $gate [expr {$input eq "trim" ? $trim : [dict get $line trimb]}]
        hook [expr {$x + 0.44}] [expr {$y + 1.6}] $vdd_right
    }
    set y [slot_y [expr {$slot + 2}]]
    set top [expr {[slot_y [expr {$slot + 3}]] + 2.4 + 1.525}]
    rect nwell [expr {$x - 1.21}] [expr {$y + 2.4 - 1.715}] [expr {$x + 1.21}] $top
    rect hvnsd [expr {$x - 0.5}] [expr {$y + 4.6}] [expr {$x + 0.5}] [expr {$y + 5.6}]
    rect hvnsc [expr {$x - 0.3}] [expr {$y + 4.8}] [expr {$x + 0.3}] [expr {$y + 5.4}]
    rect m1 [expr {$x - 0.5}] [expr {$y + 4.6}] [expr {$x + 0.5}] [expr {$y + 5.6}]
    hook $x [expr {$y + 5.1}] $vdd_right

    # Local bit and trimb lines, trim down to the bottom edge
    set top [expr {[slot_y [expr {$slot + 3}]] + 3.85}]
    vline [dict get $line bit] [expr {[slot_y $slot] + 1.5}] $top
    vline [dict get $line trimb] [expr {[slot_y $slot] + 1.5}] $top
    vline $trim 0 $top
}

# THICK OXIDE IN THE GDS

proc idac::add_oxide {gds cell box} {
    global env
    set python python3
    if {[info exists env(LAYOUT_PYTHON)]} { set python $env(LAYOUT_PYTHON) }
    exec $python -c {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
cell = layout.cell(sys.argv[2])
if cell is None:
    sys.exit(f"no cell {sys.argv[2]} in {sys.argv[1]}")
x1, y1, x2, y2 = (round(float(value) / layout.dbu) for value in sys.argv[3:7])
cell.shapes(layout.layer(44, 0)).insert(db.Box(x1, y1, x2, y2))
layout.write(sys.argv[1])
} $gds $cell {*}$box
}

# PART

proc idac::draw {x y} {
    variable x0 $x
    variable y0 $y
    variable unit_w
    variable unit_l
    variable rows
    variable columns
    variable array_x
    variable bus_order
    variable track_y {}
    set units [units]
    units microns

    # Row geometry from the unit size: tap, unit, gate line and drain tracks
    variable pitch_x [expr {$unit_l + 1.3}]
    variable unit_y [expr {1.1 + $unit_w / 2.0 + 0.095}]
    variable gate_y [expr {$unit_y + $unit_w / 2.0 + 0.045}]
    variable pitch_y [expr {ceil(($gate_y + 0.97) * 10) / 10.0}]   ;# upper track, space, next lowest track

    # Columns right of the array
    set array_end [expr {$array_x + $columns * $pitch_x - 0.62}]
    variable right_rail [expr {$array_end + 0.6}]
    variable bus_x [expr {$array_end + 3.0}]
    variable tap_switch [expr {$bus_x + 13.0}]
    variable switch_x [expr {$tap_switch + 3.0}]
    # vdd runs between the two outputs as a shield
    variable line [dict create if1 [expr {$switch_x + 2.0}] vdd [expr {$switch_x + 3.5}] \
        if2 [expr {$switch_x + 5.0}] bit [expr {$switch_x + 6.5}] trimb [expr {$switch_x + 7.5}]]
    variable inverter_x [expr {$switch_x + 10.5}]
    variable tap_inverter [expr {$inverter_x + 3.0}]
    variable vdd_right [expr {$inverter_x + 5.0}]
    variable trim_x [expr {$inverter_x + 6.0}]
    set width [expr {$trim_x + 5.5}]
    set height [expr {[row_y $rows] + 5.0}]

    # Device cells
    if {![cellname list exists idac_unit]} {
        device idac_unit sg13_hv_nmos $unit_w $unit_l
        device idac_sw sg13_hv_nmos 2 0.5
        device idac_swf sg13_hv_nmos 8 0.5
        device idac_invn sg13_hv_nmos 1 0.5
        device idac_invp sg13_hv_pmos 2 0.5
    }

    # Rails: vss along the bottom, vdd along the top
    foreach bottom [list 0 [expr {$height - 4.0}]] {
        rect m1 0 $bottom $width [expr {$bottom + 4.0}]
        rect m2 0 $bottom $width [expr {$bottom + 4.0}]
        rect via1 0.5 [expr {$bottom + 1.0}] [expr {$width - 0.5}] [expr {$bottom + 3.0}]
    }
    set top_rail [expr {[row_y [expr {$rows - 1}]] + 0.5}]
    rect m1 2.4 0 4.4 $top_rail
    rect m1 $right_rail 0 [expr {$right_rail + 1.0}] $top_rail

    # Unit array and the ipf bus at the left edge
    for {set row 0} {$row < $rows} {incr row} {
        unit_row $row
    }
    rect m2 0.6 [expr {[row_y 0] + $gate_y + 0.03}] 1.2 [expr {[row_y [expr {$rows - 1}]] + $gate_y + 0.33}]
    set ipf_y [expr {[row_y [expr {$rows / 2}]] + $gate_y + 0.18}]
    rect m2 0 [expr {$ipf_y - 0.15}] 1.2 [expr {$ipf_y + 0.15}]

    # Switch column and inverters, each with a substrate tap
    set tap_top [slot_y 25]
    foreach tap [list $tap_switch $tap_inverter] {
        rect hvpsd $tap [slot_y 1] [expr {$tap + 0.6}] $tap_top
        rect hvpsc [expr {$tap + 0.22}] [expr {[slot_y 1] + 0.3}] [expr {$tap + 0.38}] [expr {$tap_top - 0.3}]
        rect m1 $tap 0 [expr {$tap + 0.6}] $tap_top
    }
    steer 1 idac_swf 8 if1 vdd fixed1
    steer 3 idac_swf 8 if2 vdd fixed2
    for {set bit 0} {$bit < 5} {incr bit} {
        set slot [expr {5 + 4 * $bit}]
        steer $slot idac_sw 2 if1 bit group1_$bit
        steer [expr {$slot + 1}] idac_sw 2 vdd trimb group1_$bit
        steer [expr {$slot + 2}] idac_sw 2 vdd trimb group2_$bit
        steer [expr {$slot + 3}] idac_sw 2 if2 bit group2_$bit
        inverters $bit
    }

    # Buses from the array tracks down to the switches
    foreach net $bus_order {
        set ys [lsort -real [dict get $track_y $net]]
        vline [expr {$bus_x + [lsearch $bus_order $net]}] [expr {[lindex $ys 0] - 0.25}] [expr {[lindex $ys end] + 0.25}]
    }

    # Outputs to the top edge, vdd lines to the top rail
    set rail [expr {$height - 2.0}]
    vline [dict get $line if1] [expr {[slot_y 1] + 4.8}] $height
    vline [dict get $line if2] [expr {[slot_y 3] + 4.8}] $height
    vline [dict get $line vdd] [expr {[slot_y 1] + 8.6}] [expr {$rail + 0.3}]
    vline $vdd_right [expr {[slot_y 7] + 1.35}] [expr {$rail + 0.3}]
    via2 [dict get $line vdd] $rail
    via2 $vdd_right $rail

    # Thick oxide over the whole unit array: Magic writes it per cell, and the
    # units' and taps' pieces leave gaps under the 0.86 um spacing between rows
    set oxide [list [snap [expr {$x + $array_x - 0.6}]] [snap [expr {$y + [row_y 0] - 0.27}]] \
        [snap [expr {$x + $array_end + 0.3}]] [snap [expr {$y + [row_y [expr {$rows - 1}]] + $pitch_y}]]]
    set ports [dict create bbox [list $x $y [snap [expr {$x + $width}]] [snap [expr {$y + $height}]]] \
        oxide $oxide]
    foreach {name layer px py} [list \
            vdd metal2 0 [expr {$height - 2.0}] \
            vss metal2 0 2.0 \
            ipf metal2 0 $ipf_y \
            if1 metal3 [dict get $line if1] $height \
            if2 metal3 [dict get $line if2] $height \
            trim0 metal3 $trim_x 0 \
            trim1 metal3 [expr {$trim_x + 1}] 0 \
            trim2 metal3 [expr {$trim_x + 2}] 0 \
            trim3 metal3 [expr {$trim_x + 3}] 0 \
            trim4 metal3 [expr {$trim_x + 4}] 0] {
        dict set ports $name [list $layer [snap [expr {$x + $px}]] [snap [expr {$y + $py}]]]
    }
    units {*}$units
    return $ports
}
