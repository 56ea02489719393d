# The routed slice timed afresh at the slow and fast Liberty corners, for flow/run.sh and kobus.flowreport
set results $::env(FLOW_RESULTS)

define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }
read_db $results/6_final.odb

# RC per corner
# IHP's OpenRCX rules hold one nominal model, which the flow extracts once. Sign-off takes max RC as that
# capacitance times 1.12 and min RC as times 0.88, resistance as extracted, and we do the same: each corner
# reads its own copy of the flow's SPEF with the capacitance unit scaled.
set parasitics {}
foreach {corner scale} {slow 1.12 fast 0.88} {
  set file [open $results/6_final.spef]
  set text [read $file]
  close $file
  if {[regsub {\*C_UNIT 1 PF} $text "*C_UNIT $scale PF" text] != 1} {
    error "6_final.spef gives no capacitance unit of 1 PF to scale"
  }
  set path [file join [pwd] kobus_slice_$corner.spef]
  set file [open $path w]
  puts -nonewline $file $text
  close $file
  dict set parasitics $corner $path
}
unset text

proc read_parasitics {parasitics} {
  dict for {corner path} $parasitics { read_spef -corner $corner $path }
}

# The parasitics go in before the SDC, so that at_mean_arrival picks the port budgets' reference registers
# from wired clock latencies. They are read again after it, because a load set once an arrival has been
# asked for is timed wrongly until then.
read_parasitics $parasitics
set ::clock_tree_built 1
source $::env(KOBUS_SDC)
set_propagated_clock [all_clocks]
read_parasitics $parasitics

# unannotated drivers, where the clock tree's dummy loads drive no net
report_parasitic_annotation

# derate in force, as the timer writes it back
set state [file join [pwd] timing_state.sdc]
write_sdc -no_timestamp $state
set file [open $state]
foreach line [split [read $file] "\n"] {
  if {[string match "set_timing_derate*" $line]} { puts "derate: $line" }
}
close $file

# worst slack of every path group
foreach corner {slow fast} {
  foreach {check delay} {setup max hold min} {
    puts "corner $corner $check"
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4
  }
}

# worst slack of the paths from the demux groups, whatever clock and edge capture them
set groups [get_ports {even_groups* odd_groups*}]
foreach corner {slow fast} {
  foreach {check delay} {setup max hold min} {
    puts "groups $corner $check"
    report_checks -from $groups -path_delay $delay -scenes $corner -format slack_only -digits 4
  }
}

# constraints, one count for each kind of check_setup warning
foreach {name flags} {
  inputs_without_delay         {1 0 0 0 0 0 0}
  outputs_without_delay        {0 1 0 0 0 0 0}
  multiple_clock_pins          {0 0 1 0 0 0 0}
  unclocked_register_pins      {0 0 0 1 0 0 0}
  unconstrained_endpoints      {0 0 0 0 1 0 0}
  combinational_loops          {0 0 0 0 0 1 0}
  unconnected_generated_clocks {0 0 0 0 0 0 1}
} {
  set count 0
  foreach warning [sta::check_timing_cmd {*}$flags] {
    if {![regexp {(\d+)} [lindex $warning 0] -> found]} { error "check_setup warning without a count: $warning" }
    incr count $found
  }
  puts "check_setup $name $count"
}
check_setup -verbose

# electrical limits, every violator at each corner
foreach corner {slow fast} {
  puts "electrical $corner"
  report_check_types -max_slew -max_capacitance -max_fanout -violators -scenes $corner
  puts "end of electrical $corner"
}

# Antenna diodes load a net without driving anything, and sign-off counts them as capacitance but not
# as fanout, so each driver's diodes are listed for the reader to take off its fanout. The database escapes
# brackets in instance names and the timer does not, so the driver is looked up in the timer by that name.
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} continue
  set diodes 0
  set driver {}
  foreach term [$net getITerms] {
    if {[[[$term getInst] getMaster] getType] eq "CORE_ANTENNACELL"} {
      incr diodes
    } elseif {[$term isOutputSignal]} {
      set driver [get_pins "[[$term getInst] getName]/[[$term getMTerm] getName]"]
    }
  }
  if {!$diodes} continue
  foreach port [$net getBTerms] {
    if {[$port getIoType] eq "INPUT"} { set driver [get_ports [$port getName]] }
  }
  if {[llength $driver] != 1} { error "the net [$net getName] carries antenna diodes but has no single driver" }
  puts "antenna diodes [get_full_name $driver] $diodes"
}

# antennas, area and cells of the final database
check_antennas
report_design_area
report_cell_usage
