# ----------------------------------------------------------------------------
# cim_array.tcl    CIM array of the column, sixteen data rows
# ----------------------------------------------------------------------------

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require venda

venda::cim_array_cell cim_array 16 4
quit -noprompt
