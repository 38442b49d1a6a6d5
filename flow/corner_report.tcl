proc append_line { file text } {
  set channel [open $file a]
  puts $channel $text
  close $channel
}

set report [file join $::env(REPORTS_DIR) 6_corners.rpt]
file delete $report

# worst path of every group, setup and hold, one library corner at a time
foreach corner {slow fast} {
  foreach delay {max min} {
    append_line $report "corner $corner path_delay $delay"
    report_checks -scenes $corner -path_delay $delay -format full -digits 3 >> $report
  }
}

# the constraints as the timer holds them, derates included
write_sdc -no_timestamp [file join $::env(REPORTS_DIR) 6_corners.sdc]

# pd rises and falls in every slot that gives a packet, which is half of them at mid-scale
set_power_activity -input_ports [get_ports pd] -activity 1.0
set_power_activity -input_ports [get_ports {frame_len[*] range rst_n}] -activity 0.0
report_power -scene typ -digits 6 > [file join $::env(REPORTS_DIR) 6_power_typ.rpt]
