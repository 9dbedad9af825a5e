# Routed akeclk_top at one corner, for benches/flow_bench.py (FLOW_RESULTS, STA_LIBS, STA_ACTIVITY)

foreach lib $::env(STA_LIBS) {
  read_liberty $lib
}
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc flow/constraint.sdc
read_spef $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# 5% on-chip variation, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "== units"
report_units

# Every placed logic cell must have a timing model in the libraries loaded
# here, or its arcs drop out of the graph and the slack reads optimistic.
puts "== libraries"
set untimed 0
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  set name [$master getName]
  if {![info exists timed($name)]} {
    set physical [expr {[$master getType] in {CORE_SPACER CORE_WELLTAP ENDCAP}}]
    set timed($name) [expr {$physical || [llength [get_lib_cells -quiet */$name]] > 0}]
  }
  if {!$timed($name)} {
    incr untimed
  }
}
puts "untimed_instances $untimed"

puts "== slack"
report_worst_slack -max -digits 2
report_worst_slack -min -digits 2

puts "== electrical"
puts "max_slew_violations [sta::max_slew_violation_count]"
puts "max_capacitance_violations [sta::max_capacitance_violation_count]"

puts "== cells"
report_cell_usage
report_design_area
set die [[ord::get_db_block] getDieArea]
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
puts "die_um [expr {double([$die dx]) / $dbu}] [expr {double([$die dy]) / $dbu}]"

puts "== power"
set_power_activity -global -activity $::env(STA_ACTIVITY) -duty 0.5
report_power -digits 3

puts "== paths"
report_checks -path_delay max -format full_clock_expanded -digits 2
report_checks -path_delay min -format full_clock_expanded -digits 2
puts "== end"
