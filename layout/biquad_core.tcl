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

# Unit and its wiring as in the weight array: 4.8 um pitch, the Metal5 plates of a column
# joined into one strip that leaves south on Metal4, the TopMetal1 plates into one strip
# that leaves north on TopMetal2 and drops to Metal4 through a via stack beyond the ring.
set size $table(unit_um)
set pitch 4.8
set unit [generate cap_cmim w $size l $size doports 0]

# Floorplan
# One row of columns, nine units a column between a dummy row below and above. Integrator
# 2's group (B, C, F) sits in the middle, integrator 1's group (D, A) is split into two
# halves outside it, and a dummy column closes every group. The east half mirrors the west
# half with P and N swapped, so both sides are wired alike and every capacitor has its
# centroid at the centre.
set height 9
set rows [expr {$height + 2}]
set top [expr {($rows - 1) * $pitch}]

# Capacitor nets, P side then N side: plus (virtual-ground side, north), minus (south)
array set nets {
    d {{vgp v1n} {vgn v1p}}
    a {{ap_vg ap_in} {an_vg an_in}}
    c {{cp_vg cp_in} {cn_vg cn_in}}
    b {{vg2p outn} {vg2n outp}}
    f {{fp_vg fp_in} {fn_vg fn_in}}
}

# Columns of a group's west half: {capacitor side units}, the minor capacitors spread evenly
# among the major one and the sides alternating for each capacitor. A fenced capacitor gets
# a dummy column on either side: F is only six units, and the top plates of the B columns
# beside it added 0.7 percent to it, which moved Q by as much.
proc half_group {major minors {fenced {}}} {
    global table height
    foreach name [concat $major $minors] {
        set units $table($name)
        set full [expr {$units / $height}]
        set rest [expr {$units % $height}]
        # a half holds the full columns of one side, alternating, and the partial column
        set count($name) [expr {$full + ($rest > 0)}]
        set rests($name) $rest
    }
    set total 0
    foreach name [array names count] { incr total $count($name) }
    set slots [lrepeat $total $major]
    foreach name $minors {
        set n $count($name)
        for {set k 0} {$k < $n} {incr k} {
            set slot [expr {int(($k + 0.5) * $total / $n)}]
            while {[lindex $slots $slot] ne $major} { set slot [expr {($slot + 1) % $total}] }
            lset slots $slot $name
        }
    }
    set columns {}
    array set seen {}
    foreach name $slots {
        if {![info exists seen($name)]} { set seen($name) 0 }
        set k $seen($name)
        set side [expr {$k % 2 ? "n" : "p"}]
        # the first column of each capacitor, outermost, is the partial one
        set units [expr {($k == 0 && $rests($name) > 0) ? $rests($name) : $height}]
        if {$name in $fenced} {
            lappend columns dummy [list $name $side $units] dummy
        } else {
            lappend columns [list $name $side $units]
        }
        incr seen($name)
    }
    return $columns
}

# west half from the west edge to the centre, which is a dummy column
set west [concat {dummy} [half_group d {a}] {dummy} [half_group b {c f} {f}]]
set columns [expr {2 * [llength $west] + 1}]
set centre [expr {[llength $west]}]
array set column {}
for {set k 0} {$k < [llength $west]} {incr k} {
    set entry [lindex $west $k]
    set mirror [expr {$columns - 1 - $k}]
    if {$entry eq "dummy"} continue
    lassign $entry name side units
    set other [expr {$side eq "p" ? "n" : "p"}]
    set column($k) [list $name $side $units]
    set column($mirror) [list $name $other $units]
}
set right [expr {($columns - 1) * $pitch}]
set axis [expr {$centre * $pitch}]

# Units
for {set c 0} {$c < $columns} {incr c} {
    for {set r 0} {$r < $rows} {incr r} {
        place $unit [expr {$c * $pitch}] [expr {$r * $pitch}]
    }
}

# Dummy rows and columns: plates joined, both on vss
rect m5 -2.1 -2.1 [expr {$right + 2.1}] 2.1
rect m5 -2.1 [expr {$top - 2.1}] [expr {$right + 2.1}] [expr {$top + 2.1}]
rect m6 -1.3 -1.3 [expr {$right + 1.3}] 1.3
rect m6 -1.3 [expr {$top - 1.3}] [expr {$right + 1.3}] [expr {$top + 1.3}]
for {set c 0} {$c < $columns} {incr c} {
    if {[info exists column($c)]} continue
    set x [expr {$c * $pitch}]
    rect m5 [expr {$x - 2.1}] -2.1 [expr {$x + 2.1}] [expr {$top + 2.1}]
    rect m6 [expr {$x - 1.3}] -1.3 [expr {$x + 1.3}] [expr {$top + 1.3}]
}

# Capacitor columns
set south_stub 3.05
set stack [expr {$top + 4.2}]
foreach c [array names column] {
    lassign $column($c) name side units
    set x [expr {$c * $pitch}]
    set upper [expr {$units * $pitch}]
    rect m5 [expr {$x - 2.1}] [expr {$pitch - 2.1}] [expr {$x + 2.1}] [expr {$upper + 2.1}]
    rect m6 [expr {$x - 1.3}] [expr {$pitch - 1.3}] [expr {$x + 1.3}] [expr {$upper + 1.3}]
    if {$units < $height} {
        # places left over in a partial column are dummies joined to the ring
        rect m5 [expr {$x - 2.1}] [expr {$upper + $pitch - 2.1}] [expr {$x + 2.1}] $top
        rect m6 [expr {$x - 1.3}] [expr {$upper + $pitch - 1.3}] [expr {$x + 1.3}] $top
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

# Switches: name, a, b, control, n and p finger width and count, from tgate.sp's rule
# (fingers of at most 2 um, ng = ceil(w / 2 um)). West half P, east half N mirrored.
proc fingers {w} {
    set count [expr {max(1, int(ceil($w / 2.0 - 1e-3)))}]
    set each [expr {round($w / $count / 0.01) * 0.01}]
    return [list $each $count]
}

# south: input side, outward from the centre
set switches(south) {
    {xsf2 fp_in vcm p2d 5.4 8.6}
    {xsf1 fp_in outn p1d 5.4 8.6}
    {xsc2 cp_in vcm p1d 24 34}
    {xsc1 cp_in v1p p2d 24 34}
    {xsa1 ap_in vcm p1d 110 138}
    {xsa2 ap_in outp p2d 110 138}
}
# north: virtual-ground side
set switches(north) {
    {xr2 vg2p vcmi rst 0.56 0.3}
    {xsf4 fp_vg vcmi p2 0.6 0.3}
    {xsf3 fp_vg vg2p p1 0.6 0.3}
    {xsc3 cp_vg vcmi p2 2.4 0.3}
    {xsc4 cp_vg vg2p p1 2.4 0.3}
    {xr1 vgp vcmi rst 0.56 0.3}
    {xsa3 ap_vg vcmi p1 9.6 0.3}
    {xsa4 ap_vg vgp p2 9.6 0.3}
}
# the output resets join P to N and sit at the centre of the south row
set centre_switches {
    {xr1o v1p v1n rst 4.7 7.4}
    {xr2o outp outn rst 4.7 7.4}
}

# N side of a net
proc partner {net} {
    foreach {p n} {vgp vgn v1p v1n vg2p vg2n outp outn ap_vg an_vg ap_in an_in
                   cp_vg cn_vg cp_in cn_in fp_vg fn_vg fp_in fn_in} {
        if {$net eq $p} { return $n }
        if {$net eq $n} { return $p }
    }
    return $net
}

# Tracks on Metal3, one net a track, controls outermost. The P tracks are nested about a
# quiet middle track in the reverse order of the N tracks, so every P track has the mirror
# image of the N track's neighbours. With v1p beside outp and v1n beside nothing of the
# kind, v1p took 16 fF from outp and v1n 1.3 fF from outn.
set track_pitch 1.2
set south_bus -4.0
set north_bus [expr {$top + 6.8}]
set south_nets {ap_in cp_in fp_in v1p outp vcm outn v1n fn_in cn_in an_in p1d p1db p2d p2db rst rstb}
set north_nets {ap_vg cp_vg fp_vg vgp vg2p vcmi vg2n vgn fn_vg cn_vg an_vg p1 p1b p2 p2b rst rstb}
array set track {}
set t 0
foreach net $south_nets {
    set track(south,$net) [expr {$south_bus - $t * $track_pitch}]
    incr t
}
set south_edge [expr {$south_bus - ($t - 1) * $track_pitch - 0.2}]
set t 0
foreach net $north_nets {
    set track(north,$net) [expr {$north_bus + $t * $track_pitch}]
    incr t
}
set north_edge [expr {$north_bus + ($t - 1) * $track_pitch + 0.2}]

proc tap {key x0 x1} {
    global span
    if {[info exists span($key)]} {
        lassign $span($key) lo hi
        set x0 [expr {min($x0, $lo)}]
        set x1 [expr {max($x1, $hi)}]
    }
    set span($key) [list $x0 $x1]
}

# Column stubs to their tracks
foreach c [array names column] {
    lassign $column($c) name side units
    set index [expr {$side eq "p" ? 0 : 1}]
    lassign [lindex $nets($name) $index] plus minus
    set x [expr {$c * $pitch}]
    set y $track(south,$minus)
    rect m4 [expr {$x - 0.5}] [expr {$y - 0.2}] [expr {$x + 0.5}] $south_stub
    rect via3 [expr {$x - 0.5}] [expr {$y - 0.2}] [expr {$x + 0.5}] [expr {$y + 0.2}]
    tap south,$minus [expr {$x - 0.5}] [expr {$x + 0.5}]
    set y $track(north,$plus)
    rect m4 [expr {$x - 0.5}] [expr {$stack - 0.3}] [expr {$x + 0.5}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.5}] [expr {$y - 0.2}] [expr {$x + 0.5}] [expr {$y + 0.2}]
    tap north,$plus [expr {$x - 0.5}] [expr {$x + 0.5}]
}

# Switch rows
# A slice is one transmission gate as in the weight array: Metal2 risers for a and b at its
# ends, single-finger devices between them on a 1.1 um pitch, drains and sources gathered on
# Metal3 lines, gates on Metal1 lines. Mirrored slices (direction -1) have a at the east end.
# Each slice takes its gate lines to the control tracks on two Metal2 risers beyond its b end.
set finger_pitch 1.1

proc device_row {type x_a direction sizes gate line_a line_b} {
    global finger_pitch
    lassign $sizes w count
    set cell [finger $type $w]
    set base [expr {$gate - $w / 2.0 - 0.125}]
    set xs_first {}
    for {set f 0} {$f < $count} {incr f} {
        set x [expr {$x_a + $direction * (0.8 + $f * $finger_pitch)}]
        place $cell $x $base
        set xs [expr {$x - $direction * 0.255}]
        set xd [expr {$x + $direction * 0.255}]
        if {$w < 0.5} {
            # the generator's contact pads on a narrow finger are under the metal1 minimum area
            rect m1 [expr {$xs - 0.15}] [expr {$base - 0.35}] [expr {$xs + 0.15}] $base
            rect m1 [expr {$xd - 0.15}] [expr {$base - 0.35}] [expr {$xd + 0.15}] $base
        }
        rect m2 [expr {$xs - 0.1}] [expr {$line_a - 0.2}] [expr {$xs + 0.1}] $base
        rect via2 [expr {$xs - 0.1}] [expr {$line_a - 0.1}] [expr {$xs + 0.1}] [expr {$line_a + 0.1}]
        rect m2 [expr {$xd - 0.1}] [expr {$line_b - 0.2}] [expr {$xd + 0.1}] $base
        rect via2 [expr {$xd - 0.1}] [expr {$line_b - 0.1}] [expr {$xd + 0.1}] [expr {$line_b + 0.1}]
    }
}

# one slice; returns the x of its far end
proc slice {side x_a direction a b control nsize psize} {
    global row finger_pitch track
    lassign $row($side) gate_n line_an line_bn gate_p line_ap line_bp riser_end
    set count [expr {max([lindex $nsize 1], [lindex $psize 1])}]
    set length [expr {1.6 + ($count - 1) * $finger_pitch}]
    set x_b [expr {$x_a + $direction * $length}]
    device_row nmos $x_a $direction $nsize $gate_n $line_an $line_bn
    device_row pmos $x_a $direction $psize $gate_p $line_ap $line_bp

    # source and drain lines
    set lo [expr {min($x_a, $x_b)}]
    set hi [expr {max($x_a, $x_b)}]
    foreach line [list $line_an $line_ap] {
        set last [expr {$x_a + $direction * (0.8 + ($count - 1) * $finger_pitch - 0.255)}]
        rect m3 [expr {min($x_a, $last) - 0.15}] [expr {$line - 0.2}] [expr {max($x_a, $last) + 0.15}] [expr {$line + 0.2}]
        rect via2 [expr {$x_a - 0.15}] [expr {$line - 0.2}] [expr {$x_a + 0.15}] [expr {$line + 0.2}]
    }
    foreach line [list $line_bn $line_bp] {
        set first [expr {$x_a + $direction * (0.8 + 0.255)}]
        rect m3 [expr {min($x_b, $first) - 0.15}] [expr {$line - 0.2}] [expr {max($x_b, $first) + 0.15}] [expr {$line + 0.2}]
        rect via2 [expr {$x_b - 0.15}] [expr {$line - 0.2}] [expr {$x_b + 0.15}] [expr {$line + 0.2}]
    }

    # risers to the tracks
    foreach {riser net} [list $x_a $a $x_b $b] {
        set y $track($side,$net)
        if {$side eq "south"} {
            rect m2 [expr {$riser - 0.15}] $riser_end [expr {$riser + 0.15}] [expr {$y + 0.2}]
        } else {
            rect m2 [expr {$riser - 0.15}] [expr {$y - 0.2}] [expr {$riser + 0.15}] $riser_end
        }
        rect via2 [expr {$riser - 0.15}] [expr {$y - 0.2}] [expr {$riser + 0.15}] [expr {$y + 0.2}]
        tap $side,$net [expr {$riser - 0.15}] [expr {$riser + 0.15}]
    }

    # gate lines and their risers
    set first_gate [expr {$x_a + $direction * 0.8}]
    foreach {gate net offset} [list $gate_n $control 0.8 $gate_p ${control}b 1.6] {
        set riser [expr {$x_b + $direction * $offset}]
        rect m1 [expr {min($first_gate, $riser) - 0.25}] [expr {$gate - 0.08}] [expr {max($first_gate, $riser) + 0.25}] [expr {$gate + 0.12}]
        rect m1 [expr {$riser - 0.25}] [expr {$gate - 0.23}] [expr {$riser + 0.25}] [expr {$gate + 0.27}]
        rect via1 [expr {$riser - 0.15}] [expr {$gate - 0.13}] [expr {$riser + 0.15}] [expr {$gate + 0.17}]
        set y $track($side,$net)
        if {$side eq "south"} {
            rect m2 [expr {$riser - 0.15}] [expr {$gate - 0.2}] [expr {$riser + 0.15}] [expr {$y + 0.2}]
        } else {
            rect m2 [expr {$riser - 0.15}] [expr {$y - 0.2}] [expr {$riser + 0.15}] [expr {$gate + 0.2}]
        }
        rect via2 [expr {$riser - 0.15}] [expr {$y - 0.2}] [expr {$riser + 0.15}] [expr {$y + 0.2}]
        tap $side,$net [expr {$riser - 0.15}] [expr {$riser + 0.15}]
    }
    return [expr {$x_b + $direction * 2.4}]
}

# Row heights below the south tracks and above the north ones, as in the weight array:
# nmos gate and a, b lines, pmos gate and a, b lines, riser end, vss rail, vdd rail, n-well
set row(south) [lmap v {-6.2 -9.1 -9.9  -1.7 -4.6 -5.4  -10.15  {-11.1 -10.3} {-1.2 -0.4} {-4.4 0.1}} {
    lmap y $v {expr {$south_edge + $y}}
}]
set row(north) [lmap v {5.0 3.0 2.2  8.3 7.0 6.2  7.25  {0.6 1.4} {9.0 9.8} {5.5 10.3}} {
    lmap y $v {expr {$north_edge + $y}}
}]

# Centre of the south row: the output resets, which join P to N
set span_centre 0.0
foreach entry $centre_switches {
    lassign $entry name a b control wn wp
    set count [expr {max([lindex [fingers $wn] 1], [lindex [fingers $wp] 1])}]
    set span_centre [expr {$span_centre + 1.6 + ($count - 1) * $finger_pitch + 2.4}]
}
set x [expr {round(($axis - $span_centre / 2.0) / 0.05) * 0.05}]
set start $x
foreach entry $centre_switches {
    lassign $entry name a b control wn wp
    set x [slice south $x 1 $a $b $control [fingers $wn] [fingers $wp]]
}

# P slices westward from the centre, each N slice its mirror image
foreach side {south north} {
    set x [expr {$side eq "south" ? $start - 0.7 : $axis - 1.0}]
    foreach entry $switches($side) {
        lassign $entry name a b control wn wp
        set nsize [fingers $wn]
        set psize [fingers $wp]
        set next [slice $side $x -1 $a $b $control $nsize $psize]
        slice $side [expr {2 * $axis - $x}] 1 [partner $a] [partner $b] $control $nsize $psize
        set x $next
    }
    set extent($side) [list [expr {$x - 1.0}] [expr {2 * $axis - $x + 1.0}]]
}

# wells and taps
foreach side {south north} {
    lassign $extent($side) x_start x_end
    lassign $row($side) - - - - - - - rail_ss rail_dd well
    lassign $well y0 y1
    rect nwell [expr {$x_start - 5.0}] $y0 [expr {$x_end + 5.0}] $y1
    # Contact cuts can land on a tap's edge, so the diffusion is drawn 0.1 um wider.
    lassign $rail_dd y0 y1
    rect m1 -9.5 $y0 [expr {$x_end + 4.5}] $y1
    rect nsd [expr {$x_start - 4.1}] [expr {$y0 - 0.1}] [expr {$x_end + 4.1}] [expr {$y1 + 0.1}]
    rect nsc [expr {$x_start - 4.0}] $y0 [expr {$x_end + 4.0}] $y1
    lassign $rail_ss y0 y1
    rect m1 -12.5 $y0 [expr {$x_end + 4.5}] $y1
    rect psd [expr {$x_start - 4.1}] [expr {$y0 - 0.1}] [expr {$x_end + 4.1}] [expr {$y1 + 0.1}]
    rect psc [expr {$x_start - 4.0}] $y0 [expr {$x_end + 4.0}] $y1
}

# The reset controls serve both rows: their tracks reach west of the grid and are joined
# there on Metal4.
set link(rst) -14.0
set link(rstb) -15.6
foreach net {rst rstb} {
    foreach side {south north} {
        tap $side,$net [expr {$link($net) - 0.5}] [expr {$link($net) + 0.5}]
        set y $track($side,$net)
        rect via3 [expr {$link($net) - 0.5}] [expr {$y - 0.2}] [expr {$link($net) + 0.5}] [expr {$y + 0.2}]
    }
    rect m4 [expr {$link($net) - 0.5}] [expr {$track(south,$net) - 0.2}] [expr {$link($net) + 0.5}] [expr {$track(north,$net) + 0.2}]
}

# tracks, labelled at their west ends; the nets that leave the leaf are ports
set ports {vgp vgn v1p v1n vg2p vg2n outp outn p1 p1b p1d p1db p2 p2b p2d p2db rst rstb vcm vcmi}
foreach key [array names span] {
    lassign [split $key ,] side net
    set y $track($side,$net)
    lassign $span($key) x0 x1
    rect m3 $x0 [expr {$y - 0.2}] $x1 [expr {$y + 0.2}]
    set port [expr {[lsearch $ports $net] >= 0 && !($net in {rst rstb} && $side eq "north")}]
    tag $net m3 $x0 [expr {$y - 0.2}] [expr {$x0 + 0.3}] [expr {$y + 0.2}] $port
}

# Supplies: both rows joined west of the grid, ring tied to vss
lassign $row(south) - - - - - - - rail_ss_s rail_dd_s
lassign $row(north) - - - - - - - rail_ss_n rail_dd_n
rect m2 -9.0 [lindex $rail_dd_s 0] -7.0 [lindex $rail_dd_n 1]
rect via1 -9.0 [lindex $rail_dd_s 0] -7.0 [lindex $rail_dd_s 1]
rect via1 -9.0 [lindex $rail_dd_n 0] -7.0 [lindex $rail_dd_n 1]
rect m2 -12.0 [lindex $rail_ss_s 0] -10.0 [lindex $rail_ss_n 1]
rect via1 -12.0 [lindex $rail_ss_s 0] -10.0 [lindex $rail_ss_s 1]
rect via1 -12.0 [lindex $rail_ss_n 0] -10.0 [lindex $rail_ss_n 1]

rect via4 -2.05 6.0 -1.75 8.0
rect m4 -12.0 6.0 -1.75 8.0
rect via3 -11.9 6.2 -10.1 6.9
rect m3 -12.0 6.1 -10.0 7.9
rect via2 -11.9 7.1 -10.1 7.8
rect m5 -2.1 $top 2.1 [expr {$top + 4.4}]
rect m6 -1.3 $top 1.3 [expr {$top + 4.4}]
rect via5 -0.6 [expr {$top + 3.1}] 0.6 [expr {$top + 4.3}]
tag vdd m1 -6.0 [lindex $rail_dd_s 0] -5.0 [lindex $rail_dd_s 1] 1
tag vss m1 -6.0 [lindex $rail_ss_s 0] -5.0 [lindex $rail_ss_s 1] 1

save biquad_core
gds write biquad_core.gds
quit -noprompt
