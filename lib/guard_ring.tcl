# ----------------------------------------------------------------------------
# guard_ring.tcl    Well or substrate tie ring around a group
# ----------------------------------------------------------------------------

namespace eval venda {}

# The sides that the rails cross carry no contacts over the rail spans
# given in keepouts, a list of {low high}, because Magic cannot stack a via
# on a diffusion contact. The supply rails are tied to the ring by a via on
# each side.
proc venda::guard_ring {type outer keepouts supply_taps} {
    if {$type eq "pmos"} {
        set tie nsd
        set tie_cont nsc
    } elseif {$type eq "nmos"} {
        set tie psd
        set tie_cont psc
    } else {
        error "guard_ring: type must be pmos or nmos, not $type"
    }
    lassign $outer x1 y1 x2 y2
    set width [style ring_width]
    set inset [style ring_cont_inset]
    set cont  [rule cont_size]
    set clear [style ring_corner_clear]
    set ix1 [expr {$x1 + $width}]
    set iy1 [expr {$y1 + $width}]
    set ix2 [expr {$x2 - $width}]
    set iy2 [expr {$y2 - $width}]

    # sides
    foreach layer [list $tie metal1] {
        paint_box $layer $x1 $y1 $x2 $iy1
        paint_box $layer $x1 $iy2 $x2 $y2
        paint_box $layer $x1 $y1 $ix1 $y2
        paint_box $layer $ix2 $y1 $x2 $y2
    }

    # contacts, clear of the corners and of the rail span
    set cx1 [expr {$ix1 - $width + $inset}]
    set cx2 [expr {$ix2 + $width - $inset}]
    set cy1 [expr {$iy1 - $width + $inset}]
    set cy2 [expr {$iy2 + $width - $inset}]
    paint_box $tie_cont [expr {$ix1 + $clear}] $cy1 [expr {$ix2 - $clear}] [expr {$cy1 + $cont}]
    paint_box $tie_cont [expr {$ix1 + $clear}] [expr {$cy2 - $cont}] [expr {$ix2 - $clear}] $cy2
    set segments {}
    set low [expr {$iy1 + $clear}]
    foreach keepout [lsort -integer -index 0 $keepouts] {
        lassign $keepout keep_low keep_high
        lappend segments [list $low [expr {$keep_low - $clear}]]
        set low [expr {$keep_high + $clear}]
    }
    lappend segments [list $low [expr {$iy2 - $clear}]]
    foreach segment $segments {
        lassign $segment low high
        if {$high - $low < $cont} {
            continue
        }
        paint_box $tie_cont $cx1 $low [expr {$cx1 + $cont}] $high
        paint_box $tie_cont [expr {$cx2 - $cont}] $low $cx2 $high
    }

    # supply taps
    foreach supply_y $supply_taps {
        via1_at [expr {$x1 + $width / 2}] $supply_y
        via1_at [expr {$x2 - $width / 2}] $supply_y
    }

    return [dict create outer $outer inner [list $ix1 $iy1 $ix2 $iy2]]
}
