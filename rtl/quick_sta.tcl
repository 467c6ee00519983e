# Quick slow-corner timing of the synthesised logic: openroad -exit rtl/quick_sta.tcl
# with LIBERTY, TECH_LEF, CELL_LEF, NETLIST and SDC set. Prints name = value lines.

read_liberty $::env(LIBERTY)
read_lef $::env(TECH_LEF)
read_lef $::env(CELL_LEF)
read_verilog $::env(NETLIST)
link_design gustrel_logic
read_sdc $::env(SDC)

# High-fanout nets as the flow would buffer them; no placement, so no wires
initialize_floorplan -utilization 60 -aspect_ratio 1 -core_space 2 -site CoreSite
repair_design

# Register paths on clk100 only: the synchronised reset's recovery waits for the
# flow's buffer tree
set path [lindex [find_timing_paths -path_group clk100 -sort_by_slack -group_path_count 1] 0]
if {$path eq ""} {
  error "no clk100 path was timed"
}
puts [format "synth_setup_slack_slow_ns = %.3f" [get_property $path slack]]

# Registers by the nets that they drive, since synthesis numbers the cells
proc register_net {pin} {
  set cell [get_cells -of_objects $pin]
  set output [get_pins -of_objects $cell -filter "direction == output"]
  return [get_full_name [get_nets -of_objects [lindex $output 0]]]
}
puts "synth_worst_from = [register_net [get_property $path startpoint]]"
puts "synth_worst_to = [register_net [get_property $path endpoint]]"
