# Timing of the routed logic at one Liberty corner, with the flow's extracted parasitics

foreach name {LEYTRA_CORNER LEYTRA_LIBERTY LEYTRA_ODB LEYTRA_SDC LEYTRA_SPEF LEYTRA_SDC_OUT} {
  if { ![info exists ::env($name)] } {
    puts "report: $name is not set"
    exit 1
  }
}
foreach name {LEYTRA_LIBERTY LEYTRA_ODB LEYTRA_SDC LEYTRA_SPEF} {
  if { ![file isfile $::env($name)] } {
    puts "report: $::env($name) is missing"
    exit 1
  }
}

foreach library $::env(LEYTRA_LIBERTY) {
  read_liberty $library
  puts "report liberty = [file tail $library]"
}
read_db $::env(LEYTRA_ODB)
read_sdc $::env(LEYTRA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(LEYTRA_SPEF)

puts "report corner = $::env(LEYTRA_CORNER)"
set cells 0
foreach instance [[ord::get_db_block] getInsts] {
  if { ![[$instance getMaster] isFiller] } {
    incr cells
  }
}
puts "report cells = $cells"
report_design_area
puts "report unannotated"
report_parasitic_annotation
puts "report end unannotated"

# The derates are read back from the timing run through its own SDC writer.
write_sdc -no_timestamp $::env(LEYTRA_SDC_OUT)

puts "report setup"
report_checks -path_delay max -format end -group_path_count 5 -endpoint_path_count 1 -digits 4
puts "report end setup"
puts "report hold"
report_checks -path_delay min -format end -group_path_count 5 -endpoint_path_count 1 -digits 4
puts "report end hold"
puts "report worst setup_ns = [sta::worst_slack_cmd max]"
puts "report worst hold_ns = [sta::worst_slack_cmd min]"

# A generated clock's period is known only once timing has been updated.
foreach clock [all_clocks] {
  puts "report clock [get_full_name $clock] period_ns = [get_property $clock period]"
}

# worst paths in full, for the log
report_checks -path_delay max -format full_clock_expanded -group_path_count 1 -digits 4
report_checks -path_delay min -format full_clock_expanded -group_path_count 1 -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
