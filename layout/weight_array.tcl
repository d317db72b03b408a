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
set plate [expr {$unit_side / 2.0 + 0.6}]
set pad [expr {$unit_side / 2.0 - 0.2}]
set unit [generate cap_cmim w $unit_side l $unit_side doports 0]

# Floorplan
# Column 0, the last column and rows 0 and 4 are the dummy ring. Each weight is a block of
# whole columns, three units a column, the short column outermost, one block for each pair and
# side. Each pair's P and N blocks are mirrored about the centre column. A dummy column
# separates every block from the next, so that every block of a weight sees the same
# neighbours whatever set it belongs to.
set rows 5
set pairs {}
foreach set_name {c a b} {
    foreach weight {1 2 3 4} { lappend pairs $set_name$weight }
}

# blocks from the centre outwards: weight, set, side on the west half
set blocks {
    {4 c p} {4 a n} {4 b p} {3 b n} {3 c p} {3 a n}
    {2 a p} {2 b n} {2 c p} {1 c n} {1 a p} {1 b n}
}
array set width {}
set half 0
foreach weight {1 2 3 4} {
    set width($weight) [expr {($units_of($weight) + 2) / 3}]
}
foreach block $blocks {
    incr half [expr {$width([lindex $block 0]) + 1}]
}
set centre [expr {$half + 1}]
set columns [expr {2 * $centre + 1}]
set top [expr {($rows - 1) * $pitch}]
set right [expr {($columns - 1) * $pitch}]
array set column {}
set west [expr {$centre - 1}]
foreach block $blocks {
    lassign $block weight set_name side
    set other [expr {$side eq "p" ? "n" : "p"}]
    set count $units_of($weight)
    for {set j 0} {$j < $width($weight)} {incr j} {
        set units [expr {min(3, $count - 3 * $j)}]
        set c [expr {$west - $j}]
        set column($c) [list $set_name$weight $side $units]
        set column([expr {2 * $centre - $c}]) [list $set_name$weight $other $units]
    }
    set west [expr {$west - $width($weight) - 1}]
}

# Units
for {set c 0} {$c < $columns} {incr c} {
    for {set r 0} {$r < $rows} {incr r} {
        place $unit [expr {$c * $pitch}] [expr {$r * $pitch}]
    }
}

# Dummy ring and separator columns: plates joined, both on vss
rect m5 -$plate -$plate [expr {$right + $plate}] $plate
rect m5 -$plate [expr {$top - $plate}] [expr {$right + $plate}] [expr {$top + $plate}]
rect m6 -$pad -$pad [expr {$right + $pad}] $pad
rect m6 -$pad [expr {$top - $pad}] [expr {$right + $pad}] [expr {$top + $pad}]
for {set c 0} {$c < $columns} {incr c} {
    if {[info exists column($c)]} continue
    set x [expr {$c * $pitch}]
    rect m5 [expr {$x - $plate}] -$plate [expr {$x + $plate}] [expr {$top + $plate}]
    rect m6 [expr {$x - $pad}] -$pad [expr {$x + $pad}] [expr {$top + $pad}]
}

# Weights: bottom plates (m5) leave south on metal4, top plates (TopMetal1) north on TopMetal2
set south_stub 3.05
set stack [expr {$top + 4.2}]
foreach c [array names column] {
    lassign $column($c) pair side units
    set x [expr {$c * $pitch}]
    set upper [expr {$units * $pitch}]
    rect m5 [expr {$x - $plate}] [expr {$pitch - $plate}] [expr {$x + $plate}] [expr {$upper + $plate}]
    rect m6 [expr {$x - $pad}] [expr {$pitch - $pad}] [expr {$x + $pad}] [expr {$upper + $pad}]
    if {$units < 3} {
        # places left in a short column: dummies joined to the ring
        rect m5 [expr {$x - $plate}] [expr {($units + 1) * $pitch - $plate}] [expr {$x + $plate}] $top
        rect m6 [expr {$x - $pad}] [expr {($units + 1) * $pitch - $pad}] [expr {$x + $pad}] $top
    }
    rect via4 [expr {$x - 0.5}] 2.75 [expr {$x + 0.5}] $south_stub
    rect via6 [expr {$x - 0.95}] [expr {$upper - 0.95}] [expr {$x + 0.95}] [expr {$upper + 0.95}]
    rect m7 [expr {$x - 1.0}] [expr {$upper - 1.0}] [expr {$x + 1.0}] [expr {$stack + 1.0}]
    rect via6 [expr {$x - 0.95}] [expr {$stack - 0.95}] [expr {$x + 0.95}] [expr {$stack + 0.95}]
    rect m6 [expr {$x - 1.0}] [expr {$stack - 1.0}] [expr {$x + 1.0}] [expr {$stack + 1.0}]
    rect via5 [expr {$x - 0.6}] [expr {$stack - 0.6}] [expr {$x + 0.6}] [expr {$stack + 0.6}]
    rect m5 [expr {$x - 1.0}] [expr {$stack - 1.0}] [expr {$x + 1.0}] [expr {$stack + 1.0}]
    rect via4 [expr {$x - 0.3}] [expr {$stack - 0.3}] [expr {$x + 0.3}] [expr {$stack + 0.3}]
}

# Buses on fixed metal3 tracks, listed from the grid outwards
# The N tracks come in the reverse order of the P tracks, and the still net (vcm, vcmi) runs
# on every track that would otherwise border only one twin, so that every N track has the
# twins of its P track's neighbours. Switches tap the still net on its outermost track.
set track_pitch 0.8
set south_bus -4.0
set north_bus [expr {$top + 6.8}]
array set track {}
array set levels {}
set order(south) [concat vcm [lmap p $pairs {string cat tp_ $p}] \
                      [lmap p [lreverse $pairs] {string cat tn_ $p}] vcm vrefp vcm vrefn vcm]
set order(north) [concat vcmi [lmap p $pairs {string cat bp_ $p}] \
                      [lmap p [lreverse $pairs] {string cat bn_ $p}] vcmi vgp vcmi vgn vcmi]
foreach side {south north} sign {-1 1} bus [list $south_bus $north_bus] {
    set t 0
    foreach net $order($side) {
        set track($net) [expr {$bus + $sign * $t * $track_pitch}]
        lappend levels($net) $track($net)
        incr t
    }
    set edge_of($side) [expr {$bus + $sign * (($t - 1) * $track_pitch + 0.2)}]
}
set south_edge $edge_of(south)
set north_edge $edge_of(north)

# A track runs from its westmost to its eastmost tap.
proc tap {net x0 x1} {
    global span
    if {[info exists span($net)]} {
        lassign $span($net) lo hi
        set x0 [expr {min($x0, $lo)}]
        set x1 [expr {max($x1, $hi)}]
    }
    set span($net) [list $x0 $x1]
}

# Array stubs down to their tracks
foreach c [array names column] {
    lassign $column($c) pair side units
    set x [expr {$c * $pitch}]
    set y $track(t${side}_$pair)
    rect m4 [expr {$x - 0.5}] [expr {$y - 0.2}] [expr {$x + 0.5}] $south_stub
    rect via3 [expr {$x - 0.5}] [expr {$y - 0.2}] [expr {$x + 0.5}] [expr {$y + 0.2}]
    tap t${side}_$pair [expr {$x - 0.5}] [expr {$x + 0.5}]
    set y $track(b${side}_$pair)
    rect m4 [expr {$x - 0.5}] [expr {$stack - 0.3}] [expr {$x + 0.5}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.5}] [expr {$y - 0.2}] [expr {$x + 0.5}] [expr {$y + 0.2}]
    tap b${side}_$pair [expr {$x - 0.5}] [expr {$x + 0.5}]
}

# Switch rows
# A slice is one transmission gate: metal2 risers for a and b at its ends, single-finger
# devices between them on a 1.1 um pitch, drains and sources gathered on metal3 lines below
# the fingers, gates on a metal1 line above them that the slice shares with its twin.
set finger_pitch 1.1

proc device_row {type x_a x_b sizes gate line_a line_b} {
    global finger_pitch
    lassign $sizes w count
    set cell [finger $type $w]
    set base [expr {$gate - $w / 2.0 - 0.125}]
    for {set f 0} {$f < $count} {incr f} {
        set x [expr {$x_a + 0.8 + $f * $finger_pitch}]
        place $cell $x $base
        set xs [expr {$x - 0.255}]
        set xd [expr {$x + 0.255}]
        if {$w < 0.5} {
            # the generator's contact pads on a narrow finger are under the metal1 minimum area
            rect m1 [expr {$xs - 0.15}] [expr {$base - 0.35}] [expr {$xs + 0.15}] $base
            rect m1 [expr {$xd - 0.15}] [expr {$base - 0.35}] [expr {$xd + 0.15}] $base
        }
        rect m2 [expr {$xs - 0.1}] [expr {$line_a - 0.2}] [expr {$xs + 0.1}] [expr {$base}]
        rect via2 [expr {$xs - 0.1}] [expr {$line_a - 0.1}] [expr {$xs + 0.1}] [expr {$line_a + 0.1}]
        rect m2 [expr {$xd - 0.1}] [expr {$line_b - 0.2}] [expr {$xd + 0.1}] [expr {$base}]
        rect via2 [expr {$xd - 0.1}] [expr {$line_b - 0.1}] [expr {$xd + 0.1}] [expr {$line_b + 0.1}]
    }
    set last [expr {$x_a + 0.8 + ($count - 1) * $finger_pitch}]
    rect m3 [expr {$x_a - 0.15}] [expr {$line_a - 0.2}] [expr {$last - 0.155}] [expr {$line_a + 0.2}]
    rect m3 [expr {$x_a + 0.445}] [expr {$line_b - 0.2}] [expr {$x_b + 0.15}] [expr {$line_b + 0.2}]
    rect via2 [expr {$x_a - 0.15}] [expr {$line_a - 0.2}] [expr {$x_a + 0.15}] [expr {$line_a + 0.2}]
    rect via2 [expr {$x_b - 0.15}] [expr {$line_b - 0.2}] [expr {$x_b + 0.15}] [expr {$line_b + 0.2}]
}

# Row heights below the south buses and above the north ones: nmos gate and a, b lines,
# pmos gate and a, b lines, riser end, vss rail, vdd rail, n-well
set row(south) [lmap v {-6.2 -9.1 -9.9  -1.7 -4.6 -5.4  -10.15  {-11.1 -10.3} {-1.2 -0.4} {-4.4 0.1}} {
    lmap y $v {expr {$south_edge + $y}}
}]
set row(north) [lmap v {5.0 3.0 2.2  8.3 7.0 6.2  7.25  {0.6 1.4} {9.0 9.8} {5.5 10.3}} {
    lmap y $v {expr {$north_edge + $y}}
}]

set slices(south) {
    ref {{p vrefp tp {2.0 4} {2.0 6}} {n tn vrefn {2.0 4} {2.0 6}}}
    cm {{p vcm tp {2.0 4} {2.0 6}} {n tn vcm {2.0 4} {2.0 6}}}
    sht {{p tp tn {2.0 2} {2.0 3}}}
}
# The str pair is drawn N first, so that vgp and vgn each face one vcmi riser in every group.
set slices(north) {
    crs {{p vgn bp {0.8 1} {0.3 1}} {n bn vgp {0.8 1} {0.3 1}}}
    bot {{p vcmi bp {0.9 1} {0.3 1}} {n bn vcmi {0.9 1} {0.3 1}}}
    str {{n vgn bn {0.8 1} {0.3 1}} {p bp vgp {0.8 1} {0.3 1}}}
}

proc net_of {name pair} {
    if {[string match {v*} $name]} { return $name }
    return ${name}_$pair
}

# Each switch row is centred under the weights. The order of the pairs keeps the P and the N
# taps of every pair close to the same distance from their blocks.
set row_order {c3 b1 c1 b4 b3 a4 c4 a2 a1 c2 a3 b2}
proc row_width {side} {
    global slices finger_pitch
    set width 0.0
    foreach {signal group} $slices($side) {
        foreach slice $group {
            lassign $slice half a b nsize psize
            set count [expr {max([lindex $nsize 1], [lindex $psize 1])}]
            set width [expr {$width + 2.3 + ($count - 1) * $finger_pitch}]
        }
    }
    return [expr {12 * ($width + 0.7) - 1.4}]
}

proc row_start {side} {
    global centre pitch
    return [expr {round((2 * $centre * $pitch - [row_width $side]) / 2.0 / 0.05) * 0.05}]
}

# supplies join west of the array or of the wider switch row
set edge [expr {min(0.0, [row_start south], [row_start north])}]

foreach side {south north} {
    lassign $row($side) gate_n line_an line_bn gate_p line_ap line_bp riser_end rail_ss rail_dd well
    set x [row_start $side]
    set x_start $x
    foreach pair $row_order {
        foreach {signal group} $slices($side) {
            set x_first $x
            foreach slice $group {
                lassign $slice half a b nsize psize
                set count [expr {max([lindex $nsize 1], [lindex $psize 1])}]
                set x_a $x
                set x_b [expr {$x + 1.6 + ($count - 1) * $finger_pitch}]
                device_row nmos $x_a $x_b $nsize $gate_n $line_an $line_bn
                device_row pmos $x_a $x_b $psize $gate_p $line_ap $line_bp
                foreach {riser net} [list $x_a [net_of $a $pair] $x_b [net_of $b $pair]] {
                    set y $track($net)
                    if {$side eq "south"} {
                        rect m2 [expr {$riser - 0.15}] $riser_end [expr {$riser + 0.15}] [expr {$y + 0.2}]
                    } else {
                        rect m2 [expr {$riser - 0.15}] [expr {$y - 0.2}] [expr {$riser + 0.15}] $riser_end
                    }
                    rect via2 [expr {$riser - 0.15}] [expr {$y - 0.2}] [expr {$riser + 0.15}] [expr {$y + 0.2}]
                    tap $net [expr {$riser - 0.15}] [expr {$riser + 0.15}]
                }
                set x_last [expr {$x_b - 0.8}]
                set x [expr {$x_b + 0.7}]
            }
            # shared gate lines, labelled as the subcircuit's control ports
            foreach {gate name} [list $gate_n ${signal}_$pair $gate_p ${signal}b_$pair] {
                set x0 [expr {$x_first + 0.37}]
                set x1 [expr {$x_last + 0.43}]
                rect m1 $x0 [expr {$gate - 0.08}] $x1 [expr {$gate + 0.12}]
                tag $name m1 $x0 [expr {$gate - 0.08}] [expr {$x0 + 0.2}] [expr {$gate + 0.12}] 1
            }
        }
        set x [expr {$x + 0.7}]
    }
    set x_end $x

    # wells and taps
    lassign $well y0 y1
    rect nwell [expr {$x_start - 5.0}] $y0 [expr {$x_end + 5.0}] $y1
    lassign $rail_dd y0 y1
    rect m1 [expr {$edge - 9.5}] $y0 [expr {$x_end + 4.5}] $y1
    rect nsc [expr {$x_start - 4.0}] $y0 [expr {$x_end + 4.0}] $y1
    lassign $rail_ss y0 y1
    rect m1 [expr {$edge - 12.5}] $y0 [expr {$x_end + 4.5}] $y1
    rect psc [expr {$x_start - 4.0}] $y0 [expr {$x_end + 4.0}] $y1
}

# Mirrored track spans
# The switch rows are not mirrored, so each P track is run on to cover the mirror image of its
# N twin and the reverse. Twins then have equal lengths and equal overlaps with their neighbours.
set axis [expr {2 * $centre * $pitch}]
set twins {vrefp vrefn vgp vgn vcm vcm vcmi vcmi}
foreach pair $pairs {
    lappend twins tp_$pair tn_$pair bp_$pair bn_$pair
}
foreach {net twin} $twins {
    lassign $span($net) p0 p1
    lassign $span($twin) n0 n1
    set x0 [expr {min($p0, $axis - $n1)}]
    set x1 [expr {max($p1, $axis - $n0)}]
    set span($net) [list $x0 $x1]
    set span($twin) [list [expr {$axis - $x1}] [expr {$axis - $x0}]]
}

# Still-net tracks run past every other track of their side and are strapped at both ends.
foreach side {south north} still {vcm vcmi} {
    set x0 Inf
    set x1 -Inf
    foreach net $order($side) {
        lassign $span($net) lo hi
        set x0 [expr {min($x0, $lo - 1.5)}]
        set x1 [expr {max($x1, $hi + 1.5)}]
    }
    set span($still) [list $x0 $x1]
    set ys [lsort -real $levels($still)]
    foreach x [list $x0 [expr {$x1 - 1.0}]] {
        rect m4 $x [expr {[lindex $ys 0] - 0.2}] [expr {$x + 1.0}] [expr {[lindex $ys end] + 0.2}]
        foreach y $ys {
            rect via3 $x [expr {$y - 0.2}] [expr {$x + 1.0}] [expr {$y + 0.2}]
        }
    }
    foreach y $ys {
        rect m3 $x0 [expr {$y - 0.2}] $x1 [expr {$y + 0.2}]
    }
}

# tracks, labelled at their west ends
foreach net [array names track] {
    set y $track($net)
    lassign $span($net) x0 x1
    rect m3 $x0 [expr {$y - 0.2}] $x1 [expr {$y + 0.2}]
    set port [string match {v*} $net]
    tag $net m3 $x0 [expr {$y - 0.2}] [expr {$x0 + 0.3}] [expr {$y + 0.2}] $port
}

# Supplies: both rows joined west of the array, ring tied to vss
lassign $row(south) - - - - - - - rail_ss_s rail_dd_s
lassign $row(north) - - - - - - - rail_ss_n rail_dd_n
rect m2 [expr {$edge - 9.0}] [lindex $rail_dd_s 0] [expr {$edge - 7.0}] [lindex $rail_dd_n 1]
rect via1 [expr {$edge - 9.0}] [lindex $rail_dd_s 0] [expr {$edge - 7.0}] [lindex $rail_dd_s 1]
rect via1 [expr {$edge - 9.0}] [lindex $rail_dd_n 0] [expr {$edge - 7.0}] [lindex $rail_dd_n 1]
rect m2 [expr {$edge - 12.0}] [lindex $rail_ss_s 0] [expr {$edge - 10.0}] [lindex $rail_ss_n 1]
rect via1 [expr {$edge - 12.0}] [lindex $rail_ss_s 0] [expr {$edge - 10.0}] [lindex $rail_ss_s 1]
rect via1 [expr {$edge - 12.0}] [lindex $rail_ss_n 0] [expr {$edge - 10.0}] [lindex $rail_ss_n 1]

# ring tie: bottom plates through metal4 to the vss riser, top plates through TopVia1 at the corner
rect via4 -2.05 6.0 -1.75 8.0
rect m4 [expr {$edge - 12.0}] 6.0 -1.75 8.0
rect via3 [expr {$edge - 11.9}] 6.2 [expr {$edge - 10.1}] 6.9
rect m3 [expr {$edge - 12.0}] 6.1 [expr {$edge - 10.0}] 7.9
rect via2 [expr {$edge - 11.9}] 7.1 [expr {$edge - 10.1}] 7.8
rect m5 -$plate $top $plate [expr {$top + 4.4}]
rect m6 -$pad $top $pad [expr {$top + 4.4}]
rect via5 -0.6 [expr {$top + 3.1}] 0.6 [expr {$top + 4.3}]
tag vdd m1 [expr {$edge - 6.0}] [lindex $rail_dd_s 0] [expr {$edge - 5.0}] [lindex $rail_dd_s 1] 1
tag vss m1 [expr {$edge - 6.0}] [lindex $rail_ss_s 0] [expr {$edge - 5.0}] [lindex $rail_ss_s 1] 1

save weight_array
gds write weight_array.gds
quit -noprompt
