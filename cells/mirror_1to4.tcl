# ----------------------------------------------------------------------------
# mirror_1to4.tcl    Library mirror 1:4, drawn 2:8
# ----------------------------------------------------------------------------

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require venda

venda::cell_begin mirror_1to4

set geometry [venda::current_mirror -type pmos -ratio {2 8} -w 4.0 -l 2.0 \
    -input IN -output OUT -supply VDD -group mirror]

# ports on the rails
set bounds [dict get $geometry bounds]
set index 1
foreach net {IN OUT VDD} {
    lassign [dict get $geometry rails $net] bottom top
    venda::port_label $net metal2 [lindex $bounds 0] $bottom [lindex $bounds 2] $top $index
    incr index
}

venda::cell_end mirror_1to4
quit -noprompt
