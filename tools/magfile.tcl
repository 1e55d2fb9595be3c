# ----------------------------------------------------------------------------
# magfile.tcl    Reader of Magic .mag geometry in nanometres
# ----------------------------------------------------------------------------

namespace eval magfile {}

# Returns a dict with keys rects (layer -> list of {x1 y1 x2 y2}) and
# labels (list of {layer x y text}). Errors on anything it cannot parse.
proc magfile::read {path} {
    if {![file readable $path]} {
        error "magfile: cannot read $path"
    }
    set channel [open $path r]
    set lines [split [::read $channel] "\n"]
    close $channel

    if {[string trim [lindex $lines 0]] ne "magic"} {
        error "magfile: $path is not a Magic layout"
    }
    set unit 10.0
    set layer ""
    set rects [dict create]
    set labels {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || $line eq "magic"} {
            continue
        }
        if {[regexp {^<< (\S+) >>$} $line -> name]} {
            set layer $name
            continue
        }
        set words [split [regsub -all {\s+} $line " "] " "]
        switch -- [lindex $words 0] {
            tech - timestamp - string - properties - property {
            }
            magscale {
                lassign $words - numerator denominator
                if {![string is integer -strict $numerator] || ![string is integer -strict $denominator]} {
                    error "magfile: $path:$number: garbled magscale"
                }
                set unit [expr {10.0 * $numerator / $denominator}]
            }
            rect {
                if {[llength $words] != 5 || $layer eq "" || $layer eq "labels"} {
                    error "magfile: $path:$number: garbled rect"
                }
                set box {}
                foreach value [lrange $words 1 4] {
                    if {![string is integer -strict $value]} {
                        error "magfile: $path:$number: garbled rect"
                    }
                    lappend box [expr {round($value * $unit)}]
                }
                dict lappend rects $layer $box
            }
            rlabel - flabel {
                set offset [expr {[lindex $words 0] eq "flabel" ? 1 : 0}]
                set label_layer [lindex $words 1]
                set coordinates [lrange $words [expr {2 + $offset}] [expr {5 + $offset}]]
                foreach value $coordinates {
                    if {![string is integer -strict $value]} {
                        error "magfile: $path:$number: garbled label"
                    }
                }
                lassign $coordinates x1 y1 x2 y2
                set text [lindex $words end]
                lappend labels [list $label_layer \
                    [expr {round(($x1 + $x2) * $unit / 2)}] \
                    [expr {round(($y1 + $y2) * $unit / 2)}] $text]
            }
            port - use - box - transform - checksum - parameters {
            }
            default {
                error "magfile: $path:$number: unparsed line '$line'"
            }
        }
    }
    if {[dict size $rects] == 0} {
        error "magfile: $path holds no geometry"
    }
    return [dict create rects $rects labels $labels]
}

proc magfile::layer_rects {layout layers} {
    set result {}
    foreach layer $layers {
        if {[dict exists $layout rects $layer]} {
            lappend result {*}[dict get $layout rects $layer]
        }
    }
    return $result
}

proc magfile::touch {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2}]
}

# Bounding boxes of the connected clusters of a set of rectangles.
proc magfile::clusters {rects} {
    set count [llength $rects]
    set parent {}
    for {set index 0} {$index < $count} {incr index} {
        lappend parent $index
    }
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            if {[touch [lindex $rects $i] [lindex $rects $j]]} {
                set root_i [find_root $parent $i]
                set root_j [find_root $parent $j]
                if {$root_i != $root_j} {
                    lset parent $root_j $root_i
                }
            }
        }
    }
    set boxes [dict create]
    for {set index 0} {$index < $count} {incr index} {
        set root [find_root $parent $index]
        lassign [lindex $rects $index] x1 y1 x2 y2
        if {[dict exists $boxes $root]} {
            lassign [dict get $boxes $root] bx1 by1 bx2 by2
            dict set boxes $root [list [expr {min($x1, $bx1)}] [expr {min($y1, $by1)}] \
                [expr {max($x2, $bx2)}] [expr {max($y2, $by2)}]]
        } else {
            dict set boxes $root [list $x1 $y1 $x2 $y2]
        }
    }
    return [lsort -integer -index 0 [dict values $boxes]]
}

proc magfile::find_root {parent index} {
    while {[lindex $parent $index] != $index} {
        set index [lindex $parent $index]
    }
    return $index
}

proc magfile::inside {point box} {
    lassign $point x y
    lassign $box x1 y1 x2 y2
    return [expr {$x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2}]
}
