# One Liberty corner and one clock a session: a generated clock's latency mixes corners when several
# are loaded. Parasitics come from the platform's extraction rules, and the SDC is the flow's own.
set corner $::env(HIMARA_CORNER)
set results $::env(HIMARA_RESULTS)
set out $::env(HIMARA_OUT)
set suffix ""
if {[info exists ::env(HIMARA_PERIOD)]} {
  set ::clock_period $::env(HIMARA_PERIOD)
  set suffix "_[expr {round(1000.0 / $::clock_period)}]mhz"
}
set figures [open $out/$corner$suffix.txt w]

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
write_spef $out/$corner$suffix.spef
read_spef $out/$corner$suffix.spef

# an unconstrained endpoint or a clock without a source is no pass
if {![check_setup -verbose]} {
  error "check_setup found unconstrained or unclocked timing"
}

if {$corner eq "typ"} {
  # the routed netlist's own activity over the staircase, every pin from the VCD
  read_vcd -scope himara_ctrl_activity_tb/dut $::env(HIMARA_ACTIVITY)
  sta::redirect_string_begin
  report_activity_annotation
  set annotation [sta::redirect_string_end]
  puts $annotation
  if {![regexp -line {^unannotated\s+(\d+)$} $annotation -> unannotated] || $unannotated != 0} {
    error "the activity leaves pins without a value: $annotation"
  }
  report_power -digits 4

  # groups: total, sequential, combinational, clock, each internal, switching, leakage, total
  set power [sta::design_power [sta::cmd_scene]]
  set groups {power_mw 3 power_register_mw 7 power_combinational_mw 11 power_clock_mw 15}
  foreach {name index} $groups {
    puts $figures "$name = [format %.4f [expr {[lindex $power $index] * 1000.0}]]"
  }
} else {
  report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
  report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
  report_checks -path_delay max -from [get_clocks lat] -format full_clock_expanded -digits 3
  report_checks -path_delay min -from [get_clocks lat] -format full_clock_expanded -digits 3
  puts $figures "setup_slack_$corner${suffix}_ns = [format %.4f [worst_slack -max]]"
  puts $figures "hold_slack_$corner${suffix}_ns = [format %.4f [worst_slack -min]]"
  if {$suffix eq ""} {
    puts $figures "lat_to_q_most_${corner}_ns = $lat_to_q_most"
    puts $figures "lat_to_q_least_${corner}_ns = $lat_to_q_least"
  }
}

# routing checks and the netlist for the activity run, once
if {$corner eq "slow" && $suffix eq ""} {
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

  write_verilog $out/himara_ctrl.v
}
close $figures
