# Routed logic at one corner: openroad -exit flow/report.tcl, with CORNER, LIBERTY, RUN and,
# at the typical corner, VCD set
# Prints name = value lines for flow/figures.py.

read_db $::env(RUN)/6_final.odb
read_liberty $::env(LIBERTY)
read_sdc $::env(GUSTREL_ROOT)/flow/constraint.sdc
read_spef $::env(RUN)/6_final.spef
set_propagated_clock [all_clocks]

proc show {name value} {
  puts [format "%s = %.4f" $name $value]
}

set corner $::env(CORNER)
if {$corner eq "typ"} {
  # Activity from the gate-level run of the logic bench's long-channel training
  # (flow/activity.py): every pin of every cell, the clock tree's included. The
  # antenna diodes are physical cells that the written netlist leaves out, so
  # their pins are the only ones without activity.
  read_vcd -scope gustrel_logic $::env(VCD)
  set annotation $::env(RUN)/activity_annotation.txt
  report_activity_annotation > $annotation
  set stream [open $annotation]
  set text [read $stream]
  close $stream
  if {![regexp -line {^vcd\s+(\d+)$} $text -> vcd_pins] ||
      ![regexp -line {^unannotated\s+(\d+)$} $text -> unannotated_pins]} {
    error "no annotation counts in $annotation"
  }
  show activity_vcd_pins $vcd_pins
  show activity_unannotated_pins $unannotated_pins
  set power [sta::design_power [sta::cmd_scene]]
  show power_mw [expr [lindex $power 3] * 1e3]

  # Cells and area, physical-only cells left out
  set block [ord::get_db_block]
  set units [expr double([$block getDbUnitsPerMicron])]
  set cells 0
  set area 0.0
  foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master isFiller] || [$master getType] eq "CORE_WELLTAP"} {
      continue
    }
    incr cells
    set area [expr $area + [$master getWidth] * [$master getHeight] / $units / $units]
  }
  show cells $cells
  show cell_area_um2 $area
  set die [$block getDieArea]
  show die_area_um2 [expr [$die dx] * [$die dy] / $units / $units]
} else {
  show setup_slack_${corner}_ns [sta::time_sta_ui [sta::worst_slack_cmd max]]
  show hold_slack_${corner}_ns [sta::time_sta_ui [sta::worst_slack_cmd min]]
}
