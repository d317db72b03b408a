# Drawing primitives shared by the leaf scripts; the caller sets top_cell to its cell's name

# unit table: name and whole number a row, '#' starts a comment
proc read_table {path} {
    set values [dict create]
    set file [open $path]
    foreach line [split [read $file] "\n"] {
        set line [string trim [lindex [split $line "#"] 0]]
        if {$line eq ""} continue
        if {[llength $line] != 2 || ![string is integer -strict [lindex $line 1]]} {
            error "$path: cannot read '$line'"
        }
        dict set values {*}$line
    }
    close $file
    return $values
}

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc tag {name layer x0 y0 x1 y1 {port 0}} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    if {$port} {
        select area label
        port make
        select clear
    }
}

# Place a generated cell with its origin at x y.
proc place {cell x y} {
    global origin top_cell
    lassign $origin($cell) dx dy
    set x0 [expr {$x + $dx}]
    set y0 [expr {$y + $dy}]
    box values ${x0}um ${y0}um ${x0}um ${y0}um
    getcell $cell
    load $top_cell
}

proc generate {device args} {
    global origin top_cell
    set cell [magic::gencell_makecell sg13g2::$device {*}$args]
    load $cell
    select top cell
    lassign [box values] x0 y0
    set origin($cell) [list $x0 $y0]
    load $top_cell
    return $cell
}

# single-finger MOSFET of width w, one generated cell a type and width
array set finger {}
proc finger {type w} {
    global finger
    if {![info exists finger($type,$w)]} {
        set finger($type,$w) [generate sg13_lv_$type w $w l 0.13 nf 1 topc 1 botc 0 \
                                  viagate 0 doports 0 guard 0]
    }
    return $finger($type,$w)
}
