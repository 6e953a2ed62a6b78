# ------------------------------------------------------------------------------
# wh_hold_core.tcl   hold core layout from the kit generators
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] wh_draw.tcl]

set out_dir build/layout
file mkdir $out_dir

# ------------------------------------------------------------------------------
# Refresh amplifier
# ------------------------------------------------------------------------------

# ---- refresh amplifier begin ----
# Amplifier coordinates are in um and snap to the 5 nm internal grid. Every
# device group is a child cell drawn by a kit generator about its own origin.

proc amp_grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc amp_box {x1 y1 x2 y2} {
    set left   [amp_grid [expr {min($x1, $x2)}]]
    set right  [amp_grid [expr {max($x1, $x2)}]]
    set bottom [amp_grid [expr {min($y1, $y2)}]]
    set top    [amp_grid [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
}

proc amp_rect {layer x1 y1 x2 y2} {
    amp_box $x1 $y1 $x2 $y2
    paint $layer
}

proc amp_hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    amp_rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc amp_vwire {layer x y1 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    amp_rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc amp_via1 {x y} {
    amp_box [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    sky130::via1_draw
}

proc amp_via2 {x y} {
    amp_box [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    sky130::via2_draw
}

proc amp_via3 {x y} {
    amp_box [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    sky130::via3_draw
}

# Metal1 up to metal3
proc amp_stack {x y} {
    amp_via1 $x $y
    amp_via2 $x $y
}

# With gate contacts on one side only, the generator centres the bounding box
# and so puts the diffusion this far from the cell origin, away from the
# contacts.
proc amp_mos {cell device w l nf topc botc} {
    global amp_shift
    load $cell -silent
    box values 0 0 0 0
    set defaults [sky130::${device}_defaults]
    sky130::${device}_draw [dict merge $defaults \
        [list w $w l $l nf $nf guard 0 topc $topc botc $botc]]
    set shift 0.0
    if {$topc != $botc} {
        set shift [expr {[string match *pfet* $device] ? 0.18 : 0.155}]
        if {$botc} {set shift [expr {-$shift}]}
    }
    dict set amp_shift $cell $shift
}

# Magic 8.3 writes the RPM implant of these cells only on the first CIF pass
# of a Magic run. The GDS must be written once, before any full DRC check.
proc amp_resistor {cell device l segments} {
    load $cell -silent
    box values 0 0 0 0
    set defaults [sky130::${device}_defaults]
    sky130::${device}_draw [dict merge $defaults \
        [list l $l nx $segments guard 1 viagt 100 viagb 100]]
}

proc amp_capacitor {cell w l} {
    load $cell -silent
    box values 0 0 0 0
    set defaults [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge $defaults [list w $w l $l]]
}

# Places a device cell by the centre of its diffusion
proc amp_place {cell x y} {
    global amp_shift
    if {[info exists amp_shift] && [dict exists $amp_shift $cell]} {
        set y [expr {$y + [dict get $amp_shift $cell]}]
    }
    select clear
    amp_box $x $y $x $y
    getcell $cell child 0 0
}

# Contact and gate centres of an nf-finger device centred on x
proc amp_contacts {x l nf} {
    set pitch [expr {$l + 0.29}]
    set result {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend result [amp_grid [expr {$x - $nf * $pitch / 2.0 + $k * $pitch}]]
    }
    return $result
}

proc amp_gates {x l nf} {
    set pitch [expr {$l + 0.29}]
    set result {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend result [amp_grid [expr {$x - $nf * $pitch / 2.0 + ($k + 0.5) * $pitch}]]
    }
    return $result
}

# Contact column from the device body down to its track
proc amp_drop {x y_body y_track} {
    amp_rect metal1 [expr {$x - 0.115}] $y_body [expr {$x + 0.115}] $y_track
    amp_via1 $x $y_track
}

# Gate, source and drain of a one-finger dummy tied and strapped to y_strap,
# which lies beyond the gate contact row y_pad
proc amp_dummy_tie {x y_pad l y_strap} {
    set outer [expr {($l + 0.29) / 2.0 + 0.115}]
    set side  [expr {$y_strap > $y_pad ? 1 : -1}]
    amp_rect metal1 [expr {$x - $outer}] [expr {$y_pad - $side * 0.6}] \
        [expr {$x + $outer}] [expr {$y_pad + $side * 0.115}]
    amp_rect metal1 [expr {$x - 0.25}] $y_pad [expr {$x + 0.25}] $y_strap
}

# Metal1 over a guard ring drawn on the centre lines x1 y1 x2 y2
proc amp_ring_metal {x1 y1 x2 y2} {
    foreach {left bottom right top} [list \
            [expr {$x1 + 0.3}] [expr {$y1 - 0.085}] [expr {$x2 - 0.3}] [expr {$y1 + 0.085}] \
            [expr {$x1 + 0.3}] [expr {$y2 - 0.085}] [expr {$x2 - 0.3}] [expr {$y2 + 0.085}] \
            [expr {$x1 - 0.085}] [expr {$y1 + 0.3}] [expr {$x1 + 0.085}] [expr {$y2 - 0.3}] \
            [expr {$x2 - 0.085}] [expr {$y1 + 0.3}] [expr {$x2 + 0.085}] [expr {$y2 - 0.3}]] {
        amp_box $left $bottom $right $top
        sky130::mcon_draw
    }
    amp_hwire metal1 $y1 $x1 $x2 0.23
    amp_hwire metal1 $y2 $x1 $x2 0.23
    amp_vwire metal1 $x1 $y1 $y2 0.23
    amp_vwire metal1 $x2 $y1 $y2 0.23
}

proc amp_ntap_ring {x1 y1 x2 y2} {
    amp_box $x1 $y1 $x2 $y2
    sky130::nwell_draw
    amp_ring_metal $x1 $y1 $x2 $y2
}

proc amp_ptap_ring {x1 y1 x2 y2} {
    amp_box $x1 $y1 $x2 $y2
    sky130::subconn_guard_draw
    amp_ring_metal $x1 $y1 $x2 $y2
}

# Metal1 joints between the ends of neighbouring resistor segments
proc amp_joints {x_first pitch half y_end pairs} {
    foreach {first second} $pairs {
        set left  [expr {$x_first + $first * $pitch - $half}]
        set right [expr {$x_first + $second * $pitch + $half}]
        amp_rect metal1 $left [expr {$y_end + 0.025}] $right [expr {$y_end + 2.13}]
    }
}

# Port label just inside the edge point x y on the given side
proc amp_pin {name layer x y side} {
    global amp_pins
    switch $side {
        w {amp_box $x [expr {$y - 0.05}] [expr {$x + 0.1}] [expr {$y + 0.05}]}
        e {amp_box [expr {$x - 0.1}] [expr {$y - 0.05}] $x [expr {$y + 0.05}]}
        n {amp_box [expr {$x - 0.05}] [expr {$y - 0.1}] [expr {$x + 0.05}] $y}
        s {amp_box [expr {$x - 0.05}] $y [expr {$x + 0.05}] [expr {$y + 0.1}]}
    }
    label $name c $layer
    port make
    dict set amp_pins $name [list $x $y $layer]
}

# Draws cell wh_refresh_amp with its origin at the lower-left corner and sets
# amp_pins (port name to {x y layer} on the cell edge)
proc draw_refresh_amp {} {
    global amp_pins
    set amp_pins [dict create]
    set saved_snap [snap]
    snap internal

    # Device cells
    set pmos    sky130_fd_pr__pfet_01v8
    set pmoslvt sky130_fd_pr__pfet_01v8_lvt
    set nmos    sky130_fd_pr__nfet_01v8
    amp_mos wh_refresh_amp_pair_upper       $pmoslvt 5    1 8  1 0
    amp_mos wh_refresh_amp_pair_lower       $pmoslvt 5    1 8  0 1
    amp_mos wh_refresh_amp_pair_dummy_upper $pmoslvt 5    1 1  1 0
    amp_mos wh_refresh_amp_pair_dummy_lower $pmoslvt 5    1 1  0 1
    amp_mos wh_refresh_amp_load             $pmos    4    2 1  1 0
    amp_mos wh_refresh_amp_source           $pmos    2    1 15 1 0
    amp_mos wh_refresh_amp_pullup           $pmos    0.42 1 1  1 0
    amp_mos wh_refresh_amp_sink             $nmos    2    8 1  1 0
    amp_mos wh_refresh_amp_cascode          $nmos    4    1 1  1 0
    amp_mos wh_refresh_amp_output           $nmos    5    1 4  1 0
    amp_mos wh_refresh_amp_disable          $nmos    0.42 1 2  1 0
    amp_mos wh_refresh_amp_park             $nmos    0.42 1 1  1 0
    amp_resistor wh_refresh_amp_rcasc sky130_fd_pr__res_high_po_0p35 22.5   12
    amp_resistor wh_refresh_amp_rload sky130_fd_pr__res_high_po_0p35 22.375 16
    amp_resistor wh_refresh_amp_rzero sky130_fd_pr__res_high_po_0p69 20     4
    amp_capacitor wh_refresh_amp_cc 24 24

    load wh_refresh_amp -silent
    box values 0 0 0 0

    # Columns of the metal3 routes between rows
    set x_ibias  0.0
    set x_foldb  4.22
    set x_nbias  9.13
    set x_folda  10.25
    set x_vdd    11.38
    set x_loada  17.19
    set x_loadb  18.02
    set x_mirror 19.0
    set x_stage1 26.25
    set x_pbias  44.795
    set x_aout   47.0

    # West ports start at the n-well edge
    set x_left -1.265

    # ---- PMOS row, one n-well ----

    # lvt input pair as a cross-quad, XMFB1 XMIN1 in the upper row over XMIN2
    # XMFB2 in the lower row, so that both linear gradients cancel. Each unit
    # is four 5 um fingers, and each row has a dummy at either end. The rows
    # share one contact layout, in which the even contacts are TAIL. Their
    # diffusions are 0.8 um apart to keep the lvt implants 0.38 um apart.
    set x_pair     7.235
    set y_pair_row 2.9
    set y_pair_gap [expr {$y_pair_row - 2.5}]
    amp_place wh_refresh_amp_pair_upper $x_pair  $y_pair_row
    amp_place wh_refresh_amp_pair_lower $x_pair -$y_pair_row
    foreach x {0.79 13.68} {
        amp_place wh_refresh_amp_pair_dummy_upper $x  $y_pair_row
        amp_place wh_refresh_amp_pair_dummy_lower $x -$y_pair_row
    }
    set pair_contacts [amp_contacts $x_pair 1 8]
    set pair_gates    [amp_gates $x_pair 1 8]

    # TAIL, joined across the gap between the rows
    set y_tail 2.3
    foreach k {0 2 4 6 8} {
        set x [lindex $pair_contacts $k]
        amp_rect metal1 [expr {$x - 0.115}] -$y_pair_gap [expr {$x + 0.115}] $y_pair_gap
        amp_via1 $x  $y_tail
        amp_via1 $x -$y_tail
    }
    amp_hwire metal2 -$y_tail [lindex $pair_contacts 0] [lindex $pair_contacts 8]

    # Drains. FOLDA joins XMFB1 (contacts 1 and 3 above) to XMFB2 (5 and 7
    # below), FOLDB joins XMIN1 (5 and 7 above) to XMIN2 (1 and 3 below).
    # x_foldb and x_folda mirror about the pair centre and the track heights
    # are swapped between the rows, so both routes have the same length.
    set y_folda 4.3
    set y_foldb 3.3
    foreach k {1 3} {
        amp_via1 [lindex $pair_contacts $k]  $y_folda
        amp_via1 [lindex $pair_contacts $k] -$y_folda
    }
    foreach k {5 7} {
        amp_via1 [lindex $pair_contacts $k]  $y_foldb
        amp_via1 [lindex $pair_contacts $k] -$y_foldb
    }
    amp_hwire metal2  $y_folda [lindex $pair_contacts 1] $x_folda
    amp_hwire metal2  $y_foldb $x_foldb [lindex $pair_contacts 7]
    amp_hwire metal2 -$y_folda [lindex $pair_contacts 1] [lindex $pair_contacts 3]
    amp_hwire metal2 -$y_foldb [lindex $pair_contacts 5] [lindex $pair_contacts 7]
    amp_via2 $x_folda  $y_folda
    amp_via2 $x_folda -$y_foldb
    amp_via2 $x_foldb  $y_foldb
    amp_via2 $x_foldb -$y_folda

    # Gate strips, one a unit, on the outer contact rows
    set y_pair_gate [expr {$y_pair_row + 2.82}]
    foreach y [list $y_pair_gate -$y_pair_gate] {
        foreach {first last} {0 3 4 7} {
            amp_rect metal1 [expr {[lindex $pair_gates $first] - 0.48}] [expr {$y - 0.115}] \
                [expr {[lindex $pair_gates $last] + 0.48}] [expr {$y + 0.115}]
        }
    }

    # FB runs on metal2 just inside the upper gate row and INP inside the
    # lower one, with a stub to each gate. FB drops to XMFB2 by a metal3
    # column east of the pair. INP climbs to XMIN1 by a column west of the
    # pair and a metal3 line over the upper gate row.
    set y_input_line 5.1
    set x_fb    13.2
    set x_inp   0.79
    foreach k {0 1 2 3 4 5 6 7} {
        set x [lindex $pair_gates $k]
        amp_via1 $x -$y_pair_gate
        amp_vwire metal2 $x -$y_input_line -$y_pair_gate 0.3
        if {$k < 4} {
            amp_via1 $x $y_pair_gate
            amp_vwire metal2 $x $y_input_line $y_pair_gate 0.3
        } else {
            amp_stack $x $y_pair_gate
        }
    }
    amp_hwire metal2  $y_input_line $x_left $x_fb
    amp_hwire metal2 -$y_input_line [lindex $pair_gates 4] $x_fb
    amp_vwire metal3 $x_fb -$y_input_line $y_input_line
    amp_via2 $x_fb  $y_input_line
    amp_via2 $x_fb -$y_input_line
    amp_hwire metal2 -$y_input_line $x_left [lindex $pair_gates 3]
    amp_via2 $x_inp -$y_input_line
    amp_vwire metal3 $x_inp -$y_input_line $y_pair_gate
    amp_hwire metal3 $y_pair_gate $x_inp [lindex $pair_gates 7]

    set y_vdd_ring 6.7
    foreach x {0.79 13.68} {
        amp_dummy_tie $x  $y_pair_gate 1  $y_vdd_ring
        amp_dummy_tie $x -$y_pair_gate 1 -$y_vdd_ring
    }

    # Gate row of the load, source and pull-up
    set y_gate 5.32

    # Load mirror A B B A with dummies, each half of XMLA and XMLB a unit
    set y_load 3.0
    set load_body [expr {$y_load - 2.0}]
    foreach x {16.76 19.69 22.62 25.55 28.48 31.41} {
        amp_place wh_refresh_amp_load $x $y_load
    }
    amp_dummy_tie 16.76 $y_gate 2 $y_vdd_ring
    amp_dummy_tie 31.41 $y_gate 2 $y_vdd_ring
    amp_hwire metal1 $y_gate [expr {19.69 - 0.98}] [expr {28.48 + 0.98}] 0.23
    set y_mirror 0.3
    set y_stage1 -0.3
    set y_loada  -0.9
    set y_loadb  -1.5
    foreach {x y} [list 18.545 $y_mirror 20.835 $y_loada 21.475 $y_stage1 23.765 $y_loadb \
                        24.405 $y_stage1 26.695 $y_loadb 27.335 $y_mirror 29.625 $y_loada] {
        amp_drop $x $load_body $y
    }
    amp_hwire metal2 $y_mirror 18.545 27.335
    amp_hwire metal2 $y_stage1 21.475 $x_stage1
    amp_hwire metal2 $y_loada  $x_loada 29.625
    amp_hwire metal2 $y_loadb  $x_loadb 26.695
    amp_stack $x_mirror $y_gate
    amp_via2 $x_mirror $y_mirror
    amp_via2 $x_stage1 $y_stage1
    amp_via2 $x_loada  $y_loada
    amp_via2 $x_loadb  $y_loadb

    # Tail, reference and output source in one diffusion. Contact 0 is PBIAS
    # (XMPREF), 2 is TAIL (XMT1, XMT2), 4 to 14 are AOUT (XMS1 to XMS12) and
    # the odd contacts are VDD.
    set x_source 43.52
    set y_source 4.0
    set source_body [expr {$y_source - 1.0}]
    amp_place wh_refresh_amp_source $x_source $y_source
    set source_contacts [amp_contacts $x_source 1 15]
    set source_gates    [amp_gates $x_source 1 15]
    amp_hwire metal1 $y_gate [expr {[lindex $source_gates 0] - 0.48}] \
        [expr {[lindex $source_gates 14] + 0.48}] 0.23
    set x_reference [lindex $source_contacts 0]

    # XMPREF drain to the gate line
    amp_rect metal1 [expr {$x_reference - 0.115}] [expr {$source_body + 1.8}] \
        [expr {[lindex $source_gates 0] - 0.3}] [expr {$y_gate + 0.115}]
    set y_pbias 0.5
    set y_vdd   1.1
    set y_aout  1.7
    amp_drop $x_reference $source_body $y_pbias
    amp_drop [lindex $source_contacts 2] $source_body $y_tail
    for {set k 4} {$k <= 14} {incr k 2} {
        amp_drop [lindex $source_contacts $k] $source_body $y_aout
    }
    for {set k 1} {$k <= 15} {incr k 2} {
        amp_drop [lindex $source_contacts $k] $source_body $y_vdd
    }
    amp_hwire metal2 $y_tail [lindex $pair_contacts 0] [lindex $source_contacts 2]
    amp_hwire metal2 $y_aout [lindex $source_contacts 4] [lindex $source_contacts 14]
    amp_via2 $x_aout $y_aout

    # PBIAS pull-up (XMOFFP)
    set x_pullup 55.13
    set y_pullup 4.79
    set pullup_body [expr {$y_pullup - 0.21}]
    amp_place wh_refresh_amp_pullup $x_pullup $y_pullup
    set pullup_contacts [amp_contacts $x_pullup 1 1]
    amp_drop [lindex $pullup_contacts 0] $pullup_body $y_pbias
    amp_drop [lindex $pullup_contacts 1] $pullup_body $y_vdd
    amp_hwire metal2 $y_pbias $x_reference [lindex $pullup_contacts 0]
    amp_via2 $x_pbias $y_pbias

    # n-well and VDD ring
    set x_vdd_ring 57.0
    amp_ntap_ring -1.0 -$y_vdd_ring $x_vdd_ring $y_vdd_ring
    amp_hwire metal2 $y_vdd [lindex $source_contacts 1] $x_vdd_ring
    amp_via1 $x_vdd_ring $y_vdd
    amp_stack $x_vdd -$y_vdd_ring

    # ---- NMOS rows, one VSS ring ----

    # Fold sinks NREF SA1 SB1 SB2 SA2 NP
    set y_sink -10.2
    set sink_body [expr {$y_sink - 1.0}]
    set y_sink_gate [expr {$y_sink + 1.275}]
    set sink_centres {4.29 13.22 22.15 31.08 40.01 48.94}
    foreach x $sink_centres {
        amp_place wh_refresh_amp_sink $x $y_sink
    }
    amp_hwire metal1 $y_sink_gate [expr {4.29 - 3.98}] [expr {48.94 + 3.98}] 0.23

    # NREF drain to the gate line
    amp_rect metal1 0.03 [expr {$sink_body + 1.8}] 0.5 [expr {$y_sink_gate + 0.115}]
    amp_stack $x_nbias $y_sink_gate

    set y_sink_vss   -11.9
    set y_sink_folda -12.5
    set y_sink_foldb -13.1
    set y_sink_pbias -13.7
    foreach x $sink_centres {
        amp_drop [expr {$x + 4.145}] $sink_body $y_sink_vss
    }
    amp_drop 9.075   $sink_body $y_sink_folda
    amp_drop 35.865  $sink_body $y_sink_folda
    amp_drop 18.005  $sink_body $y_sink_foldb
    amp_drop 26.935  $sink_body $y_sink_foldb
    amp_drop $x_pbias $sink_body $y_sink_pbias
    amp_via2 $x_pbias $y_sink_pbias
    amp_hwire metal2 $y_sink_folda 9.075 35.865
    amp_hwire metal2 $y_sink_foldb $x_foldb 26.935
    amp_via2 $x_folda $y_sink_folda
    amp_via2 $x_foldb $y_sink_foldb

    # Cascodes, output device and disable switches (XMOFFN, XMOFFS, XMPARK)
    set y_lower_gate -15.2
    set y_enb        -14.5
    set y_disable [expr {$y_lower_gate - 0.485}]
    set y_cascode [expr {$y_lower_gate - 2.275}]
    set y_output  [expr {$y_lower_gate - 2.775}]
    amp_place wh_refresh_amp_disable 2.0  $y_disable
    amp_place wh_refresh_amp_cascode 6.0  $y_cascode
    amp_place wh_refresh_amp_cascode 8.5  $y_cascode
    amp_place wh_refresh_amp_output  44.0 $y_output
    amp_place wh_refresh_amp_park    49.0 $y_disable
    set disable_body [expr {$y_disable - 0.21}]
    set cascode_body [expr {$y_cascode - 2.0}]
    set output_body  [expr {$y_output - 2.5}]

    set y_lower_vss    -21.2
    set y_lower_aout   -21.8
    set y_lower_stage1 -22.4
    set y_lower_mirror -23.0
    set y_lower_folda  -23.6
    set y_lower_foldb  -24.2
    set y_lower_nbias  -24.8
    amp_drop 0.71  $disable_body $y_lower_nbias
    amp_drop 2.0   $disable_body $y_lower_vss
    amp_drop 3.29  $disable_body $y_lower_stage1
    amp_drop 5.355 $cascode_body $y_lower_stage1
    amp_drop 6.645 $cascode_body $y_lower_foldb
    amp_drop 7.855 $cascode_body $y_lower_mirror
    amp_drop 9.145 $cascode_body $y_lower_folda
    foreach x {41.42 44.0 46.58} {
        amp_drop $x $output_body $y_lower_aout
    }
    foreach x {42.71 45.29} {
        amp_drop $x $output_body $y_lower_vss
    }
    amp_drop 48.355 $disable_body $y_lower_aout
    amp_drop 49.645 $disable_body $y_lower_vss

    amp_hwire metal2 $y_lower_aout   41.42 48.355
    amp_hwire metal2 $y_lower_stage1 3.29 $x_stage1
    amp_hwire metal2 $y_lower_mirror 7.855 $x_mirror
    amp_hwire metal2 $y_lower_folda  9.145 $x_folda
    amp_hwire metal2 $y_lower_foldb  $x_foldb 6.645
    amp_hwire metal2 $y_lower_nbias  0.71 $x_nbias
    amp_via2 $x_aout   $y_lower_aout
    amp_via2 $x_stage1 $y_lower_stage1
    amp_via2 $x_mirror $y_lower_mirror
    amp_via2 $x_folda  $y_lower_folda
    amp_via2 $x_foldb  $y_lower_foldb
    amp_via2 $x_nbias  $y_lower_nbias

    # IBIAS on the cascode gates, STAGE1 on the output gate
    amp_hwire metal1 $y_lower_gate 5.52 8.98 0.23
    amp_via1 7.25 $y_lower_gate
    amp_hwire metal2 $y_lower_gate $x_left 7.25
    amp_via2 $x_ibias $y_lower_gate
    amp_hwire metal1 $y_lower_gate 41.585 46.415 0.23
    amp_via1 44.0 $y_lower_gate
    amp_hwire metal2 $y_lower_gate $x_stage1 44.0
    amp_via2 $x_stage1 $y_lower_gate

    # ENB on the disable gates
    amp_hwire metal1 $y_lower_gate 0.875 3.125 0.23
    foreach x {2.0 49.0} {
        amp_rect metal1 [expr {$x - 0.18}] $y_lower_gate [expr {$x + 0.18}] $y_enb
        amp_via1 $x $y_enb
    }
    amp_hwire metal2 $y_enb $x_left 49.0

    # VSS ring
    set x_vss_ring      54.3
    set y_vss_ring_top    -8.0
    set y_vss_ring_bottom -26.0
    amp_ptap_ring -1.0 $y_vss_ring_bottom $x_vss_ring $y_vss_ring_top
    foreach y [list $y_sink_vss $y_lower_vss] {
        amp_hwire metal2 $y -1.0 $x_vss_ring
        amp_via1 -1.0 $y
        amp_via1 $x_vss_ring $y
    }

    # ---- Resistors and Miller capacitor ----

    # The resistor rings share their top line, so every upper segment end
    # starts at y_top_end.
    set narrow_pitch 0.83
    set wide_pitch   1.17
    set y_top_end -29.81
    set y_upper [expr {$y_top_end + 1.75}]
    set y_lower [expr {$y_top_end + 0.4}]
    amp_place wh_refresh_amp_rcasc [expr {$x_ibias + 5.5 * $narrow_pitch}] \
        [expr {$y_top_end - 22.5 / 2 + 0.08}]
    amp_place wh_refresh_amp_rload [expr {$x_vdd + 7.5 * $narrow_pitch}] \
        [expr {$y_top_end - 22.375 / 2 + 0.08}]
    amp_place wh_refresh_amp_rzero [expr {$x_stage1 + 1.5 * $wide_pitch}] \
        [expr {$y_top_end - 20.0 / 2 + 0.08}]

    # XRCASC, twelve segments from IBIAS to NBIAS
    set y_rcasc_bottom [expr {$y_top_end - 22.5 - 2.0}]
    amp_joints $x_ibias $narrow_pitch 0.125 $y_top_end      {1 2 3 4 5 6 7 8 9 10}
    amp_joints $x_ibias $narrow_pitch 0.125 $y_rcasc_bottom {0 1 2 3 4 5 6 7 8 9 10 11}

    # XRLA on segments 0 to 7, XRLB on 8 to 15, VDD at the outer ends
    set y_rload_bottom [expr {$y_top_end - 22.375 - 2.0}]
    amp_joints $x_vdd $narrow_pitch 0.125 $y_top_end      {1 2 3 4 5 6 9 10 11 12 13 14}
    amp_joints $x_vdd $narrow_pitch 0.125 $y_rload_bottom {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}

    # XRZ, four segments from STAGE1 to ZERO
    set y_rzero_bottom [expr {$y_top_end - 20.0 - 2.0}]
    amp_joints $x_stage1 $wide_pitch 0.295 $y_top_end      {1 2}
    amp_joints $x_stage1 $wide_pitch 0.295 $y_rzero_bottom {0 1 2 3}

    set x_vdd_end [expr {$x_vdd + 15 * $narrow_pitch}]
    amp_stack $x_vdd $y_lower
    amp_via1 $x_vdd_end $y_lower
    amp_hwire metal2 $y_lower $x_vdd $x_vdd_end
    foreach x [list $x_ibias $x_nbias $x_loada $x_loadb $x_stage1] {
        amp_stack $x $y_upper
    }

    # XCC, metal3 bottom plate on AOUT and metal4 top plate on ZERO
    set x_cap 44.7
    set y_cap -39.2
    amp_place wh_refresh_amp_cc $x_cap $y_cap
    set x_zero [expr {$x_stage1 + 3 * $wide_pitch}]
    amp_stack $x_zero $y_upper
    amp_via3 $x_zero $y_upper
    amp_rect metal3 [expr {$x_zero - 0.3}] [expr {$y_upper - 0.3}] \
        [expr {$x_zero + 0.3}] [expr {$y_upper + 0.3}]
    amp_hwire metal4 $y_upper $x_zero [expr {$x_cap - 11.0}] 0.5

    # Resistor rings to the VSS ring and the bottom VSS bar
    set y_resistor_ring [expr {$y_top_end + 2.725}]
    foreach x {4.0 14.5 28.0} {
        amp_rect metal1 [expr {$x - 0.5}] $y_vss_ring_bottom [expr {$x + 0.5}] $y_resistor_ring
    }
    set y_vss_bar -55.6
    foreach {x y_ring} [list 4.0 [expr {$y_rcasc_bottom - 0.565}] \
                             14.5 [expr {$y_rload_bottom - 0.565}] \
                             28.0 [expr {$y_rzero_bottom - 0.565}]] {
        amp_rect metal1 [expr {$x - 0.5}] $y_vss_bar [expr {$x + 0.5}] $y_ring
    }
    amp_rect metal1 -0.5 [expr {$y_vss_bar - 0.4}] 30.5 $y_vss_bar

    # ---- Metal3 routes between rows ----

    amp_vwire metal3 $x_folda  $y_folda     $y_lower_folda
    amp_vwire metal3 $x_foldb  $y_foldb     $y_lower_foldb
    amp_vwire metal3 $x_mirror $y_gate      $y_lower_mirror
    amp_vwire metal3 $x_stage1 $y_stage1    $y_upper
    amp_vwire metal3 $x_loada  $y_loada     $y_upper
    amp_vwire metal3 $x_loadb  $y_loadb     $y_upper
    amp_vwire metal3 $x_pbias  $y_pbias     $y_sink_pbias
    amp_vwire metal3 $x_aout   $y_aout      [expr {$y_cap + 10.0}]
    amp_vwire metal3 $x_nbias  $y_sink_gate $y_upper
    amp_vwire metal3 $x_ibias  $y_lower_gate $y_upper
    amp_vwire metal3 $x_vdd    -$y_vdd_ring $y_lower

    # ---- Ports ----

    select clear
    select top cell
    set bounds [box values]
    lassign [lmap value $bounds {expr {$value / 200.0}}] x_min y_min x_max y_max

    amp_rect metal1 27.75 $y_vdd_ring 28.25 $y_max
    amp_via1 $x_pullup $y_gate
    amp_rect metal2 [expr {$x_pullup - 0.15}] $y_gate [expr {$x_pullup + 0.15}] $y_max

    amp_pin FB    metal2 $x_min    $y_input_line  w
    amp_pin INP   metal2 $x_min    -$y_input_line w
    amp_pin ENB   metal2 $x_min    $y_enb         w
    amp_pin IBIAS metal2 $x_min    $y_lower_gate  w
    amp_pin EN    metal2 $x_pullup $y_max         n
    amp_pin VDD   metal1 28.0      $y_max         n
    amp_pin VSS   metal1 15.0      $y_min         s
    amp_pin AOUT  metal3 $x_max    $y_cap         e

    # Origin to the lower-left corner
    box values {*}$bounds
    select area
    move to 0 0
    select clear
    foreach name [dict keys $amp_pins] {
        lassign [dict get $amp_pins $name] x y layer
        dict set amp_pins $name [list [amp_grid [expr {$x - $x_min}]] \
            [amp_grid [expr {$y - $y_min}]] $layer]
    }

    snap $saved_snap
}
# ---- refresh amplifier end ----

# ------------------------------------------------------------------------------
# Hold capacitor
# ------------------------------------------------------------------------------
# Eight 24.8 um units in two columns of four. The kit's array joins the top
# plates and the bottom-plate contacts down each column. The columns are
# joined here by a HOLD bus on metal4 above the array and a VSS bus below it.

proc draw_hold_cap {} {
    set unit    24.8
    set columns 2
    set rows    4

    # The top-plate contact covers 20% of each unit. Magic counts metal4 over
    # metal3 inside a MIM as wiring capacitance, which a full cover would add
    # to HOLD (about 0.45 pF on 10 pF).
    device wh_hold_mim sky130_fd_pr__cap_mim_m3_1 w $unit l $unit nx $columns ny $rows ccov 20

    # Array geometry from the generator's rules
    set plate_edge   0.2
    set end_space    1.2
    set row_space    1.2
    set contact      0.32
    set end_surround 0.1
    set unit_width   [expr {$unit + 2 * $plate_edge + $end_space + $contact / 2 + $end_surround}]
    set pitch_x      [expr {$unit_width + $end_space}]
    set pitch_y      [expr {$unit + 2 * $plate_edge + $row_space}]
    set array_width  [expr {($columns - 1) * $pitch_x + $unit_width}]
    set array_height [expr {($rows - 1) * $pitch_y + $unit + 2 * $plate_edge}]
    set stub         [expr {$row_space / 2}]
    set bus          2.0
    set gap          0.6

    new_cell wh_hold_cap
    set bottom [expr {$bus + $gap + $stub}]
    set top    [expr {$bottom + $array_height}]
    place wh_hold_mim XC [expr {$array_width / 2}] [expr {$bottom + $array_height / 2}]

    # Buses
    set vss_y  [expr {$bus / 2}]
    set hold_y [expr {$top + $stub + $gap + $bus / 2}]
    path metal4 $bus [list 0 $vss_y] [list $array_width $vss_y]
    path metal4 $bus [list 0 $hold_y] [list $array_width $hold_y]

    # Column taps
    for {set column 0} {$column < $columns} {incr column} {
        set plate_x   [expr {$column * $pitch_x + $plate_edge + $unit / 2}]
        set contact_x [expr {$plate_x + $unit / 2 + $plate_edge + $end_space}]
        path metal4 2.0 [list $plate_x [expr {$top - 1.5}]] [list $plate_x $hold_y]
        path metal4 0.48 [list $contact_x $vss_y] [list $contact_x [expr {$bottom + 1.0}]]
    }

    return [dict create \
        HOLD [list 1.0 $hold_y metal4] \
        VSS  [list 1.0 $vss_y metal4] \
        size [list $array_width [expr {$hold_y + $bus / 2}]]]
}

# ------------------------------------------------------------------------------
# Sampling switch
# ------------------------------------------------------------------------------
# XRISO is three 30 um segments in series. The switch and its dummy sit in one
# substrate ring tied to VSS. Every net leaves the ring on metal2 or above.

proc draw_hold_switch {} {
    set gate 1.0
    device wh_riso_segment sky130_fd_pr__res_high_po_0p35 l 30 guard 0
    device wh_switch_nfet  sky130_fd_pr__nfet_01v8 w 0.84 l $gate guard 0
    device wh_dummy_nfet   sky130_fd_pr__nfet_01v8 w 0.42 l $gate guard 0

    new_cell wh_hold_switch

    # Resistor column
    set pitch 1.2
    set res_y 17.5
    set end   16.0
    set x1    0.8
    set x2    [expr {$x1 + $pitch}]
    set x3    [expr {$x1 + 2 * $pitch}]
    place wh_riso_segment XRISO1 $x1 $res_y
    place wh_riso_segment XRISO2 $x2 $res_y
    place wh_riso_segment XRISO3 $x3 $res_y
    set res_top    [expr {$res_y + $end}]
    set res_bottom [expr {$res_y - $end}]
    path metal1 0.3 [list $x1 $res_top] [list $x2 $res_top]
    path metal1 0.3 [list $x2 $res_bottom] [list $x3 $res_bottom]
    via via1 $x1 $res_bottom
    via via1 $x3 $res_top

    # Switch and dummy
    set sw_x         [expr {$x3 + 3.7}]
    set sw_y         [expr {$res_top + 9.0}]
    set dum_x        [expr {$sw_x + 2.6}]
    set contact_x    [expr {$gate / 2 + [dict get $sky130::ruleset gate_to_diffcont]}]
    set poly_contact [dict get $sky130::ruleset gate_to_polycont]
    place wh_switch_nfet XMSW    $sw_x  $sw_y
    place wh_dummy_nfet  XMDUMMY $dum_x $sw_y
    set sw_gate_y  [expr {$sw_y + 0.84 / 2 + $poly_contact}]
    set dum_gate_y [expr {$sw_y + 0.42 / 2 + $poly_contact}]

    # Substrate ring
    set ring_left   [expr {$sw_x - 2.2}]
    set ring_right  [expr {$dum_x + 2.2}]
    set ring_bottom [expr {$sw_y - 1.8}]
    set ring_top    [expr {$sw_y + 1.8}]
    box values [um $ring_left] [um $ring_bottom] [um $ring_right] [um $ring_top]
    sky130::subconn_guard_draw
    foreach {xa ya xb yb} [list $ring_left $ring_bottom $ring_right $ring_bottom \
                                $ring_left $ring_top    $ring_right $ring_top \
                                $ring_left $ring_bottom $ring_left  $ring_top \
                                $ring_right $ring_bottom $ring_right $ring_top] {
        path metal1 0.23 [list $xa $ya] [list $xb $yb]
        if {$xa == $xb} {
            via mcon $xa [expr {($ya + $yb) / 2}] 0.17 [expr {$yb - $ya - 0.6}]
        } else {
            via mcon [expr {($xa + $xb) / 2}] $ya [expr {$xb - $xa - 0.6}] 0.17
        }
    }

    # HOLD joins the switch source to both dummy terminals
    set hold_x [expr {$sw_x + 1.3}]
    path metal1 0.3 [list [expr {$sw_x + $contact_x}] $sw_y] [list [expr {$dum_x + $contact_x}] $sw_y]
    stack $hold_x $sw_y metal1 metal4

    # SERIES from the switch drain to the resistor top
    via via1 [expr {$sw_x - $contact_x}] $sw_y
    path metal2 0.3 [list [expr {$sw_x - $contact_x}] $sw_y] [list $x3 $sw_y] [list $x3 $res_top]

    # Gates and ring tap
    set top [expr {$ring_top + 2.0}]
    via via1 $sw_x $sw_gate_y
    via via1 $dum_x $dum_gate_y
    path metal2 0.3 [list $sw_x $sw_gate_y] [list $sw_x $top]
    path metal2 0.3 [list $dum_x $dum_gate_y] [list $dum_x $top]
    via via1 $hold_x $ring_bottom

    return [dict create \
        AOUT [list $x1 $res_bottom metal2] \
        HOLD [list $hold_x $sw_y metal4] \
        SW   [list $sw_x $top metal2] \
        SWB  [list $dum_x $top metal2] \
        VSS  [list $hold_x $ring_bottom metal2] \
        size [list [expr {$ring_right + 0.3}] $top]]
}

# ------------------------------------------------------------------------------
# Hold core
# ------------------------------------------------------------------------------

set have_amp    [llength [info procs draw_refresh_amp]]
set cap_pins    [draw_hold_cap]
set switch_pins [draw_hold_switch]

# Room kept for an amplifier not yet drawn
set amp_width  120.0
set amp_height 120.0
if {$have_amp} {
    draw_refresh_amp
    lassign [cell_bbox wh_refresh_amp] amp_llx amp_lly amp_urx amp_ury
    set amp_width  [expr {$amp_urx - $amp_llx}]
    set amp_height [expr {$amp_ury - $amp_lly}]
}

new_cell wh_hold_core

# Floorplan: amplifier over a VSS lane, wiring channel, switch, capacitor
set amp_left   1.0
set amp_bottom 4.0
set amp_right  [expr {$amp_left + $amp_width}]
set amp_top    [expr {$amp_bottom + $amp_height}]
set stub       0.6
set switch_x   [expr {$amp_right + 6.0}]
lassign [dict get $switch_pins size] switch_width switch_height
lassign [dict get $cap_pins size] cap_width cap_height
set top_edge   [expr {max($amp_top + 1.0, $cap_height)}]
set cap_x      [expr {$switch_x + $switch_width + 2.5}]
set switch_y   [expr {$cap_height - 8.0 - $switch_height}]

if {$have_amp} {
    set amp_x [expr {$amp_left - $amp_llx}]
    set amp_y [expr {$amp_bottom - $amp_lly}]
    place wh_refresh_amp Xamp $amp_x $amp_y
}
place wh_hold_switch Xswitch $switch_x $switch_y
place wh_hold_cap    Xcap    $cap_x 0.0

# HOLD on metal4 from the switch up to the capacitor bus
set hold_switch [at $switch_pins HOLD $switch_x $switch_y]
set hold_cap    [at $cap_pins HOLD $cap_x 0.0]
path metal4 1.0 [xy $hold_switch] [list [lindex $hold_switch 0] [lindex $hold_cap 1]] [xy $hold_cap]
dict set ports HOLD $hold_cap

# VSS on metal2 from the ring down to the capacitor bus
set vss_switch [at $switch_pins VSS $switch_x $switch_y]
set vss_cap    [at $cap_pins VSS $cap_x 0.0]
set vss_y      [lindex $vss_cap 1]
set vss_corner [list [lindex $vss_switch 0] $vss_y]
path metal2 0.6 [xy $vss_switch] $vss_corner
stack {*}$vss_corner metal2 metal4
path metal4 2.0 $vss_corner [xy $vss_cap]
dict set ports VSS $vss_cap

# Gate inputs run up to the top edge
foreach name {SW SWB} {
    lassign [at $switch_pins $name $switch_x $switch_y] x y layer
    path $layer 0.3 [list $x $y] [list $x [expr {$top_edge - 0.15}]]
    dict set ports $name [list $x [expr {$top_edge - 0.2}] $layer]
}

# AOUT from the resistor into the channel
set aout_switch [at $switch_pins AOUT $switch_x $switch_y]
set aout_column [expr {$amp_right + 3.0}]
set aout_end    [list $aout_column [lindex $aout_switch 1]]
path metal2 0.3 [xy $aout_switch] $aout_end
dict set ports AOUT [list {*}$aout_end metal2]

# ------------------------------------------------------------------------------
# Amplifier connections
# ------------------------------------------------------------------------------
# Each amplifier pin leaves straight out of its edge on its own layer. AOUT
# must be on the east edge, where it turns down the channel on metal2. VSS on
# the south edge drops into the lane; on the east edge it crosses to a metal4
# column in the channel. The other ports are labelled on short stubs.

proc amp_edge {x y} {
    global amp_left amp_right amp_bottom amp_top
    if {abs($x - $amp_left) < 0.01}   {return west}
    if {abs($x - $amp_right) < 0.01}  {return east}
    if {abs($y - $amp_bottom) < 0.01} {return south}
    if {abs($y - $amp_top) < 0.01}    {return north}
    error "amplifier pin at $x $y is not on the cell edge"
}

if {$have_amp} {
    lassign [at $amp_pins AOUT $amp_x $amp_y] x y layer
    if {[amp_edge $x $y] ne "east"} {
        error "amplifier AOUT must be on the east edge"
    }
    path $layer 0.3 [list $x $y] [list $aout_column $y]
    stack $aout_column $y $layer metal2
    path metal2 0.3 [list $aout_column $y] $aout_end

    lassign [at $amp_pins VSS $amp_x $amp_y] x y layer
    switch [amp_edge $x $y] {
        south   {set exit [list $x $vss_y]}
        east    {set exit [list [expr {$amp_right + 1.5}] $y]}
        default {error "amplifier VSS must be on the south or east edge"}
    }
    path $layer 0.3 [list $x $y] $exit
    stack {*}$exit $layer metal4
    path metal4 2.0 $exit [list [lindex $exit 0] $vss_y] $vss_corner

    foreach name {INP FB EN ENB IBIAS VDD} {
        lassign [at $amp_pins $name $amp_x $amp_y] x y layer
        switch [amp_edge $x $y] {
            west  {set end [list [expr {$x - $stub}] $y]}
            east  {set end [list [expr {$x + $stub}] $y]}
            south {set end [list $x [expr {$y - $stub}]]}
            north {set end [list $x [expr {$y + $stub}]]}
        }
        path $layer 0.3 [list $x $y] $end
        dict set ports $name [list {*}$end $layer]
    }
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

foreach name {INP FB AOUT HOLD EN ENB SW SWB IBIAS VDD VSS} {
    if {[dict exists $ports $name]} {
        lassign [dict get $ports $name] x y layer
        pin $name $layer $x $y
    }
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
puts "wh_hold_core bbox (um): [lmap value [box values] {magic::i2u $value}]"
gds write $out_dir/wh_hold_core.gds
quit -noprompt
