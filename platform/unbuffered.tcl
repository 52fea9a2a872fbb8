# ----------------------------------------------------------------------------
# unbuffered.tcl  flow steps held back until seam has a buffer
# ----------------------------------------------------------------------------
# The flow sources this file before resizing and before clock tree synthesis.

# ----------------------------------------------------------------------------
# Design repair
# ----------------------------------------------------------------------------
# repair_design stops with RSZ-0022 when the Liberty holds no buffer, even on
# a block with nothing to repair, and the flow has no switch to skip it. The
# step is replaced by a report of the slew, capacitance and fanout limits, so
# a block that breaks one is still seen in the log.
proc repair_design_helper { } {
    puts "seam: repair_design skipped, the library has no buffer yet"
    report_check_types -max_slew -max_capacitance -max_fanout -violators
}

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------
# A block with no register has no clock tree to build, but
# clock_tree_synthesis still stops with RSZ-0110 for want of a clock buffer.
# Only then is it replaced. A block with registers keeps the real command and
# fails until seam_buf_2 exists.
if { [llength [all_registers]] == 0 } {
    proc clock_tree_synthesis { args } {
        puts "seam: no clock tree, the block has no register"
    }
}
