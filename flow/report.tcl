# Size, cells and clock figures of the routed macro, from the run folder in MACRO_RUN
set run $::env(MACRO_RUN)
read_liberty $::env(MACRO_LIB)
read_db $run/6_final.odb
read_sdc $run/6_final.sdc
read_spef $run/6_final.spef
set_propagated_clock [all_clocks]

# size and cells
set block [ord::get_db_block]
set die [$block getDieArea]
puts [format "die: %.2f um x %.2f um" \
  [expr { [$die dx] / 1000.0 }] [expr { [$die dy] / 1000.0 }]]
set core [$block getCoreArea]
puts [format "core: %.2f um x %.2f um" \
  [expr { [$core dx] / 1000.0 }] [expr { [$core dy] / 1000.0 }]]
report_design_area

set counts [dict create]
set logic 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  dict incr counts [$master getName]
  if { ![string match "*__fill_*" [$master getName]] && ![string match "*__tapvpwrvgnd*" [$master getName]] } {
    incr logic
  }
}
puts "instances: [llength [$block getInsts]], of them $logic not fill or tap"
foreach master [lsort [dict keys $counts]] {
  puts [format "  %-36s %4d" $master [dict get $counts $master]]
}

# VALID and CLK_SAMPLE at the port
report_net -digits 4 VALID
report_net -digits 4 CLK_SAMPLE
report_clock_latency -clocks valid -digits 3
report_clock_latency -clocks sample -digits 3

# timing at the typical corner
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
