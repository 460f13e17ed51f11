# INPUTS
foreach name {TRIM_CORNER TRIM_LIB TRIM_ODB TRIM_SDC TRIM_SPEF} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    puts "trim_sta: $name is not set"
    exit 1
  }
}
foreach name {TRIM_LIB TRIM_ODB TRIM_SDC TRIM_SPEF} {
  if { ![file readable $::env($name)] } {
    puts "trim_sta: no file $::env($name) ($name)"
    exit 1
  }
}

# DESIGN
read_liberty $::env(TRIM_LIB)
read_db $::env(TRIM_ODB)
read_sdc $::env(TRIM_SDC)
read_spef $::env(TRIM_SPEF)
set_propagated_clock [all_clocks]
puts "corner $::env(TRIM_CORNER)"
puts "liberty [file tail $::env(TRIM_LIB)]"

# CONSTRAINT CHECK
puts "== check_setup"
check_setup -verbose
puts "== end check_setup"

# ENDPOINT SLACKS
puts "== endpoints max"
report_checks -path_delay max -format end -group_path_count 10000 -digits 4
puts "== endpoints min"
report_checks -path_delay min -format end -group_path_count 10000 -digits 4
puts "== worst"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

puts "== done"
