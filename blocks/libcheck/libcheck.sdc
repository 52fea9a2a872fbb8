# ----------------------------------------------------------------------------
# libcheck.sdc  timing of the libcheck chain
# ----------------------------------------------------------------------------
# The block has no register, so a virtual clock times the chain from its
# input ports to its output ports. Times are in ns. At ss_n40C_0v45 a seam
# stage takes microseconds.
set period 400000

create_clock -name clock -period $period
set_input_delay  0 -clock clock [all_inputs]
set_output_delay 0 -clock clock [all_outputs]
set_load 2.3 [all_outputs]
