current_design himara_ctrl

set clk_period 2.5
set derate_pct 5

# LAT to Q through the phase drivers, a StrongARM and its SR latch, from `make lat-to-q`
# (benches/lat_to_q.sp on the schematic of commit 17d17af, 15 slices on the LAT line): most
# 1.096 ns at slow and 0.576 ns at fast with 2 mV at a slice's input, least 0.576 ns at slow and
# 0.326 ns at fast with the window's ends
set lat_to_q {slow {1.10 0.57} fast {0.58 0.32}}
if {[info exists ::timing_corner]} {
  lassign [dict get $lat_to_q $::timing_corner] lat_to_q_most lat_to_q_least
} else {
  set lat_to_q_most [lindex [dict get $lat_to_q slow] 0]
  set lat_to_q_least [lindex [dict get $lat_to_q fast] 1]
}

# clocks
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.05 [get_clocks clk]

# LAT is a clock forwarded to the slices, and Q is data that it launches at 7.5 ns. The loop out
# through the drivers and latches and back into DOUT at 12.5 ns is then one path.
create_generated_clock -name lat -source [get_ports clk] -edges {7 9 15} [get_ports lat]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# drivers and loads: the clock buffer of himara_phases, the SR latches, the phase drivers' inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rstn}]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports {q[*]}]
set_load 0.02 [all_outputs]

# comparator outputs
set_input_delay -clock lat -reference_pin [get_ports lat] -max $lat_to_q_most [get_ports {q[*]}]
set_input_delay -clock lat -reference_pin [get_ports lat] -min $lat_to_q_least [get_ports {q[*]}]
# DOUT loads Q two periods after LAT's rise, and the SR latches hold Q until the next LAT's
set_multicycle_path -setup 2 -from [get_clocks lat]
# so the hold check stays at LAT's own edge
set_multicycle_path -hold 1 -from [get_clocks lat]

# Every output moves within half a period of the clock edge that launches it. DOUT changes 2.5 ns
# before DCLK rises and 7.5 ns after, so it then stays stable 1.25 ns either side of the rise.
set launched {trk rst lat eq dclk dout[*]}
set_output_delay 0 -clock clk [get_ports $launched]
# bound on the clock-to-output delay
set_max_delay [expr {$clk_period / 2}] -to [get_ports $launched]
# its least, for hold
set_min_delay 0 -to [get_ports $launched]

# RSTN is asynchronous and released through the two-register synchroniser
set_input_delay 0 -clock clk [get_ports rstn]
# its assertion bounded
set_max_delay $clk_period -from [get_ports rstn]
# no hold on an asynchronous input
set_false_path -hold -from [get_ports rstn]

# on-chip variation
set_timing_derate -early [expr {1.0 - $derate_pct / 100.0}]
set_timing_derate -late [expr {1.0 + $derate_pct / 100.0}]
