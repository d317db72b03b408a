# Magic script: the biquad core of spice/biquad_core.sp, drawn from the kit's generators
# Run from the output folder: magic -dnull -noconsole -rcfile <kit magicrc> biquad_core.tcl

drc off
units microns
cellname create biquad_core
load biquad_core

source [file join [file dirname [file normalize [info script]]] draw.tcl]
set top_cell biquad_core

# Capacitor table
set table_path [file normalize [file join [file dirname [info script]] .. spice capacitor_units.txt]]
array set table [read_table $table_path]
foreach name {unit_um a b c d f} {
    if {![info exists table($name)]} { error "$table_path: no row $name" }
}

# Unit and plate margins as in the weight array, so that A's unit equals the weights' unit
set size $table(unit_um)
set pitch [expr {$size + 1.8}]
set plate [expr {$size / 2.0 + 0.6}]
set pad [expr {$size / 2.0 - 0.2}]
set unit [generate cap_cmim w $size l $size doports 0]

# Floorplan
# One grid of 44 columns by 33 rows. Columns 0 and 29 ring integrator 1's group (D with A,
# columns 1 to 28), columns 30 and 43 integrator 2's group (B, C, F, columns 31 to 42), and
# rows 0 and 32 are dummies across both. Integrator 1's columns mirror about the group's
# centre, and in integrator 2's group every capacitor's P and N share a centroid on the
# group's centre line.
set height 31
set rows [expr {$height + 2}]
set columns 44
set top [expr {($rows - 1) * $pitch}]
set right [expr {($columns - 1) * $pitch}]
set ring_columns {0 29 30 43}
set boundary [expr {29.5 * $pitch}]

# plate nets: top (PLUS, virtual-ground side, north) and bottom (south)
array set plates {
    d,p {vgp v1n}     d,n {vgn v1p}
    a,p {ap_vg ap_in} a,n {an_vg an_in}
    b,p {vg2p outn}   b,n {vg2n outp}
    c,p {cp_vg cp_in} c,n {cn_vg cn_in}
    f,p {fp_vg fp_in} f,n {fn_vg fn_in}
}

# units of each of a capacitor's columns in a band; spares come off in the given order
proc spread {units count order} {
    global height
    set counts [lrepeat $count $height]
    set spare [expr {$count * $height - $units}]
    if {$spare < 0 || $spare > $count * $height} { error "$units units do not fit $count columns" }
    for {set k 0} {$k < $spare} {incr k} {
        set c [lindex $order [expr {$k % [llength $order]}]]
        lset counts $c [expr {[lindex $counts $c] - 1}]
    }
    return $counts
}

# Column contents: runs of rows {name side first last exits}. A run with exits 1 takes its
# top plate north on TopMetal2 and its bottom plate south on Metal4, and B's runs (exits
# south) take only the bottom plate, since their top plates share a strap. Spare places
# are dummies.
array set runs {}

# Integrator 1: the west half runs D_P x3, A_P A_N, D_N x5, A_N A_P, D_P x2 and the east half
# mirrors it. A's columns stand in P/N pairs, so each has a D column of its own side on one
# hand and the other side's A on the other. A's bottom plate couples into the top plates of
# both, which the differential charge adds once and subtracts once. With a D of its own side
# on both hands, A read 0.6 percent above the weights' unit.
set west_half {{d p} {d p} {d p} {a p} {a n} {d n} {d n} {d n} {d n} {d n} {a n} {a p} {d p} {d p}}
set sequence [concat $west_half [lreverse $west_half]]
foreach name {d a} {
    foreach side {p n} {
        set owned {}
        set c 1
        foreach entry $sequence {
            if {$entry eq [list $name $side]} { lappend owned $c }
            incr c
        }
        # spares come off the outer and inner columns in mirror pairs
        set count [llength $owned]
        set order {}
        for {set k 0} {$k < $count / 2} {incr k} { lappend order $k [expr {$count - 1 - $k}] }
        set counts [spread $table($name) $count $order]
        foreach c $owned units $counts {
            set runs($c) [list [list $name $side 1 $units 1]]
            if {$units < $height} { lappend runs($c) [list dummy - [expr {$units + 1}] $height 0] }
        }
    }
}

# Integrator 2: B fills rows 1 to 14 of columns 31 to 42, one side a column in the order
# below. Every column takes its bottom plate south on its own, and each side's top plates
# are joined by a TopMetal2 strap across B at its own row, which leaves north over a ring
# column (P over 30, N over 43). Row 15 is a dummy row. C and F switch onto integrator 2's
# virtual ground in p1, while B's bottom plates carry the outputs and F's bottom plate
# carries them in p1, so a top plate of C or F beside either would add to F, which sets Q.
# C therefore stands above the dummy row in columns 31, 33, 40 and 42, and F in columns 35
# to 38, staggered in height so that no two of its runs stand side by side and no riser of
# C runs past it.
set divider 15
set lower [expr {$divider - 1}]
# Every column of B beside one of its own side adds to B, and one of the other side takes
# from it. This order has four edges within a side and seven between the sides, and N is P
# mirrored about the group's centre, spares included.
set b_first 31
set b_order {p n p n n n p p p n p n}
set b_spare(p) 37
set b_spare(n) 36
set b_strap(p) 7
set b_strap(n) 8
set b_riser(p) 30
set b_riser(n) 43
set c_columns {p {31 42} n {33 40}}
# F: column, side and whether the run sits at the top or four rows lower
set f_runs {35 n 0 36 p 4 37 p 0 38 n 4}

proc share {units count index} {
    return [expr {$units / $count + ($index < $units % $count ? 1 : 0)}]
}

foreach side {p n} {
    set b_columns($side) {}
}
set c $b_first
foreach side $b_order {
    lappend b_columns($side) $c
    incr c
}
foreach side {p n} {
    set spare [expr {[llength $b_columns($side)] * $lower - $table(b)}]
    if {$spare < 0 || $spare > 1} { error "B $side: $table(b) units in [llength $b_columns($side)] columns" }
    if {$spare && $b_spare($side) ni $b_columns($side)} { error "B $side: no column $b_spare($side)" }
    foreach c $b_columns($side) {
        set last $lower
        if {$spare && $c == $b_spare($side)} { set last [expr {$lower - 1}] }
        set runs($c) [list [list b $side 1 $last south]]
        lappend runs($c) [list dummy - [expr {$last + 1}] $divider 0]
    }
}

# C from the dummy row up, F near the top; every spare reaches the dummy row or the ring row
foreach {side owned} $c_columns {
    foreach c $owned index {0 1} {
        set units [share $table(c) 2 $index]
        set last [expr {$divider + $units}]
        if {$last > $height} { error "C $side: $units units do not fit column $c" }
        lappend runs($c) [list c $side [expr {$divider + 1}] $last 1] [list dummy - [expr {$last + 1}] $height 0]
    }
}
set f_seen(p) 0
set f_seen(n) 0
foreach {c side drop} $f_runs {
    set units [share $table(f) 2 $f_seen($side)]
    incr f_seen($side)
    set last [expr {$height - $drop}]
    set first [expr {$last - $units + 1}]
    lappend runs($c) [list dummy - $divider [expr {$first - 1}] 0] [list f $side $first $last 1]
    if {$last < $height} { lappend runs($c) [list dummy - [expr {$last + 1}] $height 0] }
}
foreach c {32 34 39 41} {
    lappend runs($c) [list dummy - [expr {$divider + 1}] $height 0]
}

# Units
for {set c 0} {$c < $columns} {incr c} {
    for {set r 0} {$r < $rows} {incr r} {
        place $unit [expr {$c * $pitch}] [expr {$r * $pitch}]
    }
}

# Dummy rows and ring columns: plates joined, both on vss
foreach y [list 0 $top] {
    rect m5 -$plate [expr {$y - $plate}] [expr {$right + $plate}] [expr {$y + $plate}]
    rect m6 -$pad [expr {$y - $pad}] [expr {$right + $pad}] [expr {$y + $pad}]
}
rect m5 [expr {30 * $pitch - $plate}] [expr {$divider * $pitch - $plate}] [expr {$right + $plate}] [expr {$divider * $pitch + $plate}]
rect m6 [expr {30 * $pitch - $pad}] [expr {$divider * $pitch - $pad}] [expr {$right + $pad}] [expr {$divider * $pitch + $pad}]
foreach c $ring_columns {
    set x [expr {$c * $pitch}]
    rect m5 [expr {$x - $plate}] -$plate [expr {$x + $plate}] [expr {$top + $plate}]
    rect m6 [expr {$x - $pad}] -$pad [expr {$x + $pad}] [expr {$top + $pad}]
}

# Plates of every run; a spare run at the top of its column is joined to the ring row
foreach c [array names runs] {
    set x [expr {$c * $pitch}]
    foreach run $runs($c) {
        lassign $run name side first last exits
        set y0 [expr {$first * $pitch}]
        set y1 [expr {$last * $pitch}]
        set m5_top [expr {$y1 + $plate}]
        set m6_top [expr {$y1 + $pad}]
        if {$name eq "dummy" && $last == $height} {
            set m5_top $top
            set m6_top $top
        }
        rect m5 [expr {$x - $plate}] [expr {$y0 - $plate}] [expr {$x + $plate}] $m5_top
        rect m6 [expr {$x - $pad}] [expr {$y0 - $pad}] [expr {$x + $pad}] $m6_top
    }
}

# Tracks on Metal3, levels counted from the grid outwards. A level of two names carries
# integrator 1's net west of the groups' boundary and integrator 2's east of it. Every
# P net and its N twin are apart by a vss shield, and vss closes both edges of each band.
set track_pitch 0.7
set stack [expr {$top + 4.2}]
set north_bus [expr {$stack + 1.5}]
set south_bus -3.2
set levels(north) {
    vss {vgp vg2p} vss {vgn vg2n} vss {ap_vg cp_vg} vss {an_vg cn_vg} vss
    {- fp_vg} vss {- fn_vg} vss vcmi p1 p1b p2 p2b rst rstb vss
}
set levels(south) {
    vss v1n vss v1p vss outn vss outp vss {ap_in cp_in} vss {an_in cn_in} vss
    {- fp_in} vss {- fn_in} vss vcm p1d p1db p2d p2db rst rstb vss
}
array set track {}
array set shields {}
foreach side {north south} sign {1 -1} bus [list $north_bus $south_bus] {
    set shields($side) {}
    set level 0
    foreach entry $levels($side) {
        set y [expr {$bus + $sign * $level * $track_pitch}]
        if {$entry eq "vss"} {
            lappend shields($side) $y
        } else {
            foreach net $entry {
                if {$net ne "-"} { set track($side,$net) $y }
            }
        }
        set level_y($side,$level) $y
        incr level
    }
    set edge($side) [expr {$bus + $sign * (($level - 1) * $track_pitch + 0.15)}]
}

# A track runs from its westmost to its eastmost tap.
proc tap {key x0 x1} {
    global span
    if {[info exists span($key)]} {
        lassign $span($key) lo hi
        set x0 [expr {min($x0, $lo)}]
        set x1 [expr {max($x1, $hi)}]
    }
    set span($key) [list $x0 $x1]
}

# Exits: bottom plates down to the south tracks, top plates over the ring to a via stack
# and down to the north tracks
proc drop {net x half} {
    global stack track
    rect via6 [expr {$x - 0.95}] [expr {$stack - 0.95}] [expr {$x + 0.95}] [expr {$stack + 0.95}]
    rect m6 [expr {$x - 1.0}] [expr {$stack - 1.0}] [expr {$x + 1.0}] [expr {$stack + 1.0}]
    rect via5 [expr {$x - 0.6}] [expr {$stack - 0.6}] [expr {$x + 0.6}] [expr {$stack + 0.6}]
    rect m5 [expr {$x - 1.0}] [expr {$stack - 1.0}] [expr {$x + 1.0}] [expr {$stack + 1.0}]
    rect via4 [expr {$x - 0.3}] [expr {$stack - 0.3}] [expr {$x + 0.3}] [expr {$stack + 0.3}]
    set y $track(north,$net)
    rect m4 [expr {$x - $half}] [expr {$stack - 0.3}] [expr {$x + $half}] [expr {$y + 0.15}]
    rect via3 [expr {$x - $half}] [expr {$y - 0.15}] [expr {$x + $half}] [expr {$y + 0.15}]
    tap north,$net [expr {$x - $half}] [expr {$x + $half}]
}

foreach c [array names runs] {
    set x [expr {$c * $pitch}]
    foreach run $runs($c) {
        lassign $run name side first last exits
        if {$exits eq "0"} continue
        lassign $plates($name,$side) plus minus
        # In B's columns, the foot of B and the drop of C or F above it pass side by side.
        set x_foot $x
        set half 0.5
        if {$c in [concat $b_columns(p) $b_columns(n)]} {
            set x_foot [expr {$x + ($name eq "b" ? -1.2 : 1.2)}]
            set half 0.4
        }
        set foot [expr {$first * $pitch - 2.05}]
        set y $track(south,$minus)
        rect via4 [expr {$x_foot - $half}] $foot [expr {$x_foot + $half}] [expr {$foot + 0.3}]
        rect m4 [expr {$x_foot - $half}] [expr {$y - 0.15}] [expr {$x_foot + $half}] [expr {$foot + 0.3}]
        rect via3 [expr {$x_foot - $half}] [expr {$y - 0.15}] [expr {$x_foot + $half}] [expr {$y + 0.15}]
        tap south,$minus [expr {$x_foot - $half}] [expr {$x_foot + $half}]
        if {$exits eq "south"} continue

        set upper [expr {$last * $pitch}]
        rect via6 [expr {$x - 0.95}] [expr {$upper - 0.95}] [expr {$x + 0.95}] [expr {$upper + 0.95}]
        rect m7 [expr {$x - 1.0}] [expr {$upper - 1.0}] [expr {$x + 1.0}] [expr {$stack + 1.0}]
        drop $plus $x 0.5
    }
}

# B's straps. Each side's strap runs from its ring column to its farthest column, so the
# two never cross. The N riser drops between the vss and vdd risers east of the grid,
# hence its narrow Metal4.
foreach side {p n} {
    set net [lindex $plates(b,$side) 0]
    set y [expr {$b_strap($side) * $pitch}]
    set x_riser [expr {$b_riser($side) * $pitch}]
    set xs [concat $x_riser [lmap c $b_columns($side) {expr {$c * $pitch}}]]
    set x0 [tcl::mathfunc::min {*}$xs]
    set x1 [tcl::mathfunc::max {*}$xs]
    rect m7 [expr {$x0 - 1.0}] [expr {$y - 1.0}] [expr {$x1 + 1.0}] [expr {$y + 1.0}]
    foreach c $b_columns($side) {
        set x [expr {$c * $pitch}]
        rect via6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
    }
    rect m7 [expr {$x_riser - 1.0}] [expr {$y - 1.0}] [expr {$x_riser + 1.0}] [expr {$stack + 1.0}]
    drop $net $x_riser 0.3
}

# Switches
# A slice is one transmission gate: multi-finger devices with shared diffusion on a 0.51 um
# finger pitch, fingers of at most 2 um (ng = ceil(w / 2 um), as in tgate.sp). Sources and
# drains rise on Metal2 to two Metal3 lines below each device, which a Metal2 riser at
# either end of the slice takes to the tracks. The gates leave on Metal1 to two risers at
# the east end. Every slice is drawn the same way round, so P and N slices are translations.
set finger_pitch 0.51
array set widths {
    a_out {110 138} a_vg {9.6 0.3} c_out {24 34} c_vg {2.4 0.3}
    f_out {5.4 8.6} f_vg {0.6 0.3} r_out {4.7 7.4} r_vg {0.56 0.3}
}

proc fingers {w} {
    set count [expr {max(1, int(ceil($w / 2.0 - 1e-3)))}]
    set each [expr {round($w / $count / 0.01) * 0.01}]
    return [list $each $count]
}

array set device {}
proc device_cell {type w count} {
    global device
    if {![info exists device($type,$w,$count)]} {
        set device($type,$w,$count) [generate sg13_lv_$type w $w l 0.13 nf $count topc 1 botc 0 \
                                         conn_gates 1 viagate 0 doports 0 guard 0]
    }
    return $device($type,$w,$count)
}

# Device slots of a row, from the tracks outwards: {type active_bottom}. The south row has
# two slots a type for the A switches, whose 55 and 69 fingers would not fit one line.
proc slot_layout {side} {
    global edge
    if {$side eq "north"} {
        set rail_ss [list [expr {$edge(north) + 0.6}] [expr {$edge(north) + 1.4}]]
        set n1 [expr {$edge(north) + 1.4 + 0.4 + 1.4}]
        set p1 [expr {$n1 + 1.92 + 0.37 + 0.35 + 1.4}]
        set rail_dd [list [expr {$p1 + 0.3 + 0.37 + 0.4}] [expr {$p1 + 0.3 + 0.37 + 1.2}]]
        set well [list [expr {$p1 - 0.4}] [expr {[lindex $rail_dd 1] + 0.4}]]
        return [list [list [list nmos $n1]] [list [list pmos $p1]] $rail_ss $rail_dd $well]
    }
    set rail_ss [list [expr {$edge(south) - 1.4}] [expr {$edge(south) - 0.6}]]
    set n1 [expr {$edge(south) - 1.4 - 0.4 - 0.37 - 2.0}]
    set n2 [expr {$n1 - 1.4 - 0.3 - 0.37 - 2.0}]
    set p1 [expr {$n2 - 1.4 - 0.35 - 0.37 - 2.0}]
    set p2 [expr {$p1 - 1.4 - 0.3 - 0.37 - 2.0}]
    set rail_dd [list [expr {$p2 - 1.4 - 0.4 - 0.8}] [expr {$p2 - 1.4 - 0.4}]]
    set well [list [expr {[lindex $rail_dd 0] - 0.4}] [expr {$p1 + 2.0 + 0.4}]]
    return [list [list [list nmos $n1] [list nmos $n2]] [list [list pmos $p1] [list pmos $p2]] \
                $rail_ss $rail_dd $well]
}

# one device on its slot, with its source and drain lines; returns the lines' y and the
# x of its last source, first drain and east end
proc device_row {type x_a w count bottom} {
    global finger_pitch
    set cell [device_cell $type $w $count]
    set x_d [expr {$x_a + 0.6 + $count * $finger_pitch / 2.0}]
    place $cell $x_d [expr {$bottom + $w / 2.0 + 0.095}]
    set line_a [expr {$bottom - 0.55}]
    set line_b [expr {$bottom - 1.25}]
    for {set i 0} {$i <= $count} {incr i} {
        set xs [expr {$x_d + ($i - $count / 2.0) * $finger_pitch}]
        set line [expr {$i % 2 ? $line_b : $line_a}]
        if {$w < 0.5} {
            # the generator's contact pads on a narrow finger are under the Metal1 minimum area
            rect m1 [expr {$xs - 0.15}] [expr {$bottom - 0.3}] [expr {$xs + 0.15}] [expr {$bottom + 0.05}]
        }
        rect m2 [expr {$xs - 0.1}] [expr {$line - 0.15}] [expr {$xs + 0.1}] [expr {$bottom + 0.1}]
        rect via2 [expr {$xs - 0.1}] [expr {$line - 0.1}] [expr {$xs + 0.1}] [expr {$line + 0.1}]
    }
    set last_a [expr {$x_d + (2 * ($count / 2) - $count / 2.0) * $finger_pitch}]
    set first_b [expr {$x_d + (1 - $count / 2.0) * $finger_pitch}]
    set east [expr {$x_d + $count * $finger_pitch / 2.0}]
    return [list $line_a $line_b $last_a $first_b $east [expr {$bottom + $w + 0.22}] $x_d]
}

# slots and finger counts of one device type: one slot unless the count needs two
proc split_fingers {count slots} {
    if {[llength $slots] > 1 && $count > 20} {
        return [list [expr {($count + 1) / 2}] [expr {$count / 2}]]
    }
    return [list $count]
}

# Gate riser to its phase track through a Metal4 hop. The riser ends on a Metal3 stub
# between the bundle and the devices, and a Metal4 jumper takes it over the bundle to the
# track. The kit's antenna deck counts the metal layer by layer, so the long Metal3 track
# reaches the gates only once Metal4 is made, and no diode is needed.
proc gate_hop {side net x y_from} {
    global track edge
    set sign [expr {$side eq "north" ? 1 : -1}]
    set y_via [expr {$edge($side) + $sign * 0.6}]
    set y_stub [expr {$y_via + $sign * 0.5}]
    rect m2 [expr {$x - 0.15}] [expr {min($y_stub, $y_from) - 0.15}] [expr {$x + 0.15}] [expr {max($y_stub, $y_from) + 0.15}]
    rect via2 [expr {$x - 0.15}] [expr {$y_stub - 0.15}] [expr {$x + 0.15}] [expr {$y_stub + 0.15}]
    rect m3 [expr {$x - 0.15}] [expr {min($y_via, $y_stub) - 0.15}] [expr {$x + 0.15}] [expr {max($y_via, $y_stub) + 0.15}]
    rect via3 [expr {$x - 0.15}] [expr {$y_via - 0.15}] [expr {$x + 0.15}] [expr {$y_via + 0.15}]
    set y $track($side,$net)
    rect m4 [expr {$x - 0.15}] [expr {min($y, $y_via) - 0.15}] [expr {$x + 0.15}] [expr {max($y, $y_via) + 0.15}]
    rect via3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    tap $side,$net [expr {$x - 0.15}] [expr {$x + 0.15}]
}

# Riser on Metal2 from y_from to a track, with a via on the track
proc riser {side net x y_from} {
    global track
    set y $track($side,$net)
    rect m2 [expr {$x - 0.15}] [expr {min($y, $y_from) - 0.15}] [expr {$x + 0.15}] [expr {max($y, $y_from) + 0.15}]
    rect via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    tap $side,$net [expr {$x - 0.15}] [expr {$x + 0.15}]
}

proc slice {side x_a a b control family} {
    global widths slot
    lassign $slot($side) n_slots p_slots
    lassign $widths($family) wn wp
    set ends {}
    set lines_a {}
    set lines_b {}
    set bars(nmos) {}
    set bars(pmos) {}
    set x_b $x_a
    foreach type {nmos pmos} w_total [list $wn $wp] slots [list $n_slots $p_slots] {
        lassign [fingers $w_total] w count
        foreach tier [split_fingers $count $slots] entry $slots {
            if {$tier eq ""} continue
            set bottom [lindex $entry 1]
            lassign [device_row $type $x_a $w $tier $bottom] line_a line_b last_a first_b east bar x_d
            lappend ends [list $line_a $line_b $last_a $first_b]
            lappend bars($type) [list $bar [expr {$x_d + $tier * 0.255 - 0.2}]]
            set x_b [expr {max($x_b, $east + 0.55)}]
        }
    }

    # source and drain lines to the end risers
    set far_a {}
    set far_b {}
    foreach entry $ends {
        lassign $entry line_a line_b last_a first_b
        rect m3 [expr {$x_a - 0.15}] [expr {$line_a - 0.15}] [expr {$last_a + 0.1}] [expr {$line_a + 0.15}]
        rect via2 [expr {$x_a - 0.15}] [expr {$line_a - 0.15}] [expr {$x_a + 0.15}] [expr {$line_a + 0.15}]
        rect m3 [expr {$first_b - 0.1}] [expr {$line_b - 0.15}] [expr {$x_b + 0.15}] [expr {$line_b + 0.15}]
        rect via2 [expr {$x_b - 0.15}] [expr {$line_b - 0.15}] [expr {$x_b + 0.15}] [expr {$line_b + 0.15}]
        lappend far_a $line_a
        lappend far_b $line_b
    }
    set pick [expr {$side eq "north" ? "max" : "min"}]
    riser $side $a $x_a [tcl::mathfunc::$pick {*}$far_a]
    riser $side $b $x_b [tcl::mathfunc::$pick {*}$far_b]

    # gate lines to their risers
    foreach type {nmos pmos} net [list $control ${control}b] offset {0.8 1.6} {
        set x_g [expr {$x_b + $offset}]
        set far {}
        foreach entry $bars($type) {
            lassign $entry y x0
            rect m1 $x0 [expr {$y - 0.08}] [expr {$x_g + 0.25}] [expr {$y + 0.08}]
            rect m1 [expr {$x_g - 0.25}] [expr {$y - 0.25}] [expr {$x_g + 0.25}] [expr {$y + 0.25}]
            rect via1 [expr {$x_g - 0.15}] [expr {$y - 0.15}] [expr {$x_g + 0.15}] [expr {$y + 0.15}]
            lappend far $y
        }
        gate_hop $side $net $x_g [tcl::mathfunc::$pick {*}$far]
    }
    return [expr {$x_b + 2.2}]
}

foreach side {north south} { set slot($side) [slot_layout $side] }

# Rows of slices: name, a, b, control, family. P and N slices alternate, so every pair
# sees the same tracks. Integrator 1's slices are centred under its group, integrator 2's
# north row under its group and its south row against the east edge.
set clusters(north) {
    west {
        {xsa3p ap_vg vcmi p1 a_vg} {xsa3n an_vg vcmi p1 a_vg}
        {xsa4p ap_vg vgp p2 a_vg} {xsa4n an_vg vgn p2 a_vg}
        {xr1p vgp vcmi rst r_vg} {xr1n vgn vcmi rst r_vg}
    }
    east {
        {xsc3p cp_vg vcmi p2 c_vg} {xsc3n cn_vg vcmi p2 c_vg}
        {xsc4p cp_vg vg2p p1 c_vg} {xsc4n cn_vg vg2n p1 c_vg}
        {xsf3p fp_vg vg2p p1 f_vg} {xsf3n fn_vg vg2n p1 f_vg}
        {xsf4p fp_vg vcmi p2 f_vg} {xsf4n fn_vg vcmi p2 f_vg}
        {xr2p vg2p vcmi rst r_vg} {xr2n vg2n vcmi rst r_vg}
    }
}
set clusters(south) {
    west {
        {xsa1p ap_in vcm p1d a_out} {xsa1n an_in vcm p1d a_out}
        {xsa2p ap_in outp p2d a_out} {xsa2n an_in outn p2d a_out}
        {xr1o v1p v1n rst r_out}
    }
    east {
        {xr2o outp outn rst r_out}
        {xsf1p fp_in outn p1d f_out} {xsf1n fn_in outp p1d f_out}
        {xsf2p fp_in vcm p2d f_out} {xsf2n fn_in vcm p2d f_out}
        {xsc1p cp_in v1p p2d c_out} {xsc1n cn_in v1n p2d c_out}
        {xsc2p cp_in vcm p1d c_out} {xsc2n cn_in vcm p1d c_out}
    }
}

# length of a cluster, from the same arithmetic as slice
proc cluster_length {side entries} {
    global widths slot finger_pitch
    lassign $slot($side) n_slots p_slots
    set total 0.0
    foreach entry $entries {
        set longest 0
        lassign $widths([lindex $entry 4]) wn wp
        foreach w_total [list $wn $wp] slots [list $n_slots $p_slots] {
            set count [lindex [fingers $w_total] 1]
            set longest [expr {max($longest, [lindex [split_fingers $count $slots] 0])}]
        }
        set total [expr {$total + 0.6 + $longest * $finger_pitch + 0.55 + 2.2}]
    }
    return $total
}

# The vss and vdd risers stand east of the grid's last column. The last slice of the south
# row stops 0.6 um short of the vss riser, since its gate risers end only 0.45 um inside it.
set x_vss [expr {$right - 1.0}]
set x_vdd [expr {$right + 1.0}]

set centre(west) [expr {14.5 * $pitch}]
set centre(east) [expr {36.5 * $pitch}]
foreach side {north south} {
    set x_start Inf
    set x_end -Inf
    foreach {group entries} $clusters($side) {
        set length [cluster_length $side $entries]
        if {$side eq "south" && $group eq "east"} {
            set x [expr {$x_vss - 0.6 - $length}]
        } else {
            set x [expr {$centre($group) - $length / 2.0}]
        }
        set x [expr {round($x / 0.05) * 0.05}]
        set x_start [expr {min($x_start, $x)}]
        foreach entry $entries {
            lassign $entry name a b control family
            set x [slice $side $x $a $b $control $family]
        }
        set x_end [expr {max($x_end, $x)}]
    }

    # wells and taps
    lassign $slot($side) - - rail_ss rail_dd well
    lassign $well y0 y1
    rect nwell [expr {$x_start - 3.0}] $y0 [expr {$x_end + 1.0}] $y1
    # Contact cuts can land on a tap's edge, so the diffusion is drawn 0.1 um wider.
    lassign $rail_dd y0 y1
    rect m1 [expr {$x_start - 2.0}] $y0 [expr {$right + 1.6}] $y1
    rect nsd [expr {$x_start - 2.1}] [expr {$y0 - 0.1}] [expr {$x_end + 0.1}] [expr {$y1 + 0.1}]
    rect nsc [expr {$x_start - 2.0}] $y0 [expr {$x_end}] $y1
    lassign $rail_ss y0 y1
    rect m1 [expr {$x_start - 2.0}] $y0 [expr {$right - 0.4}] $y1
    rect psd [expr {$x_start - 2.1}] [expr {$y0 - 0.1}] [expr {$x_end + 0.1}] [expr {$y1 + 0.1}]
    rect psc [expr {$x_start - 2.0}] $y0 [expr {$x_end}] $y1
    set rails($side) [list $rail_ss $rail_dd]
}

# Twins: every P track is run on to its N twin's span and the reverse, so both have the
# same length
foreach side {north south} {
    foreach {p n} {vgp vgn vg2p vg2n ap_vg an_vg cp_vg cn_vg fp_vg fn_vg
                   v1n v1p outn outp ap_in an_in cp_in cn_in fp_in fn_in} {
        if {![info exists span($side,$p)] || ![info exists span($side,$n)]} continue
        lassign $span($side,$p) p0 p1
        lassign $span($side,$n) n0 n1
        set span($side,$p) [list [expr {min($p0, $n0)}] [expr {max($p1, $n1)}]]
        set span($side,$n) $span($side,$p)
    }
}

# The reset controls serve both rows: their tracks are joined on Metal4 under the west ring
# column. vdd and vss are joined under the east one, where vss also ties the ring and every
# shield.
set link(rst) -1.0
set link(rstb) 1.0
foreach net {rst rstb} {
    set x $link($net)
    foreach side {north south} {
        tap $side,$net [expr {$x - 0.3}] [expr {$x + 0.3}]
        set y $track($side,$net)
        rect via3 [expr {$x - 0.3}] [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}]
    }
    rect m4 [expr {$x - 0.3}] [expr {$track(south,$net) - 0.15}] [expr {$x + 0.3}] [expr {$track(north,$net) + 0.15}]
}

foreach side {north south} {
    lassign $rails($side) rail_ss rail_dd
    foreach {x rail} [list $x_vss $rail_ss $x_vdd $rail_dd] {
        lassign $rail y0 y1
        rect m1 [expr {$x - 0.4}] $y0 [expr {$x + 0.4}] $y1
        rect via1 [expr {$x - 0.3}] [expr {$y0 + 0.1}] [expr {$x + 0.3}] [expr {$y1 - 0.1}]
        rect m2 [expr {$x - 0.4}] $y0 [expr {$x + 0.4}] $y1
        rect via2 [expr {$x - 0.3}] [expr {$y0 + 0.1}] [expr {$x + 0.3}] [expr {$y1 - 0.1}]
        rect m3 [expr {$x - 0.4}] $y0 [expr {$x + 0.4}] $y1
        rect via3 [expr {$x - 0.3}] [expr {$y0 + 0.1}] [expr {$x + 0.3}] [expr {$y1 - 0.1}]
    }
}
set y_low [lindex $rails(south) 1 0]
set y_high [lindex $rails(north) 1 1]
rect m4 [expr {$x_vdd - 0.4}] $y_low [expr {$x_vdd + 0.4}] $y_high
set y_low [lindex $rails(south) 0 0]
set y_high [lindex $rails(north) 0 1]
rect m4 [expr {$x_vss - 0.4}] $y_low [expr {$x_vss + 0.4}] $y_high
foreach y [list $pitch [expr {$top - $pitch}]] {
    rect via4 [expr {$x_vss - 0.3}] [expr {$y - 0.5}] [expr {$x_vss + 0.3}] [expr {$y + 0.5}]
}
rect m5 -$plate $top $plate [expr {$top + 4.4}]
rect m6 -$pad $top $pad [expr {$top + 4.4}]
rect via5 -0.6 [expr {$top + 3.1}] 0.6 [expr {$top + 4.3}]

# Tracks, labelled at their west ends; the nets that leave the leaf are ports
set ports {vgp vgn v1p v1n vg2p vg2n outp outn p1 p1b p1d p1db p2 p2b p2d p2db rst rstb vcm vcmi}
foreach key [lsort [array names span]] {
    lassign [split $key ,] side net
    set y $track($side,$net)
    lassign $span($key) x0 x1
    rect m3 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
    set port [expr {$net in $ports && !($net in {rst rstb} && $side eq "north")}]
    tag $net m3 $x0 [expr {$y - 0.15}] [expr {$x0 + 0.3}] [expr {$y + 0.15}] $port
}

# Tracks that share a level must not meet.
foreach side {north south} {
    foreach entry $levels($side) {
        if {[llength $entry] != 2 || "-" in $entry} continue
        lassign $entry west east
        if {[lindex $span($side,$west) 1] + 0.3 > [lindex $span($side,$east) 0]} {
            error "$side tracks $west and $east overlap"
        }
        if {[lindex $span($side,$west) 1] > $boundary || [lindex $span($side,$east) 0] < $boundary} {
            error "$side tracks $west and $east cross the groups' boundary"
        }
    }
}

# Shields, with a via to the vss riser at the east end
set shield_west -1.8
foreach side {north south} {
    foreach y $shields($side) {
        rect m3 $shield_west [expr {$y - 0.15}] [expr {$x_vss + 0.4}] [expr {$y + 0.15}]
        rect via3 [expr {$x_vss - 0.3}] [expr {$y - 0.15}] [expr {$x_vss + 0.3}] [expr {$y + 0.15}]
    }
}
set y [lindex $shields(south) 0]
tag vss m3 $shield_west [expr {$y - 0.15}] [expr {$shield_west + 0.3}] [expr {$y + 0.15}] 1
lassign [lindex $rails(south) 1] y0 y1
tag vdd m1 [expr {$right}] $y0 [expr {$right + 0.3}] $y1 1

save biquad_core
gds write biquad_core.gds
quit -noprompt
