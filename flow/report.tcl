# Routed logic at one corner: openroad -exit flow/report.tcl, with CORNER, LIBERTY and RUN set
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
  # Stated activity, in transitions per clk100 cycle
  # Every net is given the rate of a random data bit, 0.5, rather than the density
  # that OpenSTA propagates: through the XOR trees of the vote counts that density
  # adds up every input's transitions, several per cycle, and gave five times the figure.
  # The demux words change every half cycle, each bit with probability one half,
  # and the register bus and reset hold still while the lane runs.
  set_power_activity -global -activity 0.5
  set_power_activity -input -activity 0.0
  set_power_activity -input_ports [get_ports {dout_i[*] eout_i[*]}] -activity 1.0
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
