# ----------------------------------------------------------------------------
# diff_pair_nmos.tcl    NMOS differential pair with its tail on VSS
# ----------------------------------------------------------------------------

lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] lib]
package require venda

venda::cell_begin diff_pair_nmos

set geometry [venda::diff_pair -type nmos -w 2.0 -l 1.0 -units 1 -dummies 1 \
    -inputs {INP INN} -drains {OUTN OUTP} -tail VSS -group input]

# ports on the rails
set bounds [dict get $geometry bounds]
set index 1
foreach net {INP INN OUTN OUTP VSS} {
    lassign [dict get $geometry rails $net] bottom top
    venda::port_label $net metal2 [lindex $bounds 0] $bottom [lindex $bounds 2] $top $index
    incr index
}

venda::cell_end diff_pair_nmos
quit -noprompt
