# ------------------------------------------------------------------------------
# wh_select_core.tcl   string, tap tree and drivers from the kit generators
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] wh_draw.tcl]

set out_dir build/layout
file mkdir $out_dir

# The driver rows stack their metal3 tracks 0.64 um apart, which the default
# 0.5 um via2 landing would not clear.
set via_size(via2) 0.28

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Row 5 of the tree is at the bottom and row 0 under the string. The drivers
# form one column on the east edge, in rows of the same height: A and B beside
# the string, then one select driver per tree row. Heights are from the row's
# bottom edge.

set pitch      2.0
set row_height 6.6
set x_unit0    131.8
set x_footer   [expr {$x_unit0 + 2 * $pitch + 1.5}]
set grid0      140.0
set grid_pitch 1.6
set x_lines    [expr {$grid0 - 1.4}]
set x_vss      [expr {$grid0 + 4 * $grid_pitch + 1.25}]
set x_vdd      [expr {$x_vss + 0.7}]
set x_east     [expr {$x_vdd + 0.6}]
set x_west_vss 0.5

set tie_y      0.3
set n_bottom   0.9
set p_bottom   3.3
set rail_y     5.9
set stub_y     2.6
set track(s)   1.325
set track(in)  1.96
set track(mid) 2.6
set track(hi)  3.24
set track(sb)  3.875
set track(tap) 0.7
set tree_y     2.6
set gate_pad   1.275
set contact    0.545

set unit_y      [expr {6 * $row_height + 6.1}]
set head_bottom [expr {$unit_y - 4.9}]
set head_top    [expr {$unit_y + 4.9}]
set string_tie  [expr {$unit_y + 6.8}]
set y_step      [expr {6 * $row_height - 1.0}]

proc row_bottom {row} {
    global row_height
    switch $row {
        A       {return [expr {7 * $row_height}]}
        B       {return [expr {6 * $row_height}]}
        default {return [expr {(5 - $row) * $row_height}]}
    }
}

proc grid {column}     {expr {$::grid0 + $column * $::grid_pitch}}
proc unit_x {position} {expr {$::x_unit0 - $position * $::pitch}}

# ------------------------------------------------------------------------------
# Local helpers
# ------------------------------------------------------------------------------

proc riser {x y1 y2} {path metal2 0.28 [list $x $y1] [list $x $y2]}

# Metal3 track at y through via2 landings at each x; a last x of "east" runs
# the track out to the east edge
proc track {y args} {
    global x_east
    set xs {}
    foreach x $args {
        if {$x eq "east"} {
            lappend xs [expr {$x_east - 0.15}]
        } else {
            via via2 $x $y
            lappend xs $x
        }
    }
    path metal3 0.3 [list [tcl::mathfunc::min {*}$xs] $y] [list [tcl::mathfunc::max {*}$xs] $y]
}

# Tap strip along y, drawn as the kit's subconn_draw draws one: psc and psd
# tie the substrate to VSS, nsc and nsd the n-well to VDD
proc tie {contact diffusion x1 x2 y} {
    box values [um $x1] [um [expr {$y - 0.085}]] [um $x2] [um [expr {$y + 0.085}]]
    paint $contact
    box grow e 0.08um
    box grow w 0.08um
    paint li
    box grow e 0.04um
    box grow w 0.04um
    paint $diffusion
    box values [um $x1] [um [expr {$y - 0.085}]] [um $x2] [um [expr {$y + 0.085}]]
    sky130::mcon_draw
    rect metal1 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# Driver device cell of one size. nfets take the gate contact on top and
# pfets below, so that the two gates of a column face each other.
proc driver_mos {type w l} {
    return [string map {. p} [format wh_%s_%.2f_%.2f $type $w $l]]
}

# One driver column: the nfet under the pfet, gates joined and brought
# out on a stub to the west, n source to the tie and, unless p_west says
# otherwise, p source to the VDD rail. A joined column carries both drains on
# one metal2 riser at x + 0.22; a split one only lands a via on the n drain.
proc column {name index row wn wp lp {p_west VDD} {drain joined}} {
    global n_bottom p_bottom tie_y rail_y stub_y
    set x         [grid $index]
    set y0        [row_bottom $row]
    set n_centre  [expr {$y0 + $n_bottom + $wn / 2.0}]
    set p_centre  [expr {$y0 + $p_bottom + $wp / 2.0}]
    set n_contact 0.22
    set p_contact [expr {$lp / 2.0 + 0.145}]

    # With the gate contact on one side, the generator puts the diffusion
    # 0.155 um (nfet) or 0.18 um (pfet) from the cell origin, away from it.
    place [driver_mos nfet $wn 0.15] XMN$name $x [expr {$n_centre + 0.155}]
    place [driver_mos pfet $wp $lp]  XMP$name $x [expr {$p_centre - 0.18}]

    rect metal1 [expr {$x - $n_contact - 0.115}] [expr {$y0 + $tie_y}] \
                [expr {$x - $n_contact + 0.115}] $n_centre
    if {$p_west eq "VDD"} {
        rect metal1 [expr {$x - $p_contact - 0.115}] $p_centre \
                    [expr {$x - $p_contact + 0.115}] [expr {$y0 + $rail_y}]
    }

    set n_gate [expr {$y0 + $n_bottom + $wn + 0.275}]
    set p_gate [expr {$y0 + $p_bottom - 0.32}]
    path metal1 0.23 [list $x $n_gate] [list $x $p_gate]
    if {$lp > 0.5} {
        # The gate pad of a long pfet overhangs the stub via, so the gap
        # between them is filled.
        rect metal1 [expr {$x - 0.78}] [expr {$y0 + $stub_y - 0.13}] $x $p_gate
    }
    path metal1 0.23 [list $x [expr {$y0 + $stub_y}]] [list [expr {$x - 0.6}] [expr {$y0 + $stub_y}]]
    via via1 [expr {$x - 0.6}] [expr {$y0 + $stub_y}]

    via via1 [expr {$x + $n_contact}] $n_centre
    if {$drain eq "joined"} {
        via via1 [expr {$x + $p_contact}] $p_centre
        path metal2 0.28 [list [expr {$x + $n_contact}] $n_centre] \
            [list [expr {$x + $n_contact}] $p_centre] [list [expr {$x + $p_contact}] $p_centre]
    }
}

# Gate and drain riser of a driver column, and the height of a track
proc gate_x {column}  {expr {[grid $column] - 0.6}}
proc drain_x {column} {expr {[grid $column] + 0.22}}
proc on {row name}    {expr {[row_bottom $row] + $::track($name)}}

# Gate riser from a column's stub, and drain riser, to a track of its row
proc gate_to {column row name} {
    global stub_y
    riser [gate_x $column] [expr {[row_bottom $row] + $stub_y}] [on $row $name]
}

proc drain_to {column row name} {
    global n_bottom
    riser [drain_x $column] [expr {[row_bottom $row] + $n_bottom + 0.21}] [on $row $name]
}

proc row_rails {row first last} {
    global tie_y rail_y p_bottom x_vss x_vdd
    set y0    [row_bottom $row]
    set first [grid $first]
    set last  [grid $last]
    rect nwell [expr {$first - 0.95}] [expr {$y0 + $p_bottom - 0.5}] \
               [expr {$last + 1.05}] [expr {$y0 + $rail_y + 0.4}]
    tie nsc nsd [expr {$first - 0.6}] [expr {$last + 0.7}] [expr {$y0 + $rail_y}]
    rect metal1 [expr {$last + 0.7}] [expr {$y0 + $rail_y - 0.2}] [expr {$x_vdd + 0.2}] [expr {$y0 + $rail_y + 0.2}]
    via via1 $x_vdd [expr {$y0 + $rail_y}]
    via via1 $x_vss [expr {$y0 + $tie_y}]
}

# ------------------------------------------------------------------------------
# Device cells
# ------------------------------------------------------------------------------

device wh_string_unit sky130_fd_pr__res_high_po_0p69 l 7.8 guard 0
device wh_tree_sb     sky130_fd_pr__nfet_01v8 w 2 l 0.8 guard 0 topc 1 botc 0
device wh_tree_s      sky130_fd_pr__nfet_01v8 w 2 l 0.8 guard 0 topc 0 botc 1
device wh_footer      sky130_fd_pr__nfet_01v8 w 6 l 0.15 guard 0 topc 1 botc 0
foreach {type w l} {nfet 0.42 0.15  nfet 0.5 0.15  nfet 1.0 0.15  pfet 0.42 1
                    pfet 0.84 0.25  pfet 1.0 0.25  pfet 2.0 0.25} {
    set top [expr {$type eq "nfet"}]
    device [driver_mos $type $w $l] sky130_fd_pr__${type}_01v8 w $w l $l guard 0 \
        topc $top botc [expr {!$top}]
}

new_cell wh_select_core

# ------------------------------------------------------------------------------
# String
# ------------------------------------------------------------------------------
# Unit k lies between taps k + 1 and k, with tap 0 at the east end. Odd taps
# are joined at the top heads and even taps at the bottom ones. The two
# dummies at each end are strapped from head to head and to the VSS tie.

for {set position -2} {$position < 66} {incr position} {
    set x [unit_x $position]
    if {$position < 0 || $position > 63} {
        place wh_string_unit XRDUMMY[expr {$position < 0 ? $position + 2 : $position - 62}] $x $unit_y
        rect metal1 [expr {$x - 0.295}] [expr {$unit_y - 5.95}] [expr {$x + 0.295}] $string_tie
    } else {
        place wh_string_unit XR$position $x $unit_y
    }
}

for {set tap 1} {$tap < 64} {incr tap} {
    set y [expr {$tap % 2 ? $head_top : $head_bottom}]
    rect metal1 [expr {[unit_x $tap] - 0.295}] [expr {$y - 0.2}] \
                [expr {[unit_x [expr {$tap - 1}]] + 0.295}] [expr {$y + 0.2}]
}

tie psc psd 0.3 [expr {$x_footer + 1.0}] $string_tie

# VREF leaves the bottom head of unit 63 westwards on metal3
stack [unit_x 63] $head_bottom metal1 metal3
path metal3 0.3 [list [unit_x 63] $head_bottom] [list 0.15 $head_bottom]

# ------------------------------------------------------------------------------
# Footer
# ------------------------------------------------------------------------------
# T0 runs on metal2 from the bottom head of unit 0 under the east dummies to
# the footer drain. The source is jogged east to clear the gate via on its
# way up to the tie.

place wh_footer XMFOOT $x_footer [expr {$unit_y + 0.155}]
via via1 [unit_x 0] $head_bottom
via via1 [expr {$x_footer - 0.22}] [expr {$unit_y - 2.5}]
path metal2 0.28 [list [unit_x 0] $head_bottom] [list [expr {$x_footer - 0.22}] $head_bottom] \
    [list [expr {$x_footer - 0.22}] [expr {$unit_y - 2.5}]]
rect metal1 [expr {$x_footer + 0.105}] [expr {$unit_y + 2.0}] [expr {$x_footer + 0.9}] [expr {$unit_y + 2.6}]
rect metal1 [expr {$x_footer + 0.6}] [expr {$unit_y + 2.0}] [expr {$x_footer + 0.9}] $string_tie

# EN_STR from the driver in row A down to the footer gate
via via1 $x_footer [expr {$unit_y + 3.275}]
riser $x_footer [expr {$unit_y + 3.275}] [on A hi]
track [on A hi] $x_footer [drain_x 0]

# ------------------------------------------------------------------------------
# Tree
# ------------------------------------------------------------------------------
# Device j of level L takes SB on even j (gate contact on top) and S on odd j
# (gate contact below), and the two lines run through the contacts. Each even
# device has its input on its east side and each odd one on its west side, so
# that a pair's outputs face each other across a metal1 bridge. The bridge
# drops on metal2 from its middle to the input of the level below, which is
# placed with that input under the drop.

for {set tap 0} {$tap < 64} {incr tap} {
    set centre($tap) [expr {[unit_x $tap] + $pitch / 2}]
}

for {set level 0} {$level < 6} {incr level} {
    set y0     [row_bottom $level]
    set y_body [expr {$y0 + $tree_y}]
    set count  [expr {64 >> $level}]

    for {set j 0} {$j < $count} {incr j} {
        set side [expr {$j % 2 ? -1 : 1}]
        if {$level > 0} {
            set input($j) [expr {($centre([expr {2 * $j}]) + $centre([expr {2 * $j + 1}])) / 2}]
            set next($j)  [expr {$input($j) - $side * $contact}]
        } else {
            set next($j)  $centre($j)
            set input($j) [expr {$centre($j) + $side * $contact}]
        }
        if {$j % 2} {
            place wh_tree_s  XM${level}_$j $next($j) [expr {$y_body - 0.155}]
        } else {
            place wh_tree_sb XM${level}_$j $next($j) [expr {$y_body + 0.155}]
        }

        # Input from the bridge above or from a tap. Odd taps come down the
        # gap between their two units and step aside below the string, so
        # no unit has metal over it and each has one such riser beside it.
        set landing [expr {$y_body + 0.5}]
        via via1 $input($j) $landing
        if {$level > 0} {
            riser $input($j) [expr {$y_body + $row_height}] $landing
        } elseif {$j % 2} {
            via via1 $centre($j) $head_top
            path metal2 0.28 [list $centre($j) $head_top] [list $centre($j) $y_step] \
                [list $input($j) $y_step] [list $input($j) $landing]
        } else {
            if {$j > 0} {via via1 $input($j) $head_bottom}
            riser $input($j) $head_bottom $landing
        }
    }
    array unset centre
    array set centre [array get next]
    array unset next

    # Output bridges
    for {set j 0} {$j < $count} {incr j 2} {
        set east [expr {$centre($j) - $contact}]
        set west [expr {$centre([expr {$j + 1}]) + $contact}]
        rect metal1 $west [expr {$y_body - 0.15}] $east [expr {$y_body + 0.15}]
        via via1 [expr {($east + $west) / 2}] $y_body
    }

    # S and SB lines, VSS tie
    set x_start [expr {$centre([expr {$count - 1}]) - 0.6}]
    path metal1 0.23 [list $x_start [expr {$y_body - $gate_pad}]] [list $x_lines [expr {$y_body - $gate_pad}]]
    path metal1 0.23 [list $x_start [expr {$y_body + $gate_pad}]] [list $x_lines [expr {$y_body + $gate_pad}]]
    stack $x_lines [expr {$y0 + $track(s)}]  metal1 metal3
    stack $x_lines [expr {$y0 + $track(sb)}] metal1 metal3
    tie psc psd 0.3 [expr {$x_vss + 0.2}] [expr {$y0 + $tie_y}]
    via via1 $x_west_vss [expr {$y0 + $tie_y}]
}

# TAP from the middle of the last bridge to the east edge
set x_tap [expr {($centre(0) + $centre(1)) / 2}]
riser $x_tap [expr {[row_bottom 5] + $tree_y}] [on 5 tap]
track [on 5 tap] $x_tap east
dict set ports TAP [list [expr {$x_east - 0.2}] [on 5 tap] metal3]

# ------------------------------------------------------------------------------
# Select drivers
# ------------------------------------------------------------------------------
# Columns west to east: S, SB and the SEL inverter. S and SB leave on metal3
# at the heights of their tree lines.

foreach level {0 1 2 3 4 5} wn {1.0 0.5 0.42 0.42 0.42 0.42} wp {2.0 1.0 0.84 0.84 0.84 0.84} {
    column S$level   0 $level $wn $wp 0.25
    column SB$level  1 $level $wn $wp 0.25
    column SEL$level 2 $level 0.42 0.84 0.25
    row_rails $level 0 2

    drain_to 0 $level s
    track [on $level s] $x_lines [drain_x 0]
    drain_to 1 $level sb
    track [on $level sb] $x_lines [drain_x 1]
    track [on $level mid] [gate_x 0] [drain_x 2]
    gate_to 1 $level in
    gate_to 2 $level in
    track [on $level in] [gate_x 1] [gate_x 2] east
    dict set ports SEL$level [list [expr {$x_east - 0.2}] [on $level in] metal3]
}

# ------------------------------------------------------------------------------
# Switch and enable drivers
# ------------------------------------------------------------------------------
# Row B: SAMPLE inverter, SW, SWB. Row A: EN_STR, EN inverter, the NOR's EN
# and SW halves, EN_AMP. SW climbs from row B to the NOR on the riser of the
# SWB gate, which sits under the NOR's SW half.

column SWI 1 B 0.42 0.84 0.25
column SW  2 B 0.42 0.84 0.25
column SWB 3 B 0.42 0.42 1
row_rails B 1 3
tie psc psd [expr {[grid 0] - 1.2}] [expr {$x_vss + 0.2}] [expr {[row_bottom B] + $tie_y}]

gate_to 1 B in
track [on B in] [gate_x 1] east
track [on B mid] [drain_x 1] [gate_x 2]
drain_to 2 B hi
riser [gate_x 3] [expr {[row_bottom B] + $stub_y}] [expr {[row_bottom A] + $stub_y}]
track [on B hi] [drain_x 2] [gate_x 3] east
drain_to 3 B sb
track [on B sb] [drain_x 3] east

column ENSTR  0 A 0.42 0.84 0.25
column ENI    1 A 0.42 0.84 0.25
column NOREN  2 A 0.42 0.84 0.25 VDD split
column NORSW  3 A 0.42 0.84 0.25 nor_mid
column ENAMP  4 A 0.42 0.84 0.25
row_rails A 0 4
tie psc psd [expr {[grid 0] - 1.2}] [expr {$x_vss + 0.2}] [expr {[row_bottom A] + $tie_y}]

# nor_mid joins the two pfets of the NOR
set y_mid_p [expr {[row_bottom A] + $p_bottom + 0.42}]
rect metal1 [expr {[grid 2] + 0.27}] [expr {$y_mid_p - 0.115}] [expr {[grid 3] - 0.27}] [expr {$y_mid_p + 0.115}]

gate_to 1 A in
gate_to 2 A in
track [on A in] [gate_x 1] [gate_x 2] east
track [on A mid] [gate_x 0] [drain_x 1]
drain_to 2 A s
drain_to 3 A s
gate_to 4 A s
track [on A s] [drain_x 2] [drain_x 3] [gate_x 4] east
track [on A hi] [drain_x 4] east

foreach {name y} [list EN [on A in] ENB_AMP [on A s] EN_AMP [on A hi] SAMPLE [on B in] SW [on B hi] SWB [on B sb]] {
    dict set ports $name [list [expr {$x_east - 0.2}] $y metal3]
}

# ------------------------------------------------------------------------------
# Supplies
# ------------------------------------------------------------------------------

path metal2 0.4 [list $x_west_vss $tie_y] [list $x_west_vss $string_tie]
via via1 $x_west_vss $string_tie
path metal2 0.4 [list $x_vss $tie_y] [list $x_vss [expr {[row_bottom A] + $tie_y}]]
path metal2 0.4 [list $x_vdd [expr {[row_bottom 5] + $rail_y}]] [list $x_vdd [expr {8 * $row_height - 0.2}]]

dict set ports VSS  [list $x_west_vss 1.5 metal2]
dict set ports VDD  [list $x_vdd [expr {8 * $row_height - 0.2}] metal2]
dict set ports VREF [list 0.2 $head_bottom metal3]

# ------------------------------------------------------------------------------
# Ports and output
# ------------------------------------------------------------------------------

foreach name {VDD VSS VREF EN SAMPLE SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 TAP EN_AMP ENB_AMP SW SWB} {
    lassign [dict get $ports $name] x y layer
    pin $name $layer $x $y 0.3
}

select top cell
puts "wh_select_core bbox (um): [lmap value [box values] {magic::i2u $value}]"
gds write $out_dir/wh_select_core.gds
quit -noprompt
