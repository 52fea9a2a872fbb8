# ----------------------------------------------------------------------------
# sequential_settings.toml  small flop tables for the built test
# ----------------------------------------------------------------------------
# Index values are not written here. Each corner's slews and loads follow
# from the reference cell's own input capacitance and output slews, found in
# a first pass at that corner.

reference_cell = "seam_inv_1"
devices        = ["sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8"]
table_points   = 2
fanouts        = [1.5, 10.0]
delay_level    = 0.5
slew_lower     = 0.2
slew_upper     = 0.8

# Runs whose output has not settled by the end of a half window are repeated
# with the window multiplied by window_growth, at most window_tries times.
window_factor  = 8.0
window_growth  = 3.0
window_tries   = 3
settle_share   = 0.02
steps_per_run  = 1000
steps_per_ramp = 20

# Where an inner point of a delay or slew row lies further than this share of
# its value from the line through its neighbours, the midpoints either side
# of it are added, once.
bend_limit     = 0.10

# A flop run holds four clock periods, so its largest time step is a share
# of the clock's high time and not of the whole run. The leakage of a stored
# value is the mean current at the end of a hold of leakage_windows high times.
steps_per_window = 500
leakage_windows  = 4

# The data of a clock-to-Q run moves long_setup before the edge that captures
# it. At ss that is over three times the largest setup of the flop study
# (80.2 us), and at tt over three times that figure divided by 300, about the
# ratio of the two corners' clock-to-Q. clock_window is a first guess of
# clock-to-Q plus the output's slew.
[corner.tt_027C_0v50]
time_unit      = 1e-9
first_slew     = 10e-9
first_window   = 300e-9
resolution     = 0.01
floor          = 2e-12
long_setup     = 1.2e-6
clock_window   = 1.0e-6

[corner.ss_n40C_0v45]
time_unit      = 1e-9
first_slew     = 3e-6
first_window   = 90e-6
resolution     = 0.01
floor          = 50e-12
long_setup     = 320e-6
clock_window   = 300e-6
