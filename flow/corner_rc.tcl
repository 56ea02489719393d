# Wire RC by corner for the repair after global routing, as the final timing reads it (flow/timing.tcl):
# the platform's values with capacitance times 1.12 at slow and 0.88 at fast, resistance as it is. The stock
# step repairs on nominal RC, which left the slow corner's setup about 0.2 ns short of the final timing's.
rename set_layer_rc kobus_set_layer_rc
rename set_wire_rc kobus_set_wire_rc

proc kobus_scaled {command arguments} {
  lassign $::kobus_rc corner scale
  set index [lsearch -exact $arguments -capacitance]
  if {$index >= 0} {
    incr index
    lset arguments $index [expr {[lindex $arguments $index] * $scale}]
  }
  $command {*}$arguments -corner $corner
}
proc set_layer_rc {args} { kobus_scaled kobus_set_layer_rc $args }
proc set_wire_rc {args} { kobus_scaled kobus_set_wire_rc $args }

foreach ::kobus_rc {{slow 1.12} {fast 0.88}} {
  source $::env(PLATFORM_DIR)/setRC.tcl
}

rename set_layer_rc {}
rename set_wire_rc {}
rename kobus_set_layer_rc set_layer_rc
rename kobus_set_wire_rc set_wire_rc
