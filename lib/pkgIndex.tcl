# ----------------------------------------------------------------------------
# pkgIndex.tcl    Package index of the generator library
# ----------------------------------------------------------------------------

package ifneeded venda 0.1 [list source [file join $dir venda.tcl]]
