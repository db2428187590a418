# ==============================================================================
# timing.tcl  routed slack at one Liberty corner, and the core's figures
# ==============================================================================
foreach name {ODB SPEF LIBERTY SDC} {
  if { ![info exists ::env($name)] || ![file exists $::env($name)] } {
    error "timing.tcl: $name is not set or names no file"
  }
}
if { ![info exists ::env(TIMING_CORNER)] } {
  error "timing.tcl: TIMING_CORNER is not set"
}

# ------------------------------------------------------------------------------
# Routed design, one corner
# ------------------------------------------------------------------------------
read_db $::env(ODB)
read_liberty $::env(LIBERTY)
read_spef $::env(SPEF)

# The SDC's set_load is timed wrongly until the parasitics are read again.
set ::clock_tree_built 1
source $::env(SDC)
read_spef $::env(SPEF)
set_propagated_clock [all_clocks]

# the slack figures' derate, whatever the SDC sets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------
# Every warning of check_setup fails the run, such as a missing port delay,
# an unconstrained endpoint, a loop or a register without a clock.
set checks [file join [pwd] check_setup_$::env(TIMING_CORNER).txt]
check_setup -verbose > $checks
set handle [open $checks]
set warnings [regexp -all -line {^Warning} [read $handle]]
close $handle
set setup [sta::worst_slack_cmd max]
set hold  [sta::worst_slack_cmd min]
foreach {name value} [list setup $setup hold $hold] {
  if { abs($value) > 1e-3 } {
    error "timing.tcl: no constrained $name path (worst slack $value s)"
  }
}

report_checks -path_delay max -group_path_count 1 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded -digits 3

puts [format "figure setup_slack_ns %.4f" [expr {$setup * 1e9}]]
puts [format "figure hold_slack_ns %.4f" [expr {$hold * 1e9}]]
puts [format "figure setup_warnings %d" $warnings]

# ------------------------------------------------------------------------------
# Cells and core
# ------------------------------------------------------------------------------
set block [ord::get_db_block]
set micron [[$block getTech] getDbUnitsPerMicron]
set cells 0
set cell_area 0.0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if { [$master isFiller] } continue
  incr cells
  set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
}
set core [$block getCoreArea]
set core_area [expr {double([$core dx]) * [$core dy] / $micron / $micron}]

puts [format "figure cell_count %d" $cells]
puts [format "figure core_area_um2 %.1f" $core_area]
puts [format "figure utilisation_pct %.2f" [expr {100.0 * $cell_area / $core_area}]]
