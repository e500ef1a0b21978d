# with a design loaded this is the flow's POST_CTS_TCL hook: the SDC again once the tree is built,
# so that port budgets follow it, then the repair that SKIP_CTS_REPAIR_TIMING left out
if {[[ord::get_db] getChip] ne "NULL"} {
  set ::clock_tree_built 1
  source $::env(NARZCD_SDC)
  estimate_parasitics -placement
  repair_timing_helper
  detailed_placement
  check_placement -verbose
  return
}

# report on the routed design
define_corners slow fast tt
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }
read_liberty -corner tt $::env(NARZCD_TT_LIB)
read_db $::env(RESULTS_DIR)/6_final.odb
set ::clock_tree_built 1
source $::env(NARZCD_SDC)
foreach corner {slow fast tt} { read_spef -corner $corner $::env(RESULTS_DIR)/6_final.spef }

check_setup -verbose
foreach corner {slow fast} {
  report_checks -scenes $corner -path_delay min_max -format full_clock_expanded -fields {slew cap}
  report_check_types -scenes $corner -violators
  set setup($corner) [sta::worst_slack -scene $corner -max]
  set hold($corner) [sta::worst_slack -scene $corner -min]
  # no constrained path gives an infinite slack, which is no pass
  foreach slack [list $setup($corner) $hold($corner)] {
    if {!([string is double -strict $slack] && abs($slack) < 1e3)} { error "no constrained path at $corner: slack $slack" }
  }
}

# idle power at 50 MHz, the fastest clock specified
create_clock -name clk -period 20.0 [get_ports clk]
set_propagated_clock [all_clocks]
set_power_activity -input -activity 0
proc total_ua {} {
  set keys(-corner) tt
  set watts [lindex [sta::design_power [sta::parse_scene keys]] 3]
  if {!([string is double -strict $watts] && $watts > 0)} { error "no total power at tt: $watts" }
  return [expr {$watts / 1.8 * 1e6}]
}
report_power -corner tt
# recorded, not a figure: OpenSTA takes each clock gate's enable probability from its own propagation
# through the registers, which does not know that ready stays high, and lets the gated clocks toggle
puts "OpenSTA's propagation without the simulation: [format %.3f [total_ua]] uA"

read_vcd -scope $::env(NARZCD_VCD_SCOPE) $::env(NARZCD_VCD)
report_activity_annotation
set others {}
foreach pin [get_pins *] {
  if {[lindex [get_property $pin activity] 2] ni {vcd clock}} { lappend others [get_full_name $pin] }
}
if {[llength $others]} { error "pins without simulated activity: $others" }
set clk_density [lindex [get_property [get_pins main_gate/CLK] activity] 0]
if {abs($clk_density * 20e-9 - 2.0) > 0.01} { error "main_gate/CLK toggles $clk_density times a second, not 1e8" }
foreach pin {main_gate/CLK main_gate/GATE main_gate/GCLK sync_gate/GATE sync_gate/GCLK} {
  puts "activity $pin: [get_property [get_pins $pin] activity]"
}
report_power -corner tt
report_power -corner tt -instances [get_cells {main_gate sync_gate}]

foreach corner {slow fast} {
  puts [format "setup_slack_%s_ns = %.3f" $corner $setup($corner)]
  puts [format "hold_slack_%s_ns = %.3f" $corner $hold($corner)]
}
puts [format "idle_current_ua = %.3f" [total_ua]]
