# openroad -exit synth/flow_checks.tcl, with ODB, DRC_REPORT, ANTENNA_REPORT and OUT set
read_db $::env(ODB)

set drc 0
set report [open $::env(DRC_REPORT)]
while {[gets $report line] >= 0} {
  if {[string match "violation type:*" [string trim $line]]} {
    incr drc
  }
}
close $report

check_antennas -report_file $::env(ANTENNA_REPORT)
set antenna [ant::antenna_violation_count]

set out [open $::env(OUT) w]
puts $out "routing_drc $drc"
puts $out "antenna_nets $antenna"
close $out
