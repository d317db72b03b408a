# Magic script: the weight array of spice/weight_array.sp, drawn from the kit's generators
# Run from the output folder: magic -dnull -noconsole -rcfile <kit magicrc> weight_array.tcl

source [file join [file dirname [file normalize [info script]]] draw.tcl]
set top_cell weight_array

# unit side and unit counts, from the one table that the netlist generator reads too
set table [read_table [file join [file dirname [file normalize [info script]]] .. spice capacitor_units.txt]]
set unit_side [dict get $table unit_um]
array set units_of {}
foreach weight {1 2 3 4} { set units_of($weight) [dict get $table w$weight] }

drc off
units microns
cellname create weight_array
load weight_array

# Pitch and plate margins follow the unit: 0.6 um of Metal5 around the MIM and 0.6 um between plates.
set pitch [expr {$unit_side + 1.8}]
set column_pitch $pitch
set plate [expr {$unit_side / 2.0 + 0.6}]
set pad [expr {$unit_side / 2.0 - 0.2}]
set mim [expr {$unit_side / 2.0}]
set unit [generate cap_cmim w $unit_side l $unit_side doports 0]

# Column map of the west half
# Each column holds the top part of one set-weight (north, P side in the west half) and the
# bottom part of another (south, N side). The east half is the same map with P and N
# exchanged, so every pair sits in cross-coupled blocks. Entries: top weight and set, bottom
# weight and set. The sets of a weight share their centroid exactly. A part couples about
# 0.035 fF a row into the bottom plates of the parts beside it, and the end columns lose one
# neighbour, so of the maps with a shared centroid in at most nine rows this is the one whose
# sets came closest on the extracted layout.
set column_map {
    {2 c 3 c} {4 b 3 b} {3 a 4 a} {2 a 3 a} {3 b 2 b} {3 c 1 b}
    {4 c 4 c} {2 b 1 c} {1 a 2 a} {1 c 1 a} {1 b 4 b} {4 a 2 c}
}
# w1 keeps its larger half in the top part and w4 in the bottom part, which the map needs
array set top_units {}
foreach weight {1 2 3 4} { set top_units($weight) [expr {$units_of($weight) / 2}] }
set top_units(1) [expr {$units_of(1) - $top_units(1)}]

set half [llength $column_map]
set columns [expr {2 * $half + 3}]
set rows 0
foreach entry $column_map {
    lassign $entry top_weight - bottom_weight -
    set used [expr {$top_units($top_weight) + $units_of($bottom_weight) - $top_units($bottom_weight)}]
    set rows [expr {max($rows, $used)}]
}
set north_row [expr {$rows + 1}]
set right [expr {($columns - 1) * $column_pitch}]
set north [expr {$north_row * $pitch}]

# parts: column, first and last row, set-weight, side
set parts {}
for {set p 0} {$p < $half} {incr p} {
    lassign [lindex $column_map $p] top_weight top_set bottom_weight bottom_set
    set top_count $top_units($top_weight)
    set bottom_count [expr {$units_of($bottom_weight) - $top_units($bottom_weight)}]
    foreach east {0 1} {
        set c [expr {1 + $p + $east * ($half + 1)}]
        set top_side [expr {$east ? "n" : "p"}]
        set bottom_side [expr {$east ? "p" : "n"}]
        lappend parts [list $c [expr {$north_row - $top_count}] $rows $top_set$top_weight $top_side top]
        lappend parts [list $c 1 $bottom_count $bottom_set$bottom_weight $bottom_side bottom]
    }
}

# The sets of a weight must share their centroid; a new unit table needs a new map.
array set centroid {}
foreach part $parts {
    lassign $part c first last name side
    for {set r $first} {$r <= $last} {incr r} {
        if {![info exists centroid($side$name)]} { set centroid($side$name) {0 0} }
        lassign $centroid($side$name) sx sy
        set centroid($side$name) [list [expr {$sx + $c}] [expr {$sy + $r}]]
    }
}
foreach side {p n} {
    foreach weight {1 2 3 4} {
        set sums [lsort -unique [lmap set_name {c a b} {set centroid($side$set_name$weight)}]]
        if {[llength $sums] != 1} {
            error "the sets of w$weight do not share their centroid ($sums): the column map needs redoing"
        }
    }
}

# Units: every place holds a cap_cmim, except the gaps between a column's parts, which hold
# Metal5 and TopMetal1 plates on vss without a MIM so that no unit floats.
array set occupied {}
foreach part $parts {
    lassign $part c first last
    for {set r $first} {$r <= $last} {incr r} { set occupied($c,$r) 1 }
}
set centre_column [expr {$half + 1}]
proc ring_place {c r} {
    global columns north_row centre_column
    return [expr {$r == 0 || $c == 0 || $c == $columns - 1 || $c == $centre_column || $r == $north_row}]
}
for {set c 0} {$c < $columns} {incr c} {
    for {set r 0} {$r <= $north_row} {incr r} {
        set x [expr {$c * $column_pitch}]
        set y [expr {$r * $pitch}]
        if {[info exists occupied($c,$r)] || [ring_place $c $r]} {
            place $unit $x $y
        } else {
            rect m5 [expr {$x - $plate}] [expr {$y - $plate}] [expr {$x + $plate}] [expr {$y + $plate}]
            rect m6 [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
            rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
            # gap plates reach vss through the south ring
            rect via4 [expr {$x + 1.35}] [expr {$y - 2.0}] [expr {$x + 1.65}] [expr {$y - 1.7}]
            rect m4 [expr {$x + 1.35}] 1.7 [expr {$x + 1.65}] [expr {$y - 1.7}]
            rect via4 [expr {$x + 1.35}] 1.7 [expr {$x + 1.65}] 2.0
        }
    }
}

# Dummy ring: the south row, the outer columns and the centre column, plates joined on vss.
# The north row is not part of it: there each column's top part leaves north.
foreach c [list 0 $centre_column [expr {$columns - 1}]] {
    set x [expr {$c * $column_pitch}]
    rect m5 [expr {$x - $plate}] -$plate [expr {$x + $plate}] [expr {$north + $plate}]
    rect m6 [expr {$x - $pad}] -$pad [expr {$x + $pad}] [expr {$north + $pad}]
}
rect m5 -$plate -$plate [expr {$right + $plate}] $plate
rect m6 -$pad -$pad [expr {$right + $pad}] $pad

# Parts: plates joined in a strip along the column
# Bottom plates (Metal5, tp and tn) leave south on Metal4 from the part's lowest unit. Top
# plates (TopMetal1, bp and bn) leave north: the top part through the north row unit, whose
# Metal5 is tied to its TopMetal1 so that it is a shorted dummy, and the bottom part on
# TopMetal2 over the column.
set stack [expr {$north + 2.2}]
set landing [expr {$north + 4.8}]
array set taps {}
proc tap {net x} {
    global taps
    lappend taps($net) $x
}
array set drops {}
foreach part $parts {
    lassign $part c first last name side place
    set x [expr {$c * $column_pitch}]
    set y0 [expr {$first * $pitch}]
    set y1 [expr {$last * $pitch}]
    rect m5 [expr {$x - $plate}] [expr {$y0 - $plate}] [expr {$x + $plate}] [expr {$y1 + $plate}]
    rect m6 [expr {$x - $pad}] [expr {$y0 - $pad}] [expr {$x + $pad}] [expr {$y1 + $pad}]
    set offset [expr {$place eq "top" ? -1.6 : -1.0}]
    set xs [expr {$x + $offset}]
    rect via4 [expr {$xs - 0.15}] [expr {$y0 - 2.0}] [expr {$xs + 0.15}] [expr {$y0 - 1.7}]
    lappend drops(t${side}_$name) [list $xs [expr {$y0 - 1.85}]]
    if {$place eq "top"} {
        # north row unit: Metal5 extended past the MIM and tied up through TopVia1
        rect m5 [expr {$x - $plate}] [expr {$north + $plate}] [expr {$x + $plate}] [expr {$north + 2.95}]
        rect m6 [expr {$x - $pad}] [expr {$y1 + $pad}] [expr {$x + $pad}] [expr {$north + 3.14}]
        rect via5 [expr {$x - 0.31}] [expr {$stack}] [expr {$x + 0.31}] [expr {$stack + 0.62}]
        rect via4 [expr {$x - 1.75}] [expr {$stack + 0.1}] [expr {$x - 1.45}] [expr {$stack + 0.4}]
        lappend drops(b${side}_$name) [list [expr {$x - 1.6}] [expr {$stack + 0.25}]]
    } else {
        rect via6 [expr {$x - 0.95}] [expr {$y1 - 0.95}] [expr {$x + 0.95}] [expr {$y1 + 0.95}]
        rect m7 [expr {$x - 1.0}] [expr {$y1 - 1.0}] [expr {$x + 1.0}] [expr {$landing + 2.0}]
        rect m6 [expr {$x - 1.0}] $landing [expr {$x + 1.0}] [expr {$landing + 2.0}]
        rect via6 [expr {$x - 0.95}] [expr {$landing + 0.05}] [expr {$x + 0.95}] [expr {$landing + 1.95}]
        rect via5 [expr {$x - 0.31}] [expr {$landing + 0.69}] [expr {$x + 0.31}] [expr {$landing + 1.31}]
        rect m5 [expr {$x - 1.2}] [expr {$landing + 0.5}] [expr {$x + 0.5}] [expr {$landing + 1.5}]
        rect via4 [expr {$x - 1.05}] [expr {$landing + 0.85}] [expr {$x - 0.75}] [expr {$landing + 1.15}]
        lappend drops(b${side}_$name) [list [expr {$x - 0.9}] [expr {$landing + 1.0}]]
    }
}

# Track bands
# Every band is Metal3 on a 0.6 um pitch with vss at both edges and between the P and the N
# group. The N group lies in the reverse order of the P group, so that twins mirror each
# other about the middle shield and see the twins of each other's neighbours.
set pairs {}
foreach set_name {c a b} {
    foreach weight {1 2 3 4} { lappend pairs $set_name$weight }
}
set track_pitch 0.6
array set track {}
proc band {base step nets} {
    global track track_pitch
    set t 0
    foreach net $nets {
        set y [expr {$base + $step * $t * $track_pitch}]
        if {$net eq "vss"} {
            lappend track(vss) $y
        } else {
            set track($net) $y
        }
        incr t
    }
    return [expr {$base + $step * ($t - 1) * $track_pitch}]
}
# top-plate band under the south rows of the grid, top-plate switch rows below the grid
set plate_band [concat vss [lmap p $pairs {string cat tp_ $p}] vss \
                    [lmap p [lreverse $pairs] {string cat tn_ $p}] vss]
set tp_top [band -1.8 1 $plate_band]
set bottom_band [concat vss [lmap p $pairs {string cat bn_ $p}] vss \
                     [lmap p [lreverse $pairs] {string cat bp_ $p}] vss]
set bp_base [expr {$landing + 2.5}]
set bp_top [band $bp_base 1 $bottom_band]

# Part exits down (top plates) and up (bottom plates) to their tracks
foreach net [array names drops] {
    foreach drop $drops($net) {
        lassign $drop x y
        set yt $track($net)
        rect m4 [expr {$x - 0.15}] [expr {min($y, $yt) - 0.25}] [expr {$x + 0.15}] [expr {max($y, $yt) + 0.25}]
        rect via3 [expr {$x - 0.15}] [expr {$yt - 0.15}] [expr {$x + 0.15}] [expr {$yt + 0.15}]
        tap $net $x
    }
}

# Switches
# A switch is a transmission gate from the kit's multi-finger devices, NMOS over PMOS with
# their a-side diffusions joined on a Metal1 bar between them. The bar leaves on a Metal4
# riser to the buses, the b side on a Metal2 riser to the plate tracks. Fingers are at most
# 2 um, as in spice/tgate.sp. The P and N switches of a family stand side by side, copies by
# translation, and share the gate lines that carry the family's control ports.
array set device {}
proc device {type w} {
    global device
    set fingers [expr {max(1, int(ceil($w / 2.0 - 1e-3)))}]
    set finger_w [expr {$w / $fingers}]
    if {![info exists device($type,$w)]} {
        if {$type eq "nmos"} {
            set contacts {topc 1 botc 0}
        } else {
            set contacts {topc 0 botc 1}
        }
        set device($type,$w) [generate sg13_lv_$type w $finger_w l 0.13 nf $fingers {*}$contacts \
                                  viagate 0 viasrc 0 viadrn 0 doports 0 guard 0 conn_gates 1]
    }
    return [list $device($type,$w) $fingers $finger_w]
}

# strip positions of a device of f fingers centred at x: a strips first
proc strips {x fingers} {
    set a {}
    set b {}
    for {set i 0} {$i <= $fingers} {incr i} {
        set xi [expr {$x + ($i - $fingers / 2.0) * 0.51}]
        if {$i % 2} { lappend b $xi } else { lappend a $xi }
    }
    return [list $a $b]
}

# One transmission gate centred at x with its a bar at y0. Returns the x of the a riser,
# the x of the b riser and the gate lines' heights.
proc tgate {x y0 wn wp a_up} {
    lassign [device nmos $wn] ncell nf nw
    lassign [device pmos $wp] pcell pf pw
    set n_low [expr {$y0 + 0.4}]
    set n_high [expr {$n_low + $nw}]
    set p_high [expr {$y0 - 0.4}]
    set p_low [expr {$p_high - $pw}]
    place $ncell $x [expr {$n_low + $nw / 2.0 + 0.095}]
    place $pcell $x [expr {$p_high - $pw / 2.0 - 0.095}]
    lassign [strips $x $nf] na nb
    lassign [strips $x $pf] pa pb
    set b_riser [expr {max([lindex $pb end], [lindex $nb end])}]
    if {$nf == 1 && $pf == 1} {
        set b_riser [expr {$b_riser + 0.345}]
    }

    # a side: strips down or up to the bar
    foreach xa $na { rect m1 [expr {$xa - 0.13}] [expr {$y0 - 0.15}] [expr {$xa + 0.13}] [expr {$n_low + 0.1}] }
    foreach xa $pa { rect m1 [expr {$xa - 0.13}] [expr {$p_high - 0.1}] [expr {$xa + 0.13}] [expr {$y0 + 0.15}] }
    set bar [concat $na $pa]
    set bar_lo [expr {min([tcl::mathfunc::min {*}$bar], $x - 0.255) - 0.13}]
    set bar_hi [expr {[tcl::mathfunc::max {*}$bar] + 0.13}]
    rect m1 $bar_lo [expr {$y0 - 0.15}] $bar_hi [expr {$y0 + 0.15}]
    set xa [expr {$nf == 1 ? $x - 0.255 : $x - 0.51}]
    rect via1 [expr {$xa - 0.1}] [expr {$y0 - 0.1}] [expr {$xa + 0.1}] [expr {$y0 + 0.1}]
    rect m2 [expr {$xa - 0.2}] [expr {$y0 - 0.12}] [expr {$xa + 0.2}] [expr {$y0 + 0.28}]

    # b side: one via on every b strip and a Metal2 bar to the riser
    set yn [expr {($n_low + $n_high) / 2.0}]
    set yp [expr {$pw < 0.5 ? $p_high - 0.095 : ($p_low + $p_high) / 2.0}]
    foreach xb $nb { rect via1 [expr {$xb - 0.1}] [expr {$yn - 0.1}] [expr {$xb + 0.1}] [expr {$yn + 0.1}] }
    foreach xb $pb {
        if {$pw < 0.5} {
            # the generator's strip on a narrow finger is under the metal1 minimum area
            rect m1 [expr {$xb - 0.15}] [expr {$yp - 0.165}] [expr {$xb + 0.15}] [expr {$yp + 0.165}]
        }
        rect via1 [expr {$xb - 0.1}] [expr {$yp - 0.1}] [expr {$xb + 0.1}] [expr {$yp + 0.1}]
    }
    if {$nw < 0.5 || $nf == 1} {
        foreach xb $nb { rect m1 [expr {$xb - 0.13}] [expr {$yn - 0.165}] [expr {$xb + 0.13}] [expr {$yn + 0.165}] }
    }
    rect m2 [expr {[lindex $nb 0] - 0.1}] [expr {$yn - 0.15}] [expr {$b_riser + 0.15}] [expr {$yn + 0.15}]
    rect m2 [expr {[lindex $pb 0] - 0.1}] [expr {$yp - 0.15}] [expr {$b_riser + 0.15}] [expr {$yp + 0.15}]
    rect m2 [expr {$b_riser - 0.15}] [expr {$yp - 0.15}] [expr {$b_riser + 0.15}] [expr {$yn + 0.15}]

    # a riser: up a stack to Metal4, or on Metal2 where both sides go to plate tracks
    if {$a_up eq "m2"} {
        rect m2 [expr {$xa - 0.15}] [expr {$y0 - 0.12}] [expr {$xa + 0.15}] [expr {$yn + 0.15}]
    } else {
        rect via2 [expr {$xa - 0.1}] [expr {$y0 - 0.01}] [expr {$xa + 0.1}] [expr {$y0 + 0.19}]
        rect m3 [expr {$xa - 0.2}] [expr {$y0 - 0.12}] [expr {$xa + 0.2}] [expr {$y0 + 0.28}]
        rect via3 [expr {$xa - 0.1}] [expr {$y0 - 0.01}] [expr {$xa + 0.1}] [expr {$y0 + 0.19}]
        rect m4 [expr {$xa - 0.2}] [expr {$y0 - 0.12}] [expr {$xa + 0.2}] [expr {$y0 + 0.28}]
    }
    return [list $xa $b_riser [expr {$n_high + 0.14}] [expr {$p_low - 0.30}] $yn $yp]
}

# a riser on Metal4 from the stack at y0 to a bus track, or on Metal2 to a plate track
proc riser {layer x from to net} {
    set lo [expr {min($from, $to)}]
    set hi [expr {max($from, $to)}]
    if {$layer eq "m4"} {
        rect m4 [expr {$x - 0.15}] [expr {$lo - 0.15}] [expr {$x + 0.15}] [expr {$hi + 0.15}]
        rect via3 [expr {$x - 0.15}] [expr {$to - 0.15}] [expr {$x + 0.15}] [expr {$to + 0.15}]
    } else {
        rect m2 [expr {$x - 0.15}] [expr {$lo - 0.15}] [expr {$x + 0.15}] [expr {$hi + 0.15}]
        rect via2 [expr {$x - 0.15}] [expr {$to - 0.15}] [expr {$x + 0.15}] [expr {$to + 0.15}]
    }
    tap $net $x
}

# A family: tgates at the given centres, gate lines joined, labelled as control ports.
proc family {signal pair centres y0 wn wp a_nets b_nets a_track_of a_layer b_from} {
    global track
    set gates {}
    foreach x $centres a_net $a_nets b_net $b_nets {
        set a_up [expr {$a_layer eq "m2" ? "m2" : "stack"}]
        lassign [tgate $x $y0 $wn $wp $a_up] xa xb gate_n gate_p yn yp
        if {$a_layer eq "m2"} {
            riser m2 $xa $yn $track($a_net) $a_net
        } else {
            riser m4 $xa $y0 $track($a_net) $a_net
        }
        riser m2 $xb [expr {$b_from eq "n" ? $yn : $yp}] $track($b_net) $b_net
        lappend gates $x
    }
    set x0 [expr {[lindex $gates 0] - 0.3}]
    set x1 [expr {[lindex $gates end] + 0.3}]
    lassign [device nmos $wn] - nf
    lassign [device pmos $wp] - pf
    set nx0 [expr {[lindex $gates 0] - $nf * 0.255}]
    set nx1 [expr {[lindex $gates end] + $nf * 0.255}]
    set px0 [expr {[lindex $gates 0] - $pf * 0.255}]
    set px1 [expr {[lindex $gates end] + $pf * 0.255}]
    rect m1 $nx0 $gate_n $nx1 [expr {$gate_n + 0.16}]
    tag ${signal}_$pair m1 $nx0 $gate_n [expr {$nx0 + 0.2}] [expr {$gate_n + 0.16}] 1
    rect m1 $px0 $gate_p $px1 [expr {$gate_p + 0.16}]
    tag ${signal}b_$pair m1 $px0 $gate_p [expr {$px0 + 0.2}] [expr {$gate_p + 0.16}] 1
}

# switch rows: rails and wells around the tgates of a row
proc rails {x0 x1 y0 wn wp} {
    set top [expr {$y0 + 0.4 + $wn + 0.3}]
    set bottom [expr {$y0 - 0.4 - $wp - 0.3}]
    rect m1 $x0 [expr {$top + 0.4}] $x1 [expr {$top + 0.8}]
    rect psd [expr {$x0 + 0.9}] [expr {$top + 0.35}] [expr {$x1 - 0.1}] [expr {$top + 0.85}]
    rect psc [expr {$x0 + 1.0}] [expr {$top + 0.45}] [expr {$x1 - 0.2}] [expr {$top + 0.75}]
    rect m1 $x0 [expr {$bottom - 0.8}] $x1 [expr {$bottom - 0.4}]
    rect nwell [expr {$x0 + 0.5}] [expr {$bottom - 1.2}] [expr {$x1 + 0.3}] [expr {$y0 - 0.09}]
    rect nsd [expr {$x0 + 0.9}] [expr {$bottom - 0.85}] [expr {$x1 - 0.1}] [expr {$bottom - 0.35}]
    rect nsc [expr {$x0 + 1.0}] [expr {$bottom - 0.75}] [expr {$x1 - 0.2}] [expr {$bottom - 0.45}]
    return [list [expr {$top + 0.6}] [expr {$bottom - 0.6}]]
}

set west -6.0
set x_start 2.0
array set rail {}

# South: row 1 holds ref and sht, row 2 the cm family under the ref one. Row 2 is shifted so
# that its b risers pass row 1 between two devices.
set ref_pitch 3.6
set pair_pitch 9.4
set shift 0.805
set row1 [expr {-$plate - 0.6 - 3.5}]
set bus_base [expr {$row1 - 3.5 - 1.2}]
set bus_bottom [band $bus_base -1 {vss vrefp vcm vrefn vss}]
set row2 [expr {$bus_bottom - 0.6 - 3.5}]
set x $x_start
foreach pair $pairs {
    family ref $pair [list $x [expr {$x + $ref_pitch}]] $row1 8.0 12.0 {vrefp vrefn} \
        [list tp_$pair tn_$pair] track m4 n
    family sht $pair [list [expr {$x + $ref_pitch + 2.9}]] $row1 4.0 6.0 [list tp_$pair] \
        [list tn_$pair] track m2 n
    family cm $pair [list [expr {$x + $shift}] [expr {$x + $ref_pitch + $shift}]] $row2 8.0 12.0 \
        {vcm vcm} [list tp_$pair tn_$pair] track m4 n
    set x [expr {$x + $pair_pitch}]
}
set south_end [expr {$x - $pair_pitch + $ref_pitch + 4.5}]
set rail(south1) [rails $west $south_end $row1 2.0 2.0]
set rail(south2) [rails $west $south_end $row2 2.0 2.0]

# North: bot, str and crs of each pair. Within str and crs the first device of the family
# taps vgp and the second vgn, so crs is drawn N first.
set vg_pitch 1.5
set family_gap 2.0
set row3 [expr {$bp_top + 0.15 + 2.6}]
set vg_base [expr {$row3 + 2.4 + 0.9}]
set vg_top [band $vg_base 1 {vss vcmi vss vgp vss vgn vss}]
set x $x_start
foreach pair $pairs {
    family bot $pair [list $x [expr {$x + $vg_pitch}]] $row3 0.9 0.3 {vcmi vcmi} \
        [list bp_$pair bn_$pair] track m4 p
    set x [expr {$x + $vg_pitch + $family_gap}]
    family str $pair [list $x [expr {$x + $vg_pitch}]] $row3 0.8 0.3 {vgp vgn} \
        [list bp_$pair bn_$pair] track m4 p
    set x [expr {$x + $vg_pitch + $family_gap}]
    family crs $pair [list $x [expr {$x + $vg_pitch}]] $row3 0.8 0.3 {vgp vgn} \
        [list bn_$pair bp_$pair] track m4 p
    set x [expr {$x + $vg_pitch + $family_gap}]
}
set north_end [expr {$x - $family_gap + 1.0}]
set rail(north) [rails $west $north_end $row3 0.9 0.3]

# Tracks: each runs between its outermost taps, and twins over the same stretch, the union
# of both, so that they have equal lengths and the same neighbours.
array set span {}
foreach net [array names taps] {
    set span($net) [list [tcl::mathfunc::min {*}$taps($net)] [tcl::mathfunc::max {*}$taps($net)]]
}
set twins {vrefp vrefn}
foreach pair $pairs {
    lappend twins tp_$pair tn_$pair bp_$pair bn_$pair
}
foreach {p n} $twins {
    lassign $span($p) p0 p1
    lassign $span($n) n0 n1
    set span($p) [list [expr {min($p0, $n0)}] [expr {max($p1, $n1)}]]
    set span($n) $span($p)
}
set east [expr {max($right + $plate, $north_end, $south_end) + 1.0}]
foreach net [array names track] {
    if {$net eq "vss"} continue
    set y $track($net)
    lassign $span($net) x0 x1
    set x0 [expr {$x0 - 0.3}]
    set x1 [expr {$x1 + 0.3}]
    set port [string match {v*} $net]
    if {$net in {vgp vgn vcmi}} {
        set x1 $east
        rect m3 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
        tag $net m3 [expr {$x1 - 0.3}] [expr {$y - 0.15}] $x1 [expr {$y + 0.15}] 1
    } else {
        if {$port} { set x0 [expr {$west + 3.0}] }
        rect m3 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
        tag $net m3 $x0 [expr {$y - 0.15}] [expr {$x0 + 0.3}] [expr {$y + 0.15}] $port
    }
}

# Supplies: vss on a Metal4 strap west of the grid that ties the ring, the shields and the
# rails; vdd on a Metal2 strap that joins the rails.
set strap [expr {-$plate - 0.9}]
set low [lindex $rail(south2) 1]
set high [tcl::mathfunc::max {*}$track(vss)]
rect m4 [expr {$strap - 0.3}] [expr {$low - 0.3}] [expr {$strap + 0.3}] [expr {$high + 0.3}]
foreach y $track(vss) {
    rect m3 [expr {$strap - 0.3}] [expr {$y - 0.15}] $east [expr {$y + 0.15}]
    rect via3 [expr {$strap - 0.15}] [expr {$y - 0.15}] [expr {$strap + 0.15}] [expr {$y + 0.15}]
}
foreach name {south1 south2 north} {
    lassign $rail($name) y_ss y_dd
    rect via1 [expr {$strap - 0.15}] [expr {$y_ss - 0.15}] [expr {$strap + 0.15}] [expr {$y_ss + 0.15}]
    rect m2 [expr {$strap - 0.2}] [expr {$y_ss - 0.2}] [expr {$strap + 0.2}] [expr {$y_ss + 0.2}]
    rect via2 [expr {$strap - 0.15}] [expr {$y_ss - 0.15}] [expr {$strap + 0.15}] [expr {$y_ss + 0.15}]
    rect m3 [expr {$strap - 0.2}] [expr {$y_ss - 0.2}] [expr {$strap + 0.2}] [expr {$y_ss + 0.2}]
    rect via3 [expr {$strap - 0.15}] [expr {$y_ss - 0.15}] [expr {$strap + 0.15}] [expr {$y_ss + 0.15}]
    rect via1 [expr {$west + 0.6}] [expr {$y_dd - 0.15}] [expr {$west + 0.9}] [expr {$y_dd + 0.15}]
}
rect m2 [expr {$west + 0.5}] [expr {[lindex $rail(south2) 1] - 0.2}] [expr {$west + 1.0}] \
    [expr {[lindex $rail(north) 1] + 0.2}]
lassign $rail(south2) y_ss y_dd
tag vdd m1 [expr {$west + 1.5}] [expr {$y_dd - 0.2}] [expr {$west + 2.0}] [expr {$y_dd + 0.2}] 1
tag vss m1 [expr {$west + 1.5}] [expr {$y_ss - 0.2}] [expr {$west + 2.0}] [expr {$y_ss + 0.2}] 1

# ring ties: Metal5 to the strap through Via4, TopMetal1 to Metal5 through TopVia1 west of
# the south-west corner
rect m5 [expr {$strap - 0.7}] -1.0 -$plate 1.0
rect via4 [expr {$strap - 0.15}] 0.4 [expr {$strap + 0.15}] 0.7
rect m6 [expr {$strap - 1.0}] -0.4 -$pad 1.3
rect via5 [expr {$strap - 0.6}] 0.1 [expr {$strap + 0.02}] 0.72

save weight_array
gds write weight_array.gds
quit -noprompt
