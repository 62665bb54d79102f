# CTS's buffers removed, so that the clock's sinks hang on CLK itself. remove_buffers without
# names would remove every buffer.
set tree [lmap cell [get_cells -quiet clkbuf_*] {get_full_name $cell}]
if {[llength $tree] > 0} {
  remove_buffers {*}$tree
}

# the constraints again with propagated clocks, then the repair that CTS skipped
set ::clock_tree_built 1
source $::env(HIMARA_SDC)
repair_timing_helper
detailed_placement
