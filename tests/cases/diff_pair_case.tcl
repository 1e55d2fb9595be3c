# ----------------------------------------------------------------------------
# diff_pair_case.tcl    PMOS differential pair case for the tests
# ----------------------------------------------------------------------------

lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] lib]
package require venda

venda::cell_begin diff_pair_case

set geometry [venda::diff_pair -type pmos -w 8.0 -l 2.0 -units 2 -dummies 2 \
    -inputs {INP INN} -drains {P Q} -tail S -group pair]

# ports on the rails
set bounds [dict get $geometry bounds]
set index 1
foreach net {INP INN P Q S VDD} {
    lassign [dict get $geometry rails $net] bottom top
    venda::port_label $net metal2 [lindex $bounds 0] $bottom [lindex $bounds 2] $top $index
    incr index
}

venda::cell_end diff_pair_case
quit -noprompt
