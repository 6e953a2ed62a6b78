# ------------------------------------------------------------------------------
# power.tcl   supply current of the routed sequencer at typical
# ------------------------------------------------------------------------------

set results $::env(FLOW_RESULTS)
set volts   1.8

read_db      $results/6_final.odb
read_liberty $::env(TT_LIB)
set ::clock_tree_built 1
read_sdc     $::env(SEQUENCER_SDC)

# code_we is a clock only to time the catcher. The power engine would toggle
# it at that clock's nominal rate, so it takes its activity from the dump.
delete_clock [get_clocks write_strobe]

read_spef    $results/6_final.spef
read_vcd -scope $::env(VCD_SCOPE) $::env(VCD_FILE)

# Annotation
# A pin left out of the dump would get a guessed activity, so stop instead.
with_output_to_variable annotation { report_activity_annotation }
puts $annotation
if {![regexp {unannotated\s+(\d+)} $annotation -> unannotated] || $unannotated != 0} {
  error "pins without a simulated activity"
}

report_power

# Clock network
# Walk the clock forward from the clk port. Buffers, inverters and dummy loads
# on the way form the tree, which is free ahead of a clock gate and gated
# behind one, and so are the registers.
array set register {}
foreach clock_pin [all_registers -clock_pins] { set register([get_full_name $clock_pin]) 1 }
foreach cell [get_cells *] { set member([get_full_name $cell]) logic }

set queue [list [list [get_nets clk] 0]]
while {[llength $queue]} {
  set queue [lassign $queue item]
  lassign $item net gated
  foreach pin [get_pins -quiet -of_objects $net -filter "direction == input"] {
    set cell   [get_cells -of_objects $pin]
    set name   [get_full_name $cell]
    set master [get_property $cell ref_name]
    if {[string match *__dlclkp_* $master]} {
      set member($name) clock_gates
      lappend queue [list [get_nets -of_objects [get_pins -of_objects $cell -filter "name == GCLK"]] 1]
    } elseif {[info exists register([get_full_name $pin])]} {
      set member($name) [expr {$gated ? "gated_flops" : "free_flops"}]
    } elseif {[regexp {__(clk)?(buf|inv|dlybuf)} $master]} {
      set member($name) [expr {$gated ? "gated_tree" : "free_tree"}]
      foreach output [get_pins -quiet -of_objects $cell -filter "direction == output"] {
        set load [get_nets -quiet -of_objects $output]
        if {[llength $load]} { lappend queue [list $load $gated] }
      }
    } else {
      error "the clock reaches $name ($master)"
    }
  }
}

# Divider
# Each ripple clock starts at an inverter and clocks the next counter stage,
# so both belong to the divider.
foreach clock [all_clocks] {
  if {![get_property $clock is_generated]} continue
  foreach source [get_property $clock sources] {
    set member([get_full_name [get_cells -of_objects $source]]) divider
    foreach pin [get_pins -quiet -of_objects [get_nets -of_objects $source] -filter "direction == input"] {
      if {[info exists register([get_full_name $pin])]} {
        set member([get_full_name [get_cells -of_objects $pin]]) divider
      }
    }
  }
}

set groups {free_flops free_tree clock_gates divider gated_tree gated_flops logic}
foreach group $groups { set dynamic($group) 0.0; set count($group) 0 }
set leakage 0.0

set scene [sta::cmd_scene]
foreach cell [get_cells *] {
  lassign [sta::instance_power $cell $scene] internal switching leak cell_total
  set group $member([get_full_name $cell])
  set dynamic($group) [expr {$dynamic($group) + $internal + $switching}]
  set leakage [expr {$leakage + $leak}]
  if {$cell_total > 0} { incr count($group) }
}

set total [lindex [sta::design_power $scene] 3]
set sum   $leakage
foreach group $groups { set sum [expr {$sum + $dynamic($group)}] }
if {abs($sum - $total) > 0.01 * $total} { error "the groups do not add up to the design's power" }

# Split
puts ""
puts [format "%-14s %6s %10s %8s" group cells "power nW" share]
foreach group $groups {
  puts [format "%-14s %6d %10.2f %7.1f%%" $group $count($group) [expr {$dynamic($group) * 1e9}] \
    [expr {100 * $dynamic($group) / $total}]]
}
puts [format "%-14s %6s %10.2f %7.1f%%" leakage "" [expr {$leakage * 1e9}] [expr {100 * $leakage / $total}]]
puts ""
puts [format "power_total_nw = %.3f" [expr {$total * 1e9}]]
puts [format "current_ua = %.4f" [expr {$total / $volts * 1e6}]]
