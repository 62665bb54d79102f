# One Liberty corner a session: a generated clock's latency mixes corners when several are loaded.
# Parasitics come from the platform's extraction rules, and the SDC is the flow's own.
set corner $::env(HIMARA_CORNER)
set results $::env(HIMARA_RESULTS)
set out $::env(HIMARA_OUT)
set figures [open $out/$corner.txt w]

set libraries {
  slow sg13g2_stdcell_slow_1p08V_125C.lib
  fast sg13g2_stdcell_fast_1p32V_m40C.lib
  typ sg13g2_stdcell_typ_1p20V_25C.lib
}
read_liberty $::env(PLATFORM_DIR)/lib/[dict get $libraries $corner]
read_db $results/5_route.odb

if {$corner ne "typ"} {
  set ::timing_corner $corner
}
set ::clock_tree_built 1
source $::env(HIMARA_SDC)
source $::env(PLATFORM_DIR)/setRC.tcl

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(PLATFORM_DIR)/rcx_patterns.rules
write_spef $out/$corner.spef
read_spef $out/$corner.spef

# an unconstrained endpoint or a clock without a source is no pass
if {![check_setup -verbose]} {
  error "check_setup found unconstrained or unclocked timing"
}

if {$corner eq "typ"} {
  # activity of the staircase from the self-checking bench, the clock at 400 MHz
  read_vcd -scope himara_ctrl_tb/dut $::env(HIMARA_ACTIVITY)
  report_activity_annotation
  report_power -digits 4
  set total [lindex [sta::design_power [sta::cmd_scene]] 3]
  puts $figures "power_mw = [format %.4f [expr {$total * 1000.0}]]"
} else {
  report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
  report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
  report_checks -path_delay max -from [get_clocks lat] -format full_clock_expanded -digits 3
  puts $figures "setup_slack_${corner}_ns = [format %.4f [worst_slack -max]]"
  puts $figures "hold_slack_${corner}_ns = [format %.4f [worst_slack -min]]"
  puts $figures "lat_to_q_most_${corner}_ns = $lat_to_q_most"
  puts $figures "lat_to_q_least_${corner}_ns = $lat_to_q_least"
}

# routing checks, once
if {$corner eq "slow"} {
  puts $figures "derate_pct = $derate_pct"

  set report [open $::env(HIMARA_REPORTS)/5_route_drc.rpt]
  set drc [regexp -all -line {^\s*violation type:} [read $report]]
  close $report
  set antenna [check_antennas]
  set unrouted 0
  foreach net [[ord::get_db_block] getNets] {
    set terms [expr {[$net getITermCount] + [$net getBTermCount]}]
    if {[$net getSigType] in {SIGNAL CLOCK} && $terms > 1 && [$net getWire] eq "NULL"} {
      incr unrouted
    }
  }
  puts $figures "drc_violations = $drc"
  puts $figures "antenna_nets = $antenna"
  puts $figures "unrouted_nets = $unrouted"
  puts $figures "violations = [expr {$drc + $antenna + $unrouted}]"
}
close $figures
