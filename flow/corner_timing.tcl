# Worst slack of the routed design with one library corner loaded
foreach name {TIMING_LIBERTY TIMING_ODB TIMING_SDC TIMING_SPEF} {
  if {![info exists ::env($name)] || ![file readable $::env($name)]} {
    puts stderr "error: $name names no readable file"
    exit 1
  }
}
read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
read_spef $::env(TIMING_SPEF)
set_cmd_units -time ns
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
