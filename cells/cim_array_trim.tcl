# ----------------------------------------------------------------------------
# cim_array_trim.tcl    Trimmed CIM array, four data rows
# ----------------------------------------------------------------------------

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require venda

venda::cim_array_cell cim_array_trim 4 4
quit -noprompt
