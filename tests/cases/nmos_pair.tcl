# ----------------------------------------------------------------------------
# nmos_pair.tcl    NMOS finger array case for the generator tests
# ----------------------------------------------------------------------------

lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] lib]
package require venda

venda::cell_begin nmos_pair
venda::finger_array -type nmos -w 1.0 -l 1.0 -sa 0.5 -space 0.5 \
    -pattern DABBAD -group pair \
    -nets {A {gate INP drain OUTN source TAIL} B {gate INN drain OUTP source TAIL}}
venda::cell_end nmos_pair
quit -noprompt
