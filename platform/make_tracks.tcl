# ----------------------------------------------------------------------------
# make_tracks.tcl  routing tracks on the unithd site grid
# ----------------------------------------------------------------------------
# Each track sits half a pitch in from the origin, so li1 and met2 columns
# fall on the 0.46 um site centres and li1 and met1 rows on the cells' 0.34 um
# pin grid. The pitches of met3 to met5 are those of the kit's technology LEF.

#   layer  x pitch  y pitch
foreach {layer x_pitch y_pitch} {
    li1    0.46     0.34
    met1   0.34     0.34
    met2   0.46     0.46
    met3   0.68     0.68
    met4   0.92     0.92
    met5   3.40     3.40
} {
    make_tracks $layer \
        -x_offset [expr {$x_pitch / 2}] -x_pitch $x_pitch \
        -y_offset [expr {$y_pitch / 2}] -y_pitch $y_pitch
}
