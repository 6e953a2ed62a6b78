# ------------------------------------------------------------------------------
# wh_draw.tcl   drawing helpers shared by the core layouts
# ------------------------------------------------------------------------------
# Coordinates are in um. Magic is left in its internal units, because the kit's
# via and guard ring procedures read the box in those units.

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
               [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Manhattan wire through a list of points, square ends
proc path {layer width args} {
    set half [expr {$width / 2.0}]
    foreach start [lrange $args 0 end-1] end [lrange $args 1 end] {
        lassign $start x1 y1
        lassign $end x2 y2
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
                    [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# Cut sizes are the kit minimum for mcon and via1; via2 and via3 are larger so
# that the metal3 and metal4 landings meet their minimum area.
array set via_size {mcon 0.17 via1 0.26 via2 0.5 via3 0.5}
set metal_stack {locali metal1 metal2 metal3 metal4}
set via_stack   {mcon via1 via2 via3}

proc via {kind x y {width 0} {height 0}} {
    global via_size
    if {$width == 0}  {set width  $via_size($kind)}
    if {$height == 0} {set height $via_size($kind)}
    box values [um [expr {$x - $width / 2.0}]] [um [expr {$y - $height / 2.0}]] \
               [um [expr {$x + $width / 2.0}]] [um [expr {$y + $height / 2.0}]]
    sky130::${kind}_draw
}

proc stack {x y from to} {
    global metal_stack via_stack
    set first [lsearch $metal_stack $from]
    set last  [lsearch $metal_stack $to]
    if {$first > $last} {lassign [list $last $first] first last}
    for {set level $first} {$level < $last} {incr level} {
        via [lindex $via_stack $level] $x $y
    }
}

# Generated device cell under a readable name
proc device {name generator args} {
    set cell [magic::gencell_makecell sky130::$generator {*}$args]
    cellname rename $cell $name
    return $name
}

proc place {cell instance x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
    identify $instance
    select clear
}

proc cell_bbox {cell} {
    load $cell
    select top cell
    set bbox [lmap value [box values] {magic::i2u $value}]
    select clear
    return $bbox
}

proc pin {name layer x y {height 0.4}} {
    set half [expr {$height / 2.0}]
    rect $layer [expr {$x - 0.2}] [expr {$y - $half}] [expr {$x + 0.2}] [expr {$y + $half}]
    label $name c $layer
    port make
}

proc new_cell {name} {
    cellname create $name
    load $name
}

# Pin of a placed subcell in top-cell coordinates
proc at {pins name dx dy} {
    lassign [dict get $pins $name] x y layer
    return [list [expr {$x + $dx}] [expr {$y + $dy}] $layer]
}

proc xy {point} {
    return [lrange $point 0 1]
}
