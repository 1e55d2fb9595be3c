# ----------------------------------------------------------------------------
# venda.tcl    Matched-primitive generator library for Magic
# ----------------------------------------------------------------------------

namespace eval venda {
    variable home [file dirname [file normalize [info script]]]
}

foreach part {rules draw guard_ring finger_array current_mirror diff_pair route bitcell array resistor} {
    source [file join $venda::home $part.tcl]
}

package provide venda 0.1
