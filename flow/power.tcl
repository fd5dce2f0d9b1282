source [file join [file dirname [info script]] routed.tcl]

# total, then sequential, combinational and clock, each as internal, switching, leakage, total
proc print_power {label} {
  set power [sta::design_power [sta::cmd_scene]]
  puts "$label [lrange $power 0 15]"
}

if {[info exists ::env(SDF_OUT)]} {
  write_sdf -include_typ -divider . $::env(SDF_OUT)
  print_power default_activity
} else {
  read_vcd -scope tb_power/dut $::env(VCD)
  report_activity_annotation -report_unannotated
  print_power vcd_activity
  report_power -instances [get_cells *] > $::env(INSTANCE_REPORT)
  set masters [open $::env(MASTER_LIST) w]
  foreach cell [get_cells *] {
    puts $masters "[get_full_name $cell] [get_property $cell ref_name]"
  }
  close $masters
}
