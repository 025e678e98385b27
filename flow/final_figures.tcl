# Worst slack at each corner and the design's area, after the final extraction
set report [open $::env(REPORTS_DIR)/6_figures.rpt w]

foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  puts $report "setup_slack_ns $corner [expr {[sta::worst_slack_scene $scene max] * 1e9}]"
  puts $report "hold_slack_ns $corner [expr {[sta::worst_slack_scene $scene min] * 1e9}]"
}

# Fill and tap cells carry no logic, so they stay out of the cell area
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set cell_area 0.0
set cells 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getType] ni {CORE CORE_TIEHIGH CORE_TIELOW BLOCK}} continue
  set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
  incr cells
}
set die [$block getDieArea]
puts $report "cell_area_um2 $cell_area"
puts $report "cells $cells"
puts $report "die_area_um2 [expr {double([$die dx]) * [$die dy] / $micron / $micron}]"
close $report
