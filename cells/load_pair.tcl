# ----------------------------------------------------------------------------
# load_pair.tcl    Matched rppd load resistors VM and VR of the read-out
# ----------------------------------------------------------------------------

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require venda

# ============================================================================
# Sizes in um
# ============================================================================

set segment_w 4.2
set segment_l 52.0

venda::cell_begin load_pair

# ============================================================================
# Row D A B B A D
# ============================================================================

# Each load is two segments in series, so both share one centroid and
# every terminal lands in the bundle below the row.
set row [venda::rppd_array -w $segment_w -l $segment_l -pattern DABBAD \
    -nets {A {VM VSS} B {VR VSS}} -bulk VSS -rails {VM VR VSS} -group load]

# ============================================================================
# Ports
# ============================================================================

lassign [dict get $row bounds] x1 - x2 -
set index 1
foreach net {VM VR VSS} {
    lassign [dict get $row bottom_rails $net] bottom top
    venda::port_label $net metal2 $x1 $bottom $x2 $top $index
    incr index
}

venda::cell_end load_pair
quit -noprompt
