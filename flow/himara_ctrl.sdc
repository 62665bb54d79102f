current_design himara_ctrl

# 400 MHz; the timing script also times the routed controller at 600 MHz
set clk_period [expr {[info exists ::clock_period] ? $::clock_period : 2.5}]
set derate_pct 5

# LAT to Q from the controller's LAT pin to Q, both at half VDDD: the phase drivers, a StrongARM
# and its SR latch, with Q's 10 fF wire and the controller's pin. From `make lat-to-q`
# (benches/lat_to_q.sp of commit 2faa45f, the extracted slice, 15 slices on the LAT line): most
# 1.124 ns at slow and 0.713 ns at fast with 6 mV at a slice's input, least 0.600 ns at slow and
# 0.337 ns at fast with the window's ends. Q's edge from 20 to 80 % of VDDD in the same runs:
# 0.200 to 0.284 ns at slow, 0.109 to 0.138 ns at fast.
set lat_to_q {slow {1.13 0.60} fast {0.72 0.33}}
set q_edge {slow {0.29 0.20} fast {0.14 0.10}}
if {[info exists ::timing_corner]} {
  lassign [dict get $lat_to_q $::timing_corner] lat_to_q_most lat_to_q_least
  lassign [dict get $q_edge $::timing_corner] q_edge_most q_edge_least
} else {
  set lat_to_q_most [lindex [dict get $lat_to_q slow] 0]
  set lat_to_q_least [lindex [dict get $lat_to_q fast] 1]
  set q_edge_most [lindex [dict get $q_edge slow] 0]
  set q_edge_least [lindex [dict get $q_edge fast] 1]
}

# clocks
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.05 [get_clocks clk]

# LAT is a clock forwarded to the slices, and Q is data that it launches at 7.5 ns. Its latency
# at the lat port holds the clock tree, LAT's register and output buffer, so the input delay
# below adds only LAT to Q, which is measured from that pin.
create_generated_clock -name lat -source [get_ports clk] -edges {7 9 15} [get_ports lat]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# drivers and loads: the clock buffer of himara_phases, the SR latches, the phase drivers' inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rstn}]
set_input_transition -max $q_edge_most [get_ports {q[*]}]
set_input_transition -min $q_edge_least [get_ports {q[*]}]
set_load 0.02 [all_outputs]

# comparator outputs
set_input_delay -clock lat -reference_pin [get_ports lat] -max $lat_to_q_most [get_ports {q[*]}]
set_input_delay -clock lat -reference_pin [get_ports lat] -min $lat_to_q_least [get_ports {q[*]}]
# Q is captured at the second falling edge after LAT's rise (11.25 ns), and the SR latches hold
# it until the next LAT's. The hold check moves back to the falling edge before LAT's rise.
set_multicycle_path -setup 2 -from [get_clocks lat]
set_multicycle_path -hold -end 1 -from [get_clocks lat]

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
