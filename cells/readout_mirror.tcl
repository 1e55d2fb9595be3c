# ----------------------------------------------------------------------------
# readout_mirror.tcl    Wide-swing cascoded read-out mirror 2:1, drawn 8:4
# ----------------------------------------------------------------------------

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require venda

venda::cell_begin readout_mirror

set geometry [venda::current_mirror -type pmos -ratio {8 4} -w 8.0 -l 3.0 \
    -cascode {12.0 0.6 2} -cascode_gate VB -internal {XD YD} \
    -input RBL -output OUT -supply VDD -group readout]

# ports on the rails
set bounds [dict get $geometry bounds]
set index 1
foreach {net bundle} {RBL rails OUT cascode_rails VB cascode_rails VDD rails} {
    lassign [dict get $geometry $bundle $net] bottom top
    venda::port_label $net metal2 [lindex $bounds 0] $bottom [lindex $bounds 2] $top $index
    incr index
}

venda::cell_end readout_mirror
quit -noprompt
