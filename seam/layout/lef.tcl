# ----------------------------------------------------------------------------
# lef.tcl  Magic LEF abstract of one row cell
# ----------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc seam/layout/lef.tcl CELL GDS OUT

set cell   [lindex $argv end-2]
set source [lindex $argv end-1]
set target [lindex $argv end]
set folder [file join [file dirname [info script]] .. .. cells $cell]

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# ----------------------------------------------------------------------------
# Read
# ----------------------------------------------------------------------------
gds readonly true
gds rescale false
gds read $source
load $cell
select top cell

# ----------------------------------------------------------------------------
# Port order
# ----------------------------------------------------------------------------
# Pins are numbered in the order of the schematic's .subckt line, so that the
# LEF, the schematic and the extracted netlist list them alike.
set schematic [file join $folder $cell.cdl]
if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)$" [slurp $schematic] -> order]} {
    error "$cell: no .subckt line in $schematic"
}
set index 1
foreach net $order {
    if {![port $net exists]} { error "$cell: port $net of $schematic is not labelled in the layout" }
    port $net index $index
    incr index
}

# ----------------------------------------------------------------------------
# Directions
# ----------------------------------------------------------------------------
# A flop declares its output as "output reg Q".
set function [file join $folder $cell.func.v]
set signals [regexp -all -inline -line {^\s*(input|output)\s+(?:reg\s+|wire\s+)?(\w+)} [slurp $function]]
if {[llength $signals] == 0} { error "$cell: no input or output in $function" }
foreach {match direction net} $signals {
    if {![port $net exists]} { error "$cell: $net of $function is not labelled in the layout" }
    port $net class $direction
    port $net use signal
}
foreach {net use} {VPWR power VGND ground VPB power VNB ground} {
    if {![port $net exists]} { error "$cell: no port $net in the layout" }
    port $net class inout
    port $net use $use
}

# ----------------------------------------------------------------------------
# Abstract
# ----------------------------------------------------------------------------
property LEFclass CORE
property LEFsite unithd
property LEFsymmetry "X Y"
lef write $target -pinonly
quit -noprompt
